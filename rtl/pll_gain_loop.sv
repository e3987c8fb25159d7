module pll_gain_loop (
  input  logic       ckfb,
  input  logic       rst_n,
  input  logic       fresh,
  input  logic [5:0] strap_gain,
  input  logic [1:0] strap_range,
  input  logic [5:0] strap_code,

  input  logic       run,
  input  logic       track,
  input  logic       hold_gain,
  input  logic [5:0] code,
  input  logic       early,
  input  logic       in_window,
  input  logic [1:0] range_start,

  output logic       lms_early,
  output logic       lms_window,
  output logic [5:0] gain,
  output logic [1:0] range,
  output logic       cal_fail
);

  `include "pll_signs.svh"

  // The gain loop reads the residue only while it moves. At least
  // ACTIVE_EDGES of ACTIVE_WINDOW edges must find r' ACTIVE_SPREAD codes or
  // more from its mean. That stops the loop at a whole-number FCW and at
  // 20 + 2^-20, where DSM2's idle pattern flips r' on half the edges but
  // keeps it within 3 codes, too little for a gradient.
  localparam int ACTIVE_WINDOW  = 256;
  localparam int ACTIVE_EDGES   = 32;
  localparam int ACTIVE_SPREAD  = 8;

  // 6 code bits over 8 fraction bits
  localparam int GAIN_BITS = 14;
  localparam logic [GAIN_BITS-1:0] GAIN_CENTRE = {6'd32, 8'h80};

  typedef struct packed {
    logic [GAIN_BITS-1:0] gain;
    logic [1:0]  range;
    logic        range_stepped;
    logic        cal_fail;
    logic [13:0] mean;
    logic [7:0]  window_edges;
    logic [8:0]  spread_edges;
    logic        active;
  } gain_regs_t;

  gain_regs_t q, d, now, strap;

  always_comb begin
    strap       = '0;
    strap.gain  = {strap_gain, 8'h80};
    strap.range = strap_range;
    strap.mean  = {strap_code, 8'h00};
  end

  assign now = fresh ? strap : q;

  // lms inputs
  // The decision for edge k is registered on edge k+1, when r'_k has moved
  // two registers past the code register.
  logic [5:0] code_hist1;
  logic [5:0] lms_code;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      code_hist1    <= 6'd0;
      lms_code      <= 6'd0;
      lms_early     <= 1'b0;
      lms_window    <= 1'b0;
    end else begin
      code_hist1    <= code;
      lms_code      <= code_hist1;
      lms_early     <= early;
      lms_window    <= in_window;
    end
  end

  // gain -= sign(e) x sign(r' - m)
  logic        fb_late;
  logic        residue_high;
  logic        residue_low;
  logic        too_long;
  logic        gain_up;
  logic        gain_move;
  logic        gain_rail;
  logic        range_up;
  logic        range_free;
  logic        gain_run;
  logic signed [14:0] mean_error;
  logic        residue_far;

  assign fb_late      = lms_early == SIGN_EARLY_FB_LATE;
  assign residue_high = {lms_code, 8'd0} > now.mean;
  assign residue_low  = {lms_code, 8'd0} < now.mean;
  assign too_long     = fb_late ? residue_high : residue_low;
  assign gain_move    = residue_high | residue_low;
  assign gain_up      = too_long != SIGN_GAIN_LENGTHENS;
  assign gain_rail    = gain_move && (gain_up ? &now.gain : ~|now.gain);
  // a rail that asks for a longer line steps the range the way that lengthens it
  assign range_up     = (gain_up == SIGN_GAIN_LENGTHENS) == SIGN_RANGE_LENGTHENS;
  assign range_free   = !now.range_stepped && (range_up ? now.range != 2'd3 : now.range != 2'd0);
  assign gain_run     = track && !hold_gain && now.active && !now.cal_fail;
  assign mean_error   = $signed({1'b0, lms_code, 8'd0}) - $signed({1'b0, now.mean});
  assign residue_far  = mean_error >= $signed(15'(ACTIVE_SPREAD * 256)) ||
                        mean_error <= -$signed(15'(ACTIVE_SPREAD * 256));

  always_comb begin
    d = now;

    // waits at mid-code until the pump starts
    if (!run) begin
      d.gain          = GAIN_CENTRE;
      d.range         = range_start;
      d.range_stepped = 1'b0;
      d.cal_fail      = 1'b0;
      d.mean          = {lms_code, 8'h00};
      d.window_edges  = 8'd0;
      d.spread_edges  = 9'd0;
      d.active        = 1'b0;
    end else begin
      d.mean = now.mean + 14'(mean_error >>> 8);

      // residue activity over a window of edges
      d.window_edges = now.window_edges + 8'd1;
      if (residue_far)
        d.spread_edges = now.spread_edges + 9'd1;
      if (now.window_edges == 8'(ACTIVE_WINDOW - 1)) begin
        d.active       = d.spread_edges >= 9'(ACTIVE_EDGES);
        d.spread_edges = 9'd0;
      end

      if (gain_run && gain_move) begin
        if (!gain_rail) begin
          d.gain = gain_up ? now.gain + 14'd1 : now.gain - 14'd1;
        end else if (range_free) begin
          d.range         = range_up ? now.range + 2'd1 : now.range - 2'd1;
          d.range_stepped = 1'b1;
          d.gain          = GAIN_CENTRE;
        end else begin
          d.cal_fail = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign gain     = now.gain[13:8];
  assign range    = now.range;
  assign cal_fail = now.cal_fail;

endmodule
