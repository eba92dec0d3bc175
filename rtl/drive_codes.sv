// Modulation, bias and post codes for the output stage from the register requests.
// The modulation code is clamped so that the settled laser swing stays within 4.0 mA at the
// worst split and the laser's low level above its floor, and the bias code follows from the
// mean-current target and the clamped modulation. Binary searches find the limits and the bias
// code in a pass of 56 clocks that repeats all the time, and both codes change together at its end.
// A request that changes during a pass restarts the pass, so the codes follow 58 clocks after the
// last write.
module drive_codes (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:0] target_request,
  input  logic [5:0] mod_request,
  input  logic [3:0] post_request,
  output logic [9:0] target,
  output logic [3:0] post,
  output logic [5:0] mod,
  output logic [5:0] bias,
  output logic       current
);
  // Currents are counted in units of 1/126 mA: half a modulation LSB is 11 units and a bias LSB
  // is 6. pavdrive/codes.py holds the same rule.
  localparam logic [9:0]  TargetMin    = 10'd567;  // 4.5 mA
  localparam logic [9:0]  TargetMax    = 10'd693;  // 5.5 mA
  localparam logic [3:0]  PostMax      = 4'd10;
  localparam logic [9:0]  LowFloor     = 10'd463;  // 3.651 mA plus half a bias LSB of rounding
  localparam logic [10:0] SwingProduct = 11'd905;  // mod * (16 - post) at 4.0 mA and a 0.405 split
  localparam logic [9:0]  BiasTop      = 10'd380;  // the bias code passes 63 above this
  localparam logic [3:0]  LastStep     = 4'd13;

  localparam logic [9:0] ResetTarget = 10'd693;
  localparam logic [5:0] ResetMod    = 6'd63;
  localparam logic [3:0] ResetPost   = 4'd3;
  localparam logic [5:0] ResetBias   = 6'd0;

  logic [9:0]  used_target_request;
  logic [5:0]  used_mod_request;
  logic [3:0]  used_post_request;
  logic [9:0]  pass_target_request;
  logic [5:0]  pass_mod_request;
  logic [3:0]  pass_post_request;
  logic [9:0]  pass_target;
  logic [3:0]  pass_post;
  logic [4:0]  pass_weight;
  logic [3:0]  step;
  logic [1:0]  phase;
  logic [5:0]  bit_mask;
  logic [5:0]  highest;
  logic [5:0]  below_lowest;
  logic [5:0]  lowest;
  logic [5:0]  mod_found;
  logic [5:0]  bias_found;
  logic [5:0]  mod_trial;
  logic [5:0]  below_trial;
  logic [5:0]  bias_trial;
  logic [10:0] product;
  logic [19:0] half_swing;
  logic [19:0] low_room;
  logic [9:0]  mod_units;
  logic [9:0]  below_units;
  logic [9:0]  bias_units;
  logic [9:0]  bias_room;
  logic [9:0]  target_room;
  logic [9:0]  target_margin;
  logic [9:0]  bias_floor;
  logic [9:0]  mod_found_units;
  logic [9:0]  target_clamped;
  logic [3:0]  post_clamped;
  logic        request_changed;
  logic        restart;
  logic        pass_end;
  logic        load_pass;

  assign target_clamped = (target_request < TargetMin) ? TargetMin :
                          (target_request > TargetMax) ? TargetMax : target_request;

  assign post_clamped = (post_request > PostMax) ? PostMax : post_request;

  assign request_changed = {target_request, mod_request, post_request}
                           != {pass_target_request, pass_mod_request, pass_post_request};

  // steps 0 to 5 search the modulation limits, 6 clamps, 7 to 12 search the bias code
  assign bit_mask = (step < 4'd6) ? 6'b100000 >> step : 6'b100000 >> (step - 4'd7);

  // Next pass's requests, at the end of a pass or on a restart. pass_end is registered a clock
  // ahead, so the load enable of some forty flops carries no step decode.
  assign load_pass = pass_end || restart;

  // Each step takes four clocks: the trial codes, their products, the scaled product and a
  // comparison. Every multiplier then has a whole clock from registers, and none sits in series
  // with the step decode, another multiplier or a comparator. The first clock also takes the
  // target's offsets and mod_found times 11, so no adder on pass_target or mod_found sits in
  // series with another.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step                <= '0;
      phase               <= '0;
      restart             <= 1'b0;
      pass_end            <= 1'b0;
      used_target_request <= ResetTarget;
      used_mod_request    <= ResetMod;
      used_post_request   <= ResetPost;
      pass_target_request <= ResetTarget;
      pass_mod_request    <= ResetMod;
      pass_post_request   <= ResetPost;
      pass_target         <= ResetTarget;
      pass_post           <= ResetPost;
      pass_weight         <= 5'd16 - {1'b0, ResetPost};
      highest             <= '0;
      below_lowest        <= '0;
      lowest              <= '0;
      mod_found           <= '0;
      bias_found          <= '0;
      mod_trial           <= '0;
      below_trial         <= '0;
      bias_trial          <= '0;
      product             <= '0;
      half_swing          <= '0;
      low_room            <= '0;
      mod_units           <= '0;
      below_units         <= '0;
      bias_units          <= '0;
      bias_room           <= '0;
      target_room         <= '0;
      target_margin       <= '0;
      bias_floor          <= '0;
      mod_found_units     <= '0;
      target              <= ResetTarget;
      post                <= ResetPost;
      mod                 <= ResetMod;
      bias                <= ResetBias;
    end else begin
      // The compare is registered, and the pass restarts a clock later. The restart clears its
      // own flag because the new requests are in the pass registers only after it.
      restart <= request_changed && !restart;

      pass_end <= !restart && phase == 2'd2 && step == LastStep;

      phase <= phase + 2'd1;
      if (phase == 2'd3) step <= (step == LastStep) ? 4'd0 : step + 4'd1;

      case (phase)
        2'd0: begin
          mod_trial       <= highest | bit_mask;
          below_trial     <= below_lowest | bit_mask;
          bias_trial      <= bias_found | bit_mask;
          target_room     <= pass_target + 10'd3;
          target_margin   <= pass_target - LowFloor;
          bias_floor      <= pass_target - BiasTop;
          mod_found_units <= {4'd0, mod_found} * 10'd11;
        end

        2'd1: begin
          product     <= {5'd0, mod_trial} * {6'd0, pass_weight};
          mod_units   <= {4'd0, mod_trial} * 10'd11;
          below_units <= {4'd0, below_trial} * 10'd11;
          bias_units  <= {4'd0, bias_trial} * 10'd6;
          low_room    <= {10'd0, target_margin} * 20'd1600;
        end

        2'd2: begin
          // Ten bits of the product are enough, because a product above 905 fails the swing
          // limit whatever the low level; the narrower multiplier keeps its margin at slow.
          half_swing <= {10'd0, product[9:0]} * 20'd446;
          bias_room  <= target_room - mod_found_units;
          if (step == 4'd6) lowest <= (below_units < bias_floor) ? below_lowest + 6'd1 : below_lowest;
        end

        default: begin
          // modulation limits
          if (step < 4'd6) begin
            if (product <= SwingProduct && half_swing <= low_room && mod_units <= target_room)
              highest <= mod_trial;
            if (below_units < bias_floor) below_lowest <= below_trial;
          end

          // clamp
          if (step == 4'd6)
            mod_found <= (pass_mod_request > highest) ? highest :
                         (pass_mod_request < lowest)  ? lowest  : pass_mod_request;

          // bias code
          if (step > 4'd6 && step < LastStep && bias_units <= bias_room) bias_found <= bias_trial;

          // outputs
          if (pass_end) begin
            target              <= pass_target;
            post                <= pass_post;
            mod                 <= mod_found;
            bias                <= bias_found;
            used_target_request <= pass_target_request;
            used_mod_request    <= pass_mod_request;
            used_post_request   <= pass_post_request;
          end
        end
      endcase

      // A restart overrides the step that the case above took, so new requests in mid-pass
      // start a whole pass.
      if (restart) begin
        step  <= '0;
        phase <= '0;
      end

      if (load_pass) begin
        pass_target_request <= target_request;
        pass_mod_request    <= mod_request;
        pass_post_request   <= post_request;
        pass_target         <= target_clamped;
        pass_post           <= post_clamped;
        pass_weight         <= 5'd16 - {1'b0, post_clamped};
        highest             <= '0;
        below_lowest        <= '0;
        bias_found          <= '0;
      end
    end

  assign current = used_target_request == target_request && used_mod_request == mod_request
                   && used_post_request == post_request;
endmodule
