// Bring-up sequencer: walks the DAC codes from the idle pair to the derived pair with the
// predrivers idle, trains both DCC codes, loads the taps and releases tx_idle with the codes in
// place. Each pair runs two 6-step binary searches side by side, one with the comparator's inputs
// straight and one swapped, and loads the rounded mean of their results, which cancels the
// comparator's offset. With data on it walks to each new code pair, and enable low walks back to
// the idle pair before tx_idle rises. A phase that runs past its limit, or a pair whose results lie
// more than 16 LSB apart or either of whose searches ends at a rail, sets its time-out flag and
// stops the bring-up with tx_idle high.
module bringup (
  input  logic        clk,
  input  logic        rst_n,

  // registers
  input  logic        enable,
  input  logic        dcc_override,
  input  logic [5:0]  dcc_i_written,
  input  logic [5:0]  dcc_q_written,
  input  logic [7:0]  settle_wait,
  input  logic [3:0]  walk_hold,
  input  logic [15:0] ramp_limit,
  input  logic [15:0] train_limit,
  input  logic [15:0] taps_limit,
  input  logic [5:0]  mod,
  input  logic [5:0]  bias,
  input  logic [3:0]  post,
  input  logic        codes_current,

  // comparator decisions, already synchronised
  input  logic        decision_i,
  input  logic        decision_q,

  output logic [5:0]  bias_code,
  output logic [5:0]  mod_code,
  output logic [3:0]  post_code,
  output logic [5:0]  dcc_i,
  output logic [5:0]  dcc_q,
  output logic        tx_idle,
  output logic        det_clk,
  output logic        det_swap,
  output logic        ready,
  output logic        fault_timeout,
  output logic        dcc_written,
  output logic [3:0]  timeouts,
  output logic [2:0]  state_code,
  output logic [5:0]  straight_i,
  output logic [5:0]  swapped_i,
  output logic [5:0]  straight_q,
  output logic [5:0]  swapped_q,
  output logic [15:0] train_cycles
);
  typedef enum logic [2:0] {
    Off   = 3'd0,
    Ramp  = 3'd1,
    Train = 3'd2,
    Taps  = 3'd3,
    Ready = 3'd4,
    Fault = 3'd5,
    Leave = 3'd6
  } state_t;

  typedef enum logic [2:0] {
    Set       = 3'd0,
    Settle    = 3'd1,
    ClockHigh = 3'd2,
    ClockLow  = 3'd3,
    Decide    = 3'd4,
    Load      = 3'd5
  } step_t;

  // flags in timeouts
  localparam int FlagRamp = 0;
  localparam int FlagI    = 1;
  localparam int FlagQ    = 2;
  localparam int FlagTaps = 3;

  localparam logic [7:0] ClockHighCycles = 8'd2;
  localparam logic [7:0] ClockLowCycles  = 8'd2;
  localparam logic [7:0] TapsHold        = 8'd8;
  localparam logic [5:0] MaxSpread       = 6'd16;

  // The idle pair (63, 0) keeps the laser's floor with data on only from post code 3 up, so a
  // return to idle raises a lower post code to 3 first, and every walk in idle checks the floor at
  // post code 3 or above.
  localparam logic [5:0] IdleMod         = 6'd63;
  localparam logic [5:0] IdleBias        = 6'd0;
  localparam logic [3:0] IdleWalkPost    = 4'd3;

  state_t      state;
  step_t       step;
  logic [2:0]  bit_index;
  logic        swapped;
  logic [7:0]  count;
  logic [15:0] phase_cycles;
  logic [15:0] phase_ahead;
  logic        phase_full;
  logic        ramp_over;
  logic        train_over;
  logic        taps_over;
  logic [3:0]  over_stepped;
  logic [3:0]  over_cleared;
  logic        walk_idle;
  logic [3:0]  walk_post;
  logic        walk_arrived;
  logic        walk_moved;
  logic [5:0]  bit_mask;
  logic [5:0]  mean_i;
  logic [5:0]  mean_q;
  logic        bad_i;
  logic        bad_q;

  assign state_code    = state;
  assign ready         = state == Ready;
  assign fault_timeout = |timeouts;
  assign bit_mask      = 6'b100000 >> bit_index;

  // code walk: to the idle pair out of bring-up and data, to the derived pair in them
  assign walk_idle = !enable || state == Off || state == Fault || state == Leave;
  assign walk_post = !tx_idle ? post_code : (post > IdleWalkPost) ? post : IdleWalkPost;

  code_walk walk (
    .clk, .rst_n,
    .target_mod(walk_idle ? IdleMod : mod), .target_bias(walk_idle ? IdleBias : bias),
    .post(walk_post), .hold(walk_hold),
    .mod_code, .bias_code, .arrived(walk_arrived), .moved(walk_moved)
  );

  // rounded means and the spread and rail checks
  function automatic logic [5:0] rounded_mean(input logic [5:0] a, input logic [5:0] b);
    return 6'(({1'b0, a} + {1'b0, b} + 7'd1) >> 1);
  endfunction

  function automatic logic at_rail(input logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  // A search that ends at a rail may have been stopped by the DCC's range, and its offset then no
  // longer cancels against the other search, so the pair is flagged.
  function automatic logic pair_bad(input logic [5:0] a, input logic [5:0] b);
    logic [5:0] spread;
    spread = (a > b) ? a - b : b - a;
    return spread > MaxSpread || at_rail(a) || at_rail(b);
  endfunction

  // Limit compares, a clock ahead
  // phase_ahead runs one count ahead of phase_cycles, and every edge that steps the count loads
  // the flags with the compares of phase_ahead, the value that phase_cycles takes on that edge.
  // The flags therefore hold phase_cycles == 16'hffff and phase_cycles >= each limit from flops,
  // and no compare sits behind a carry chain. Note that they read each limit a clock early, so a
  // limit written during its own phase counts from the next word clock. At the count's stop every
  // compare is true whatever the limit, so the flags simply hold there.
  assign over_stepped = {phase_ahead == 16'hffff, phase_ahead >= ramp_limit,
                         phase_ahead >= train_limit, phase_ahead >= taps_limit};
  assign over_cleared = {1'b0, ramp_limit == 16'd0, train_limit == 16'd0, taps_limit == 16'd0};

  assign mean_i = rounded_mean(straight_i, swapped_i);
  assign mean_q = rounded_mean(straight_q, swapped_q);
  assign bad_i  = pair_bad(straight_i, swapped_i);
  assign bad_q  = pair_bad(straight_q, swapped_q);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= Off;
      step         <= Set;
      bit_index    <= '0;
      swapped      <= 1'b0;
      count        <= '0;
      phase_cycles <= '0;
      phase_ahead  <= 16'd1;
      phase_full   <= 1'b0;
      ramp_over    <= 1'b0;
      train_over   <= 1'b0;
      taps_over    <= 1'b0;
      post_code    <= '0;
      dcc_i        <= 6'd32;
      dcc_q        <= 6'd32;
      tx_idle      <= 1'b1;
      det_clk      <= 1'b0;
      det_swap     <= 1'b0;
      timeouts     <= '0;
      dcc_written  <= 1'b0;
      straight_i   <= '0;
      swapped_i    <= '0;
      straight_q   <= '0;
      swapped_q    <= '0;
      train_cycles <= '0;
    end else if (state == Leave || (state == Ready && !enable)) begin
      // back to idle with data on, post code 3 at the least, tx_idle up once the walk is home
      state <= Leave;
      if (post_code < IdleWalkPost) post_code <= IdleWalkPost;
      if (walk_arrived) begin
        tx_idle <= 1'b1;
        state   <= Off;
      end
      if (dcc_override) begin
        dcc_i       <= dcc_i_written;
        dcc_q       <= dcc_q_written;
        dcc_written <= 1'b1;
      end
    end else if (!enable) begin
      state     <= Off;
      tx_idle   <= 1'b1;
      det_clk   <= 1'b0;
      // det_swap waits for det_clk to be low, as the comparator's keeper would turn over
      if (!det_clk) det_swap <= 1'b0;
      post_code <= '0;
      if (dcc_override) begin
        dcc_i       <= dcc_i_written;
        dcc_q       <= dcc_q_written;
        dcc_written <= 1'b1;
      end
    end else begin
      // the count stops at its top
      if (!phase_full) begin
        phase_cycles <= phase_ahead;
        phase_ahead  <= phase_ahead + 16'd1;
        {phase_full, ramp_over, train_over, taps_over} <= over_stepped;
      end

      case (state)
        Off: begin
          state        <= Ramp;
          timeouts     <= '0;
          phase_cycles <= '0;
          phase_ahead  <= 16'd1;
          {phase_full, ramp_over, train_over, taps_over} <= over_cleared;
          count        <= '0;
        end

        // the walk to the derived pair, with the code block's wait
        Ramp: begin
          if (ramp_over) begin
            timeouts[FlagRamp] <= 1'b1;
            state              <= Fault;
          end else if (walk_arrived && codes_current) begin
            state        <= Train;
            step         <= Set;
            bit_index    <= '0;
            swapped      <= 1'b0;
            straight_i   <= '0;
            swapped_i    <= '0;
            straight_q   <= '0;
            swapped_q    <= '0;
            phase_cycles <= '0;
            phase_ahead  <= 16'd1;
            {phase_full, ramp_over, train_over, taps_over} <= over_cleared;
          end
        end

        // An override ends the training with det_clk low and det_swap low, det_swap falling a
        // clock after det_clk, as the comparator's keeper would turn over under a high clock.
        Train: begin
          if (dcc_override) begin
            det_clk     <= 1'b0;
            dcc_i       <= dcc_i_written;
            dcc_q       <= dcc_q_written;
            dcc_written <= 1'b1;
            if (!det_clk) begin
              det_swap     <= 1'b0;
              state        <= Taps;
              count        <= '0;
              phase_cycles <= '0;
              phase_ahead  <= 16'd1;
              {phase_full, ramp_over, train_over, taps_over} <= over_cleared;
            end
          end else if (train_over) begin
            timeouts[FlagI] <= 1'b1;
            timeouts[FlagQ] <= 1'b1;
            train_cycles    <= phase_cycles;
            det_clk         <= 1'b0;
            state           <= Fault;
          end else begin
            case (step)
              // det_swap moves only here, while det_clk is low
              Set: begin
                det_swap <= swapped;
                dcc_i    <= (swapped ? swapped_i : straight_i) | bit_mask;
                dcc_q    <= (swapped ? swapped_q : straight_q) | bit_mask;
                count    <= settle_wait;
                step     <= Settle;
              end

              Settle: begin
                if (count <= 8'd1) begin
                  det_clk <= 1'b1;
                  count   <= ClockHighCycles;
                  step    <= ClockHigh;
                end else count <= count - 8'd1;
              end

              ClockHigh: begin
                if (count <= 8'd1) begin
                  det_clk <= 1'b0;
                  count   <= ClockLowCycles;
                  step    <= ClockLow;
                end else count <= count - 8'd1;
              end

              // two clocks for the synchroniser
              ClockLow: begin
                if (count <= 8'd1) step <= Decide;
                else count <= count - 8'd1;
              end

              // a low decision means ckp's duty is under half, so the trial bit stays
              Decide: begin
                if (swapped) begin
                  if (!decision_i) swapped_i <= swapped_i | bit_mask;
                  if (!decision_q) swapped_q <= swapped_q | bit_mask;
                end else begin
                  if (!decision_i) straight_i <= straight_i | bit_mask;
                  if (!decision_q) straight_q <= straight_q | bit_mask;
                end
                swapped <= !swapped;
                if (swapped && bit_index == 3'd5) step <= Load;
                else begin
                  if (swapped) bit_index <= bit_index + 3'd1;
                  step <= Set;
                end
              end

              Load: begin
                dcc_i        <= mean_i;
                dcc_q        <= mean_q;
                dcc_written  <= 1'b0;
                det_swap     <= 1'b0;
                train_cycles <= phase_ahead;
                if (bad_i || bad_q) begin
                  timeouts[FlagI] <= bad_i;
                  timeouts[FlagQ] <= bad_q;
                  state           <= Fault;
                end else begin
                  state        <= Taps;
                  count        <= '0;
                  phase_cycles <= '0;
                  phase_ahead  <= 16'd1;
                  {phase_full, ramp_over, train_over, taps_over} <= over_cleared;
                end
              end

              default: step <= Set;
            endcase
          end
        end

        // Post code in and a short hold, then data with the codes already in place. The time-out
        // restarts while the code block works and on every move of the walk, because a write late
        // in the training leaves the block's new pass and a whole walk still to come.
        Taps: begin
          post_code <= post;
          if (!codes_current || walk_moved) begin
            phase_cycles <= '0;
            phase_ahead  <= 16'd1;
            {phase_full, ramp_over, train_over, taps_over} <= over_cleared;
          end
          if (taps_over && codes_current && !walk_moved) begin
            timeouts[FlagTaps] <= 1'b1;
            state              <= Fault;
          end else if (count >= TapsHold && codes_current && walk_arrived) begin
            tx_idle <= 1'b0;
            state   <= Ready;
          end else if (count < TapsHold) begin
            count <= count + 8'd1;
          end
        end

        // A higher post code goes on at once and a lower one once the walk is home, so the walk
        // runs at the higher of the two.
        Ready: begin
          if (post > post_code || walk_arrived) post_code <= post;
          if (dcc_override) begin
            dcc_i       <= dcc_i_written;
            dcc_q       <= dcc_q_written;
            dcc_written <= 1'b1;
          end
        end

        Fault: begin
          tx_idle <= 1'b1;
          det_clk <= 1'b0;
        end

        default: state <= Off;
      endcase
    end
endmodule
