`timescale 1ps / 1fs

module tb_pll_ctrl;

  parameter bit RATIO_AHEAD = 1'b1;

  localparam int  CYCLES    = 4096;
  localparam real FB_PERIOD = 4000.0;
  localparam real FRACTION  = 1048576.0;

  logic        ckref = 1'b0;
  logic        ckfb  = 1'b0;
  logic        ckpre = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic        in_window = 1'b0;
  logic [3:0]  cfg_addr = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;

  logic        strap_preset = 1'b1;
  logic [24:0] strap_fcw = 25'd0;
  logic [2:0]  strap_band = 3'd0;
  logic [1:0]  strap_range = 2'd0;
  logic [5:0]  strap_gain = 6'd0;
  logic [5:0]  strap_code = 6'd0;
  logic [5:0]  strap_skew = 6'd32;
  logic [13:0] strap_dsm1 = 14'd0;
  logic [13:0] strap_dsm2 = 14'd0;

  logic [4:0]  mmd_p;
  logic [5:0]  dcdl_code;
  logic [5:0]  dcdl_gain;
  logic [1:0]  dcdl_range;
  logic [2:0]  band;
  logic [5:0]  skew;
  logic        cp_en;
  logic        lf_preset;
  logic        bias_pd;
  logic        lock;
  logic        cal_fail;
  logic        mon_flag;

  pll_ctrl #(.RATIO_AHEAD(RATIO_AHEAD)) dut (
    .ckref(ckref), .ckfb(ckfb), .ckpre(ckpre), .rst_n(rst_n),
    .early(early), .in_window(in_window),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
    .strap_preset(strap_preset), .strap_fcw(strap_fcw), .strap_band(strap_band),
    .strap_range(strap_range), .strap_gain(strap_gain), .strap_code(strap_code),
    .strap_skew(strap_skew), .strap_dsm1(strap_dsm1), .strap_dsm2(strap_dsm2),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  // clocks, ckref offset from ckfb
  always #(FB_PERIOD / 2.0) ckfb = ~ckfb;
  initial begin
    #1000.0;
    forever #2000.0 ckref = ~ckref;
  end
  always #640.0 ckpre = ~ckpre;

  int checks = 0;
  int failures = 0;

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $realtime, message);
    end
  endtask

  // Icarus misreads $isunknown of a concatenation, so an x anywhere is found
  // through the reduction xor
  function automatic bit outputs_known();
    return (^{mmd_p, dcdl_code, dcdl_gain, dcdl_range, band, skew, cp_en,
              lf_preset, bias_pd, lock, cal_fail, mon_flag, cfg_rdata}) !== 1'bx;
  endfunction

  function automatic int integer_of(input logic [24:0] fcw);
    int n;
    n = int'(fcw[24:20]) + int'(fcw[19]);
    if (n < 16) n = 16;
    if (n > 24) n = 24;
    return n;
  endfunction

  function automatic int fraction_of(input logic [24:0] fcw);
    int f;
    f = int'(fcw[19:0]);
    if (f >= 524288) f -= 1048576;
    return f;
  endfunction

  function automatic int floor_div(input int value, input int divisor);
    if (value >= 0)
      return value / divisor;
    else
      return -((-value + divisor - 1) / divisor);
  endfunction

  // reference model of dsm2 and acc1, in units of 2^-20 and 1/64
  int model_e1, model_e2, model_r, model_code_ahead;

  task automatic model_load(input int e1, input int e2, input int r);
    model_e1 = e1;
    model_e2 = e2;
    model_r = r;
    model_code_ahead = r;
  endtask

  task automatic model_step(input int x, output int y, output int c, output int r_next);
    int v, e, s;
    v = x + 2 * model_e1 - model_e2;
    y = floor_div(v, 16384);
    e = v - 16384 * y;
    s = model_r + y;
    c = floor_div(s, 64);
    r_next = s - 64 * c;
    model_e2 = model_e1;
    model_e1 = e;
    model_r = r_next;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    cfg_addr = address;
    #1.0;
    value = cfg_rdata;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ckref);
    cfg_addr = address;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge ckref);
    cfg_we = 1'b0;
    cfg_addr = 4'd0;
  endtask

  task automatic apply_straps(input logic preset, input logic [24:0] fcw, input logic [2:0] band_value,
                              input logic [1:0] range_value, input logic [5:0] gain_value,
                              input logic [5:0] code_value, input logic [13:0] dsm1_value,
                              input logic [13:0] dsm2_value);
    rst_n = 1'b0;
    strap_preset = preset;
    strap_fcw = fcw;
    strap_band = band_value;
    strap_range = range_value;
    strap_gain = gain_value;
    strap_code = code_value;
    strap_skew = 6'd19 ^ code_value;
    strap_dsm1 = dsm1_value;
    strap_dsm2 = dsm2_value;
    #1.0;
  endtask

  task automatic check_preset_loaded(input string name);
    expect_true(outputs_known(), {name, ": outputs known in reset"});
    expect_true(mmd_p == integer_of(strap_fcw), {name, ": mmd_p is N in reset"});
    expect_true(dcdl_code == strap_code, {name, ": dcdl_code loaded"});
    expect_true(dcdl_gain == strap_gain, {name, ": dcdl_gain loaded"});
    expect_true(dcdl_range == strap_range, {name, ": dcdl_range loaded"});
    expect_true(band == strap_band, {name, ": band loaded"});
    expect_true(skew == strap_skew, {name, ": skew loaded"});
    expect_true(!cp_en, {name, ": pump off in reset"});
    expect_true(lf_preset == !strap_preset, {name, ": lf_preset in reset"});
    expect_true(bias_pd == !strap_preset, {name, ": bias_pd in reset"});
    expect_true({lock, cal_fail, mon_flag} == 3'b000, {name, ": status low"});
    expect_true(dut.dsm2.now.dsm_e1 == strap_dsm1 && dut.dsm2.now.dsm_e2 == strap_dsm2,
                {name, ": dsm2 state loaded"});
    expect_true(dut.acc1.now.acc_r == strap_code, {name, ": acc1 residue loaded"});
    expect_true(dut.fb_fcw == strap_fcw && dut.ref_fcw == strap_fcw, {name, ": fcw loaded"});
    expect_true(cfg_rdata == strap_fcw[15:0], {name, ": fcw low word reads back"});
  endtask

  // per-edge records, index j is ckfb edge j after reset release
  int ratio_after [0:CYCLES];
  int code_after  [0:CYCLES];
  int y_at        [0:CYCLES];
  int carry_at    [0:CYCLES];
  int dither_ones;
  int early_pairs;

  // BBPD stand-in: the decision for edge k is a function of the code that edge k carried
  logic [5:0] code_into_edge;
  always @(posedge ckfb) begin
    code_into_edge = dcdl_code;
    #300.0 early = code_into_edge[0] ^ code_into_edge[3];
  end

  // Runs edges 1..count after release, checking every edge against the model.
  task automatic run_edges(input string name, input int count);
    int j, x, y, c, r_next, expected_code, n, y_dut;
    bit run_dut;
    logic dither_now;
    logic [24:0] fcw_now;

    dither_ones = 0;
    early_pairs = 0;
    code_after[0] = dcdl_code;
    ratio_after[0] = mmd_p;

    for (j = 1; j <= count; j++) begin
      @(posedge ckfb);
      fcw_now = dut.fb_fcw;
      dither_now = dut.dsm2.dither_bit;
      run_dut = dut.run;
      y_dut = int'(dut.dsm_y);
      n = integer_of(fcw_now);
      x = fraction_of(fcw_now) + int'(dither_now);
      expected_code = model_code_ahead;
      model_step(x, y, c, r_next);
      model_code_ahead = r_next;
      if (!RATIO_AHEAD)
        expected_code = r_next;
      #1.0;

      expect_true(run_dut, {name, ": modulators running"});
      expect_true(outputs_known(), {name, ": outputs known"});
      expect_true(y_dut == y, $sformatf("%s: edge %0d dsm2 output %0d, model %0d", name, j, y_dut, y));
      expect_true(y > -64 && y < 64, {name, ": dsm2 output inside (-1, 1)"});
      expect_true(int'(mmd_p) - n >= -1 && int'(mmd_p) - n <= 1,
                  $sformatf("%s: edge %0d carry %0d outside {-1, 0, 1}", name, j, int'(mmd_p) - n));
      expect_true(int'(mmd_p) == n + c,
                  $sformatf("%s: edge %0d mmd_p %0d, model %0d", name, j, mmd_p, n + c));
      expect_true(int'(dcdl_code) == expected_code,
                  $sformatf("%s: edge %0d dcdl_code %0d, model %0d", name, j, dcdl_code, expected_code));
      expect_true(dut.dsm2.now.dsm_e1 == model_e1 && dut.dsm2.now.dsm_e2 == model_e2,
                  {name, ": dsm2 state follows the model"});

      ratio_after[j] = mmd_p;
      code_after[j] = dcdl_code;
      y_at[j] = y_dut;
      carry_at[j] = int'(mmd_p) - n;
      dither_ones += int'(dither_now);

      if (j >= 3) begin
        early_pairs++;
        expect_true(dut.lms_early == (dut.gain_loop.lms_code[0] ^ dut.gain_loop.lms_code[3]),
                    $sformatf("%s: edge %0d decision paired with the wrong code", name, j));
      end
    end
  endtask

  // Checks on the outputs alone: mean ratio, the residue recurrence and its telescoped sum.
  task automatic check_sequence(input string name, input int count, input real fcw_value);
    int j, m, carry_sum, y_sum, residual, worst;
    real mean;

    mean = 0.0;
    for (j = 1; j <= count; j++)
      mean += real'(ratio_after[j]);
    mean /= real'(count);
    expect_true(mean > fcw_value - 1.0e-3 && mean < fcw_value + 1.0e-3,
                $sformatf("%s: mean ratio %0.6f against %0.6f", name, mean, fcw_value));

    // ratio written at edge j pairs with the code written at edge j + RATIO_AHEAD
    worst = 0;
    for (j = 1; j + int'(RATIO_AHEAD) <= count; j++) begin
      m = j + int'(RATIO_AHEAD);
      residual = code_after[m] - (code_after[m - 1] + y_at[j] - 64 * carry_at[j]);
      if (residual != 0)
        worst++;
    end
    expect_true(worst == 0, $sformatf("%s: r' = r'_prev + y - c fails on %0d edges", name, worst));

    carry_sum = 0;
    y_sum = 0;
    for (j = 1; j + int'(RATIO_AHEAD) <= count; j++) begin
      carry_sum += carry_at[j];
      y_sum += y_at[j];
    end
    expect_true(64 * carry_sum + code_after[count] == code_after[int'(RATIO_AHEAD)] + y_sum,
                $sformatf("%s: sum of carries %0d and final residue %0d do not telescope",
                          name, carry_sum, code_after[count]));

    $display("%s: mean ratio %0.6f (fcw %0.6f), carries %0d, dither ones %0d, decisions paired %0d",
             name, mean, fcw_value, carry_sum, dither_ones, early_pairs);
  endtask

  // One preset run of CYCLES edges.
  task automatic preset_case(input string name, input logic [24:0] fcw, input bit dither,
                             input logic [5:0] code_value, input logic [13:0] dsm1_value,
                             input logic [13:0] dsm2_value);
    real fcw_value;
    fcw_value = real'(fcw) / FRACTION;
    apply_straps(1'b1, fcw, 3'd5, 2'd2, 6'd41, code_value, dsm1_value, dsm2_value);
    check_preset_loaded(name);
    model_load(int'(dsm1_value), int'(dsm2_value), int'(code_value));

    // release between edges, then the first edge advances
    @(posedge ckfb);
    #1000.0;
    check_preset_loaded({name, " after edges in reset"});
    rst_n = 1'b1;

    fork
      run_edges(name, CYCLES);
      // dither on with both calibration loops still held
      if (dither) write_register(4'd2, 16'h0007);
    join

    if (dither)
      expect_true(dither_ones > CYCLES * 4 / 10 && dither_ones < CYCLES * 6 / 10,
                  $sformatf("%s: dither bit set on %0d of %0d edges", name, dither_ones, CYCLES));
    else
      expect_true(dither_ones == 0, {name, ": no dither while disabled"});
    expect_true(cp_en && !lf_preset && !bias_pd, {name, ": acquisition enables"});
    expect_true(dcdl_gain == 6'd41 && band == 3'd5 && dcdl_range == 2'd2 && skew == strap_skew,
                {name, ": gain, band, range and skew hold"});
    check_sequence(name, CYCLES, fcw_value);
  endtask

  function automatic logic [24:0] fcw_word(input real value);
    return 25'(longint'(value * FRACTION));
  endfunction

  initial begin
    int j;
    logic [4:0] ratio_held;
    logic [5:0] code_held;
    logic [24:0] fcw_new;
    logic [24:0] fcw_old;
    logic [15:0] value;

    // reset test: outputs known from the start of reset
    rst_n = 1'b0;
    strap_fcw = fcw_word(20.4375);
    strap_code = 6'd9;
    #1.0;
    expect_true(outputs_known(), "reset: outputs known with rst_n low at time zero");
    check_preset_loaded("reset");

    preset_case("fcw 20.4375 dither off", fcw_word(20.4375), 1'b0, 6'd0, 14'd0, 14'd0);
    preset_case("fcw 20.4375 dither on", fcw_word(20.4375), 1'b1, 6'd0, 14'd0, 14'd0);
    preset_case("fcw 20+1/64 dither off", fcw_word(20.0 + 1.0 / 64.0), 1'b0, 6'd0, 14'd0, 14'd0);
    preset_case("fcw 20+1/64 dither on", fcw_word(20.0 + 1.0 / 64.0), 1'b1, 6'd0, 14'd0, 14'd0);
    preset_case("fcw 22.5 dither on", fcw_word(22.5), 1'b1, 6'd63, 14'd0, 14'd0);
    preset_case("fcw 16.2 dither off", fcw_word(16.2), 1'b0, 6'd17, 14'd0, 14'd0);
    preset_case("fcw 23.9 state preset", fcw_word(23.9), 1'b0, 6'd37, 14'h2a51, 14'h0c3e);
    preset_case("fcw 20.4375 state preset", fcw_word(20.4375), 1'b0, 6'd11, 14'h0c35, 14'h1a0f);

    // halves alone change nothing, a word above 24 is refused, a valid commit restarts band search
    preset_case("fcw commit start", fcw_word(20.4375), 1'b0, 6'd0, 14'd0, 14'd0);
    fcw_old = fcw_word(20.4375);
    fcw_new = fcw_word(24.5);
    write_register(4'd0, fcw_new[15:0]);
    write_register(4'd1, {7'd0, fcw_new[24:16]});
    read_register(4'd0, value);
    expect_true(value == fcw_new[15:0], "fcw commit: low word reads back");
    read_register(4'd1, value);
    expect_true(value == {7'd0, fcw_new[24:16]}, "fcw commit: high word reads back");
    expect_true(dut.fb_fcw == fcw_old, "fcw commit: halves alone do not commit");
    read_register(4'd3, value);
    expect_true((value & 16'h1fe0) == 16'h1580, "fcw commit: status reads track, band 5 and range 2");

    write_register(4'd2, 16'h000e);
    repeat (8) @(posedge ckref);
    read_register(4'd3, value);
    expect_true(value[3], "fcw commit: 24.5 refused");
    read_register(4'd6, value);
    expect_true(value == fcw_old[15:0], "fcw commit: running low word kept");
    read_register(4'd7, value);
    expect_true(value == {7'd0, fcw_old[24:16]}, "fcw commit: running high word kept");
    expect_true(dut.fb_fcw == fcw_old && cp_en, "fcw commit: loop runs on after a refusal");
    read_register(4'd2, value);
    expect_true(value == 16'h0006, "fcw commit: commit bit reads 0, holds read back");

    fcw_new = fcw_word(20.0 + 1.0 / 64.0);
    write_register(4'd0, fcw_new[15:0]);
    write_register(4'd1, {7'd0, fcw_new[24:16]});
    write_register(4'd2, 16'h000e);
    read_register(4'd3, value);
    expect_true(value[4], "fcw commit: pending right after the commit");
    repeat (8) @(posedge ckref);
    #1.0;
    expect_true(dut.fb_fcw == fcw_new, "fcw commit: ckfb copy updated");
    read_register(4'd3, value);
    expect_true(!value[3] && !value[4], "fcw commit: accepted, nothing pending");
    expect_true(value[7:5] == 3'd2, "fcw commit: sequencer back in band search");
    read_register(4'd6, value);
    expect_true(value == fcw_new[15:0], "fcw commit: running low word reads back");
    read_register(4'd7, value);
    expect_true(value == {7'd0, fcw_new[24:16]}, "fcw commit: running high word reads back");
    expect_true(!cp_en && lf_preset, "fcw commit: pump off, vctrl preset");
    expect_true(!dut.run && mmd_p == 5'd20, "fcw commit: modulators stopped at the integer ratio");
    cfg_addr = 4'd0;

    // without preset: wait for a commit, settle the bias, then band search holds the loop open
    apply_straps(1'b0, fcw_word(21.3), 3'd2, 2'd1, 6'd32, 6'd21, 14'd0, 14'd0);
    check_preset_loaded("no preset");
    @(posedge ckfb);
    #1000.0;
    rst_n = 1'b1;
    ratio_held = mmd_p;
    code_held = dcdl_code;
    for (j = 0; j < 64; j++) begin
      @(posedge ckref);
      #1.0;
      expect_true(bias_pd && lf_preset && !cp_en && dut.seq == 3'd0,
                  "no preset: bias off and sequencer idle until the first commit");
    end
    write_register(4'd2, 16'h0008);
    repeat (2) @(posedge ckref);
    #1.0;
    expect_true(!bias_pd && dut.seq == 3'd1, "no preset: commit starts bias settling");
    for (j = 0; j < 1020; j++) begin
      @(posedge ckref);
      #1.0;
      expect_true(lf_preset && !cp_en && !bias_pd, "no preset: pump off and vctrl preset");
      expect_true(!dut.run && mmd_p == ratio_held && dcdl_code == code_held,
                  "no preset: modulators idle");
      expect_true(outputs_known(), "no preset: outputs known");
      if (j == 940)
        expect_true(dut.seq == 3'd1, "no preset: still settling after 940 cycles");
    end
    expect_true(dut.seq == 3'd2, "no preset: band search reached after 960 cycles");
    expect_true(ratio_held == 5'd21 && code_held == 6'd21, "no preset: N and code from the straps");

    // reset again mid-run returns every output to its strap
    rst_n = 1'b0;
    #1.0;
    check_preset_loaded("reset again");

    $display("tb_pll_ctrl RATIO_AHEAD=%0d: %0d checks, %0d failures", RATIO_AHEAD, checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
