`timescale 1ps / 1fs

module tb_rate_change;

  localparam real FRACTION    = 1048576.0;
  localparam int  RAMP_STEP   = 128;
  localparam int  TAIL_EDGES  = 256;

  logic        ckref = 1'b0;
  logic        ckfb  = 1'b0;
  logic        ckpre = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic        in_window = 1'b1;
  logic [3:0]  cfg_addr = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;

  logic [4:0]  mmd_p;
  logic [5:0]  dcdl_code;
  logic [5:0]  dcdl_gain;
  logic [1:0]  dcdl_range;
  logic [2:0]  band;
  logic [5:0]  skew;
  logic        cp_en, lf_preset, bias_pd, lock, cal_fail, mon_flag;

  function automatic logic [24:0] fcw_word(input real value);
    return 25'($rtoi(value * FRACTION + 0.5));
  endfunction

  pll_ctrl dut (
    .ckref(ckref), .ckfb(ckfb), .ckpre(ckpre), .rst_n(rst_n),
    .early(early), .in_window(in_window),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
    .strap_preset(1'b1), .strap_fcw(fcw_word(20.4375)), .strap_band(3'd4), .strap_range(2'd1),
    .strap_gain(6'd32), .strap_code(6'd0), .strap_skew(6'd32), .strap_dsm1(14'd0), .strap_dsm2(14'd0),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  // clocks, ckref offset from ckfb
  always #2000.0 ckfb = ~ckfb;
  initial begin
    #1000.0;
    forever #2000.0 ckref = ~ckref;
  end
  always #320.0 ckpre = ~ckpre;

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

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ckref);
    cfg_addr = address;
    cfg_wdata = data;
    cfg_we = 1'b1;
    @(negedge ckref);
    cfg_we = 1'b0;
    cfg_addr = 4'd3;
  endtask

  task automatic commit_word(input logic [24:0] word);
    write_register(4'd0, word[15:0]);
    write_register(4'd1, {7'd0, word[24:16]});
    write_register(4'd2, 16'h0008);
  endtask

  task automatic wait_track(input string name);
    int cycles;
    cycles = 0;
    while (dut.seq != 3'd4 && cycles < 4000) begin
      @(posedge ckref);
      #1.0;
      cycles++;
    end
    expect_true(dut.seq == 3'd4, {name, ": sequencer in track"});
    repeat (16) @(posedge ckref);
    #1.0;
  endtask

  // commits the word and follows the ckfb copy edge by edge until the toggle is back
  task automatic fine_case(input string name, input logic [24:0] target, input bit ramped);
    logic [24:0] start, last;
    logic [2:0]  band_kept;
    logic [1:0]  range_kept;
    int          edges, held_edges, expected_edges, gap;
    bit          stepped_right, left_track, moved, restarted;

    start = dut.fb_fcw;
    band_kept = band;
    range_kept = dcdl_range;
    commit_word(target);
    #1.0;
    expect_true(cfg_rdata[4], {name, ": pending right after the commit"});

    last = start;
    edges = 0;
    held_edges = 0;
    stepped_right = 1'b1;
    left_track = 1'b0;
    moved = 1'b0;
    restarted = 1'b1;
    while (cfg_rdata[4] && edges < 4000) begin
      @(posedge ckfb);
      #1.0;
      edges++;
      if (dut.hold_gain && dut.hold_offset)
        held_edges++;
      if (dut.fb_fcw != last) begin
        if (ramped) begin
          gap = target > last ? int'(target - last) : int'(last - target);
          if (gap > RAMP_STEP)
            stepped_right &= dut.fb_fcw == (target > last ? last + 25'(RAMP_STEP) : last - 25'(RAMP_STEP));
          else
            stepped_right &= dut.fb_fcw == target;
        end else begin
          stepped_right &= dut.fb_fcw == target;
        end
        last = dut.fb_fcw;
      end
      left_track |= dut.seq != 3'd4;
      moved |= band != band_kept || dcdl_range != range_kept;
      restarted &= dut.monitor.sub_filled == 4'd0;
    end

    gap = target > start ? int'(target - start) : int'(start - target);
    expected_edges = (gap + RAMP_STEP - 1) / RAMP_STEP;
    expect_true(dut.fb_fcw == target, $sformatf("%s: ckfb copy ends at the target", name));
    expect_true(stepped_right, $sformatf("%s: each step of the ckfb copy is the expected one", name));
    expect_true(!left_track, {name, ": sequencer stays in track"});
    expect_true(!moved, {name, ": band and range kept"});
    expect_true(restarted, {name, ": monitor windows restarted while pending"});
    if (ramped)
      expect_true(held_edges >= expected_edges + TAIL_EDGES && held_edges <= expected_edges + TAIL_EDGES + 4,
                  $sformatf("%s: loops held for %0d edges, %0d expected", name, held_edges,
                            expected_edges + TAIL_EDGES));
    else
      expect_true(held_edges == 0 && edges < 16, $sformatf("%s: stepped in %0d edges with no hold", name, edges));
    $display("%s: %0d edges pending, loops held %0d edges", name, edges, held_edges);
  endtask

  task automatic coarse_case(input string name, input logic [24:0] target);
    commit_word(target);
    @(posedge ckref);
    #1.0;
    expect_true(dut.seq == 3'd2, {name, ": band search restarted"});
    repeat (16) @(posedge ckfb);
    #1.0;
    expect_true(dut.fb_fcw == target, {name, ": ckfb copy at the target at once"});
    wait_track(name);
    $display("%s: band search restarted", name);
  endtask

  // a refused commit in band search must not stretch the count
  task automatic search_count_case();
    int count_before;
    bit counted;

    commit_word(fcw_word(20.0));
    @(posedge ckref);
    #1.0;
    expect_true(dut.seq == 3'd2, "search count: band search restarted");
    repeat (200) @(posedge ckref);
    write_register(4'd0, 16'd0);
    write_register(4'd1, 16'd400);
    @(negedge ckref);
    cfg_addr = 4'd2;
    cfg_wdata = 16'h0008;
    cfg_we = 1'b1;
    counted = 1'b1;
    for (int i = 0; i < 4; i++) begin
      count_before = int'(dut.seq_count);
      @(posedge ckref);
      #1.0;
      counted &= int'(dut.seq_count) == count_before + 1 || dut.seq_count == 10'd0;
      if (i == 0)
        cfg_we = 1'b0;
    end
    cfg_addr = 4'd3;
    #1.0;
    expect_true(cfg_rdata[3], "search count: 25.0 refused");
    expect_true(counted && dut.seq == 3'd2, "search count: a refused commit does not hold the count");
    wait_track("search count");
    $display("search count: refused commit in band search leaves the count running");
  endtask

  logic [24:0] running;

  initial begin
    rst_n = 1'b0;
    repeat (2) @(posedge ckref);
    #500.0;
    rst_n = 1'b1;
    wait_track("start");
    write_register(4'd2, 16'h0000);
    repeat (8) @(posedge ckref);

    running = dut.ref_fcw;
    fine_case("step +2^-20", running + 25'd1, 1'b0);
    running = dut.ref_fcw;
    fine_case("step at 0.1 %", running + running / 1000, 1'b0);
    running = dut.ref_fcw;
    fine_case("ramp just above 0.1 %", running - running / 1000 - 25'd1, 1'b1);
    running = dut.ref_fcw;
    fine_case("ramp +0.9 %", fcw_word(20.4375 * 1.009), 1'b1);
    running = dut.ref_fcw;
    fine_case("ramp -0.9 %", fcw_word(20.4375), 1'b1);
    running = dut.ref_fcw;
    fine_case("ramp at 1 %", running + running / 100, 1'b1);
    running = dut.ref_fcw;
    coarse_case("restart just above 1 %", running - running / 100 - 25'd1);
    search_count_case();

    $display("tb_rate_change: %0d checks, %0d failures", checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
