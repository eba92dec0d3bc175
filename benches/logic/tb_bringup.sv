// Bring-up of pavdrive_logic around the DCC and duty detector models, or around a decision table
`timescale 1ns / 1ps
module tb_bringup;
  // The run folder's settings.svh gives the parameters, the register writes and the run length.
  `include "settings.svh"

  `include "dut_ports.svh"
  logic        det_i, det_q;

  always #(SerPeriodNs / 2.0) clk_ser = ~clk_ser;

  pavdrive_logic dut (.*);

  // comparators
  if (TableMode) begin : table_source
    decision_table #(.FILE(TableFile), .DECISION_NS(DecisionNs)) comparators (
      .clk(det_clk), .swap(det_swap), .code_i(dcc_i), .code_q(dcc_q), .out_i(det_i), .out_q(det_q)
    );
  end else begin : model_source
    real duty_i, duty_q;
    logic model_i, model_q;

    dcc #(.TABLE(DutyFileI)) dcc_pair_i (.code(dcc_i), .duty(duty_i));
    dcc #(.TABLE(DutyFileQ)) dcc_pair_q (.code(dcc_q), .duty(duty_q));
    duty_detector #(
      .TAU1_NS(Tau1NsI), .TAU2_NS(Tau2NsI), .RIPPLE_MV(RippleMvI), .OFFSET_MV(OffsetMvI),
      .DECISION_NS(DecisionNsI), .VDD(VddI)
    ) detector_i (.duty(duty_i), .clk(det_clk), .swap(det_swap), .out(model_i));
    duty_detector #(
      .TAU1_NS(Tau1NsQ), .TAU2_NS(Tau2NsQ), .RIPPLE_MV(RippleMvQ), .OFFSET_MV(OffsetMvQ),
      .DECISION_NS(DecisionNsQ), .VDD(VddQ)
    ) detector_q (.duty(duty_q), .clk(det_clk), .swap(det_swap), .out(model_q));

    // a stuck comparator holds its output whatever the filter says
    assign det_i = (StuckI >= 0) ? StuckI[0] : model_i;
    assign det_q = (StuckQ >= 0) ? StuckQ[0] : model_q;
  end

  // register port, driven like a flop on clk_word
  task automatic write_register(input int address, input int value);
    @(posedge clk_word);
    reg_addr  <= 5'(address);
    reg_wdata <= 16'(value);
    reg_we    <= 1'b1;
    @(posedge clk_word);
    reg_we <= 1'b0;
  endtask

  // a write made some word clocks after the sequencer enters a state, logged with the state that
  // the sequencer is in while the write is on the port
  task automatic write_in_state(input int state, input int delay, input int address, input int value);
    wait (dut.state == 3'(state));
    repeat (delay) @(posedge clk_word);
    reg_addr  <= 5'(address);
    reg_wdata <= 16'(value);
    reg_we    <= 1'b1;
    @(negedge clk_word);
    $display("late_write %0d %0d state %0d det_clk %b det_swap %b", address, value, dut.state, det_clk, det_swap);
    @(posedge clk_word);
    reg_we <= 1'b0;
  endtask

  task automatic read_register(input int address, output int value);
    @(posedge clk_word);
    reg_addr <= 5'(address);
    reg_we   <= 1'b0;
    @(posedge clk_word);
    @(negedge clk_word);
    value = int'(reg_rdata);
  endtask

  // trace of every decision
  always @(posedge det_clk) begin
    logic [5:0] code_i, code_q;
    logic       swapped;
    code_i  = dcc_i;
    code_q  = dcc_q;
    swapped = det_swap;
    #(1.0);
    $display("decision i %0d %0d %b", swapped, code_i, det_i);
    $display("decision q %0d %0d %b", swapped, code_q, det_q);
  end

  int word_clocks = 0;
  always @(posedge clk_word) word_clocks++;

  // Every change of the code ports, tx_idle and the sequencer's state, with its word clock.
  // Sampled 10 ps after the falling edge, because the word clock's first falling edge is its step
  // from x to 0 in reset, a few delta cycles before the word-clock reset reaches the ports.
  logic [17:0] ports_before = 'x;
  logic [2:0]  state_before = 'x;

  always @(negedge clk_word) #0.01 begin
    if ({mod_code, bias_code, post_code, tx_idle, ready} !== ports_before)
      $display("ports %0d mod %0d bias %0d post %0d idle %b ready %b", word_clocks, mod_code, bias_code,
               post_code, tx_idle, ready);
    if (dut.state !== state_before) $display("state %0d %0d", word_clocks, dut.state);
    ports_before = {mod_code, bias_code, post_code, tx_idle, ready};
    state_before = dut.state;
  end

  initial begin
    int value;
    int ready_at;
    int line_count = 0;
    logic line [];
    #(SerPeriodNs * 4.25);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    setup_registers();
    write_register(0, 3);
    fork
      late_writes();
    join_none
    line = new[LineBits > 0 ? LineBits : 1];

    wait (ready === 1'b1 || fault_timeout === 1'b1 || word_clocks >= MaxWordClocks);
    ready_at = word_clocks;

    // line bits from the first byte after ready, while the registers are read
    fork
      if (ready === 1'b1 && LineBits > 0) begin
        line_count = 0;
        while (line_count < LineBits) begin
          @(posedge clk_ser);
          #(SerPeriodNs / 4.0);
          for (int k = 0; k < 8 && line_count < LineBits; k++) begin
            line[line_count] = ser_data[k];
            line_count++;
          end
        end
      end
      begin
        repeat (40) @(posedge clk_word);
        $display("result ready %b fault_timeout %b word_clock %0d", ready, fault_timeout, ready_at);
        $display("port bias %0d mod %0d tap %0d dcci %0d dccq %0d idle %b", bias_code, mod_code, post_code,
                 dcc_i, dcc_q, tx_idle);
        $display("detector clk %b swap %b", det_clk, det_swap);
        for (int address = 0; address < 16; address++) begin
          read_register(address, value);
          $display("register %0d %0d", address, value);
        end
      end
    join

    if (line_count > 0) begin
      $write("line ");
      for (int k = 0; k < line_count; k++) $write("%b", line[k]);
      $display("");
    end
    $display("end");
    $finish;
  end

  initial begin
    #(MaxWordClocks * 2.0 * SerPeriodNs + 2000.0);
    $display("stopped: the run passed its length");
    $finish;
  end
endmodule
