`timescale 1ps / 1fs

module tb_reset;

  // 0 holds rst_n high from time zero, so the flops are never reset and the
  // count must come out above zero
  parameter bit APPLY_RESET = 1'b1;

  localparam int CYCLES = 64;
  localparam int OUTPUT_BITS = 50;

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
    .strap_preset(1'b0), .strap_fcw(25'h1470000), .strap_band(3'd4), .strap_range(2'd1),
    .strap_gain(6'd32), .strap_code(6'd0), .strap_skew(6'd32), .strap_dsm1(14'd0), .strap_dsm2(14'd0),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  always #2000.0 ckref = ~ckref;
  initial begin
    #700.0;
    forever #1950.0 ckfb = ~ckfb;
  end
  always #640.0 ckpre = ~ckpre;

  // the decisions toggle so that any path from them shows up
  always @(posedge ckfb) begin
    early <= #300.0 ~early;
    in_window <= #300.0 ~in_window;
  end

  wire [OUTPUT_BITS-1:0] outputs = {mmd_p, dcdl_code, dcdl_gain, dcdl_range, band, skew, cp_en,
                                    lf_preset, bias_pd, lock, cal_fail, mon_flag, cfg_rdata};
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;

  // every bit is tested on its own, since a reduction would let two x bits hide each other
  task automatic sample_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        ever_unknown[i] = 1'b1;
  endtask

  initial begin
    int unknown;

    rst_n = ~APPLY_RESET;
    #1.0;
    sample_outputs();
    repeat (2) @(posedge ckref);
    #500.0;
    rst_n = 1'b1;

    // every register address is read while the clocks run
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      for (int step = 0; step < 40; step++) begin
        cfg_addr = 4'(cycle + step);
        #100.0;
        sample_outputs();
      end
    end

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown += int'(ever_unknown[i]);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
