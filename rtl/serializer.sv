// 16:8 stage: the low byte of each word, then the high byte
module serializer (
  input  logic        clk_ser,
  input  logic        rst_n,
  input  logic        word_high,
  input  logic [15:0] word,
  output logic [7:0]  ser_data
);
  logic [7:0] high_byte;

  // The word is taken on the clk_ser edge that launches the next word (word_high low), a whole
  // word after it changed. The word register's clock comes through the divider and the word clock
  // tree and arrives late, so this edge leaves a word period less that skew for setup and the skew
  // itself for hold. Timing treats it as a two-cycle clk_word to clk_ser path.
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      ser_data  <= '0;
      high_byte <= '0;
    end else if (!word_high) begin
      ser_data  <= word[7:0];
      high_byte <= word[15:8];
    end else begin
      ser_data  <= high_byte;
    end
endmodule
