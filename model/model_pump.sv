`timescale 1fs / 1fs

// Tri-state PFD and pump as one charge per comparison. The comparison that
// ends a pulse hands its charge to the filter at that instant: up current
// while ckref led, down current while ckfb led, and the pump's net charge at
// zero phase error, each read from the measured table at the present vctrl.
// The PFD's flops are held in reset while cp_en is low, and an enable latch
// releases them only on ckref's low phase, so the first comparison pumped is
// the one after the ckref edge that raised cp_en. That comparison also
// carries the measured enable charge.
module model_pump (
  input  logic ckref,
  input  logic ckfb,
  input  logic cp_en,
  input  logic pump_on,
  input  real  filter_vctrl,
  input  real  filter_vc1,
  input  real  filter_time,
  input  logic filter_preset,
  output real  charge,
  output logic charge_strobe
);
  import model_pkg::*;
  `include "model_time.svh"

  typedef enum logic [1:0] {IDLE, UP, DOWN} state_t;
  state_t state;
  real    started;
  bit     was_active;
  bit     released;

  initial begin
    state = IDLE;
    was_active = 1'b0;
    released = 1'b0;
    charge = 0.0;
    charge_strobe = 1'b0;
  end

  task automatic compare(input real reference_time, input real feedback_time);
    real volt, amount, error;
    bit  active;
    volt = vctrl_after(filter_vctrl, filter_vc1, now() - filter_time, filter_preset);
    error = feedback_time - reference_time;
    if (error >= 0.0)
      amount = pump_table(0, volt) * error;
    else
      amount = pump_table(1, volt) * error;
    amount += pump_table(2, volt) + jitter_pump * gauss(SOURCE_PUMP);
    active = released && pump_on === 1'b1;
    if (active && !was_active)
      amount += pump_table(3, volt);
    was_active = active;
    if (pfd_log != 0)
      $fwrite(pfd_log, "%.15e %.6e %.6e %0d %.6f\n", reference_time, error, active ? amount : 0.0,
              active, volt);
    if (active) begin
      charge = amount;
      charge_strobe = ~charge_strobe;
    end
  endtask

  // enable latch, transparent while ckref is low
  always @(negedge ckref) begin
    if (!released)
      state = IDLE;
    released = cp_en === 1'b1;
  end

  always @(negedge cp_en) released = 1'b0;

  always @(posedge ckref) begin
    case (state)
      DOWN:    begin state = IDLE; compare(now(), started); end
      IDLE:    begin state = UP; started = now(); end
      default: ;
    endcase
  end

  always @(posedge ckfb) begin
    case (state)
      UP:      begin state = IDLE; compare(started, now()); end
      IDLE:    begin state = DOWN; started = now(); end
      default: ;
    endcase
  end

endmodule
