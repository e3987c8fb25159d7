`timescale 1fs / 1fs

// Phase integrator over the measured band curves. The ring's control follows
// vctrl through the replica-bias pole, the quiet supply scales the frequency
// from the moment bias_pd falls, and every period gets its own jitter. Each
// period is taken from the frequency at its midpoint.
module model_oscillator (
  input  logic       bias_pd,
  input  logic [2:0] band,
  input  real        filter_vctrl,
  input  real        filter_vc1,
  input  real        filter_time,
  input  logic       filter_preset,
  input  real        push,
  input  logic       quiet_settled,
  output logic       ckvco,
  output real        edge_time,
  output real        period,
  output longint     edges
);
  import model_pkg::*;
  `include "model_time.svh"

  localparam real SLOWEST = 1.0e8;

  real started;
  real ring, ring_volt;

  function automatic real vctrl_at(input real instant);
    return vctrl_after(filter_vctrl, filter_vc1, instant - filter_time, filter_preset);
  endfunction

  // first-order hold of vctrl across the step
  function automatic real follow(input real ring_start, input real volt_start, input real volt_end,
                                 input real step);
    real tau, decay;
    tau = 1.0 / (2.0 * PI * pole_hz);
    decay = $exp(-step / tau);
    return volt_end + (ring_start - volt_start) * decay - (volt_end - volt_start) / step * tau * (1.0 - decay);
  endfunction

  function automatic real frequency(input real control, input real instant);
    real scale, age;
    scale = 1.0 + push;
    age = (instant - started) / quiet_tau;
    if (quiet_settled !== 1'b1 && age < 40.0)
      scale *= 1.0 - (1.0 - quiet_start) * $exp(-age);
    frequency = band_frequency(int'(band), control) * scale;
    if (frequency < SLOWEST)
      frequency = SLOWEST;
  endfunction

  initial begin
    real half, middle, volt_middle, next_volt;
    ckvco = 1'b0;
    edges = 0;
    edge_time = 0.0;
    period = 0.0;
    forever begin
      wait (bias_pd === 1'b0);

      // one time unit lets the band settle when reset and bias_pd change together
      #1;
      started = now();
      edge_time = started;
      ring_volt = vctrl_at(started);
      ring = ring_volt;

      while (bias_pd === 1'b0) begin
        half = 0.5 / frequency(ring, edge_time);
        middle = edge_time + half;
        volt_middle = vctrl_at(middle);
        period = 1.0 / frequency(follow(ring, ring_volt, volt_middle, half), middle)
               + jitter_vco * gauss(SOURCE_VCO);

        #(delay_until(edge_time + period / 2.0));
        ckvco = 1'b0;
        #(delay_until(edge_time + period));

        // the filter may have taken a charge inside the period, so vctrl is read again
        next_volt = vctrl_at(edge_time + period);
        ring = follow(ring, ring_volt, next_volt, period);
        ring_volt = next_volt;
        edge_time = edge_time + period;
        edges++;
        ckvco = 1'b1;
      end
      ckvco = 1'b0;
    end
  end

endmodule
