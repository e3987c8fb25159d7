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
  output logic       cal_fail,
  output logic       converged
);

  `include "pll_signs.svh"

  // The gain loop reads the residue only while it moves, that is while r'
  // spans ACTIVE_SPREAD codes or more over the last window of ACTIVE_WINDOW
  // edges. That stops the loop at a whole-number FCW and at 20 + 2^-20, where
  // DSM2's idle pattern flips r' on half the edges but keeps it within 3
  // codes, too little for a gradient. The span has no lag, so a residue that
  // ramps slowly near a whole number reads as active in every window.
  localparam int ACTIVE_WINDOW  = 256;
  localparam int ACTIVE_SPREAD  = 8;

  // The gain has converged when its code spans no more than CONVERGED_SPAN
  // and ends within a code of where it began, over a window of
  // CONVERGED_WINDOW edges in which the loop ran throughout.
  localparam int CONVERGED_WINDOW = 8192;
  localparam int CONVERGED_SPAN   = 3;

  // On a busy residue a wrap of r' also votes, weighted by the edges since
  // the last wrap over 2^WRAP_SHIFT. It votes only when the decision changes
  // across the wrap, because the loop's lag on a ramp holds the edges before
  // a wrap off centre.
  localparam int WRAP_SHIFT = 3;
  localparam int WRAP_GAP_MAX = 1023;

  // Once r' goes SLOW_GAP edges or more between wraps, the loop follows its
  // ramp, and the decisions carry the gain error only in the 20 to 30 edges
  // after a wrap, before the loop responds and overshoots. The vote then
  // takes sign(r' - s), with s a mean of r' over about as many edges, and
  // only while r' lies SLOW_DEAD codes or more from s.
  localparam int SLOW_GAP    = 256;
  localparam int SLOW_SHIFT  = 4;
  localparam int SLOW_DEAD   = 16;
  localparam int SLOW_WEIGHT = 8;

  // DSM2 flips r' back and forth across a wrap up to 6 times at 2^-10, so a
  // slow residue is left only after SLOW_FLIPS wraps in a row come early.
  localparam int SLOW_FLIPS  = 15;

  // 6 code bits over 8 fraction bits
  localparam int GAIN_BITS = 14;
  localparam logic [GAIN_BITS-1:0] GAIN_CENTRE = {6'd32, 8'h80};

  // The ranges overlap, so a range step restarts the gain at the code of the
  // new range whose full scale is the rail just left (tt, ss and ff agree to
  // 1.3 codes). The gain must then cross the whole overlap, 11 to 35 codes,
  // before it could rail the other way.
  function automatic logic [5:0] seed_for(input logic [1:0] range_new, input logic lengthen);
    case ({lengthen, range_new})
      3'b1_01: return 6'd11;
      3'b1_10: return 6'd25;
      3'b1_11: return 6'd33;
      3'b0_00: return 6'd53;
      3'b0_01: return 6'd42;
      default: return 6'd35;
    endcase
  endfunction

  typedef struct packed {
    logic [GAIN_BITS-1:0] gain;
    logic [1:0]  range;
    logic        range_stepped;
    logic        range_lengthened;
    logic        cal_fail;
    logic [9:0]  wrap_gap;
    logic        residue_slow;
    logic [3:0]  residue_flips;
    logic [9:0]  residue_short;
    logic [5:0]  residue_low;
    logic [5:0]  residue_high;
    logic [7:0]  window_edges;
    logic        active;
    logic [12:0] converged_edges;
    logic [5:0]  gain_first;
    logic [5:0]  gain_low;
    logic [5:0]  gain_high;
    logic        window_held;
    logic        converged;
  } gain_regs_t;

  gain_regs_t q, d, now, strap;

  always_comb begin
    strap       = '0;
    strap.gain  = {strap_gain, 8'h80};
    strap.range = strap_range;
    strap.residue_low  = strap_code;
    strap.residue_short = {strap_code, 4'd0};
    strap.residue_high = strap_code;
    strap.gain_first  = strap_gain;
    strap.gain_low    = strap_gain;
    strap.gain_high   = strap_gain;
    strap.window_held = 1'b1;
  end

  assign now = fresh ? strap : q;

  // lms inputs
  // The decision for edge k is registered on edge k+1, when r'_k has moved
  // two registers past the code register.
  logic [5:0] code_hist1;
  logic [5:0] lms_code;
  logic [5:0] lms_code_last;
  logic       lms_early_last;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      code_hist1     <= 6'd0;
      lms_code       <= 6'd0;
      lms_code_last  <= 6'd0;
      lms_early_last <= 1'b0;
      lms_early      <= 1'b0;
      lms_window     <= 1'b0;
    end else begin
      code_hist1     <= code;
      lms_code       <= code_hist1;
      lms_code_last  <= lms_code;
      lms_early_last <= lms_early;
      lms_early      <= early;
      lms_window     <= in_window;
    end
  end

  // gain -= sign(e) x sign(r' - 31.5)
  // A fixed centre in place of a running mean m, because m lags a slowly
  // ramping residue near a whole-number FCW and sign(r' - m) then holds one
  // value for hundreds of edges. The offset loop keeps the decisions unbiased.
  logic        fb_late;
  logic        residue_high;
  logic        too_long;
  logic        gain_up;
  logic signed [6:0] residue_step;
  logic        wrapped;
  logic        wrapped_up;
  logic        wrap_gain_up;
  logic [7:0]  wrap_weight;
  logic        centre_vote;
  logic signed [10:0] short_error;
  logic        short_far;
  logic        short_high;
  logic        short_gain_up;
  logic signed [9:0]  gain_step;
  logic signed [15:0] gain_sum;
  logic        gain_rail;
  logic        range_up;
  logic        range_lengthens;
  logic        range_free;
  logic [1:0]  range_next;
  logic        gain_run;
  logic [5:0]  gain_code;

  assign fb_late      = lms_early == SIGN_EARLY_FB_LATE;
  assign residue_high = lms_code[5];
  assign too_long     = fb_late == residue_high;
  assign gain_up      = too_long != SIGN_GAIN_LENGTHENS;

  // a wrap is a jump of half the code range or more between edges
  assign residue_step = $signed({1'b0, lms_code}) - $signed({1'b0, lms_code_last});
  assign wrapped      = residue_step >= 7'sd32 || residue_step <= -7'sd32;
  assign wrapped_up   = lms_code > lms_code_last;
  assign wrap_gain_up = (fb_late == wrapped_up) != SIGN_GAIN_LENGTHENS;
  assign centre_vote  = !now.residue_slow && now.wrap_gap < 10'(SLOW_GAP);
  assign wrap_weight  = wrapped && lms_early != lms_early_last && centre_vote ?
                        8'(now.wrap_gap >> WRAP_SHIFT) : 8'd0;

  // slow residue
  assign short_error  = $signed({1'b0, lms_code, 4'd0}) - $signed({1'b0, now.residue_short});
  assign short_far    = short_error >= $signed(11'(SLOW_DEAD * 16)) ||
                        short_error <= -$signed(11'(SLOW_DEAD * 16));
  assign short_high   = short_error > 0;
  assign short_gain_up = (fb_late == short_high) != SIGN_GAIN_LENGTHENS;

  assign gain_step    = (centre_vote ? (gain_up ? 10'sd1 : -10'sd1) :
                         !now.residue_slow || !short_far ? 10'sd0 :
                         short_gain_up ? 10'(SLOW_WEIGHT) : -10'(SLOW_WEIGHT)) +
                        (wrap_gain_up ? $signed({2'b0, wrap_weight}) : -$signed({2'b0, wrap_weight}));
  assign gain_sum     = $signed({2'b0, now.gain}) + 16'(gain_step);
  assign gain_rail    = gain_sum < 0 || gain_sum > $signed({2'b0, {GAIN_BITS{1'b1}}});
  // a rail that asks for a longer line steps the range the way that lengthens
  // it, and never against an earlier step, so the range cannot hunt
  assign range_lengthens = (gain_step > 0) == SIGN_GAIN_LENGTHENS;
  assign range_up     = range_lengthens == SIGN_RANGE_LENGTHENS;
  assign range_next   = range_up ? now.range + 2'd1 : now.range - 2'd1;
  assign range_free   = (!now.range_stepped || now.range_lengthened == range_lengthens) &&
                        (range_up ? now.range != 2'd3 : now.range != 2'd0);
  assign gain_run     = track && !hold_gain && now.active && !now.cal_fail;
  assign gain_code    = now.gain[13:8];

  always_comb begin
    d = now;

    // waits at mid-code until the pump starts
    if (!run) begin
      d.gain             = GAIN_CENTRE;
      d.range            = range_start;
      d.range_stepped    = 1'b0;
      d.range_lengthened = 1'b0;
      d.cal_fail         = 1'b0;
      d.wrap_gap         = 10'd0;
      d.residue_slow     = 1'b0;
      d.residue_flips    = 4'd0;
      d.residue_short    = {lms_code, 4'd0};
      d.residue_low      = lms_code;
      d.residue_high     = lms_code;
      d.window_edges     = 8'd0;
      d.active           = 1'b0;
      d.converged_edges  = 13'd0;
      d.gain_first       = 6'd32;
      d.gain_low         = 6'd32;
      d.gain_high        = 6'd32;
      d.window_held      = 1'b1;
      d.converged        = 1'b0;
    end else begin
      // residue activity over a window of edges
      d.window_edges = now.window_edges + 8'd1;
      if (lms_code < now.residue_low)
        d.residue_low = lms_code;
      if (lms_code > now.residue_high)
        d.residue_high = lms_code;
      if (now.window_edges == 8'(ACTIVE_WINDOW - 1)) begin
        d.active       = d.residue_high - d.residue_low >= 6'(ACTIVE_SPREAD);
        d.residue_low  = lms_code;
        d.residue_high = lms_code;
      end

      // wraps and the slow residue
      d.residue_short = now.residue_short + 10'(short_error >>> SLOW_SHIFT);
      if (!wrapped && now.wrap_gap != 10'(WRAP_GAP_MAX))
        d.wrap_gap = now.wrap_gap + 10'd1;
      if (wrapped)
        d.wrap_gap = 10'd0;
      if (now.wrap_gap >= 10'(SLOW_GAP)) begin
        d.residue_slow  = 1'b1;
        d.residue_flips = 4'd0;
      end else if (wrapped && now.residue_flips != 4'(SLOW_FLIPS)) begin
        d.residue_flips = now.residue_flips + 4'd1;
      end else if (wrapped) begin
        d.residue_slow  = 1'b0;
      end

      if (gain_run) begin
        if (!gain_rail) begin
          d.gain = GAIN_BITS'(gain_sum);
        end else if (range_free) begin
          d.range            = range_next;
          d.range_stepped    = 1'b1;
          d.range_lengthened = range_lengthens;
          d.gain             = {seed_for(range_next, range_lengthens), 8'h80};
          d.window_held      = 1'b1;
        end else begin
          d.cal_fail = 1'b1;
        end
      end

      // convergence over a window of edges
      d.converged_edges = now.converged_edges + 13'd1;
      if (gain_code < now.gain_low)
        d.gain_low = gain_code;
      if (gain_code > now.gain_high)
        d.gain_high = gain_code;
      if (!gain_run)
        d.window_held = 1'b1;
      if (now.converged_edges == 13'(CONVERGED_WINDOW - 1)) begin
        d.converged   = !d.window_held && d.gain_high - d.gain_low <= 6'(CONVERGED_SPAN) &&
                        gain_code - now.gain_first + 6'd1 <= 6'd2;
        d.gain_first  = gain_code;
        d.gain_low    = gain_code;
        d.gain_high   = gain_code;
        d.window_held = !gain_run;
      end
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign gain      = now.gain[13:8];
  assign range     = now.range;
  assign cal_fail  = now.cal_fail;
  assign converged = q.converged;

endmodule
