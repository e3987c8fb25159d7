module pll_ctrl
  import pll_ctrl_pkg::*;
#(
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
  input  logic [5:0]  strap_skew,
  input  logic [13:0] strap_dsm1,
  input  logic [13:0] strap_dsm2,

  output logic [4:0]  mmd_p,
  output logic [5:0]  dcdl_code,
  output logic [5:0]  dcdl_gain,
  output logic [1:0]  dcdl_range,
  output logic [2:0]  band,
  output logic [5:0]  skew,
  output logic        cp_en,
  output logic        lf_preset,
  output logic        bias_pd,
  output logic        lock,
  output logic        cal_fail,
  output logic        mon_flag
);

  // ckref
  logic        ref_fresh;
  logic [24:0] ref_fcw;
  logic [24:0] ref_fcw_q;
  logic        commit_restart;
  logic        commit_pending;
  logic        commit_toggle_q;
  logic        ramp_q;
  logic        dither_en_q;
  logic        hold_gain_q;
  logic        hold_offset_q;
  seq_state_t  seq;
  logic        track_q;
  logic [9:0]  seq_count;
  logic        search_start;
  logic        search_run;
  logic        search_restart;
  logic        search_done;
  logic        cp_en_q;
  logic [1:0]  search_range;
  logic [11:0] search_count;
  logic [11:0] ckpre_now;
  logic        ack;
  logic        lock_seen;
  logic        converged_seen;
  logic        view_load;
  logic [14:0] view_word;
  logic [15:0] mon_sum;

  // ckfb
  logic        fb_fresh;
  logic [24:0] fb_fcw;
  logic        fb_ack;
  logic        run;
  logic        track;
  logic        dither_en;
  logic        hold_gain;
  logic        hold_offset;
  logic        mon_seen;
  logic signed [6:0] dsm_y;
  logic        lms_early;
  logic        lms_window;
  logic        lock_q;
  logic        gain_converged;

  pll_strap_load strap_load (
    .ckref    (ckref),
    .ckfb     (ckfb),
    .rst_n    (rst_n),
    .ref_fresh(ref_fresh),
    .fb_fresh (fb_fresh)
  );

  pll_regs regs (
    .ckref          (ckref),
    .rst_n          (rst_n),
    .fresh          (ref_fresh),
    .cfg_addr       (cfg_addr),
    .cfg_wdata      (cfg_wdata),
    .cfg_we         (cfg_we),
    .cfg_rdata      (cfg_rdata),
    .strap_preset   (strap_preset),
    .strap_fcw      (strap_fcw),
    .strap_range    (strap_range),
    .strap_gain     (strap_gain),
    .strap_skew     (strap_skew),
    .ack            (ack),
    .commit_restart (commit_restart),
    .commit_pending (commit_pending),
    .commit_toggle_q(commit_toggle_q),
    .ramp_q         (ramp_q),
    .fcw            (ref_fcw),
    .fcw_q          (ref_fcw_q),
    .dither_en_q    (dither_en_q),
    .hold_gain_q    (hold_gain_q),
    .hold_offset_q  (hold_offset_q),
    .view_load      (view_load),
    .view_word      (view_word),
    .seq            (seq),
    .band           (band),
    .search_count   (search_count),
    .lock           (lock_seen),
    .converged      (converged_seen),
    .mon_flag       (mon_flag),
    .mon_sum        (mon_sum)
  );

  pll_sequencer sequencer (
    .ckref         (ckref),
    .rst_n         (rst_n),
    .fresh         (ref_fresh),
    .strap_preset  (strap_preset),
    .restart       (commit_restart),
    .search_restart(search_restart),
    .search_done   (search_done),
    .seq           (seq),
    .track_q       (track_q),
    .count         (seq_count),
    .search_start  (search_start),
    .search_run    (search_run),
    .cp_en         (cp_en),
    .cp_en_q       (cp_en_q),
    .lf_preset     (lf_preset),
    .bias_pd       (bias_pd)
  );

  pll_band_search band_search (
    .ckref         (ckref),
    .rst_n         (rst_n),
    .fresh         (ref_fresh),
    .strap_band    (strap_band),
    .strap_range   (strap_range),
    .fcw           (ref_fcw),
    .ckpre_now     (ckpre_now),
    .count         (seq_count),
    .search_start  (search_start),
    .search_run    (search_run),
    .search_restart(search_restart),
    .search_done   (search_done),
    .band          (band),
    .range         (search_range),
    .search_count  (search_count)
  );

  pll_monitor monitor (
    .ckref    (ckref),
    .rst_n    (rst_n),
    .seq      (seq),
    .restart  (commit_pending),
    .ckpre_now(ckpre_now),
    .fcw      (ref_fcw),
    .mon_q    (mon_flag),
    .mon_sum  (mon_sum)
  );

  pll_sync_ref sync_ref (
    .ckref        (ckref),
    .ckfb         (ckfb),
    .ckpre        (ckpre),
    .rst_n        (rst_n),
    .fb_ack       (fb_ack),
    .lock_q       (lock_q),
    .converged_q  (gain_converged),
    .view_range   (dcdl_range),
    .view_gain    (dcdl_gain),
    .view_skew    (skew),
    .view_cal_fail(cal_fail),
    .ckpre_now    (ckpre_now),
    .ack          (ack),
    .lock         (lock_seen),
    .converged    (converged_seen),
    .view_load    (view_load),
    .view_word    (view_word)
  );

  pll_sync_fb sync_fb (
    .ckfb           (ckfb),
    .rst_n          (rst_n),
    .fresh          (fb_fresh),
    .strap_preset   (strap_preset),
    .strap_fcw      (strap_fcw),
    .cp_en_q        (cp_en_q),
    .track_q        (track_q),
    .dither_en_q    (dither_en_q),
    .hold_gain_q    (hold_gain_q),
    .hold_offset_q  (hold_offset_q),
    .mon_q          (mon_flag),
    .commit_toggle_q(commit_toggle_q),
    .ramp_q         (ramp_q),
    .fcw_q          (ref_fcw_q),
    .fcw            (fb_fcw),
    .fb_ack         (fb_ack),
    .run            (run),
    .track          (track),
    .dither_en      (dither_en),
    .hold_gain      (hold_gain),
    .hold_offset    (hold_offset),
    .mon_flag       (mon_seen)
  );

  pll_dsm2 dsm2 (
    .ckfb      (ckfb),
    .rst_n     (rst_n),
    .fresh     (fb_fresh),
    .strap_dsm1(strap_dsm1),
    .strap_dsm2(strap_dsm2),
    .run       (run),
    .dither_en (dither_en),
    .fraction  (fb_fcw[19:0]),
    .dsm_y     (dsm_y)
  );

  pll_acc1 #(
    .RATIO_AHEAD(RATIO_AHEAD)
  ) acc1 (
    .ckfb         (ckfb),
    .rst_n        (rst_n),
    .fresh        (fb_fresh),
    .strap_fcw_top(strap_fcw[24:19]),
    .strap_code   (strap_code),
    .run          (run),
    .fcw_top      (fb_fcw[24:19]),
    .dsm_y        (dsm_y),
    .ratio        (mmd_p),
    .code         (dcdl_code)
  );

  pll_gain_loop gain_loop (
    .ckfb       (ckfb),
    .rst_n      (rst_n),
    .fresh      (fb_fresh),
    .strap_gain (strap_gain),
    .strap_range(strap_range),
    .strap_code (strap_code),
    .run        (run),
    .track      (track),
    .hold_gain  (hold_gain),
    .code       (dcdl_code),
    .early      (early),
    .in_window  (in_window),
    .range_start(search_range),
    .lms_early  (lms_early),
    .lms_window (lms_window),
    .gain       (dcdl_gain),
    .range      (dcdl_range),
    .cal_fail   (cal_fail),
    .converged  (gain_converged)
  );

  pll_offset_loop offset_loop (
    .ckfb       (ckfb),
    .rst_n      (rst_n),
    .fresh      (fb_fresh),
    .strap_skew (strap_skew),
    .run        (run),
    .track      (track),
    .hold_offset(hold_offset),
    .lms_early  (lms_early),
    .skew       (skew)
  );

  pll_lock_detect lock_detect (
    .ckfb      (ckfb),
    .rst_n     (rst_n),
    .fresh     (fb_fresh),
    .track     (track),
    .mon_flag  (mon_seen),
    .lms_window(lms_window),
    .lock      (lock),
    .lock_q    (lock_q)
  );

endmodule
