module pll_sync_fb (
  input  logic        ckfb,
  input  logic        rst_n,
  input  logic        fresh,
  input  logic        strap_preset,
  input  logic [24:0] strap_fcw,

  input  logic        cp_en_q,
  input  logic        track_q,
  input  logic        dither_en_q,
  input  logic        hold_gain_q,
  input  logic        hold_offset_q,
  input  logic        mon_q,
  input  logic        commit_toggle_q,
  input  logic        ramp_q,
  input  logic [24:0] fcw_q,

  output logic [24:0] fcw,
  output logic        fb_ack,
  output logic        run,
  output logic        track,
  output logic        dither_en,
  output logic        hold_gain,
  output logic        hold_offset,
  output logic        mon_flag
);

  // A ramp moves the FCW 128 units of 2^-20 an edge, about 6e-6 of it a
  // reference cycle at 20.4, so 0.9 % takes about 1,500 edges. The loops then
  // hold for 256 edges more while the loop's lag decays, and only then does
  // the word's toggle go back to ckref.
  localparam logic [24:0] RAMP_STEP = 25'd128;
  localparam int RAMP_TAIL_EDGES = 256;

  typedef struct packed {
    logic [24:0] fcw;
    logic [24:0] target;
    logic        ramping;
    logic        settling;
    logic [8:0]  tail;
    logic        taken;
    logic        ack;
    logic        preset_run;
  } copy_regs_t;

  copy_regs_t q, d, now, strap;

  always_comb begin
    strap            = '0;
    strap.fcw        = strap_fcw;
    strap.target     = strap_fcw;
    strap.preset_run = strap_preset;
  end

  assign now = fresh ? strap : q;

  // Only flop outputs cross. The FCW word and its ramp bit are held until
  // the toggle comes back, and the range from band search settles a
  // reference cycle before the pump starts and two ckfb edges before the
  // gain loop loads it.
  logic [1:0] acquire_sync;
  logic [1:0] track_sync;
  logic [1:0] dither_sync;
  logic [1:0] hold_gain_sync;
  logic [1:0] hold_offset_sync;
  logic [1:0] mon_sync;
  logic [1:0] toggle_sync;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n) begin
      acquire_sync     <= 2'b00;
      track_sync       <= 2'b00;
      dither_sync      <= 2'b00;
      hold_gain_sync   <= 2'b00;
      hold_offset_sync <= 2'b00;
      mon_sync         <= 2'b00;
      toggle_sync      <= 2'b00;
    end else begin
      acquire_sync     <= {acquire_sync[0], cp_en_q};
      track_sync       <= {track_sync[0], track_q};
      dither_sync      <= {dither_sync[0], dither_en_q};
      hold_gain_sync   <= {hold_gain_sync[0], hold_gain_q};
      hold_offset_sync <= {hold_offset_sync[0], hold_offset_q};
      mon_sync         <= {mon_sync[0], mon_q};
      toggle_sync      <= {toggle_sync[0], commit_toggle_q};
    end
  end

  logic acquire_seen;

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      acquire_seen <= 1'b0;
    else
      acquire_seen <= acquire_sync[1];
  end

  // a preset run ends when the sequencer leaves acquisition
  wire acquire_ended = acquire_seen & ~acquire_sync[1];
  assign run   = now.preset_run | acquire_sync[1];
  assign track = run & track_sync[1];

  logic [24:0] ramp_gap;

  assign ramp_gap = now.target > now.fcw ? now.target - now.fcw : now.fcw - now.target;

  always_comb begin
    d = now;

    // ramp, then the tail
    if (now.ramping) begin
      if (ramp_gap > RAMP_STEP)
        d.fcw = now.target > now.fcw ? now.fcw + RAMP_STEP : now.fcw - RAMP_STEP;
      else
        d.fcw = now.target;
      d.ramping = ramp_gap > RAMP_STEP;
      d.tail    = 9'd0;
    end else if (now.settling) begin
      d.tail = now.tail + 9'd1;
      if (now.tail == 9'(RAMP_TAIL_EDGES - 1))
        d.settling = 1'b0;
    end

    // new word, stepped or ramped
    if (toggle_sync[1] != now.taken) begin
      d.taken  = toggle_sync[1];
      d.target = fcw_q;
      if (ramp_q) begin
        d.ramping  = 1'b1;
        d.settling = 1'b1;
      end else begin
        d.fcw = fcw_q;
      end
    end
    d.ack = d.settling ? now.ack : d.taken;

    if (acquire_ended)
      d.preset_run = 1'b0;
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign fcw         = now.fcw;
  assign fb_ack      = q.ack;
  assign dither_en   = dither_sync[1];
  // both loops hold through a ramp and its tail, so they do not learn its lag
  assign hold_gain   = hold_gain_sync[1] | q.settling;
  assign hold_offset = hold_offset_sync[1] | q.settling;
  assign mon_flag    = mon_sync[1];

endmodule
