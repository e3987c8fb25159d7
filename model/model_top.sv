`timescale 1fs / 1fs

// The loop around the real pll_ctrl, run by model/run.py through a script.
module model_top;
  import model_pkg::*;
  `include "model_time.svh"

  `include "pll_signs.svh"

  // control
  logic        rst_n = 1'b1;
  logic [3:0]  cfg_addr = 4'd3;
  logic [15:0] cfg_wdata = 16'd0;
  logic        cfg_we = 1'b0;
  logic [15:0] cfg_rdata;
  logic [3:0]  watch_addr = 4'd3;

  logic        strap_preset = 1'b0;
  logic [24:0] strap_fcw = 25'd0;
  logic [2:0]  strap_band = 3'd0;
  logic [1:0]  strap_range = 2'd0;
  logic [5:0]  strap_gain = 6'd32;
  logic [5:0]  strap_code = 6'd0;
  logic [5:0]  strap_skew = 6'(SKEW_MID);
  logic [13:0] strap_dsm1 = 14'd0;
  logic [13:0] strap_dsm2 = 14'd0;

  logic [4:0]  mmd_p;
  logic [5:0]  dcdl_code, dcdl_gain;
  logic [1:0]  dcdl_range;
  logic [2:0]  band;
  logic [5:0]  skew;
  logic        cp_en, lf_preset, bias_pd, lock, cal_fail, mon_flag;

  // analog
  logic   ckref, ckfb, ckvco, ckdiv, ckpre, early, in_window;
  logic   reference_enable = 1'b0;
  real    first_edge = 0.0;
  real    phase_offset = 0.0;
  real    modulation_amplitude = 0.0;
  real    modulation_frequency = 0.0;
  logic   pump_on = 1'b1;
  real    push = 0.0;
  logic   quiet_settled = 1'b0;
  real    charge;
  logic   charge_strobe;
  real    state_vctrl, state_vc1, state_time;
  logic   state_preset;
  real    vco_edge_time, vco_period;
  longint vco_edges;

  pll_ctrl #(.RATIO_AHEAD(1'b1)) control (
    .ckref(ckref), .ckfb(ckfb), .ckpre(ckpre), .rst_n(rst_n),
    .early(early), .in_window(in_window),
    .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
    .strap_preset(strap_preset), .strap_fcw(strap_fcw), .strap_band(strap_band),
    .strap_range(strap_range), .strap_gain(strap_gain), .strap_code(strap_code),
    .strap_skew(strap_skew), .strap_dsm1(strap_dsm1), .strap_dsm2(strap_dsm2),
    .mmd_p(mmd_p), .dcdl_code(dcdl_code), .dcdl_gain(dcdl_gain), .dcdl_range(dcdl_range),
    .band(band), .skew(skew), .cp_en(cp_en), .lf_preset(lf_preset), .bias_pd(bias_pd),
    .lock(lock), .cal_fail(cal_fail), .mon_flag(mon_flag)
  );

  model_reference reference (
    .enable(reference_enable), .first_edge(first_edge), .phase_offset(phase_offset),
    .modulation_amplitude(modulation_amplitude), .modulation_frequency(modulation_frequency),
    .ckref(ckref)
  );

  model_pump pump (
    .ckref(ckref), .ckfb(ckfb), .cp_en(cp_en), .pump_on(pump_on),
    .filter_vctrl(state_vctrl), .filter_vc1(state_vc1), .filter_time(state_time),
    .filter_preset(state_preset),
    .charge(charge), .charge_strobe(charge_strobe)
  );

  model_filter filter (
    .preset(lf_preset), .charge(charge), .charge_strobe(charge_strobe),
    .state_vctrl(state_vctrl), .state_vc1(state_vc1), .state_time(state_time),
    .state_preset(state_preset)
  );

  model_oscillator oscillator (
    .bias_pd(bias_pd), .band(band),
    .filter_vctrl(state_vctrl), .filter_vc1(state_vc1), .filter_time(state_time),
    .filter_preset(state_preset), .push(push), .quiet_settled(quiet_settled),
    .ckvco(ckvco), .edge_time(vco_edge_time), .period(vco_period), .edges(vco_edges)
  );

  // mmd, retime and prescaler, timed as the transistor divider
  divider_cosim #(.SAMPLE_EDGE(0)) divider (
    .div_in({ckvco, mmd_p}),
    .div_out({ckdiv, ckpre})
  );

  model_dcdl line (
    .ckdiv(ckdiv), .code(dcdl_code), .gain(dcdl_gain), .range(dcdl_range),
    .ckfb(ckfb)
  );

  model_bbpd #(
    .EARLY_WHEN_LATE(SIGN_EARLY_FB_LATE), .SKEW_CENTRE(SKEW_MID)
  ) bbpd (
    .ckref(ckref), .ckfb(ckfb), .skew(skew), .early(early), .in_window(in_window)
  );

  // cycle log on the ideal reference grid
  // The oscillator's phase is read at each ideal reference instant from its
  // last edge and the period it is running.
  longint cycle = 0;

  initial begin
    real instant, phase;
    wait (reference_enable === 1'b1);
    forever begin
      instant = first_edge + real'(cycle) * t_ref;
      #(delay_until(instant));
      if (vco_period > 0.0)
        phase = real'(vco_edges) + (instant - vco_edge_time) / vco_period;
      else
        phase = 0.0;
      $fwrite(cycle_log, "%0d %.15e %.12f %.6f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              cycle, instant, phase,
              vctrl_after(state_vctrl, state_vc1, instant - state_time, state_preset),
              band, dcdl_range, dcdl_gain, skew, dcdl_code, mmd_p, cp_en, lf_preset, bias_pd,
              lock, cal_fail, mon_flag, watch_addr, cfg_rdata);
      cycle++;
    end
  end

  // status events
  always @(lock)     $fwrite(event_log, "lock %0d %.15e %0d\n", cycle, now(), lock);
  always @(cal_fail) $fwrite(event_log, "cal_fail %0d %.15e %0d\n", cycle, now(), cal_fail);
  always @(mon_flag) $fwrite(event_log, "mon_flag %0d %.15e %0d\n", cycle, now(), mon_flag);

  // register port
  task automatic write_register(input int address, input int data);
    @(negedge ckref);
    cfg_addr = 4'(address);
    cfg_wdata = 16'(data);
    cfg_we = 1'b1;
    @(negedge ckref);
    cfg_we = 1'b0;
    cfg_addr = watch_addr;
    $fwrite(event_log, "write %0d %.15e %0d %0d\n", cycle, now(), address, data);
  endtask

  function automatic bit status_of(input string name);
    // Icarus compares strings in if, not in case
    if (name == "lock") return lock === 1'b1;
    if (name == "unlock") return lock === 1'b0;
    if (name == "cal_fail") return cal_fail === 1'b1;
    if (name == "mon_flag") return mon_flag === 1'b1;
    fail($sformatf("unknown status %s", name));
    return 1'b0;
  endfunction

  // script, one command a line, run in order:
  //   preset FCW_WORD BAND RANGE GAIN CODE SKEW VCTRL   straps and filter voltage
  //   voltage VCTRL                    both capacitors at VCTRL
  //   quiet 0|1                        quiet supply settled from the start
  //   reference FIRST_EDGE             start the reference (seconds)
  //   release TIME                     release reset at an absolute time
  //   write ADDR DATA                  register write on ckref
  //   watch ADDR                       register logged every cycle
  //   at TIME                          wait until an absolute time
  //   cycles N                         wait N reference cycles
  //   until lock|unlock|cal_fail|mon_flag N   wait for the status, N cycles at most
  //   step SECONDS                     reference phase step from the next edge
  //   modulate AMPLITUDE FREQUENCY     reference phase modulation
  //   pump 0|1                         pump override
  //   push FRACTION                    oscillator frequency offset
  //   finish
  // Icarus scans only into module-level variables, so the reader's are here.
  string  parameters, script, folder, command, name;
  integer fd, found;
  int     seed, count, address, data;
  int     fcw_word, preset_band, preset_range, preset_gain, preset_code, preset_skew;
  real    value, amount;

  initial begin

    if (!$value$plusargs("params=%s", parameters)) fail("no +params=");
    if (!$value$plusargs("script=%s", script)) fail("no +script=");
    if (!$value$plusargs("out=%s", folder)) fail("no +out=");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    load(parameters);
    seed_sources(seed);

    // reset falls at time 0, so that the logic sees its edge
    rst_n = 1'b0;
    pfd_log = $fopen({folder, "/pfd.txt"}, "w");
    cycle_log = $fopen({folder, "/cycles.txt"}, "w");
    event_log = $fopen({folder, "/events.txt"}, "w");
    feedback_log = $fopen({folder, "/feedback.txt"}, "w");
    if (pfd_log == 0 || cycle_log == 0 || event_log == 0 || feedback_log == 0)
      fail($sformatf("cannot write logs in %s", folder));

    fd = $fopen(script, "r");
    if (fd == 0) fail($sformatf("cannot open script %s", script));

    forever begin
      found = $fscanf(fd, "%s", command);
      if (found != 1) fail("script ends without finish");
        if (command == "preset") begin
          found = $fscanf(fd, "%d %d %d %d %d %d %g", fcw_word, preset_band, preset_range,
                          preset_gain, preset_code, preset_skew, value);
          if (found != 7) fail("preset needs seven values");
          strap_preset = 1'b1;
          strap_fcw = 25'(fcw_word);
          strap_band = 3'(preset_band);
          strap_range = 2'(preset_range);
          strap_gain = 6'(preset_gain);
          strap_code = 6'(preset_code);
          strap_skew = 6'(preset_skew);
          filter.set_voltage(value);
        end
        else if (command == "voltage") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("voltage needs a value");
          filter.set_voltage(value);
        end
        else if (command == "quiet") begin
          found = $fscanf(fd, "%d", count);
          if (found != 1) fail("quiet needs 0 or 1");
          quiet_settled = count != 0;
        end
        else if (command == "reference") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("reference needs its first edge");
          first_edge = value;
          reference_enable = 1'b1;
        end
        else if (command == "release") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("release needs a time");
          #(delay_until(value));
          rst_n = 1'b1;
          $fwrite(event_log, "release %0d %.15e 1\n", cycle, now());
        end
        else if (command == "write") begin
          found = $fscanf(fd, "%d %d", address, data);
          if (found != 2) fail("write needs an address and data");
          write_register(address, data);
        end
        else if (command == "watch") begin
          found = $fscanf(fd, "%d", address);
          if (found != 1) fail("watch needs an address");
          watch_addr = 4'(address);
          cfg_addr = watch_addr;
        end
        else if (command == "at") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("at needs a time");
          #(delay_until(value));
        end
        else if (command == "cycles") begin
          found = $fscanf(fd, "%d", count);
          if (found != 1) fail("cycles needs a count");
          if (reference_enable !== 1'b1) fail("cycles before the reference starts");
          repeat (count) @(posedge ckref);
        end
        else if (command == "until") begin
          found = $fscanf(fd, "%s %d", name, count);
          if (found != 2) fail("until needs a status and a count");
          if (reference_enable !== 1'b1) fail("until before the reference starts");
          while (count > 0 && !status_of(name)) begin
            @(posedge ckref);
            count--;
          end
          if (!status_of(name))
            $fwrite(event_log, "timeout %0d %.15e %s\n", cycle, now(), name);
        end
        else if (command == "step") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("step needs seconds");
          phase_offset += value;
          $fwrite(event_log, "step %0d %.15e %.6e\n", cycle, now(), value);
        end
        else if (command == "modulate") begin
          found = $fscanf(fd, "%g %g", amount, value);
          if (found != 2) fail("modulate needs an amplitude and a frequency");
          modulation_amplitude = amount;
          modulation_frequency = value;
        end
        else if (command == "pump") begin
          found = $fscanf(fd, "%d", count);
          if (found != 1) fail("pump needs 0 or 1");
          pump_on = count != 0;
          $fwrite(event_log, "pump %0d %.15e %0d\n", cycle, now(), count);
        end
        else if (command == "push") begin
          found = $fscanf(fd, "%g", value);
          if (found != 1) fail("push needs a fraction");
          push = value;
          $fwrite(event_log, "push %0d %.15e %.6e\n", cycle, now(), value);
        end
        else if (command == "finish") begin
          $fwrite(event_log, "finish %0d %.15e 1\n", cycle, now());
          $fclose(pfd_log);
          $fclose(cycle_log);
          $fclose(event_log);
          $fclose(feedback_log);
          pfd_log = 0;
          feedback_log = 0;
          $display("model finished at cycle %0d", cycle);
          $finish;
        end
        else
          fail($sformatf("unknown script command %s", command));
    end
  end

endmodule
