module pll_sequencer
  import pll_ctrl_pkg::*;
(
  input  logic       ckref,
  input  logic       rst_n,
  input  logic       fresh,
  input  logic       strap_preset,

  input  logic       restart,
  input  logic       search_restart,
  input  logic       search_done,

  output seq_state_t seq,
  output logic       track_q,
  output logic [9:0] count,
  output logic       search_start,
  output logic       search_run,

  output logic       cp_en,
  output logic       cp_en_q,
  output logic       lf_preset,
  output logic       bias_pd
);

  // The oscillator's quiet supply settles with a time constant of 0.76 us
  // at ss, and 5 of them are 3.8 us, 951 reference cycles.
  localparam int BIAS_SETTLE_CYCLES = 960;
  localparam int LMS_SETTLE_CYCLES  = 256;

  typedef struct packed {
    seq_state_t  seq;
    logic [9:0]  count;
    logic        cp_en;
    logic        lf_preset;
    logic        bias_pd;
    logic        track;
  } sequencer_regs_t;

  sequencer_regs_t q, d, now, strap;

  always_comb begin
    strap           = '0;
    if (strap_preset)
      strap.seq     = SEQ_ACQUIRE;
    else
      strap.seq     = SEQ_IDLE;
    // the pump waits for the first reference edge after reset, so a preset
    // phase is not pumped while reset is held
    strap.cp_en     = 1'b0;
    strap.lf_preset = ~strap_preset;
    strap.bias_pd   = ~strap_preset;
  end

  assign now = fresh ? strap : q;

  // A restart (an accepted commit beyond a fine change) starts band search
  // again once the bias has settled. Other commits leave the sequence and its
  // counts running, so a band-search count never stretches past its 128 cycles.
  assign search_start = restart && now.seq != SEQ_IDLE && now.seq != SEQ_SETTLE ||
                        now.seq == SEQ_SETTLE && now.count == 10'(BIAS_SETTLE_CYCLES - 1);
  assign search_run   = now.seq == SEQ_SEARCH;

  always_comb begin
    d = now;

    case (now.seq)
      SEQ_IDLE:
        if (restart) begin
          d.seq   = SEQ_SETTLE;
          d.count = 10'd0;
        end

      SEQ_SETTLE:
        d.count = now.count + 10'd1;

      SEQ_SEARCH: begin
        d.count = now.count + 10'd1;
        if (search_restart)
          d.count = 10'd0;
        if (search_done)
          d.seq = SEQ_ACQUIRE;
      end

      SEQ_ACQUIRE: begin
        d.count = now.count + 10'd1;
        if (now.count == 10'(LMS_SETTLE_CYCLES - 1))
          d.seq = SEQ_TRACK;
      end

      default: ;
    endcase

    if (search_start) begin
      d.seq   = SEQ_SEARCH;
      d.count = 10'd0;
    end

    d.cp_en     = now.seq == SEQ_ACQUIRE || now.seq == SEQ_TRACK;
    d.lf_preset = !d.cp_en;
    d.bias_pd   = now.seq == SEQ_IDLE;
    // registered, so that the state compare never reaches the ckfb synchroniser
    d.track     = d.seq == SEQ_TRACK;
  end

  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n)
      q <= '0;
    else
      q <= d;
  end

  assign seq       = now.seq;
  assign track_q   = q.track;
  assign count     = now.count;
  assign cp_en     = now.cp_en;
  assign cp_en_q   = q.cp_en;
  assign lf_preset = now.lf_preset;
  assign bias_pd   = now.bias_pd;

endmodule
