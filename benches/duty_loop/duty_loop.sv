// pavdrive_logic inside ngspice for the closed duty loop: clk_ser, reset and the register
// writes are made here, so the co-simulation carries only the comparator decisions in and the
// codes, the comparator controls and the status out.
`timescale 1ns / 1ps
module duty_loop #(
  parameter int SETTLE_WAIT = 44,
  parameter real DONE_AFTER_NS = 2.0
) (
  input  logic [1:0]  decisions,
  output logic [16:0] controls
);
  logic        clk_ser = 1'b0;
  logic        rst_n = 1'b0;
  logic        clk_word;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [7:0]  ser_data;
  logic [5:0]  bias_code, mod_code, dcc_i, dcc_q;
  logic [3:0]  post_code;
  logic        tx_idle, det_clk, det_swap, ready, fault_timeout;
  logic        done = 1'b0;

  always #0.25 clk_ser = ~clk_ser;

  pavdrive_logic logic_core (
    .clk_ser, .rst_n, .clk_word, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .tx_word(16'd0), .ser_data, .bias_code, .mod_code, .post_code, .dcc_i, .dcc_q, .tx_idle,
    .det_clk, .det_swap, .det_i(decisions[1]), .det_q(decisions[0]), .ready, .fault_timeout
  );

  assign controls = {done, det_clk, det_swap, dcc_i, dcc_q, ready, fault_timeout};

  task automatic write_register(input int address, input int value);
    @(posedge clk_word);
    reg_addr  <= 5'(address);
    reg_wdata <= 16'(value);
    reg_we    <= 1'b1;
    @(posedge clk_word);
    reg_we <= 1'b0;
  endtask

  // decision trace for the run's log
  always @(posedge det_clk) begin
    logic [5:0] code_i, code_q;
    logic       swapped;
    code_i  = dcc_i;
    code_q  = dcc_q;
    swapped = det_swap;
    #(0.9);
    $display("loop decision at %0.3f ns: swap %0d, i %0d -> %b, q %0d -> %b",
             $realtime, swapped, code_i, decisions[1], code_q, decisions[0]);
  end

  // reset, settling wait, start; done follows the result so that ngspice can stop
  initial begin
    #2.125;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    write_register(7, SETTLE_WAIT);
    write_register(0, 3);
    wait (ready === 1'b1 || fault_timeout === 1'b1);
    $display("loop result at %0.3f ns: ready %b fault_timeout %b dcc_i %0d dcc_q %0d",
             $realtime, ready, fault_timeout, dcc_i, dcc_q);
    #(DONE_AFTER_NS);
    done = 1'b1;
  end
endmodule
