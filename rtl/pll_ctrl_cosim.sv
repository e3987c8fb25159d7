// d_cosim hands each port over MSB first, in the order of the ports in the
// Verilated header. Verilator sorts that header by word size before
// declaration order, and the ngspice shim sets bits with int shifts, so every
// port here is 17 to 32 bits wide: one word size keeps declaration order, and
// no bit lies above bit 31. The three inputs read as one 83-bit vector and the
// two outputs as one 34-bit vector.
module pll_ctrl_cosim #(
  parameter bit RATIO_AHEAD = 1'b1
) (
  input  logic [31:0] in_live,
  input  logic [22:0] in_codes,
  input  logic [27:0] in_dsm,
  output logic [16:0] out_codes,
  output logic [16:0] out_state
);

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

  // the register port is idle in the loop runs
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] cfg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  pll_ctrl #(
    .RATIO_AHEAD(RATIO_AHEAD)
  ) core (
    .ckref       (in_live[31]),
    .ckfb        (in_live[30]),
    .ckpre       (in_live[29]),
    .rst_n       (in_live[28]),
    .early       (in_live[27]),
    .in_window   (in_live[26]),
    .cfg_addr    (4'd0),
    .cfg_wdata   (16'd0),
    .cfg_we      (1'b0),
    .cfg_rdata   (cfg_rdata),
    .strap_preset(in_live[25]),
    .strap_fcw   (in_live[24:0]),
    .strap_band  (in_codes[22:20]),
    .strap_range (in_codes[19:18]),
    .strap_gain  (in_codes[17:12]),
    .strap_code  (in_codes[11:6]),
    .strap_skew  (in_codes[5:0]),
    .strap_dsm1  (in_dsm[27:14]),
    .strap_dsm2  (in_dsm[13:0]),
    .mmd_p       (mmd_p),
    .dcdl_code   (dcdl_code),
    .dcdl_gain   (dcdl_gain),
    .dcdl_range  (dcdl_range),
    .band        (band),
    .skew        (skew),
    .cp_en       (cp_en),
    .lf_preset   (lf_preset),
    .bias_pd     (bias_pd),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .mon_flag    (mon_flag)
  );

  assign out_codes = {mmd_p, dcdl_code, dcdl_gain};
  assign out_state = {dcdl_range, band, skew, cp_en, lf_preset, bias_pd, lock, cal_fail, mon_flag};

endmodule
