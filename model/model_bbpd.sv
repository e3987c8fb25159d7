`timescale 1fs / 1fs

// The flop samples ckref on ckfb, and early = 1 when ckref rose before ckfb by
// more than the threshold, which is the measured offset less the skew trim. The
// trim moves the threshold by its measured step below or above mid-code, in the
// direction measured on the transistors, which the logic's sign table must match.
// A negative threshold moves the sampling instant past the ckfb edge, so the
// decision is taken there. The window flops report ckfb inside the window,
// from soon before ckref to late after it, with both edges measured.
module model_bbpd #(
  parameter bit EARLY_WHEN_LATE = 1'b1,
  parameter int SKEW_CENTRE     = 32
) (
  input  logic       ckref,
  input  logic       ckfb,
  input  logic [5:0] skew,
  output logic       early,
  output logic       in_window
);
  import model_pkg::*;
  `include "model_time.svh"

  localparam real CLOCK_TO_OUTPUT = 30.0e-12;

  real reference_last, reference_before;

  initial begin
    early = 1'b0;
    in_window = 1'b0;
    reference_last = -1.0;
    reference_before = -1.0;
  end

  always @(posedge ckref) begin
    reference_before = reference_last;
    reference_last = now();
  end

  always @(posedge ckfb) begin
    real feedback, threshold, sampling, step;
    bit  decision, near;
    feedback = now();
    step = int'(skew) < SKEW_CENTRE ? skew_step_low : skew_step_high;
    threshold = bbpd_offset - skew_sign * step * real'(int'(skew) - SKEW_CENTRE);
    sampling = feedback - threshold;
    if (sampling > feedback)
      #(delay_until(sampling));
    decision = sampling - reference_last >= 0.0 && sampling - reference_last < t_ref / 2.0;
    if (sampling - reference_last < 0.0)
      decision = sampling - reference_before >= 0.0 && sampling - reference_before < t_ref / 2.0;
    #(delay_until(feedback + CLOCK_TO_OUTPUT));
    early = decision == EARLY_WHEN_LATE;

    #(delay_until(feedback + bbpd_window_soon));
    near = (reference_last - feedback < bbpd_window_soon && feedback - reference_last < bbpd_window_late)
          || (reference_before - feedback < bbpd_window_soon && feedback - reference_before < bbpd_window_late);
    #(delay_until(feedback + bbpd_window_soon + CLOCK_TO_OUTPUT));
    in_window = near;
  end

endmodule
