// Register accesses on pavdrive_logic from a script of writes, reads and waits
`timescale 1ns / 1ps
module tb_registers;
  parameter SCRIPT = "script.txt";

  `include "dut_ports.svh"
  logic        det_i = 1'b0;
  logic        det_q = 1'b0;

  always #0.25 clk_ser = ~clk_ser;

  pavdrive_logic dut (.*);

  initial begin
    int file, found, address, value;
    string command;
    file = $fopen(SCRIPT, "r");
    if (file == 0) $fatal(1, "tb_registers: cannot open '%s'", SCRIPT);
    #2.1 rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %d %d\n", command, address, value);
      if (found <= 0) break;
      if (found != 3) $fatal(1, "tb_registers: garbled line in '%s'", SCRIPT);
      if (command == "w") begin
        @(posedge clk_word);
        reg_addr  <= 5'(address);
        reg_wdata <= 16'(value);
        reg_we    <= 1'b1;
        @(posedge clk_word);
        reg_we <= 1'b0;
      end else if (command == "r") begin
        @(posedge clk_word);
        reg_addr <= 5'(address);
        @(posedge clk_word);
        @(negedge clk_word);
        $display("read %0d %0d", address, reg_rdata);
      end else if (command == "wait") begin
        repeat (value) @(posedge clk_word);
      end else if (command == "ports") begin
        @(negedge clk_word);
        $display("ports bias %0d mod %0d tap %0d idle %b ready %b", bias_code, mod_code, post_code,
                 tx_idle, ready);
      end else if (command == "watch") begin
        repeat (value) begin
          @(negedge clk_word);
          $display("ports bias %0d mod %0d tap %0d idle %b ready %b", bias_code, mod_code, post_code,
                   tx_idle, ready);
        end
      end else $fatal(1, "tb_registers: unknown command '%s'", command);
    end
    $display("end");
    $finish;
  end
endmodule
