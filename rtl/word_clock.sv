// Word clock: clk_ser divided by two
module word_clock (
  input  logic clk_ser,
  input  logic rst_n,
  output logic clk_word,
  output logic word_high
);
  // Both flops are held low in reset, so the first rising edge comes one clk_ser period after
  // the release and the word-clock flops see their reset go away before their first edge.
  // word_high is a copy of the clock for the serializer's select, so no clock net feeds data.
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      clk_word  <= 1'b0;
      word_high <= 1'b0;
    end else begin
      clk_word  <= ~clk_word;
      word_high <= ~word_high;
    end
endmodule
