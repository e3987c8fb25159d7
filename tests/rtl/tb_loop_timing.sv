`timescale 1ps / 1fs

module tb_loop_timing;

  parameter bit RATIO_AHEAD = 1'b1;
  parameter int SAMPLE_EDGE = 0;
  parameter bit EXPECT_PAIRED = 1'b1;

  localparam real VCO_PERIOD  = 200.0;
  localparam real LINE_OFFSET = 300.0;
  localparam int  EDGES       = 1024;
  localparam int  SKIPPED     = 4;

  logic ckvco = 1'b0;
  logic ckref = 1'b0;
  logic ckfb = 1'b0;
  logic rst_n;
  logic [1:0] div_out;
  wire  ckdiv = div_out[1];
  wire  ckpre = div_out[0];

  logic [3:0]  cfg_addr = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;
  logic [24:0] fcw;
  logic [4:0]  mmd_p;
  logic [5:0]  dcdl_code;
  logic [5:0]  dcdl_gain;
  logic [1:0]  dcdl_range;
  logic [2:0]  band;
  logic [5:0]  skew;
  logic        cp_en, lf_preset, bias_pd, lock, cal_fail, mon_flag;

  pll_ctrl #(.RATIO_AHEAD(RATIO_AHEAD)) control (
    .ckref(ckref), .ckfb(ckfb), .ckpre(ckpre), .rst_n(rst_n),
    .early(1'b0), .in_window(1'b0),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
    .strap_preset(1'b1), .strap_fcw(fcw), .strap_band(3'd4), .strap_range(2'd1),
    .strap_gain(6'd32), .strap_code(6'd0), .strap_skew(6'd32), .strap_dsm1(14'd0), .strap_dsm2(14'd0),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  divider_cosim #(.SAMPLE_EDGE(SAMPLE_EDGE)) divider (
    .div_in ({ckvco, mmd_p}),
    .div_out(div_out)
  );

  always #(VCO_PERIOD / 2.0) ckvco = ~ckvco;
  always #2000.0 ckref = ~ckref;

  // delay line, code read as the edge enters
  real line_delay;
  always @(posedge ckdiv) begin
    line_delay = LINE_OFFSET + real'(dcdl_code) * VCO_PERIOD / 64.0;
    ckfb <= #(line_delay) 1'b1;
    ckfb <= #(line_delay + 1000.0) 1'b0;
  end

  real edge_time [0:EDGES];
  int  edge_count = 0;
  always @(posedge ckfb) begin
    if (edge_count <= EDGES)
      edge_time[edge_count] = $realtime;
    edge_count++;
  end

  int checks = 0;
  int failures = 0;

  task automatic run_case(input string name, input real fcw_value, input bit dither);
    real ideal, residual, low, high, spread, limit;
    int k;

    fcw = 25'(longint'(fcw_value * 1048576.0));
    rst_n = 1'b0;
    #1.0;
    edge_count = 0;
    rst_n = 1'b1;
    if (dither) begin
      @(negedge ckref) begin cfg_addr = 4'd2; cfg_wdata = 16'h0007; cfg_we = 1'b1; end
      @(negedge ckref) cfg_we = 1'b0;
    end
    wait (edge_count > EDGES);

    // With ratio and code paired, ckfb edge k lands at k x FCW x T_VCO plus a
    // constant, up to the dsm2 truncation error.
    low = 1.0e9;
    high = -1.0e9;
    for (k = SKIPPED; k <= EDGES; k++) begin
      ideal = real'(k - SKIPPED) * real'(fcw) / 1048576.0 * VCO_PERIOD;
      residual = edge_time[k] - edge_time[SKIPPED] - ideal;
      if (residual < low) low = residual;
      if (residual > high) high = residual;
    end
    spread = high - low;

    // dsm2 error stays inside 1/64 of a period either way, dither drifts it by under 1 ps
    limit = dither ? 2.0 * VCO_PERIOD / 64.0 + 1.0 : 0.01;
    checks++;
    if (EXPECT_PAIRED ? spread > limit : spread < VCO_PERIOD / 2.0) begin
      failures++;
      $display("FAIL %s: ckfb phase spread %0.3f ps", name, spread);
    end
    $display("%s: ckfb phase spread %0.3f ps over %0d edges", name, spread, EDGES - SKIPPED);
  endtask

  initial begin
    run_case("fcw 20.4375", 20.4375, 1'b0);
    run_case("fcw 20+1/64", 20.0 + 1.0 / 64.0, 1'b0);
    run_case("fcw 21.3 dither on", 21.3, 1'b1);
    $display("tb_loop_timing RATIO_AHEAD=%0d SAMPLE_EDGE=%0d paired=%0d: %0d checks, %0d failures",
             RATIO_AHEAD, SAMPLE_EDGE, EXPECT_PAIRED, checks, failures);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
