// DCC model: the duty of ckp at each code, from a table measured at the corner
`timescale 1ns / 1ps
module dcc #(
  parameter TABLE = ""
) (
  input  logic [5:0] code,
  output real        duty
);
  real duty_at [64];

  initial begin
    int file;
    int found;
    file = $fopen(TABLE, "r");
    assert (file != 0) else $fatal(1, "dcc: cannot open the duty table '%s'", TABLE);
    for (int c = 0; c < 64; c++) begin
      found = $fscanf(file, "%f", duty_at[c]);
      assert (found == 1) else $fatal(1, "dcc: '%s' holds %0d duties, not 64", TABLE, c);
      assert (duty_at[c] > 0.0 && duty_at[c] < 1.0)
        else $fatal(1, "dcc: duty %f at code %0d is not a fraction", duty_at[c], c);
    end
    $fclose(file);
    duty = duty_at[32];
  end

  // duty = table(code)
  always @(code) begin
    assert (!$isunknown(code)) else $fatal(1, "dcc: unknown code at %t", $realtime);
    duty = duty_at[code];
  end
endmodule
