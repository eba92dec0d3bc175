// Comparator decisions from a table of (pair, swap, code), for decisions made elsewhere
`timescale 1ns / 1ps
module decision_table #(
  parameter FILE = "",
  parameter real DECISION_NS = 0.15
) (
  input  logic       clk,
  input  logic       swap,
  input  logic [5:0] code_i,
  input  logic [5:0] code_q,
  output logic       out_i,
  output logic       out_q
);
  int table_ [2][2][64];

  initial begin
    int file, found, pair, swapped, code, decision;
    string name;
    foreach (table_[p, s, c]) table_[p][s][c] = -1;
    file = $fopen(FILE, "r");
    assert (file != 0) else $fatal(1, "decision_table: cannot open '%s'", FILE);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %d %d %d\n", name, swapped, code, decision);
      if (found <= 0) break;
      assert (found == 4 && (name == "i" || name == "q") && (swapped == 0 || swapped == 1)
              && code >= 0 && code < 64 && (decision == 0 || decision == 1))
        else $fatal(1, "decision_table: garbled line in '%s'", FILE);
      pair = (name == "q");
      table_[pair][swapped][code] = decision;
    end
    $fclose(file);
    out_i = 1'bx;
    out_q = 1'bx;
  end

  // A decision that is not in the table ends the run; the caller adds it and runs again.
  always @(posedge clk) begin
    int decision_i, decision_q;
    decision_i = table_[0][swap][code_i];
    decision_q = table_[1][swap][code_q];
    if (decision_i < 0) $display("missing i %0d %0d", swap, code_i);
    if (decision_q < 0) $display("missing q %0d %0d", swap, code_q);
    if (decision_i < 0 || decision_q < 0) begin
      $display("end");
      $finish;
    end
    out_i <= #(DECISION_NS) decision_i[0];
    out_q <= #(DECISION_NS) decision_q[0];
  end
endmodule
