`timescale 1fs / 1fs

// Edge k rises at first_edge + k t_ref, moved by the phase offset, the phase
// modulation and the edge jitter. The offset and modulation are read as each
// edge is scheduled, so a step applies from the next edge on.
module model_reference (
  input  logic enable,
  input  real  first_edge,
  input  real  phase_offset,
  input  real  modulation_amplitude,
  input  real  modulation_frequency,
  output logic ckref
);
  import model_pkg::*;
  `include "model_time.svh"

  longint index;
  real    ideal, target;

  initial begin
    ckref = 1'b0;
    index = 0;
    wait (enable === 1'b1);
    forever begin
      ideal = first_edge + real'(index) * t_ref;
      target = ideal + phase_offset + jitter_ref * gauss(SOURCE_REFERENCE);
      if (modulation_amplitude != 0.0)
        target += modulation_amplitude * $sin(2.0 * PI * modulation_frequency * ideal);
      #(delay_until(target));
      ckref = 1'b1;
      #(delay_until(target + t_ref / 2.0));
      ckref = 1'b0;
      index++;
    end
  end

endmodule
