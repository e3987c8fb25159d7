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
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        ckpre,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        rst_n,

  input  logic        early,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        in_window,
  /* verilator lint_on UNUSEDSIGNAL */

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
  input  logic [13:0] strap_dsm1,
  input  logic [13:0] strap_dsm2,

  output logic [4:0]  mmd_p,
  output logic [5:0]  dcdl_code,
  output logic [5:0]  dcdl_gain,
  output logic [1:0]  dcdl_range,
  output logic [2:0]  band,
  output logic        cp_en,
  output logic        lf_preset,
  output logic        bias_pd,
  output logic        lock,
  output logic        cal_fail,
  output logic        mon_flag
);

  localparam logic [3:0]  ADDR_FCW_LOW  = 4'd0;
  localparam logic [3:0]  ADDR_FCW_HIGH = 4'd1;
  localparam logic [3:0]  ADDR_CONTROL  = 4'd2;
  localparam logic [22:0] DITHER_SEED   = 23'h2b5c91;

  typedef enum logic [1:0] {
    SEQ_SETTLE,
    SEQ_SEARCH,
    SEQ_ACQUIRE
  } seq_state_t;

  typedef struct packed {
    logic [24:0] fcw;
    logic [15:0] fcw_staged;
    seq_state_t  seq;
    logic [7:0]  settle_count;
    logic        cp_en;
    logic        lf_preset;
    logic        bias_pd;
    logic [2:0]  band;
    logic [1:0]  range;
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
    logic [5:0]  gain;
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

  // strap load
  // Each domain reads its straps in place of its registers from reset until
  // the first clock edge after it. That is an asynchronous strap load built
  // from flops with a constant reset, which the stock flop mapping accepts.
  logic      ref_fresh;
  logic      fb_fresh;
  ref_regs_t ref_q, ref_d, ref_now, ref_strap;
  fb_regs_t  fb_q, fb_d, fb_now, fb_strap;

  always_comb begin
    ref_strap              = '0;
    ref_strap.fcw          = strap_fcw;
    ref_strap.fcw_staged   = strap_fcw[15:0];
    if (strap_preset)
      ref_strap.seq        = SEQ_ACQUIRE;
    else
      ref_strap.seq        = SEQ_SETTLE;
    // the pump waits for the first reference edge after reset, so a preset
    // phase is not pumped while reset is held
    ref_strap.cp_en        = 1'b0;
    ref_strap.lf_preset    = ~strap_preset;
    ref_strap.bias_pd      = ~strap_preset;
    ref_strap.band         = strap_band;
    ref_strap.range        = strap_range;

    fb_strap               = '0;
    fb_strap.fcw           = strap_fcw;
    fb_strap.preset_run    = strap_preset;
    fb_strap.dsm_e1        = strap_dsm1;
    fb_strap.dsm_e2        = strap_dsm2;
    fb_strap.acc_r         = strap_code;
    fb_strap.code_ahead    = strap_code;
    fb_strap.code          = strap_code;
    fb_strap.ratio         = integer_ratio(strap_fcw[24:19]);
    fb_strap.gain          = strap_gain;
  end

  assign ref_now = ref_fresh ? ref_strap : ref_q;
  assign fb_now  = fb_fresh ? fb_strap : fb_q;

  // register port
  logic fcw_toggle;
  logic dither_en;

  always_comb begin
    case (cfg_addr)
      ADDR_FCW_LOW:  cfg_rdata = ref_now.fcw[15:0];
      ADDR_FCW_HIGH: cfg_rdata = {7'd0, ref_now.fcw[24:16]};
      ADDR_CONTROL:  cfg_rdata = {15'd0, dither_en};
      default:       cfg_rdata = 16'd0;
    endcase
  end

  // sequencer
  always_comb begin
    ref_d         = ref_now;
    ref_d.bias_pd = 1'b0;

    if (cfg_we && cfg_addr == ADDR_FCW_LOW)
      ref_d.fcw_staged = cfg_wdata;
    if (cfg_we && cfg_addr == ADDR_FCW_HIGH)
      ref_d.fcw = {cfg_wdata[8:0], ref_now.fcw_staged};

    case (ref_now.seq)
      SEQ_SETTLE: begin
        ref_d.settle_count = ref_now.settle_count + 8'd1;
        if (ref_now.settle_count == 8'd255)
          ref_d.seq = SEQ_SEARCH;
      end
      SEQ_SEARCH: ;
      SEQ_ACQUIRE: begin
        ref_d.cp_en     = 1'b1;
        ref_d.lf_preset = 1'b0;
      end
      default: ref_d.seq = SEQ_SETTLE;
    endcase
  end

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      ref_fresh  <= 1'b1;
      ref_q      <= '0;
      fcw_toggle <= 1'b0;
      dither_en  <= 1'b0;
    end else begin
      ref_fresh <= 1'b0;
      ref_q     <= ref_d;
      if (cfg_we && cfg_addr == ADDR_FCW_HIGH)
        fcw_toggle <= ~fcw_toggle;
      if (cfg_we && cfg_addr == ADDR_CONTROL)
        dither_en <= cfg_wdata[0];
    end
  end

  // crossings into ckfb
  // Only flop outputs cross. The FCW word follows its toggle, so commits must
  // be at least two reference cycles apart.
  logic [1:0] acquire_sync;
  logic [1:0] dither_sync;
  logic [1:0] toggle_sync;
  logic       toggle_seen;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      acquire_sync <= 2'b00;
      dither_sync  <= 2'b00;
      toggle_sync  <= 2'b00;
      toggle_seen  <= 1'b0;
    end else begin
      acquire_sync <= {acquire_sync[0], ref_q.cp_en};
      dither_sync  <= {dither_sync[0], dither_en};
      toggle_sync  <= {toggle_sync[0], fcw_toggle};
      toggle_seen  <= toggle_sync[1];
    end
  end

  wire run = fb_now.preset_run | acquire_sync[1];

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

  always_comb begin
    fb_d = fb_now;

    if (toggle_sync[1] != toggle_seen)
      fb_d.fcw = ref_q.fcw;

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

  // lms inputs
  // The decision for edge k is registered on edge k+1, when r'_k has moved
  // two registers past the code register.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0] code_hist1;
  logic [5:0] lms_code;
  logic       lms_early;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      code_hist1 <= 6'd0;
      lms_code   <= 6'd0;
      lms_early  <= 1'b0;
    end else begin
      code_hist1 <= fb_now.code;
      lms_code   <= code_hist1;
      lms_early  <= early;
    end
  end

  // outputs
  // band search, the lms, the monitor and lock detection are not built, so
  // band, range and gain hold their straps and the status stays low
  assign mmd_p      = fb_now.ratio;
  assign dcdl_code  = fb_now.code;
  assign dcdl_gain  = fb_now.gain;
  assign dcdl_range = ref_now.range;
  assign band       = ref_now.band;
  assign cp_en      = ref_now.cp_en;
  assign lf_preset  = ref_now.lf_preset;
  assign bias_pd    = ref_now.bias_pd;
  assign lock       = 1'b0;
  assign cal_fail   = 1'b0;
  assign mon_flag   = 1'b0;

endmodule
