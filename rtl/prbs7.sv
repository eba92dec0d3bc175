// PRBS7 (x^7 + x^6 + 1), sixteen bits a word, bit 0 first on the line
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);
  logic [6:0] state;

  // The state holds the last seven bits sent, newest in bit 0.
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  bits;
    logic [15:0] out;
    bits = start;
    for (int i = 0; i < 16; i++) begin
      out[i] = bits[6] ^ bits[5];
      bits   = {bits[5:0], out[i]};
    end
    return {bits, out};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7f;
      word  <= '0;
    end else begin
      {state, word} <= advance(state);
    end
endmodule
