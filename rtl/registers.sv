// Register block on the word clock. Writes land on the clock edge, reads come one clock later,
// and a value out of range reads back clamped.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // control
  output logic        enable,
  output logic        prbs_on,
  output logic        dcc_override,
  output logic [9:0]  target_request,
  output logic [5:0]  mod_request,
  output logic [3:0]  post_request,
  output logic [5:0]  dcc_i_written,
  output logic [5:0]  dcc_q_written,
  output logic [7:0]  settle_wait,
  output logic [3:0]  ramp_interval,
  output logic [15:0] ramp_limit,
  output logic [15:0] train_limit,
  output logic [15:0] taps_limit,

  // read back
  input  logic [9:0]  target,
  input  logic [5:0]  mod,
  input  logic [5:0]  bias,
  input  logic [3:0]  post,
  input  logic [5:0]  dcc_i,
  input  logic [5:0]  dcc_q,
  input  logic        ready,
  input  logic        fault_timeout,
  input  logic        dcc_written,
  input  logic [3:0]  timeouts,
  input  logic [2:0]  state,
  input  logic        codes_current,
  input  logic [5:0]  straight_i,
  input  logic [5:0]  swapped_i,
  input  logic [5:0]  straight_q,
  input  logic [5:0]  swapped_q,
  input  logic [15:0] train_cycles
);
  localparam logic [4:0] AddrControl     = 5'd0;
  localparam logic [4:0] AddrStatus      = 5'd1;
  localparam logic [4:0] AddrTarget      = 5'd2;
  localparam logic [4:0] AddrMod         = 5'd3;
  localparam logic [4:0] AddrPost        = 5'd4;
  localparam logic [4:0] AddrDccI        = 5'd5;
  localparam logic [4:0] AddrDccQ        = 5'd6;
  localparam logic [4:0] AddrSettleWait  = 5'd7;
  localparam logic [4:0] AddrRampStep    = 5'd8;
  localparam logic [4:0] AddrRampLimit   = 5'd9;
  localparam logic [4:0] AddrTrainLimit  = 5'd10;
  localparam logic [4:0] AddrTapsLimit   = 5'd11;
  localparam logic [4:0] AddrBias        = 5'd12;
  localparam logic [4:0] AddrResultI     = 5'd13;
  localparam logic [4:0] AddrResultQ     = 5'd14;
  localparam logic [4:0] AddrTrainCycles = 5'd15;

  localparam logic [7:0] SettleMin = 8'd4;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      prbs_on        <= 1'b1;
      dcc_override   <= 1'b0;
      target_request <= 10'd693;
      mod_request    <= 6'd63;
      post_request   <= 4'd3;
      dcc_i_written  <= 6'd32;
      dcc_q_written  <= 6'd32;
      settle_wait    <= 8'd64;
      ramp_interval  <= 4'd4;
      ramp_limit     <= 16'd1024;
      train_limit    <= 16'd2000;
      taps_limit     <= 16'd64;
    end else if (we) begin
      case (addr)
        AddrControl:    {dcc_override, prbs_on, enable} <= wdata[2:0];
        AddrTarget:     target_request <= (|wdata[15:10]) ? 10'h3ff : wdata[9:0];
        AddrMod:        mod_request    <= (|wdata[15:6]) ? 6'd63 : wdata[5:0];
        AddrPost:       post_request   <= (|wdata[15:4]) ? 4'd15 : wdata[3:0];
        AddrDccI:       dcc_i_written  <= (|wdata[15:6]) ? 6'd63 : wdata[5:0];
        AddrDccQ:       dcc_q_written  <= (|wdata[15:6]) ? 6'd63 : wdata[5:0];
        AddrSettleWait: settle_wait    <= (|wdata[15:8]) ? 8'd255 :
                                          (wdata[7:0] < SettleMin) ? SettleMin : wdata[7:0];
        AddrRampStep:   ramp_interval  <= (|wdata[15:4]) ? 4'd15 :
                                          (wdata[3:0] == 4'd0) ? 4'd1 : wdata[3:0];
        AddrRampLimit:  ramp_limit     <= wdata;
        AddrTrainLimit: train_limit    <= wdata;
        AddrTapsLimit:  taps_limit     <= wdata;
        default: ;
      endcase
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        AddrControl:     rdata <= {13'd0, dcc_override, prbs_on, enable};
        AddrStatus:      rdata <= {5'd0, state, dcc_written, codes_current, timeouts, fault_timeout, ready};
        AddrTarget:      rdata <= {6'd0, target};
        AddrMod:         rdata <= {10'd0, mod};
        AddrPost:        rdata <= {12'd0, post};
        AddrDccI:        rdata <= {10'd0, dcc_i};
        AddrDccQ:        rdata <= {10'd0, dcc_q};
        AddrSettleWait:  rdata <= {8'd0, settle_wait};
        AddrRampStep:    rdata <= {12'd0, ramp_interval};
        AddrRampLimit:   rdata <= ramp_limit;
        AddrTrainLimit:  rdata <= train_limit;
        AddrTapsLimit:   rdata <= taps_limit;
        AddrBias:        rdata <= {10'd0, bias};
        AddrResultI:     rdata <= {2'd0, swapped_i, 2'd0, straight_i};
        AddrResultQ:     rdata <= {2'd0, swapped_q, 2'd0, straight_q};
        AddrTrainCycles: rdata <= train_cycles;
        default:         rdata <= '0;
      endcase
endmodule
