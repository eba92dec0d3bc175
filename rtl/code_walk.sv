// Code walk: moves the modulation and bias DAC codes from where they stand to a target pair, one
// code at a time, so that no word clock steps the pair at once. Each turn picks one code and works
// out the pair after its move over five word clocks, then makes the move only if it raises the
// laser's nominal low level or leaves it at or over the floor at the given post code. A move is
// held for hold word clocks before the next turn, and pavdrive/codes.py holds the same rule.
module code_walk (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target_mod,
  input  logic [5:0] target_bias,
  input  logic [3:0] post,
  input  logic [3:0] hold,
  output logic [5:0] mod_code,
  output logic [5:0] bias_code,
  output logic       arrived,
  output logic       moved
);
  typedef enum logic [2:0] {
    Rest     = 3'd0,
    Products = 3'd1,
    Scale    = 3'd2,
    Limit    = 3'd3,
    Decide   = 3'd4,
    Hold     = 3'd5
  } stage_t;

  localparam logic [5:0]  ModStep   = 6'd4;
  localparam logic [5:0]  IdleMod   = 6'd63;
  localparam logic [5:0]  IdleBias  = 6'd0;
  // 1600 times the floor of 460 units (3.651 mA), the clamp's own margin over 3.5 mA
  localparam logic [20:0] FloorRoom = 21'd736000;

  stage_t      stage;
  logic [3:0]  count;
  logic        follow;
  logic        mod_turn;
  logic        pick_mod;
  logic        rising;
  logic [5:0]  mod_next;
  logic [5:0]  bias_next;
  logic [5:0]  mod_trial;
  logic [5:0]  bias_trial;
  logic        trial_rises;
  logic        trial_moves;
  logic [4:0]  weight;
  logic [10:0] product;
  logic [10:0] mod_units;
  logic [10:0] bias_units;
  logic [10:0] units;
  logic [18:0] half_swing;
  logic [20:0] room;
  logic [20:0] limit;

  // Next bias code of the walk: unary legs one at a time, and a carry of the binary legs in two
  // moves, so every move only switches legs on or only switches them off.
  function automatic logic [5:0] bias_step(input logic [5:0] code, input logic [5:0] target);
    logic [2:0] unary, binary, end_unary, end_binary, missing;
    {unary, binary}         = code;
    {end_unary, end_binary} = target;
    missing                 = end_binary & ~binary;
    if (unary < end_unary) return {unary + 3'd1, binary};
    else if (unary > end_unary) begin
      if (unary - 3'd1 == end_unary && missing != 3'd0) return {unary, binary | missing};
      else return {unary - 3'd1, binary};
    end else if (missing != 3'd0) return {unary, binary | end_binary};
    else return {unary, end_binary};
  endfunction

  // a step toward the target takes the modulation code at most four codes
  function automatic logic [5:0] mod_step(input logic [5:0] code, input logic [5:0] target);
    if (target > code) return (target - code > ModStep) ? code + ModStep : target;
    else return (code - target > ModStep) ? code - ModStep : target;
  endfunction

  // The first turn moves the code that raises the low level: the modulation when it rises,
  // otherwise the bias. The follow turn moves the other one.
  assign pick_mod  = follow ? !mod_turn : target_mod > mod_code;
  assign rising    = pick_mod ? target_mod > mod_code : bias_next > bias_code;
  assign mod_next  = mod_step(mod_code, target_mod);
  assign bias_next = bias_step(bias_code, target_bias);

  assign arrived = stage == Rest && mod_code == target_mod && bias_code == target_bias;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage       <= Rest;
      count       <= '0;
      follow      <= 1'b0;
      mod_turn    <= 1'b0;
      mod_code    <= IdleMod;
      bias_code   <= IdleBias;
      mod_trial   <= IdleMod;
      bias_trial  <= IdleBias;
      trial_rises <= 1'b0;
      trial_moves <= 1'b0;
      weight      <= '0;
      product     <= '0;
      mod_units   <= '0;
      bias_units  <= '0;
      units       <= '0;
      half_swing  <= '0;
      room        <= '0;
      limit       <= '0;
      moved       <= 1'b0;
    end else begin
      moved <= 1'b0;

      case (stage)
        Rest: begin
          if (mod_code != target_mod || bias_code != target_bias) begin
            mod_turn    <= pick_mod;
            mod_trial   <= pick_mod ? mod_next : mod_code;
            bias_trial  <= pick_mod ? bias_code : bias_next;
            trial_rises <= rising;
            trial_moves <= pick_mod ? mod_code != target_mod : bias_code != target_bias;
            weight      <= 5'd16 - {1'b0, post};
            stage       <= Products;
          end else follow <= 1'b0;
        end

        // the floor check, one multiplier or adder a clock
        Products: begin
          product    <= {5'd0, mod_trial} * {6'd0, weight};
          mod_units  <= {5'd0, mod_trial} * 11'd11;
          bias_units <= {5'd0, bias_trial} * 11'd6;
          stage      <= Scale;
        end

        Scale: begin
          half_swing <= {8'd0, product} * 19'd446;
          units      <= mod_units + bias_units;
          stage      <= Limit;
        end

        Limit: begin
          room  <= {10'd0, units} * 21'd1600;
          limit <= {2'd0, half_swing} + FloorRoom;
          stage <= Decide;
        end

        // A turn under way when the target changes still makes its move. That is safe, because
        // the move was checked against the floor on its own, and the next turn heads for the new target.
        Decide: begin
          follow <= !follow;
          if (trial_moves && (trial_rises || room >= limit)) begin
            mod_code  <= mod_trial;
            bias_code <= bias_trial;
            moved     <= 1'b1;
            count     <= hold;
            stage     <= Hold;
          end else stage <= Rest;
        end

        Hold: begin
          if (count <= 4'd1) stage <= Rest;
          else count <= count - 4'd1;
        end

        default: stage <= Rest;
      endcase
    end
endmodule
