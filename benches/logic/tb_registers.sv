// Register accesses on pavdrive_logic from a script of writes, reads and waits
`timescale 1ns / 1ps
module tb_registers;
  parameter SCRIPT = "script.txt";

  logic        clk_ser = 1'b0;
  logic        rst_n = 1'b0;
  logic        clk_word;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [15:0] tx_word = '0;
  logic [7:0]  ser_data;
  logic [5:0]  bias_code, mod_code, dcc_i, dcc_q;
  logic [3:0]  post_code;
  logic        tx_idle, det_clk, det_swap, ready, fault_timeout;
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
      end else $fatal(1, "tb_registers: unknown command '%s'", command);
    end
    $display("end");
    $finish;
  end
endmodule
