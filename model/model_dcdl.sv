`timescale 1fs / 1fs

// delay = delay0 + full_scale x (code + INL[code]) / 64, with range and gain
// taken from the tables that model/run.py interpolated to every gain code.
// The code is read as the edge enters the line. Delays are blocking, because
// the delay of a nonblocking assignment is dropped by Verilator.
module model_dcdl (
  input  logic       ckdiv,
  input  logic [5:0] code,
  input  logic [5:0] gain,
  input  logic [1:0] range,
  output logic       ckfb
);
  import model_pkg::*;
  `include "model_time.svh"

  real target, delay;

  initial begin
    ckfb = 1'b0;
    delay = 0.0;
  end

  always @(posedge ckdiv) begin
    delay = line_delay0[range][gain]
          + line_full_scale[range][gain] * (real'(code) + line_inl[code]) / 64.0
          + jitter_feedback * gauss(SOURCE_FEEDBACK);
    target = now() + delay;
    if (feedback_log != 0)
      $fwrite(feedback_log, "%.15e %0d %0d %0d\n", target, code, gain, range);
    #(delay_until(target));
    ckfb = 1'b1;
  end

  always @(negedge ckdiv) begin
    #(delay_until(now() + delay));
    ckfb = 1'b0;
  end

endmodule
