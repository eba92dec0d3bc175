// pavdrive logic: registers, PRBS7, bring-up and the 16:8 stage. The word clock is clk_ser
// divided by two and leaves on clk_word, so tx_word and the register port can be timed against it.
module pavdrive_logic (
  input  logic        clk_ser,
  input  logic        rst_n,
  output logic        clk_word,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic [15:0] tx_word,
  output logic [7:0]  ser_data,
  output logic [5:0]  bias_code,
  output logic [5:0]  mod_code,
  output logic [3:0]  post_code,
  output logic [5:0]  dcc_i,
  output logic [5:0]  dcc_q,
  output logic        tx_idle,
  output logic        det_clk,
  output logic        det_swap,
  input  logic        det_i,
  input  logic        det_q,
  output logic        ready,
  output logic        fault_timeout
);
  logic        rst_ser_n;
  logic        rst_word_n;
  logic        word_high;
  logic        enable;
  logic        prbs_on;
  logic        dcc_written;
  logic        dcc_override;
  logic [9:0]  target_request;
  logic [5:0]  mod_request;
  logic [3:0]  post_request;
  logic [5:0]  dcc_i_written;
  logic [5:0]  dcc_q_written;
  logic [7:0]  settle_wait;
  logic [3:0]  ramp_interval;
  logic [15:0] ramp_limit;
  logic [15:0] train_limit;
  logic [15:0] taps_limit;
  logic [9:0]  target;
  logic [5:0]  mod;
  logic [5:0]  bias;
  logic [3:0]  post;
  logic        codes_current;
  logic [1:0]  decisions;
  logic [3:0]  timeouts;
  logic [2:0]  state;
  logic [5:0]  straight_i;
  logic [5:0]  swapped_i;
  logic [5:0]  straight_q;
  logic [5:0]  swapped_q;
  logic [15:0] train_cycles;
  logic [15:0] prbs_word;
  logic [15:0] word;

  // Clocks and resets. Each domain releases its own reset on its own clock, so recovery and
  // removal of its flops are timed within that clock. rst_ser_n also stops the word clock, which
  // restarts one clk_ser period after the release, so the word-clock synchroniser always leaves
  // reset with its clock stopped and its own reset pins need no timing against clk_ser.
  reset_sync reset (.clk(clk_ser), .rst_n, .rst_sync_n(rst_ser_n));
  reset_sync word_reset (.clk(clk_word), .rst_n(rst_ser_n), .rst_sync_n(rst_word_n));
  word_clock divider (.clk_ser, .rst_n(rst_ser_n), .clk_word, .word_high);

  registers regs (
    .clk(clk_word), .rst_n(rst_word_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .enable, .prbs_on, .dcc_override, .target_request, .mod_request, .post_request,
    .dcc_i_written, .dcc_q_written, .settle_wait, .ramp_interval, .ramp_limit, .train_limit,
    .taps_limit,
    .target, .mod, .bias, .post, .dcc_i, .dcc_q, .ready, .fault_timeout, .dcc_written, .timeouts, .state,
    .codes_current, .straight_i, .swapped_i, .straight_q, .swapped_q, .train_cycles
  );

  drive_codes codes (
    .clk(clk_word), .rst_n(rst_word_n),
    .target_request, .mod_request, .post_request,
    .target, .post, .mod, .bias, .current(codes_current)
  );

  sync2 #(.WIDTH(2)) detector_sync (
    .clk(clk_word), .rst_n(rst_word_n), .in({det_q, det_i}), .out(decisions)
  );

  bringup sequencer (
    .clk(clk_word), .rst_n(rst_word_n),
    .enable, .dcc_override, .dcc_i_written, .dcc_q_written, .settle_wait, .walk_hold(ramp_interval),
    .ramp_limit, .train_limit, .taps_limit, .mod, .bias, .post, .codes_current,
    .decision_i(decisions[0]), .decision_q(decisions[1]),
    .bias_code, .mod_code, .post_code, .dcc_i, .dcc_q, .tx_idle, .det_clk, .det_swap,
    .ready, .fault_timeout, .dcc_written, .timeouts, .state_code(state),
    .straight_i, .swapped_i, .straight_q, .swapped_q, .train_cycles
  );

  // data word
  prbs7 generator (.clk(clk_word), .rst_n(rst_word_n), .word(prbs_word));

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) word <= '0;
    else            word <= prbs_on ? prbs_word : tx_word;

  serializer stage (.clk_ser, .rst_n(rst_ser_n), .word_high, .word, .ser_data);
endmodule
