`timescale 1fs / 1fs

// R1 in series with C1, C2 across, and the preset switch to vmid. The state
// is published with the time it holds for, and readers advance it themselves
// with filter_after, which is exact between events.
module model_filter (
  input  logic preset,
  input  real  charge,
  input  logic charge_strobe,
  output real  state_vctrl,
  output real  state_vc1,
  output real  state_time,
  output logic state_preset
);
  import model_pkg::*;
  `include "model_time.svh"

  initial begin
    state_vctrl = 0.0;
    state_vc1 = 0.0;
    state_time = 0.0;
    state_preset = 1'b0;
  end

  task automatic advance();
    real vctrl_next, vc1_next;
    vctrl_next = filter_after(0, state_vctrl, state_vc1, now() - state_time, state_preset);
    vc1_next = filter_after(1, state_vctrl, state_vc1, now() - state_time, state_preset);
    state_vctrl = vctrl_next;
    state_vc1 = vc1_next;
    state_time = now();
  endtask

  task automatic set_voltage(input real volt);
    state_vctrl = volt;
    state_vc1 = volt;
    state_time = now();
  endtask

  // the pump's output cannot drive vctrl past either rail
  always @(charge_strobe) begin
    advance();
    state_vctrl += charge / c2;
    if (state_vctrl < 0.0) state_vctrl = 0.0;
    if (state_vctrl > vdd) state_vctrl = vdd;
  end

  always @(preset) begin
    advance();
    state_preset = preset === 1'b1;
  end

endmodule
