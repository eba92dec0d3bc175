// Reset test of pavdrive_logic: no output unknown from the reset on, reset released on a rising
// and on a falling clk_ser edge, and user words launched from clk_word sent bit 0 first
`timescale 1ns / 1ps
module tb_reset;
  localparam int Words = 64;

  `include "dut_ports.svh"
  logic        det_i = 1'bx;
  logic        det_q = 1'bx;

  always #0.25 clk_ser = ~clk_ser;

  pavdrive_logic dut (.*);

  // unknown outputs, checked on both clk_ser edges from 0.1 ns into the first reset
  logic checking = 1'b0;
  logic [10:0] unknown = '0;

  always @(clk_ser) if (checking) #0.1 begin
    unknown[0]  |= $isunknown(clk_word);
    unknown[1]  |= $isunknown(reg_rdata);
    unknown[2]  |= $isunknown(ser_data);
    unknown[3]  |= $isunknown(bias_code) || $isunknown(mod_code) || $isunknown(post_code);
    unknown[4]  |= $isunknown(dcc_i) || $isunknown(dcc_q);
    unknown[5]  |= $isunknown(tx_idle);
    unknown[6]  |= $isunknown(det_clk);
    unknown[7]  |= $isunknown(det_swap);
    unknown[8]  |= $isunknown(ready);
    unknown[9]  |= $isunknown(fault_timeout);
  end

  task automatic write_register(input int address, input int value);
    @(posedge clk_word);
    reg_addr  <= 5'(address);
    reg_wdata <= 16'(value);
    reg_we    <= 1'b1;
    @(posedge clk_word);
    reg_we <= 1'b0;
  endtask

  function automatic logic [15:0] user_word(input int n);
    return {~8'(n * 7 + 3), 8'(n * 13 + 1)} ^ 16'h5a3c;
  endfunction

  // Words go out from clk_word like a flop of the user's; the line is read on clk_ser.
  task automatic send_user_words(input string label);
    logic sent [Words * 16];
    logic line [(Words + 8) * 16];
    int   received;
    int   matched;
    int   errors;
    received = 0;
    fork
      for (int n = 0; n < Words; n++) begin
        logic [15:0] word;
        word = user_word(n);
        @(posedge clk_word);
        tx_word <= word;
        for (int k = 0; k < 16; k++) sent[n * 16 + k] = word[k];
      end
      while (received < (Words + 8) * 16) begin
        @(posedge clk_ser);
        #0.1;
        for (int k = 0; k < 8; k++) line[received + k] = ser_data[k];
        received += 8;
      end
    join
    // the second word must appear once in the line, and the rest of the words follow it
    matched = -1;
    for (int start = 0; start + (Words - 1) * 16 <= (Words + 8) * 16 && matched < 0; start++) begin
      errors = 0;
      for (int k = 0; k < 32; k++) if (line[start + k] !== sent[16 + k]) errors++;
      if (errors == 0) matched = start;
    end
    errors = 0;
    if (matched < 0) errors = (Words - 3) * 16;
    else
      for (int k = 16; k < Words * 16 - 32; k++) if (line[matched - 16 + k] !== sent[k]) errors++;
    $display("user_data %s errors %0d bits %0d", label, errors, (Words - 3) * 16);
  endtask

  task automatic bring_up(input string label);
    repeat (4) @(posedge clk_word);
    write_register(0, 5);  // enable, PRBS off, DCC codes from the registers
    wait (ready === 1'b1 || fault_timeout === 1'b1);
    $display("bring_up %s ready %b", label, ready);
    send_user_words(label);
  endtask

  initial begin
    #0.05 checking = 1'b1;

    // release on a rising edge
    #(5.0 - 0.05);
    @(posedge clk_ser) rst_n = 1'b1;
    bring_up("rising");

    // asynchronous assert between edges, release on a falling edge
    #0.13 rst_n = 1'b0;
    #0.01;
    if ($isunknown({ser_data, ready, tx_idle, det_clk, bias_code}) || ready !== 1'b0 || tx_idle !== 1'b1)
      $display("reset_not_immediate");
    #5.0;
    @(negedge clk_ser) rst_n = 1'b1;
    bring_up("falling");

    $display("reset_unknown_outputs %0d", $countones(unknown));
    for (int k = 0; k < 10; k++) if (unknown[k]) $display("reset_unknown_port %0d", k);
    $display("end");
    $finish;
  end

  initial begin
    #20000;
    $display("stopped: the run passed its length");
    $finish;
  end
endmodule
