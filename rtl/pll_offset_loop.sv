module pll_offset_loop (
  input  logic       ckfb,
  input  logic       rst_n,
  input  logic       fresh,
  input  logic [5:0] strap_skew,

  input  logic       run,
  input  logic       track,
  input  logic       hold_offset,
  input  logic       lms_early,
  output logic [5:0] skew
);

  `include "pll_signs.svh"

  // 6 code bits over 9 fraction bits, so the skew moves at most 1.5 ps in 512
  // decisions. That is 8 periods of the slowest residue pattern the gain loop
  // reads (64 edges at 20+1/64), so the threshold cannot follow the pattern and
  // eat the gain loop's gradient.
  localparam int SKEW_BITS = 15;
  localparam logic [SKEW_BITS-1:0] SKEW_CENTRE = {6'(SKEW_MID), 9'h100};

  logic [SKEW_BITS-1:0] skew_q, skew_d, skew_now, skew_strap;

  assign skew_strap = {strap_skew, 9'h100};
  assign skew_now   = fresh ? skew_strap : skew_q;

  logic skew_run;
  logic skew_up;

  assign skew_run = track && !hold_offset;
  // many early = 1 decisions lower the skew when a higher skew makes early = 1 likelier
  assign skew_up  = lms_early != SIGN_SKEW_RAISES_EARLY;

  always_comb begin
    skew_d = skew_now;

    // waits at mid-code until the pump starts
    if (!run) begin
      skew_d = SKEW_CENTRE;
    end else if (skew_run) begin
      if (skew_up && !(&skew_now))
        skew_d = skew_now + 15'd1;
      else if (!skew_up && |skew_now)
        skew_d = skew_now - 15'd1;
    end
  end

  always_ff @(posedge ckfb or negedge rst_n) begin
    if (!rst_n)
      skew_q <= '0;
    else
      skew_q <= skew_d;
  end

  assign skew = skew_now[14:9];

endmodule
