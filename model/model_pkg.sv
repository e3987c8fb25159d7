`timescale 1fs / 1fs

// Parameters of one corner, read from the plain-text file that model/run.py
// writes from the JSON parameter file. Every time is in seconds, and delays
// are converted to the 1 ps time unit only where they are scheduled.
package model_pkg;


  localparam int BANDS        = 8;
  localparam int CURVE_POINTS = 32;
  localparam int RANGES       = 4;
  localparam int CODES        = 64;
  localparam int PUMP_POINTS  = 8;
  localparam int SOURCES      = 8;

  localparam int SOURCE_REFERENCE = 0;
  localparam int SOURCE_VCO       = 1;
  localparam int SOURCE_FEEDBACK  = 2;
  localparam int SOURCE_PUMP      = 3;

  localparam real PI = 3.14159265358979323846;
  localparam real PRESET_OHM = 250.0;

  real vdd;
  real f_ref;
  real t_ref;

  int  pump_points;
  real pump_vctrl [0:PUMP_POINTS-1];
  real pump_up    [0:PUMP_POINTS-1];
  real pump_down  [0:PUMP_POINTS-1];
  real pump_zero  [0:PUMP_POINTS-1];
  real pump_enable[0:PUMP_POINTS-1];  // extra charge of the comparison that turns the pump on

  real r1, c1, c2, vmid;

  int  curve_points [0:BANDS-1];
  real curve_volt   [0:BANDS-1][0:CURVE_POINTS-1];
  real curve_freq   [0:BANDS-1][0:CURVE_POINTS-1];
  real pole_hz, quiet_tau, quiet_start;

  real line_full_scale [0:RANGES-1][0:CODES-1];
  real line_delay0     [0:RANGES-1][0:CODES-1];
  real line_inl        [0:CODES-1];

  real bbpd_offset, skew_step_low, skew_step_high, skew_sign, bbpd_window_late, bbpd_window_soon;

  real jitter_vco, jitter_ref, jitter_feedback, jitter_pump;

  longint unsigned random_state [0:SOURCES-1];

  int pfd_log, cycle_log, event_log, feedback_log;

  // row reader
  real row [0:255];

  function automatic void fail(input string message);
    $display("model error: %s", message);
    $fatal(1, "model error: %s", message);
  endfunction

  function automatic int read_row(input integer fd, input string expected);
    string name;
    int    found;
    int    count;
    real   value;
    found = $fscanf(fd, "%s %d", name, count);
    if (found != 2 || name != expected)
      fail($sformatf("parameter row %s expected, found '%s'", expected, name));
    if (count < 1 || count > 256)
      fail($sformatf("parameter row %s has %0d values", expected, count));
    for (int index = 0; index < count; index++) begin
      found = $fscanf(fd, "%g", value);
      if (found != 1)
        fail($sformatf("parameter row %s ends after %0d of %0d values", expected, index, count));
      row[index] = value;
    end
    return count;
  endfunction

  function automatic real scalar_row(input integer fd, input string expected);
    if (read_row(fd, expected) != 1)
      fail($sformatf("parameter row %s must hold one value", expected));
    return row[0];
  endfunction

  task automatic load(input string path);
    integer fd;
    int     count;
    int     points;

    fd = $fopen(path, "r");
    if (fd == 0)
      fail($sformatf("cannot open parameter file %s", path));

    vdd = scalar_row(fd, "vdd_v");
    f_ref = scalar_row(fd, "f_ref_hz");
    t_ref = 1.0 / f_ref;

    // pump
    pump_points = read_row(fd, "pump_vctrl_v");
    if (pump_points > PUMP_POINTS)
      fail("too many pump points");
    for (int index = 0; index < pump_points; index++) pump_vctrl[index] = row[index];
    count = read_row(fd, "pump_i_up_a");
    if (count != pump_points) fail("pump_i_up_a length");
    for (int index = 0; index < pump_points; index++) pump_up[index] = row[index];
    count = read_row(fd, "pump_i_dn_a");
    if (count != pump_points) fail("pump_i_dn_a length");
    for (int index = 0; index < pump_points; index++) pump_down[index] = row[index];
    count = read_row(fd, "pump_q_zero_c");
    if (count != pump_points) fail("pump_q_zero_c length");
    for (int index = 0; index < pump_points; index++) pump_zero[index] = row[index];
    count = read_row(fd, "pump_q_enable_c");
    if (count != pump_points) fail("pump_q_enable_c length");
    for (int index = 0; index < pump_points; index++) pump_enable[index] = row[index];

    // filter
    r1   = scalar_row(fd, "filter_r1_ohm");
    c1   = scalar_row(fd, "filter_c1_f");
    c2   = scalar_row(fd, "filter_c2_f");
    vmid = scalar_row(fd, "filter_vmid_v");

    // oscillator
    for (int band = 0; band < BANDS; band++) begin
      count = read_row(fd, $sformatf("vco_band_%0d", band));
      points = count / 2;
      if (count % 2 != 0 || points < 2 || points > CURVE_POINTS)
        fail($sformatf("band %0d curve has %0d values", band, count));
      curve_points[band] = points;
      for (int index = 0; index < points; index++) begin
        curve_volt[band][index] = row[2 * index];
        curve_freq[band][index] = row[2 * index + 1];
      end
    end
    pole_hz     = scalar_row(fd, "vco_pole_hz");
    quiet_tau   = scalar_row(fd, "vco_quiet_tau_s");
    quiet_start = scalar_row(fd, "vco_quiet_start");

    // delay line, already interpolated to every gain code
    for (int range = 0; range < RANGES; range++) begin
      count = read_row(fd, $sformatf("dcdl_full_scale_%0d", range));
      if (count != CODES) fail("dcdl full scale length");
      for (int code = 0; code < CODES; code++) line_full_scale[range][code] = row[code];
      count = read_row(fd, $sformatf("dcdl_delay0_%0d", range));
      if (count != CODES) fail("dcdl delay0 length");
      for (int code = 0; code < CODES; code++) line_delay0[range][code] = row[code];
    end
    count = read_row(fd, "dcdl_inl_lsb");
    if (count != CODES) fail("dcdl inl length");
    for (int code = 0; code < CODES; code++) line_inl[code] = row[code];

    bbpd_offset = scalar_row(fd, "bbpd_offset_s");
    skew_step_low  = scalar_row(fd, "bbpd_skew_step_low_s");
    skew_step_high = scalar_row(fd, "bbpd_skew_step_high_s");
    skew_sign      = scalar_row(fd, "bbpd_skew_sign");
    bbpd_window_late = scalar_row(fd, "bbpd_window_late_s");
    bbpd_window_soon = scalar_row(fd, "bbpd_window_soon_s");

    jitter_vco      = scalar_row(fd, "jitter_vco_cycle_s");
    jitter_ref      = scalar_row(fd, "jitter_ref_edge_s");
    jitter_feedback = scalar_row(fd, "jitter_feedback_edge_s");
    jitter_pump     = scalar_row(fd, "jitter_pump_q_c");

    if (scalar_row(fd, "end") != 0.0)
      fail("parameter file does not end with its end row");
    $fclose(fd);
  endtask

  // seeded gaussian sources
  function automatic longint unsigned splitmix(input longint unsigned value);
    longint unsigned mixed;
    mixed = value + 64'h9e3779b97f4a7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    return mixed ^ (mixed >> 31);
  endfunction

  task automatic seed_sources(input int seed);
    for (int source = 0; source < SOURCES; source++)
      random_state[source] = splitmix(64'(seed) * 64'd1000003 + 64'(source) + 64'd1);
  endtask

  function automatic real uniform(input int source);
    longint unsigned state;
    state = random_state[source];
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    random_state[source] = state;
    state = state * 64'd2685821657736338717;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(input int source);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(source)));
    return radius * $cos(2.0 * PI * uniform(source));
  endfunction

  // interpolation, linear, extrapolated from the end segments
  function automatic real band_frequency(input int band, input real volt);
    int last;
    int index;
    real slope;
    last = curve_points[band] - 1;
    index = 0;
    while (index < last - 1 && volt > curve_volt[band][index + 1])
      index++;
    slope = (curve_freq[band][index + 1] - curve_freq[band][index])
          / (curve_volt[band][index + 1] - curve_volt[band][index]);
    return curve_freq[band][index] + slope * (volt - curve_volt[band][index]);
  endfunction

  // which: 0 up current, 1 down current, 2 zero-error charge, 3 enable charge
  function automatic real pump_table(input int which, input real volt);
    int index;
    real weight, low, high;
    if (pump_points == 1)
      index = 0;
    else begin
      index = 0;
      while (index < pump_points - 2 && volt > pump_vctrl[index + 1])
        index++;
    end
    if (pump_points == 1)
      weight = 0.0;
    else begin
      weight = (volt - pump_vctrl[index]) / (pump_vctrl[index + 1] - pump_vctrl[index]);
      // the pump's currents are not extrapolated past the measured window
      if (weight < 0.0) weight = 0.0;
      if (weight > 1.0) weight = 1.0;
    end
    case (which)
      0: begin low = pump_up[index];   high = pump_up[index + (pump_points > 1)]; end
      1: begin low = pump_down[index]; high = pump_down[index + (pump_points > 1)]; end
      2: begin low = pump_zero[index]; high = pump_zero[index + (pump_points > 1)]; end
      default: begin low = pump_enable[index]; high = pump_enable[index + (pump_points > 1)]; end
    endcase
    return low + weight * (high - low);
  endfunction

  // loop filter, exact between charge events
  // vctrl sits on C2, R1 leads to C1, and the preset switch ties vctrl to vmid.
  // node 0 returns vctrl after dt, node 1 returns the voltage on C1.
  function automatic real filter_after(input int node, input real vctrl, input real vc1, input real dt,
                                       input bit preset);
    real g_preset, a11, a12, a21, a22, trace, det, root, fast, slow;
    real x1, x2, e_fast, e_slow, span, result;
    if (dt <= 0.0)
      return node == 0 ? vctrl : vc1;
    g_preset = preset ? 1.0 / PRESET_OHM : 0.0;
    a11 = -(1.0 / r1 + g_preset) / c2;
    a12 = 1.0 / (r1 * c2);
    a21 = 1.0 / (r1 * c1);
    a22 = -1.0 / (r1 * c1);
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    slow = preset ? trace / 2.0 + root : 0.0;
    fast = trace / 2.0 - root;

    // deviation from the steady state, which is vmid with the switch closed
    x1 = preset ? vctrl - vmid : vctrl;
    x2 = preset ? vc1 - vmid : vc1;
    e_slow = $exp(slow * dt);
    e_fast = (fast * dt < -700.0) ? 0.0 : $exp(fast * dt);
    span = slow - fast;
    if (node == 0)
      result = (e_slow * ((a11 - fast) * x1 + a12 * x2) - e_fast * ((a11 - slow) * x1 + a12 * x2)) / span;
    else
      result = (e_slow * (a21 * x1 + (a22 - fast) * x2) - e_fast * (a21 * x1 + (a22 - slow) * x2)) / span;
    return preset ? result + vmid : result;
  endfunction

  function automatic real vctrl_after(input real vctrl, input real vc1, input real dt, input bit preset);
    return filter_after(0, vctrl, vc1, dt, preset);
  endfunction

endpackage
