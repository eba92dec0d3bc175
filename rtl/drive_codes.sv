// Modulation, bias and post codes for the output stage from the register requests.
// The modulation code is clamped so that the settled laser swing stays within 4.0 mA at the
// worst split and the laser's low level above its floor, and the bias code follows from the
// mean-current target and the clamped modulation. Binary searches find the limits and the bias
// code in a pass of 14 clocks that repeats all the time, and both codes change together at its end.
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
  localparam int TargetMin    = 567;   // 4.5 mA
  localparam int TargetMax    = 693;   // 5.5 mA
  localparam int PostMax      = 10;
  localparam int LowFloor     = 460;   // 3.651 mA, 0.15 mA over the 3.5 mA limit
  localparam int Rounding     = 3;     // half a bias LSB
  localparam int SwingProduct = 990;   // mod * (16 - post) at 4.0 mA and a 0.37 split
  localparam int HalfSwingNum = 407;
  localparam int HalfSwingDen = 1600;
  localparam int HalfModLsb   = 11;
  localparam int BiasLsb      = 6;
  localparam int BiasTop      = 63 * BiasLsb + Rounding - 1;
  localparam logic [3:0] LastStep = 4'd13;

  localparam logic [9:0] ResetTarget = 10'd693;
  localparam logic [5:0] ResetMod    = 6'd63;
  localparam logic [3:0] ResetPost   = 4'd3;
  localparam logic [5:0] ResetBias   = 6'd0;

  logic [9:0] pass_target_request;
  logic [5:0] pass_mod_request;
  logic [3:0] pass_post_request;
  logic [9:0] used_target_request;
  logic [5:0] used_mod_request;
  logic [3:0] used_post_request;
  logic [9:0] pass_target;
  logic [3:0] pass_post;
  logic [3:0] step;
  logic [5:0] bit_mask;
  logic [5:0] highest;
  logic [5:0] below_lowest;
  logic [5:0] lowest;
  logic [5:0] mod_found;
  logic [5:0] bias_found;
  logic [5:0] mod_trial;
  logic [5:0] below_trial;
  logic [5:0] bias_trial;
  logic       mod_fits;
  logic       below_needs_more;
  logic       trial_needs_more;
  logic       bias_fits;

  // clamped requests of this pass
  assign pass_target = (pass_target_request < 10'(TargetMin)) ? 10'(TargetMin) :
                       (pass_target_request > 10'(TargetMax)) ? 10'(TargetMax) : pass_target_request;
  assign pass_post   = (pass_post_request > 4'(PostMax)) ? 4'(PostMax) : pass_post_request;

  // steps 0 to 5 search the modulation limits, 7 to 12 the bias code
  assign bit_mask    = (step < 4'd6) ? 6'b100000 >> step : 6'b100000 >> (step - 4'd7);
  assign mod_trial   = highest | bit_mask;
  assign below_trial = below_lowest | bit_mask;
  assign bias_trial  = bias_found | bit_mask;

  always_comb begin
    int product;
    product          = int'(mod_trial) * (16 - int'(pass_post));
    mod_fits         = product <= SwingProduct
                       && HalfSwingNum * product <= HalfSwingDen * (int'(pass_target) - LowFloor - Rounding)
                       && HalfModLsb * int'(mod_trial) <= int'(pass_target) + Rounding;
    trial_needs_more = int'(pass_target) - HalfModLsb * int'(below_trial) > BiasTop;
    below_needs_more = int'(pass_target) - HalfModLsb * int'(below_lowest) > BiasTop;
    bias_fits        = BiasLsb * int'(bias_trial) <= int'(pass_target) - HalfModLsb * int'(mod_found) + Rounding;
  end

  // below_lowest is the largest code at which the bias code would pass 63
  assign lowest = below_needs_more ? below_lowest + 6'd1 : below_lowest;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step                <= '0;
      pass_target_request <= ResetTarget;
      pass_mod_request    <= ResetMod;
      pass_post_request   <= ResetPost;
      used_target_request <= ResetTarget;
      used_mod_request    <= ResetMod;
      used_post_request   <= ResetPost;
      highest             <= '0;
      below_lowest        <= '0;
      mod_found           <= '0;
      bias_found          <= '0;
      target              <= ResetTarget;
      post                <= ResetPost;
      mod                 <= ResetMod;
      bias                <= ResetBias;
    end else begin
      step <= (step == LastStep) ? '0 : step + 4'd1;

      // modulation limits
      if (step < 4'd6) begin
        if (mod_fits) highest <= mod_trial;
        if (trial_needs_more) below_lowest <= below_trial;
      end

      // clamp
      if (step == 4'd6)
        mod_found <= (pass_mod_request > highest) ? highest :
                     (pass_mod_request < lowest)  ? lowest  : pass_mod_request;

      // bias code
      if (step > 4'd6 && step < LastStep && bias_fits) bias_found <= bias_trial;

      // outputs, and the requests for the next pass
      if (step == LastStep) begin
        target              <= pass_target;
        post                <= pass_post;
        mod                 <= mod_found;
        bias                <= bias_found;
        used_target_request <= pass_target_request;
        used_mod_request    <= pass_mod_request;
        used_post_request   <= pass_post_request;
        pass_target_request <= target_request;
        pass_mod_request    <= mod_request;
        pass_post_request   <= post_request;
        highest             <= '0;
        below_lowest        <= '0;
        bias_found          <= '0;
      end
    end

  assign current = used_target_request == target_request && used_mod_request == mod_request
                   && used_post_request == post_request;
endmodule
