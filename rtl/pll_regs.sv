module pll_regs
  import pll_ctrl_pkg::*;
(
  input  logic        ckref,
  input  logic        rst_n,
  input  logic        fresh,

  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  input  logic        cfg_we,
  output logic [15:0] cfg_rdata,

  input  logic        strap_preset,
  input  logic [24:0] strap_fcw,
  input  logic [1:0]  strap_range,
  input  logic [5:0]  strap_gain,
  input  logic [5:0]  strap_skew,

  input  logic        ack,
  output logic        commit_restart,
  output logic        commit_pending,
  output logic        commit_toggle_q,
  output logic        ramp_q,
  output logic [24:0] fcw,
  output logic [24:0] fcw_q,

  output logic        dither_en_q,
  output logic        hold_gain_q,
  output logic        hold_offset_q,

  input  logic        view_load,
  input  logic [14:0] view_word,

  input  seq_state_t  seq,
  input  logic [2:0]  band,
  input  logic [11:0] search_count,
  input  logic        lock,
  input  logic        converged,
  input  logic        mon_flag,
  input  logic [15:0] mon_sum
);

  localparam logic [3:0]  ADDR_FCW_LOW      = 4'd0;
  localparam logic [3:0]  ADDR_FCW_HIGH     = 4'd1;
  localparam logic [3:0]  ADDR_CONTROL      = 4'd2;
  localparam logic [3:0]  ADDR_STATUS       = 4'd3;
  localparam logic [3:0]  ADDR_CAL          = 4'd4;
  localparam logic [3:0]  ADDR_MONITOR      = 4'd5;
  localparam logic [3:0]  ADDR_RUN_FCW_LOW  = 4'd6;
  localparam logic [3:0]  ADDR_RUN_FCW_HIGH = 4'd7;
  localparam logic [3:0]  ADDR_SEARCH       = 4'd8;

  localparam logic [24:0] FCW_LOWEST  = 25'd16 << 20;
  localparam logic [24:0] FCW_HIGHEST = 25'd24 << 20;

  typedef struct packed {
    logic [24:0] fcw;
    logic [15:0] staged_low;
    logic [8:0]  staged_high;
    logic        dither_en;
    logic        hold_offset;
    logic        hold_gain;
    logic        commit_wanted;
    logic        commit_toggle;
    logic        ramp;
    logic        fcw_refused;
    logic [1:0]  view_range;
    logic [5:0]  view_gain;
    logic [5:0]  view_skew;
    logic        view_cal_fail;
  } regs_t;

  regs_t q, d, now, strap;

  always_comb begin
    strap             = '0;
    strap.fcw         = strap_fcw;
    strap.staged_low  = strap_fcw[15:0];
    strap.staged_high = strap_fcw[24:16];
    strap.hold_offset = strap_preset;
    strap.hold_gain   = strap_preset;
    strap.view_range  = strap_range;
    strap.view_gain   = strap_gain;
    strap.view_skew   = strap_skew;
  end

  assign now = fresh ? strap : q;

  logic [24:0] staged_fcw;
  logic        commit;
  logic        commit_accept;
  logic [24:0] fcw_change;
  logic        change_fine;
  logic        change_small;
  logic        commit_fine;

  assign staged_fcw     = {now.staged_high, now.staged_low};
  assign commit_pending = now.commit_toggle != ack;
  assign commit         = now.commit_wanted && !commit_pending;
  assign commit_accept  = commit && staged_fcw >= FCW_LOWEST && staged_fcw <= FCW_HIGHEST;

  // fine change: within 1 % of the running FCW, stepped up to 0.1 % and ramped above
  assign fcw_change     = staged_fcw >= now.fcw ? staged_fcw - now.fcw : now.fcw - staged_fcw;
  assign change_fine    = {10'd0, fcw_change} * 35'd100 <= {10'd0, now.fcw};
  assign change_small   = {10'd0, fcw_change} * 35'd1000 <= {10'd0, now.fcw};
  assign commit_fine    = commit_accept && seq == SEQ_TRACK && change_fine;
  assign commit_restart = commit_accept && !commit_fine;

  // register port
  always_comb begin
    case (cfg_addr)
      ADDR_FCW_LOW:      cfg_rdata = now.staged_low;
      ADDR_FCW_HIGH:     cfg_rdata = {7'd0, now.staged_high};
      ADDR_CONTROL:      cfg_rdata = {13'd0, now.hold_gain, now.hold_offset, now.dither_en};
      ADDR_STATUS:       cfg_rdata = {2'd0, converged, now.view_range, band, seq,
                                      now.commit_wanted | commit_pending, now.fcw_refused,
                                      mon_flag, now.view_cal_fail, lock};
      ADDR_CAL:          cfg_rdata = {2'd0, now.view_skew, 2'd0, now.view_gain};
      ADDR_MONITOR:      cfg_rdata = mon_sum;
      ADDR_RUN_FCW_LOW:  cfg_rdata = now.fcw[15:0];
      ADDR_RUN_FCW_HIGH: cfg_rdata = {7'd0, now.fcw[24:16]};
      ADDR_SEARCH:       cfg_rdata = {4'd0, search_count};
      default:           cfg_rdata = 16'd0;
    endcase
  end

  always_comb begin
    d = now;

    // commit, held off while the last word is still crossing or ramping
    if (commit) begin
      d.commit_wanted = 1'b0;
      if (commit_accept) begin
        d.fcw           = staged_fcw;
        d.commit_toggle = ~now.commit_toggle;
        d.ramp          = commit_fine && !change_small;
        d.fcw_refused   = 1'b0;
      end else begin
        d.fcw_refused = 1'b1;
      end
    end

    if (cfg_we) begin
      case (cfg_addr)
        ADDR_FCW_LOW:  d.staged_low  = cfg_wdata;
        ADDR_FCW_HIGH: d.staged_high = cfg_wdata[8:0];
        ADDR_CONTROL: begin
          d.dither_en   = cfg_wdata[0];
          d.hold_offset = cfg_wdata[1];
          d.hold_gain   = cfg_wdata[2];
          if (cfg_wdata[3])
            d.commit_wanted = 1'b1;
        end
        default: ;
      endcase
    end

    if (view_load)
      {d.view_range, d.view_gain, d.view_skew, d.view_cal_fail} = view_word;
  end

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign fcw             = now.fcw;
  assign fcw_q           = q.fcw;
  assign commit_toggle_q = q.commit_toggle;
  assign ramp_q          = q.ramp;
  assign dither_en_q     = q.dither_en;
  assign hold_gain_q     = q.hold_gain;
  assign hold_offset_q   = q.hold_offset;

endmodule
