// RATIO_AHEAD sets how far the MMD ratio runs ahead of the DCDL code.
// With 0, the ratio written at ckfb edge k-1 sets the divider cycle that ends
// at edge k, so ratio and code leave ACC1 in the same step.
// With 1, the MMD has already sampled its ratio for that cycle when edge k-1
// writes, so the written ratio sets the cycle that ends at edge k+1. ACC1 then
// runs one step ahead and its residue waits one register before it becomes
// the code, which keeps every edge's ratio and code from the same step.
module pll_ctrl #(
  parameter bit RATIO_AHEAD = 1'b1
) (
  input  logic        ckref,
  input  logic        ckfb,
  input  logic        ckpre,
  input  logic        rst_n,

  input  logic        early,
  input  logic        in_window,

  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  input  logic        cfg_we,
  output logic [15:0] cfg_rdata,

  input  logic        strap_preset,
  input  logic [24:0] strap_fcw,
  input  logic [2:0]  strap_band,
  input  logic [1:0]  strap_range,
  input  logic [5:0]  strap_gain,
  input  logic [5:0]  strap_code,
  input  logic [4:0]  strap_skew,
  input  logic [13:0] strap_dsm1,
  input  logic [13:0] strap_dsm2,

  output logic [4:0]  mmd_p,
  output logic [5:0]  dcdl_code,
  output logic [5:0]  dcdl_gain,
  output logic [1:0]  dcdl_range,
  output logic [2:0]  band,
  output logic [4:0]  skew,
  output logic        cp_en,
  output logic        lf_preset,
  output logic        bias_pd,
  output logic        lock,
  output logic        cal_fail,
  output logic        mon_flag
);

  `include "pll_signs.svh"

  localparam logic [3:0]  ADDR_FCW_LOW      = 4'd0;
  localparam logic [3:0]  ADDR_FCW_HIGH     = 4'd1;
  localparam logic [3:0]  ADDR_CONTROL      = 4'd2;
  localparam logic [3:0]  ADDR_STATUS       = 4'd3;
  localparam logic [3:0]  ADDR_CAL          = 4'd4;
  localparam logic [3:0]  ADDR_MONITOR      = 4'd5;
  localparam logic [3:0]  ADDR_RUN_FCW_LOW  = 4'd6;
  localparam logic [3:0]  ADDR_RUN_FCW_HIGH = 4'd7;
  localparam logic [3:0]  ADDR_SEARCH       = 4'd8;
  localparam logic [22:0] DITHER_SEED       = 23'h2b5c91;

  localparam logic [24:0] FCW_LOWEST  = 25'd16 << 20;
  localparam logic [24:0] FCW_HIGHEST = 25'd24 << 20;

  // The oscillator's quiet supply settles with a time constant of 0.76 us
  // at ss, and 5 of them are 3.8 us, 951 reference cycles.
  localparam int BIAS_SETTLE_CYCLES = 960;

  // A band change reaches the ring through the band buffers within a few
  // ns, but a count taken at once would still hold up to 4 cycles of the old
  // band in the synchroniser and snapshot pipeline. 8 cycles cover both.
  localparam int BAND_SETTLE_CYCLES = 8;
  localparam int BAND_COUNT_CYCLES  = 128;
  localparam int LMS_SETTLE_CYCLES  = 256;
  localparam int SUBWINDOW_CYCLES   = 512;

  // The gain loop reads the residue only while it moves. At least
  // ACTIVE_EDGES of ACTIVE_WINDOW edges must find r' ACTIVE_SPREAD codes or
  // more from its mean. That stops the loop at a whole-number FCW and at
  // 20 + 2^-20, where DSM2's idle pattern flips r' on half the edges but
  // keeps it within 3 codes, too little for a gradient.
  localparam int ACTIVE_WINDOW  = 256;
  localparam int ACTIVE_EDGES   = 32;
  localparam int ACTIVE_SPREAD  = 8;

  localparam int LOCK_HITS   = 512;
  localparam int LOCK_MISSES = 4;

  // gain loop: 6 code bits over 8 fraction bits
  // offset loop: 5 code bits over 9 fraction bits, so the skew moves at most
  // 1 ps in 512 decisions. That is 8 periods of the slowest residue pattern
  // the gain loop reads (64 edges at 20+1/64), so the threshold cannot follow
  // the pattern and eat the gain loop's gradient.
  localparam int GAIN_BITS = 14;
  localparam int SKEW_BITS = 14;
  localparam logic [GAIN_BITS-1:0] GAIN_CENTRE = {6'd32, 8'h80};
  localparam logic [SKEW_BITS-1:0] SKEW_CENTRE = {5'(SKEW_MID), 9'h100};

  typedef enum logic [2:0] {
    SEQ_IDLE    = 3'd0,
    SEQ_SETTLE  = 3'd1,
    SEQ_SEARCH  = 3'd2,
    SEQ_ACQUIRE = 3'd3,
    SEQ_TRACK   = 3'd4
  } seq_state_t;

  typedef struct packed {
    logic [24:0] fcw;
    logic [15:0] staged_low;
    logic [8:0]  staged_high;
    logic        dither_en;
    logic        hold_offset;
    logic        hold_gain;
    logic        commit_wanted;
    logic        commit_toggle;
    logic        fcw_refused;
    seq_state_t  seq;
    logic [9:0]  count;
    logic        counting;
    logic [1:0]  step;
    logic [2:0]  trial;
    logic [2:0]  lower;
    logic        lower_known;
    logic [11:0] lower_count;
    logic [11:0] upper_count;
    logic [11:0] count_start;
    logic [11:0] search_count;
    logic [2:0]  band;
    logic [1:0]  range;
    logic        cp_en;
    logic        lf_preset;
    logic        bias_pd;
    logic [1:0]  view_range;
    logic [5:0]  view_gain;
    logic [4:0]  view_skew;
    logic        view_cal_fail;
  } ref_regs_t;

  typedef struct packed {
    logic [24:0] fcw;
    logic        preset_run;
    logic [13:0] dsm_e1;
    logic [13:0] dsm_e2;
    logic [5:0]  acc_r;
    logic [5:0]  code_ahead;
    logic [5:0]  code;
    logic [4:0]  ratio;
    logic [GAIN_BITS-1:0] gain;
    logic [SKEW_BITS-1:0] skew;
    logic [1:0]  range;
    logic        range_stepped;
    logic        cal_fail;
    logic [13:0] mean;
    logic [7:0]  window_edges;
    logic [8:0]  spread_edges;
    logic        active;
    logic [9:0]  hits;
    logic [2:0]  misses;
    logic        lock;
  } fb_regs_t;

  // round to nearest, so the fraction stays in [-1/2, 1/2)
  function automatic logic [4:0] integer_ratio(input logic [5:0] fcw_top);
    logic [5:0] rounded;
    rounded = {1'b0, fcw_top[5:1]} + {5'd0, fcw_top[0]};
    if (rounded < 6'd16)
      return 5'd16;
    else if (rounded > 6'd24)
      return 5'd24;
    else
      return rounded[4:0];
  endfunction

  // dcdl range from N and band
  // The line must span one VCO period, 4 ns / N, with the gain near
  // mid-code. Bench dcdl trims 4 GHz to range 2 at tt and ss and 6 GHz to
  // range 0, but ff needs one range more (6 GHz at range 1). The ss line is
  // no longer than the tt line at range 1, so a slow part keeps the typical
  // column. A part is fast when band search keeps a band below the lowest
  // band that tt keeps for this N (bench vco at vmid).
  function automatic logic [1:0] range_for(input logic [4:0] n, input logic [2:0] band_kept);
    logic [2:0] typical_low_band;
    logic [1:0] typical_range;
    logic [1:0] fast_range;
    case (n)
      5'd16:   begin typical_low_band = 3'd1; typical_range = 2'd2; fast_range = 2'd3; end
      5'd17:   begin typical_low_band = 3'd1; typical_range = 2'd1; fast_range = 2'd2; end
      5'd18:   begin typical_low_band = 3'd2; typical_range = 2'd1; fast_range = 2'd2; end
      5'd19:   begin typical_low_band = 3'd2; typical_range = 2'd1; fast_range = 2'd2; end
      5'd20:   begin typical_low_band = 3'd3; typical_range = 2'd1; fast_range = 2'd1; end
      5'd21:   begin typical_low_band = 3'd4; typical_range = 2'd1; fast_range = 2'd1; end
      5'd22:   begin typical_low_band = 3'd4; typical_range = 2'd0; fast_range = 2'd1; end
      5'd23:   begin typical_low_band = 3'd5; typical_range = 2'd0; fast_range = 2'd1; end
      default: begin typical_low_band = 3'd5; typical_range = 2'd0; fast_range = 2'd1; end
    endcase
    return band_kept < typical_low_band ? fast_range : typical_range;
  endfunction

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] value;
    value[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // strap load
  // Each domain reads its straps in place of its registers from reset until
  // the first clock edge after it. That is an asynchronous strap load built
  // from flops with a constant reset, which the stock flop mapping accepts.
  logic      ref_fresh;
  logic      fb_fresh;
  ref_regs_t ref_q, ref_d, ref_now, ref_strap;
  fb_regs_t  fb_q, fb_d, fb_now, fb_strap;

  always_comb begin
    ref_strap               = '0;
    ref_strap.fcw           = strap_fcw;
    ref_strap.staged_low    = strap_fcw[15:0];
    ref_strap.staged_high   = strap_fcw[24:16];
    ref_strap.hold_offset   = strap_preset;
    ref_strap.hold_gain     = strap_preset;
    if (strap_preset)
      ref_strap.seq         = SEQ_ACQUIRE;
    else
      ref_strap.seq         = SEQ_IDLE;
    // the pump waits for the first reference edge after reset, so a preset
    // phase is not pumped while reset is held
    ref_strap.cp_en         = 1'b0;
    ref_strap.lf_preset     = ~strap_preset;
    ref_strap.bias_pd       = ~strap_preset;
    ref_strap.band          = strap_band;
    ref_strap.range         = strap_range;
    ref_strap.view_range    = strap_range;
    ref_strap.view_gain     = strap_gain;
    ref_strap.view_skew     = strap_skew;

    fb_strap                = '0;
    fb_strap.fcw            = strap_fcw;
    fb_strap.preset_run     = strap_preset;
    fb_strap.dsm_e1         = strap_dsm1;
    fb_strap.dsm_e2         = strap_dsm2;
    fb_strap.acc_r          = strap_code;
    fb_strap.code_ahead     = strap_code;
    fb_strap.code           = strap_code;
    fb_strap.ratio          = integer_ratio(strap_fcw[24:19]);
    fb_strap.gain           = {strap_gain, 8'h80};
    fb_strap.skew           = {strap_skew, 9'h100};
    fb_strap.range          = strap_range;
    fb_strap.mean           = {strap_code, 8'h00};
  end

  assign ref_now = ref_fresh ? ref_strap : ref_q;
  assign fb_now  = fb_fresh ? fb_strap : fb_q;

  // ckpre counter, gray coded for the crossing into ckref
  logic [11:0] pre_count;
  logic [11:0] pre_gray;
  logic [11:0] pre_next;

  assign pre_next = pre_count + 12'd1;

  always_ff @(posedge ckpre or negedge rst_n) begin
    if (!rst_n) begin
      pre_count <= 12'd0;
      pre_gray  <= 12'd0;
    end else begin
      pre_count <= pre_next;
      pre_gray  <= pre_next ^ (pre_next >> 1);
    end
  end

  // crossings into ckref
  logic [11:0] pre_sync1, pre_sync2, ckpre_now;
  logic [1:0]  ack_sync;
  logic [1:0]  lock_sync;
  logic [1:0]  view_sync;
  logic        view_seen;
  logic        fb_ack;
  logic        view_toggle;
  logic [13:0] view_word;

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      pre_sync1 <= 12'd0;
      pre_sync2 <= 12'd0;
      ckpre_now <= 12'd0;
      ack_sync  <= 2'b00;
      lock_sync <= 2'b00;
      view_sync <= 2'b00;
      view_seen <= 1'b0;
    end else begin
      pre_sync1 <= pre_gray;
      pre_sync2 <= pre_sync1;
      ckpre_now <= gray_to_binary(pre_sync2);
      ack_sync  <= {ack_sync[0], fb_ack};
      lock_sync <= {lock_sync[0], fb_q.lock};
      view_sync <= {view_sync[0], view_toggle};
      view_seen <= view_sync[1];
    end
  end

  wire commit_pending = ref_now.commit_toggle != ack_sync[1];

  // monitor
  logic [8:0]  sub_timer;
  logic [11:0] sub_start;
  logic [11:0] sub_counts [8];
  logic [15:0] mon_sum;
  logic [3:0]  sub_filled;
  logic        mon_q;
  logic [11:0] sub_now;
  logic [15:0] sum_next;
  logic signed [29:0] mon_error;
  logic [29:0] mon_magnitude;
  logic [39:0] mon_error_scaled;
  logic [39:0] mon_limit;

  assign sub_now   = ckpre_now - sub_start;
  assign sum_next  = mon_sum + {4'd0, sub_now} - {4'd0, sub_counts[7]};
  // sum x 2^11 against the FCW in units of 2^-20, flagged above 0.3 %
  assign mon_error = $signed({3'd0, sum_next, 11'd0}) - $signed({5'd0, ref_now.fcw});
  assign mon_magnitude = mon_error[29] ? 30'(-mon_error) : 30'(mon_error);
  assign mon_error_scaled = {10'd0, mon_magnitude} * 40'd1000;
  assign mon_limit = {15'd0, ref_now.fcw} * 40'd3;

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      sub_timer  <= 9'd0;
      sub_start  <= 12'd0;
      mon_sum    <= 16'd0;
      sub_filled <= 4'd0;
      mon_q      <= 1'b0;
      for (int i = 0; i < 8; i++)
        sub_counts[i] <= 12'd0;
    end else if (ref_now.seq != SEQ_TRACK) begin
      sub_timer  <= 9'd0;
      sub_start  <= ckpre_now;
      mon_sum    <= 16'd0;
      sub_filled <= 4'd0;
      mon_q      <= 1'b0;
      for (int i = 0; i < 8; i++)
        sub_counts[i] <= 12'd0;
    end else begin
      sub_timer <= sub_timer + 9'd1;
      if (sub_timer == 9'(SUBWINDOW_CYCLES - 1)) begin
        sub_start     <= ckpre_now;
        sub_counts[0] <= sub_now;
        for (int i = 1; i < 8; i++)
          sub_counts[i] <= sub_counts[i - 1];
        mon_sum <= sum_next;
        if (sub_filled < 4'd8)
          sub_filled <= sub_filled + 4'd1;
        if (sub_filled >= 4'd7)
          mon_q <= mon_error_scaled > mon_limit;
      end
    end
  end

  // register port
  always_comb begin
    case (cfg_addr)
      ADDR_FCW_LOW:      cfg_rdata = ref_now.staged_low;
      ADDR_FCW_HIGH:     cfg_rdata = {7'd0, ref_now.staged_high};
      ADDR_CONTROL:      cfg_rdata = {13'd0, ref_now.hold_gain, ref_now.hold_offset, ref_now.dither_en};
      ADDR_STATUS:       cfg_rdata = {3'd0, ref_now.view_range, ref_now.band, ref_now.seq,
                                      ref_now.commit_wanted | commit_pending, ref_now.fcw_refused,
                                      mon_q, ref_now.view_cal_fail, lock_sync[1]};
      ADDR_CAL:          cfg_rdata = {3'd0, ref_now.view_skew, 2'd0, ref_now.view_gain};
      ADDR_MONITOR:      cfg_rdata = mon_sum;
      ADDR_RUN_FCW_LOW:  cfg_rdata = ref_now.fcw[15:0];
      ADDR_RUN_FCW_HIGH: cfg_rdata = {7'd0, ref_now.fcw[24:16]};
      ADDR_SEARCH:       cfg_rdata = {4'd0, ref_now.search_count};
      default:           cfg_rdata = 16'd0;
    endcase
  end

  // band search arithmetic, counts against FCW x 16 in units of 2^-20
  logic [11:0] measured;
  logic [24:0] staged_fcw;
  logic [4:0]  search_n;
  logic        trial_slow;
  logic [2:0]  trial_mask;
  logic [2:0]  trial_kept;
  logic [11:0] lower_count;
  logic [11:0] upper_count;
  logic signed [28:0] lower_gap;
  logic signed [28:0] upper_gap;
  logic [2:0]  band_kept;

  assign measured    = ckpre_now - ref_now.count_start;
  assign staged_fcw  = {ref_now.staged_high, ref_now.staged_low};
  assign search_n    = integer_ratio(ref_now.fcw[24:19]);
  assign trial_slow  = {measured, 16'd0} <= {3'd0, ref_now.fcw};
  assign trial_mask  = 3'b100 >> ref_now.step;
  assign trial_kept  = trial_slow ? ref_now.trial : ref_now.trial & ~trial_mask;

  // the fourth count measured band 0 when every step went high, else b + 1
  assign lower_count = ref_now.trial == ref_now.lower ? measured : ref_now.lower_count;
  assign upper_count = ref_now.trial == ref_now.lower ? ref_now.upper_count : measured;
  assign lower_gap   = $signed({4'd0, ref_now.fcw}) - $signed({1'b0, lower_count, 16'd0});
  assign upper_gap   = $signed({1'b0, upper_count, 16'd0}) - $signed({4'd0, ref_now.fcw});
  assign band_kept   = upper_gap < lower_gap ? ref_now.lower + 3'd1 : ref_now.lower;

  // sequencer
  function automatic ref_regs_t search_start(input ref_regs_t regs);
    ref_regs_t next;
    next             = regs;
    next.seq         = SEQ_SEARCH;
    next.count       = 10'd0;
    next.counting    = 1'b0;
    next.step        = 2'd0;
    next.trial       = 3'b100;
    next.band        = 3'b100;
    next.lower       = 3'd0;
    next.lower_known = 1'b0;
    return next;
  endfunction

  function automatic ref_regs_t search_end(input ref_regs_t regs, input logic [2:0] band_value,
                                           input logic [4:0] n);
    ref_regs_t next;
    next       = regs;
    next.seq   = SEQ_ACQUIRE;
    next.count = 10'd0;
    next.step  = 2'd0;
    next.band  = band_value;
    next.range = range_for(n, band_value);
    return next;
  endfunction

  always_comb begin
    ref_d = ref_now;

    // commit, held off while the last word is still crossing
    if (ref_now.commit_wanted && !commit_pending) begin
      ref_d.commit_wanted = 1'b0;
      if (staged_fcw >= FCW_LOWEST && staged_fcw <= FCW_HIGHEST) begin
        ref_d.fcw           = staged_fcw;
        ref_d.commit_toggle = ~ref_now.commit_toggle;
        ref_d.fcw_refused   = 1'b0;
        if (ref_now.seq == SEQ_IDLE) begin
          ref_d.seq   = SEQ_SETTLE;
          ref_d.count = 10'd0;
        end else if (ref_now.seq != SEQ_SETTLE) begin
          ref_d = search_start(ref_d);
        end
      end else begin
        ref_d.fcw_refused = 1'b1;
      end
    end else begin
      case (ref_now.seq)
        SEQ_SETTLE: begin
          ref_d.count = ref_now.count + 10'd1;
          if (ref_now.count == 10'(BIAS_SETTLE_CYCLES - 1))
            ref_d = search_start(ref_d);
        end

        // three binary steps, then the fourth count and the choice
        SEQ_SEARCH: begin
          ref_d.count = ref_now.count + 10'd1;
          if (!ref_now.counting) begin
            if (ref_now.count == 10'(BAND_SETTLE_CYCLES - 1)) begin
              ref_d.counting    = 1'b1;
              ref_d.count       = 10'd0;
              ref_d.count_start = ckpre_now;
            end
          end else if (ref_now.count == 10'(BAND_COUNT_CYCLES - 1)) begin
            ref_d.search_count = measured;
            ref_d.counting     = 1'b0;
            ref_d.count        = 10'd0;
            if (ref_now.step == 2'd3) begin
              ref_d = search_end(ref_d, band_kept, search_n);
            end else begin
              if (trial_slow) begin
                ref_d.lower       = ref_now.trial;
                ref_d.lower_known = 1'b1;
                ref_d.lower_count = measured;
              end else begin
                ref_d.upper_count = measured;
              end
              ref_d.step = ref_now.step + 2'd1;
              if (ref_now.step != 2'd2)
                ref_d.trial = trial_kept | (trial_mask >> 1);
              else if (!ref_d.lower_known)
                ref_d.trial = 3'd0;
              else
                ref_d.trial = trial_kept + 3'd1;
              ref_d.band = ref_d.trial;
              if (ref_now.step == 2'd2 && trial_kept == 3'd7)
                ref_d = search_end(ref_d, 3'd7, search_n);
            end
          end
        end

        SEQ_ACQUIRE: begin
          ref_d.count = ref_now.count + 10'd1;
          if (ref_now.count == 10'(LMS_SETTLE_CYCLES - 1))
            ref_d.seq = SEQ_TRACK;
        end

        default: ;
      endcase
    end

    ref_d.cp_en     = ref_now.seq == SEQ_ACQUIRE || ref_now.seq == SEQ_TRACK;
    ref_d.lf_preset = !ref_d.cp_en;
    ref_d.bias_pd   = ref_now.seq == SEQ_IDLE;

    if (cfg_we) begin
      case (cfg_addr)
        ADDR_FCW_LOW:  ref_d.staged_low  = cfg_wdata;
        ADDR_FCW_HIGH: ref_d.staged_high = cfg_wdata[8:0];
        ADDR_CONTROL: begin
          ref_d.dither_en   = cfg_wdata[0];
          ref_d.hold_offset = cfg_wdata[1];
          ref_d.hold_gain   = cfg_wdata[2];
          if (cfg_wdata[3])
            ref_d.commit_wanted = 1'b1;
        end
        default: ;
      endcase
    end

    if (view_sync[1] != view_seen)
      {ref_d.view_range, ref_d.view_gain, ref_d.view_skew, ref_d.view_cal_fail} = view_word;
  end

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      ref_fresh <= 1'b1;
      ref_q     <= '0;
    end else begin
      ref_fresh <= 1'b0;
      ref_q     <= ref_d;
    end
  end

  // crossings into ckfb
  // Only flop outputs cross. The FCW word is held until its toggle comes
  // back, and the range from band search settles a reference cycle before
  // the pump starts and two ckfb edges before the gain loop loads it.
  logic [1:0] acquire_sync;
  logic [1:0] track_sync;
  logic [1:0] dither_sync;
  logic [1:0] hold_gain_sync;
  logic [1:0] hold_offset_sync;
  logic [1:0] mon_sync;
  logic [1:0] toggle_sync;
  logic       toggle_seen;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      acquire_sync     <= 2'b00;
      track_sync       <= 2'b00;
      dither_sync      <= 2'b00;
      hold_gain_sync   <= 2'b00;
      hold_offset_sync <= 2'b00;
      mon_sync         <= 2'b00;
      toggle_sync      <= 2'b00;
      toggle_seen      <= 1'b0;
    end else begin
      acquire_sync     <= {acquire_sync[0], ref_q.cp_en};
      track_sync       <= {track_sync[0], ref_q.seq == SEQ_TRACK};
      dither_sync      <= {dither_sync[0], ref_q.dither_en};
      hold_gain_sync   <= {hold_gain_sync[0], ref_q.hold_gain};
      hold_offset_sync <= {hold_offset_sync[0], ref_q.hold_offset};
      mon_sync         <= {mon_sync[0], mon_q};
      toggle_sync      <= {toggle_sync[0], ref_q.commit_toggle};
      toggle_seen      <= toggle_sync[1];
    end
  end

  assign fb_ack = toggle_seen;

  logic acquire_seen;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      acquire_seen <= 1'b0;
    else
      acquire_seen <= acquire_sync[1];
  end

  // a preset run ends when the sequencer leaves acquisition
  wire acquire_ended = acquire_seen & ~acquire_sync[1];
  wire run = fb_now.preset_run | acquire_sync[1];
  wire track = run & track_sync[1];

  // dsm2, second-order error feedback
  logic [22:0] dither_lfsr;
  logic        dither_bit;
  logic [20:0] dsm_x;
  logic [20:0] dsm_v;
  logic signed [6:0] dsm_y;
  logic [13:0] dsm_e;

  assign dither_bit = dither_sync[1] & dither_lfsr[0];
  assign dsm_x = {fb_now.fcw[19], fb_now.fcw[19:0]} + {20'd0, dither_bit};
  assign dsm_v = dsm_x + {6'd0, fb_now.dsm_e1, 1'b0} - {7'd0, fb_now.dsm_e2};

  // truncation to 1/64 is a floor, the dropped bits are the fed-back error
  assign dsm_y = dsm_v[20:14];
  assign dsm_e = dsm_v[13:0];

  // acc1
  logic [7:0] acc_sum;
  logic [1:0] acc_carry;
  logic [5:0] acc_r_next;
  logic [4:0] n_ratio;

  assign acc_sum    = {2'b00, fb_now.acc_r} + {dsm_y[6], dsm_y};
  assign acc_carry  = acc_sum[7:6];
  assign acc_r_next = acc_sum[5:0];
  assign n_ratio    = integer_ratio(fb_now.fcw[24:19]);

  // lms inputs
  // The decision for edge k is registered on edge k+1, when r'_k has moved
  // two registers past the code register.
  logic [5:0] code_hist1;
  logic [5:0] lms_code;
  logic       lms_early;
  logic       lms_window;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      code_hist1    <= 6'd0;
      lms_code      <= 6'd0;
      lms_early     <= 1'b0;
      lms_window    <= 1'b0;
    end else begin
      code_hist1    <= fb_now.code;
      lms_code      <= code_hist1;
      lms_early     <= early;
      lms_window    <= in_window;
    end
  end

  // gain loop: gain -= sign(e) x sign(r' - m)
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
  logic        skew_run;
  logic        skew_up;
  logic signed [14:0] mean_error;
  logic        residue_far;

  assign fb_late      = lms_early == SIGN_EARLY_FB_LATE;
  assign residue_high = {lms_code, 8'd0} > fb_now.mean;
  assign residue_low  = {lms_code, 8'd0} < fb_now.mean;
  assign too_long     = fb_late ? residue_high : residue_low;
  assign gain_move    = residue_high | residue_low;
  assign gain_up      = too_long != SIGN_GAIN_LENGTHENS;
  assign gain_rail    = gain_move && (gain_up ? &fb_now.gain : ~|fb_now.gain);
  // a rail that asks for a longer line steps the range the way that lengthens it
  assign range_up     = (gain_up == SIGN_GAIN_LENGTHENS) == SIGN_RANGE_LENGTHENS;
  assign range_free   = !fb_now.range_stepped && (range_up ? fb_now.range != 2'd3 : fb_now.range != 2'd0);
  assign gain_run     = track && !hold_gain_sync[1] && fb_now.active && !fb_now.cal_fail;
  assign skew_run     = track && !hold_offset_sync[1];
  // many early = 1 decisions lower the skew when a higher skew makes early = 1 likelier
  assign skew_up      = lms_early != SIGN_SKEW_RAISES_EARLY;
  assign mean_error   = $signed({1'b0, lms_code, 8'd0}) - $signed({1'b0, fb_now.mean});
  assign residue_far  = mean_error >= $signed(15'(ACTIVE_SPREAD * 256)) ||
                        mean_error <= -$signed(15'(ACTIVE_SPREAD * 256));

  always_comb begin
    fb_d = fb_now;

    if (toggle_sync[1] != toggle_seen)
      fb_d.fcw = ref_q.fcw;

    if (acquire_ended)
      fb_d.preset_run = 1'b0;

    if (run) begin
      fb_d.dsm_e1     = dsm_e;
      fb_d.dsm_e2     = fb_now.dsm_e1;
      fb_d.acc_r      = acc_r_next;
      fb_d.code_ahead = acc_r_next;
      fb_d.code       = RATIO_AHEAD ? fb_now.code_ahead : acc_r_next;
      fb_d.ratio      = n_ratio + {{3{acc_carry[1]}}, acc_carry};
    end else begin
      fb_d.ratio      = n_ratio;
    end

    // loops wait at mid-code until the pump starts
    if (!run) begin
      fb_d.gain          = GAIN_CENTRE;
      fb_d.skew          = SKEW_CENTRE;
      fb_d.range         = ref_now.range;
      fb_d.range_stepped = 1'b0;
      fb_d.cal_fail      = 1'b0;
      fb_d.mean          = {lms_code, 8'h00};
      fb_d.window_edges  = 8'd0;
      fb_d.spread_edges  = 9'd0;
      fb_d.active        = 1'b0;
    end else begin
      fb_d.mean = fb_now.mean + 14'(mean_error >>> 8);

      // residue activity over a window of edges
      fb_d.window_edges = fb_now.window_edges + 8'd1;
      if (residue_far)
        fb_d.spread_edges = fb_now.spread_edges + 9'd1;
      if (fb_now.window_edges == 8'(ACTIVE_WINDOW - 1)) begin
        fb_d.active       = fb_d.spread_edges >= 9'(ACTIVE_EDGES);
        fb_d.spread_edges = 9'd0;
      end

      if (gain_run && gain_move) begin
        if (!gain_rail) begin
          fb_d.gain = gain_up ? fb_now.gain + 14'd1 : fb_now.gain - 14'd1;
        end else if (range_free) begin
          fb_d.range         = range_up ? fb_now.range + 2'd1 : fb_now.range - 2'd1;
          fb_d.range_stepped = 1'b1;
          fb_d.gain          = GAIN_CENTRE;
        end else begin
          fb_d.cal_fail = 1'b1;
        end
      end

      if (skew_run) begin
        if (skew_up && !(&fb_now.skew))
          fb_d.skew = fb_now.skew + 14'd1;
        else if (!skew_up && |fb_now.skew)
          fb_d.skew = fb_now.skew - 14'd1;
      end
    end

    // lock: 512 window hits in a row, lost on 4 misses in a row
    if (!track || mon_sync[1]) begin
      fb_d.hits   = 10'd0;
      fb_d.misses = 3'd0;
      fb_d.lock   = 1'b0;
    end else if (lms_window) begin
      fb_d.misses = 3'd0;
      if (fb_now.hits != 10'(LOCK_HITS))
        fb_d.hits = fb_now.hits + 10'd1;
      if (fb_now.hits == 10'(LOCK_HITS - 1))
        fb_d.lock = 1'b1;
    end else begin
      fb_d.hits = 10'd0;
      if (fb_now.misses != 3'(LOCK_MISSES))
        fb_d.misses = fb_now.misses + 3'd1;
      if (fb_now.misses == 3'(LOCK_MISSES - 1))
        fb_d.lock = 1'b0;
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      fb_fresh    <= 1'b1;
      fb_q        <= '0;
      dither_lfsr <= DITHER_SEED;
    end else begin
      fb_fresh <= 1'b0;
      fb_q     <= fb_d;
      if (run)
        dither_lfsr <= {dither_lfsr[21:0], dither_lfsr[22] ^ dither_lfsr[17]};
    end
  end

  // calibration view for the register port, posted every 16 edges so that
  // it holds still while ckref copies it
  logic [3:0] view_count;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      view_count  <= 4'd0;
      view_toggle <= 1'b0;
      view_word   <= 14'd0;
    end else begin
      view_count <= view_count + 4'd1;
      if (view_count == 4'd0) begin
        view_word   <= {fb_now.range, fb_now.gain[13:8], fb_now.skew[13:9],
                        fb_now.cal_fail};
        view_toggle <= ~view_toggle;
      end
    end
  end

  // outputs
  assign mmd_p      = fb_now.ratio;
  assign dcdl_code  = fb_now.code;
  assign dcdl_gain  = fb_now.gain[13:8];
  assign dcdl_range = fb_now.range;
  assign skew       = fb_now.skew[13:9];
  assign band       = ref_now.band;
  assign cp_en      = ref_now.cp_en;
  assign lf_preset  = ref_now.lf_preset;
  assign bias_pd    = ref_now.bias_pd;
  assign lock       = fb_now.lock;
  assign cal_fail   = fb_now.cal_fail;
  assign mon_flag   = mon_q;

endmodule
