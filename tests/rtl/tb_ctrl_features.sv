`timescale 1ps / 1fs

module tb_ctrl_features;

  // 0 all, 1 band search, 2 monitor, 3 lock, 4 calibration loops
  parameter int PART = 0;
  parameter int SEED = 7;

  localparam real T_REF = 4000.0;
  localparam real FRACTION = 1048576.0;

  logic        ckref = 1'b0;
  logic        ckfb = 1'b0;
  logic        ckpre = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic        in_window = 1'b0;
  logic [3:0]  cfg_addr = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;

  logic        strap_preset = 1'b0;
  logic [24:0] strap_fcw = 25'd0;
  logic [2:0]  strap_band = 3'd0;
  logic [1:0]  strap_range = 2'd0;
  logic [5:0]  strap_gain = 6'd32;
  logic [5:0]  strap_code = 6'd0;
  logic [5:0]  strap_skew = 6'd32;

  logic [4:0]  mmd_p;
  logic [5:0]  dcdl_code;
  logic [5:0]  dcdl_gain;
  logic [1:0]  dcdl_range;
  logic [2:0]  band;
  logic [5:0]  skew;
  logic        cp_en, lf_preset, bias_pd, lock, cal_fail, mon_flag;

  pll_ctrl dut (
    .ckref(ckref), .ckfb(ckfb), .ckpre(ckpre), .rst_n(rst_n),
    .early(early), .in_window(in_window),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
    .strap_preset(strap_preset), .strap_fcw(strap_fcw), .strap_band(strap_band),
    .strap_range(strap_range), .strap_gain(strap_gain), .strap_code(strap_code),
    .strap_skew(strap_skew), .strap_dsm1(14'd0), .strap_dsm2(14'd0),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  // clocks
  // ckfb follows ckref by 30 ps. The oscillator is ideal: during band search
  // it runs at the band's frequency at vmid, otherwise at FCW x f_ref scaled
  // by freq_error.
  real band_ghz [8];
  real freq_error = 0.0;
  real fcw_value = 20.0;

  always #(T_REF / 2.0) ckref = ~ckref;
  always @(ckref) ckfb <= #30.0 ckref;

  function automatic real vco_ghz();
    if (lf_preset)
      return band_ghz[band];
    return fcw_value * 0.25 * (1.0 + freq_error);
  endfunction

  always begin
    #(4000.0 / vco_ghz());
    ckpre = ~ckpre;
  end

  int checks = 0;
  int failures = 0;

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0t ps: %s", $realtime, message);
    end
  endtask

  function automatic logic [24:0] fcw_word(input real value);
    return 25'(longint'(value * FRACTION));
  endfunction

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ckref);
    cfg_addr = address;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge ckref);
    cfg_we = 1'b0;
    cfg_addr = 4'd0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    cfg_addr = address;
    #1.0;
    value = cfg_rdata;
  endtask

  task automatic commit(input real value);
    logic [24:0] word;
    word = fcw_word(value);
    write_register(4'd0, word[15:0]);
    write_register(4'd1, {7'd0, word[24:16]});
    write_register(4'd2, 16'h0008);
  endtask

  task automatic start(input bit preset, input real value, input logic [5:0] gain_value,
                       input logic [1:0] range_value);
    rst_n = 1'b0;
    strap_preset = preset;
    strap_fcw = fcw_word(value);
    strap_band = 3'd4;
    strap_range = range_value;
    strap_gain = gain_value;
    fcw_value = value;
    freq_error = 0.0;
    #1.0;
    repeat (2) @(posedge ckref);
    #100.0;
    rst_n = 1'b1;
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ckref);
      #1.0;
      reached = dut.seq == state;
    end
  endtask

  // band search: the band nearest the target must be kept
  task automatic search_case(input string name, input real value, input real scale, input int expect_band,
                             input int expect_range);
    bit reached;
    logic [15:0] count;
    real ratio;
    int expected_count;

    for (int b = 0; b < 8; b++)
      band_ghz[b] = scale * 3.72 * (1.1 ** b);
    start(1'b0, 20.0, 6'd32, 2'd1);
    repeat (4) @(posedge ckref);
    fcw_value = value;
    commit(value);
    wait_state(3'd2, 1000, reached);
    expect_true(reached, {name, ": band search after bias settling"});
    wait_state(3'd3, 700, reached);
    expect_true(reached, {name, ": acquisition after band search"});
    expect_true(int'(band) == expect_band, $sformatf("%s: band %0d, expected %0d", name, band, expect_band));
    repeat (3) @(posedge ckref);
    #1.0;
    expect_true(cp_en && !lf_preset, {name, ": pump on after band search"});
    repeat (4) @(posedge ckfb);
    #1.0;
    expect_true(int'(dcdl_range) == expect_range,
                $sformatf("%s: range %0d, expected %0d", name, dcdl_range, expect_range));
    expect_true(dcdl_gain == 6'd32 && skew == 6'd32, {name, ": gain and skew at mid-code"});

    // the last count is the fourth, of band b + 1 (band 0 when every step went high)
    read_register(4'd8, count);
    ratio = real'(count) / (16.0 * value);
    expected_count = 0;
    for (int b = 0; b < 8; b++) begin
      int c;
      c = int'(band_ghz[b] * 4.0 * 128.0 / 8.0);
      if ($abs(real'(c - int'(count))) <= 1.0)
        expected_count = c;
    end
    expect_true(expected_count != 0, $sformatf("%s: search count %0d matches no band", name, count));
    $display("%s: band %0d, range %0d, last count %0d (%0.4f of the target)", name, band, dcdl_range, count,
             ratio);
  endtask

  // monitor: counts at the ideal frequency, then a 0.5 % step in the middle of a sub-window
  task automatic monitor_case();
    bit reached;
    logic [15:0] reading;
    int expected, sub_windows;
    real t_step;

    start(1'b1, 20.4375, 6'd32, 2'd1);
    wait_state(3'd4, 300, reached);
    expect_true(reached, "monitor: preset reaches track");
    repeat (8 * 512 + 8) @(posedge ckref);
    read_register(4'd5, reading);
    expected = int'(20.4375 * 512.0);
    expect_true($abs(real'(int'(reading) - expected)) <= 2.0,
                $sformatf("monitor: reads %0d, expected %0d", reading, expected));
    expect_true(!mon_flag, "monitor: no flag at the right frequency");

    // 0.25 % is inside the limit
    freq_error = 0.0025;
    repeat (12 * 512) @(posedge ckref);
    expect_true(!mon_flag, "monitor: no flag at 0.25 %");
    freq_error = 0.0;
    repeat (9 * 512) @(posedge ckref);
    expect_true(!mon_flag, "monitor: no flag once back on frequency");

    repeat (256) @(posedge ckref);
    t_step = $realtime;
    freq_error = -0.005;
    sub_windows = 0;
    while (!mon_flag && sub_windows < 16) begin
      repeat (512) @(posedge ckref);
      sub_windows++;
      if (sub_windows == 4)
        expect_true(!mon_flag, "monitor: no flag with 4 of 8 sub-windows off by 0.5 %");
    end
    expect_true(mon_flag, "monitor: -0.5 % flagged");
    expect_true(($realtime - t_step) / T_REF <= 4096.0,
                $sformatf("monitor: flagged %0.0f cycles after the step", ($realtime - t_step) / T_REF));
    $display("monitor: reads %0d at 20.4375, -0.5 %% flagged %0.0f reference cycles after the step",
             reading, ($realtime - t_step) / T_REF);
    freq_error = 0.005;
    repeat (16 * 512) @(posedge ckref);
    expect_true(mon_flag, "monitor: +0.5 % flagged");
    freq_error = 0.0;
    repeat (9 * 512) @(posedge ckref);
    expect_true(!mon_flag, "monitor: flag clears once back on frequency");
  endtask

  // lock: the window flops as an ideal pattern
  int window_misses_left = 0;
  bit window_miss_all = 1'b0;

  always @(posedge ckfb) begin
    bit hit;
    hit = !window_miss_all && window_misses_left == 0;
    if (window_misses_left > 0)
      window_misses_left--;
    in_window <= #300.0 hit;
  end

  task automatic lock_case();
    bit reached;
    logic [15:0] status;

    window_miss_all = 1'b0;
    start(1'b1, 20.4375, 6'd32, 2'd1);
    wait_state(3'd4, 300, reached);
    expect_true(reached, "lock: preset reaches track");
    repeat (500) @(posedge ckfb);
    expect_true(!lock, "lock: not before 512 hits");
    window_misses_left = 1;
    repeat (40) @(posedge ckfb);
    expect_true(!lock, "lock: a miss restarts the count");
    repeat (520) @(posedge ckfb);
    #1.0;
    expect_true(lock, "lock: set after 512 hits in a row");
    read_register(4'd3, status);
    expect_true(status[0], "lock: status reads lock");
    window_misses_left = 3;
    repeat (20) @(posedge ckfb);
    expect_true(lock, "lock: kept over 3 misses in a row");
    window_misses_left = 4;
    repeat (20) @(posedge ckfb);
    expect_true(!lock, "lock: lost on 4 misses in a row");
    repeat (600) @(posedge ckfb);
    expect_true(lock, "lock: regained");

    // a monitor flag drops lock
    freq_error = 0.01;
    repeat (9 * 512) @(posedge ckref);
    expect_true(mon_flag && !lock, "lock: lost on a monitor flag");
    freq_error = 0.0;
    repeat (9 * 512 + 600) @(posedge ckref);
    expect_true(!mon_flag && lock, "lock: regained after the flag clears");
  endtask

  // calibration loops around an ideal delay line and BBPD
  // The line's full scale is fs_unit x 1.27^range x 191 / (191 - gain), the
  // period is one, and ckfb lands (code - 31.5) x (full scale - period) / 64
  // plus a static offset after ckref, in ps of a 196 ps period.
  real fs_unit = 0.8;
  real offset_ps = 0.0;
  int  noise_seed = SEED;

  always @(posedge ckfb) begin
    real full_scale, error_ps;
    full_scale = fs_unit * (1.27 ** real'(dcdl_range)) * 191.0 / (191.0 - real'(dcdl_gain));
    error_ps = (real'(dcdl_code) - 31.5) * (full_scale - 1.0) * 196.0 / 64.0 + offset_ps
               + real'($dist_uniform(noise_seed, -500, 500)) * 1.0e-3;
    // a higher skew delays ckfb inside the BBPD
    error_ps += (real'(skew) - 32.0) * 1.5;
    early <= #300.0 error_ps > 0.0;
  end

  function automatic real unit_for(input int range_value, input real gain_value);
    return (191.0 - gain_value) / 191.0 / (1.27 ** real'(range_value));
  endfunction

  task automatic loop_case(input string name, input real value, input logic [5:0] gain_start,
                           input real gain_true, input int range_start, input real offset, input int edges,
                           input bit expect_hold, input bit expect_fail, input int expect_range);
    logic [5:0] gain_now;
    real skew_expected;

    fs_unit = unit_for(1, gain_true);
    offset_ps = offset;
    start(1'b1, value, gain_start, 2'(range_start));
    write_register(4'd2, 16'h0000);
    repeat (edges) @(posedge ckfb);
    #1.0;
    gain_now = dcdl_gain;
    skew_expected = 32.0 - offset / 1.5;
    if (expect_fail) begin
      expect_true(cal_fail, {name, ": cal_fail set"});
    end else begin
      expect_true(!cal_fail, {name, ": no cal_fail"});
      expect_true(int'(dcdl_range) == expect_range,
                  $sformatf("%s: range %0d, expected %0d", name, dcdl_range, expect_range));
      if (expect_hold)
        expect_true(gain_now == gain_start, $sformatf("%s: gain held at %0d, now %0d", name, gain_start,
                                                      gain_now));
      else
        expect_true($abs(real'(gain_now) - gain_true) <= 2.0,
                    $sformatf("%s: gain %0d, expected %0.1f", name, gain_now, gain_true));
      // a held gain leaves a static error that the offset loop takes up
      if (!expect_hold)
        expect_true($abs(real'(skew) - skew_expected) <= 2.5,
                    $sformatf("%s: skew %0d, expected %0.1f", name, skew, skew_expected));
    end
    $display("%s: gain %0d, skew %0d, range %0d, cal_fail %0d after %0d edges", name, gain_now, skew,
             dcdl_range, cal_fail, edges);
  endtask

  initial begin
    rst_n = 1'b0;
    for (int b = 0; b < 8; b++)
      band_ghz[b] = 3.72 * (1.1 ** b);
    #1.0;

    if (PART == 0 || PART == 1) begin
      // bands 3.72 GHz x 1.1^b at vmid
      search_case("search 20.4375", 20.4375, 1.0, 3, 1);
      search_case("search 21.5", 21.5, 1.0, 4, 1);
      search_case("search 16.0", 16.0, 1.0, 1, 2);
      search_case("search 24.0", 24.0, 1.0, 5, 0);
      search_case("search 24.0, fast part", 24.0, 1.15, 4, 0);
      search_case("search 16.0, every band fast", 16.0, 1.5, 0, 2);
      search_case("search 24.0, every band slow", 24.0, 0.5, 7, 0);
    end
    if (PART == 0 || PART == 2)
      monitor_case();
    if (PART == 0 || PART == 3)
      lock_case();
    if (PART == 0 || PART == 4) begin
      loop_case("lms 20.4375 from mid-code", 20.4375, 6'd32, 40.0, 1, 0.0, 30000, 0, 0, 1);
      loop_case("lms 20+1/64 from mid-code", 20.0 + 1.0 / 64.0, 6'd32, 24.0, 1, 0.0, 30000, 0, 0, 1);
      loop_case("lms 20.4375 from 8 % high", 20.4375, 6'd44, 32.0, 1, 0.0, 30000, 0, 0, 1);
      loop_case("offset +10 ps", 20.4375, 6'd32, 36.0, 1, 10.0, 30000, 0, 0, 1);
      loop_case("offset -10 ps", 20.4375, 6'd32, 28.0, 1, -10.0, 30000, 0, 0, 1);
      loop_case("hold at fcw 20", 20.0, 6'd32, 40.0, 1, 0.0, 10000, 1, 0, 1);
      loop_case("hold at fcw 20+2^-20", 20.0 + 1.0 / FRACTION, 6'd32, 40.0, 1, 0.0, 10000, 1, 0, 1);
      // at range 0 the line needs gain 66, so the gain rails and the range steps up once
      loop_case("range step up", 20.4375, 6'd50, 32.0, 0, 0.0, 40000, 0, 0, 1);
      // the line is too long at every gain of ranges 1 and 0
      loop_case("cal_fail", 20.4375, 6'd20, -100.0, 1, 0.0, 40000, 0, 1, 0);
    end

    $display("tb_ctrl_features PART=%0d: %0d checks, %0d failures", PART, checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
