import re
import subprocess
import sys

import numpy as np

from spicerun import (OP_FAILED, ROOT, SimulationError, StepTimes, cpu_seconds, need, run, run_converged,
                      run_started, saved, transient_waves)

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasurementError, crossings, read_wrdata  # noqa: E402

F_REF = 250e6
VMID = 0.31
WINDOW = (0.22, 0.40)
CURVE_POINTS = 7

# bench vco echoes each point as: band 3 vctrl 0.31: 5.12 GHz
POINT = re.compile(r"^band (\d) vctrl ([0-9.]+): ([0-9.eE+-]+) GHz", re.MULTILINE)
POLE = re.compile(r"^ctrl_pole_mhz = ([0-9.eE+-]+)\s*$", re.MULTILINE)

# reset is released after the divider's first cycle, ahead of the edges that are measured
RELEASE = 6e-9

# the oscillator's start, as bench vco sets it: ring1 held high and the rail near its running
# value, so the operating point converges at every corner and the first cycle runs at speed,
# with nodesets near the running bias (quiet_vdd below vdd, since a nodeset above it converged falsely)
# and ckvco held at its DC level near 0, so that it cannot toggle the next stages while the
# operating point is found
VCO_HOLD = {"ring1": 0.35, "rail": 0.36}
VCO_NODESETS = {"tail_gate": "0.35", "casc_gate": "0.23", "tail_mid": "0.55", "replica": "0.3",
                "amp_tail": "0.5", "amp_mirror": "0.25", "ring2": "0.02", "ring3": "0.4",
                "amp_bias": "0.45", "quiet_vdd": "{vdd-0.005}"}


def vco_start(instance, vctrl=None, quiet=None):
    """.ic and .nodeset lines that start the oscillator instance (and vctrl and its quiet supply, where
    given)."""
    held = ["v(ckvco)=0"] + [f"v({instance}.{node})={level}" for node, level in VCO_HOLD.items()]
    if vctrl is not None:
        held.insert(0, f"v(vctrl)={vctrl:.5f}")
    if quiet is not None:
        held.append(f"v({instance}.quiet_vdd)={quiet:.6f}")
    nodesets = [f"v({instance}.{node})={level}" for node, level in VCO_NODESETS.items()
                if quiet is None or node != "quiet_vdd"]
    return ".ic " + " ".join(held) + "\n.nodeset " + " ".join(nodesets)


def vco_bias_load():
    """The oscillator's bias input, where the behavioural oscillator stands in for it."""
    return "Nvco_bias ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ the vco's bias input device\n"


def stepped(points, hold, value_of, start=0.0):
    """A PWL wave that takes value_of(point) for each point in turn, hold seconds each."""
    corners = [(0.0, value_of(points[0]))]
    for index, point in enumerate(points[1:], start=1):
        change = start + index * hold
        corners += [(change, corners[-1][1]), (change + 20e-12, value_of(point))]
    return "pwl(" + " ".join(f"{time:.4e} {level:.4f}" for time, level in corners) + ")"


def vco_sweep(corner):
    """Tuning curves of every band and the control pole, from bench vco run at this corner.

    The behavioural oscillator is fitted to the oscillator's own bench, which retries a point whose
    operating point fails. With the real next stages in place of the bench's load the operating
    point failed to converge in some bands.
    """
    bench = (ROOT / "bench" / "vco.sp").read_text().split("\n", 1)[1]
    _, log = run(corner, "vco_curves", corner.preamble(f"oscillator curves at {corner.name}") + bench,
                 retries_inside=True)
    curves = {}
    for band, volt, freq in POINT.findall(log):
        curves.setdefault(int(band), []).append((float(volt), float(freq) * 1e9))
    for band in range(8):
        volts = [volt for volt, _ in curves.get(band, [])]
        if not np.allclose(volts, np.linspace(*WINDOW, CURVE_POINTS)):
            raise SimulationError(f"bench vco gave no full curve for band {band}: {curves.get(band)}")
        freqs = [freq for _, freq in curves[band]]
        if np.any(np.diff(freqs) <= 0):
            raise SimulationError(f"band {band} is not monotonic in vctrl: {freqs}")
    pole = POLE.findall(log)
    if len(pole) != 1:
        raise SimulationError("bench vco printed no control pole")
    return curves, float(pole[0]) * 1e6


def vco_curves(corner):
    """Tuning curves of every band, from bench vco's whole sweep."""
    return vco_sweep(corner)[0]


def choose_band(curves, target):
    """The band nearest the target at vmid, found as band search finds it."""
    return search_band(lambda band: float(np.interp(VMID, *zip(*curves[band]))), target)


def search_band(frequency, target):
    """Band search on frequency(band) at vmid, asking only for the bands that the logic counts.

    Three binary steps give the highest band below the target, a fourth compares the one above.
    """
    low = 0
    for step in (4, 2, 1):
        if low + step <= 7 and frequency(low + step) <= target:
            low += step
    candidates = [band for band in (low, low + 1) if band <= 7]
    return min(candidates, key=lambda band: abs(frequency(band) - target))


def lock_voltage(curve, target):
    volts = np.array([volt for volt, _ in curve])
    freqs = np.array([freq for _, freq in curve])
    if not freqs[0] <= target <= freqs[-1]:
        raise SimulationError(f"target {target / 1e9:.4f} GHz is outside the band "
                              f"({freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz)")
    return float(np.interp(target, freqs, volts))


# One solver setting for every deck of the line, the pump and the closed loop. At the default reltol one
# comparison's charge scattered by 0.01 to 0.016 fC rms about the pump's fit, which read up and down
# 8 % apart at ff where reltol 1e-4 reads them 1 % apart with 0.004 fC of scatter.
SOLVER = "method=trap klu abstol=1e-11 rshunt=1e9 reltol=1e-4"

DCDL_POWER_UP = 1e-9
# 6 ps moved the INL by 0.09 LSB at tt and 8 ps stopped with a time step too small
DCDL_STEP = 4e-12
DCDL_REPEAT = 0.3e-12
DCDL_HOLD = 150e-12
DCDL_REST = 200e-12
DCDL_PULSE_LIMIT = 1.5e-9
DCDL_SHIFTS = (0.0, 7e-12, 13e-12, 19e-12, 29e-12)
DCDL_MAP_GAINS = (0, 32, 63)
DCDL_FINE_RUNS = 5
DCDL_CONTROLS = ["range0", "range1"] + [f"gain{bit}" for bit in range(6)] + [f"code{bit}" for bit in range(6)]
# the BBPD's skew trim, held at mid-code in every deck without the logic
SKEW_NETS = [f"skew{bit}" for bit in range(6)]
SKEW_MID = 32


def skew_lines(code=SKEW_MID):
    return "".join(f"v{net} {net} 0 {'{vdd}' if (code >> bit) & 1 else '0'}\n" for bit, net in enumerate(SKEW_NETS))


def dcdl_states(settings):
    """d_state table that steps to the next (range, gain, code) at each ckfb edge, and raises
    finished after the last one."""
    lines = []
    for index, (trim_range, gain, code) in enumerate(list(settings) + [settings[-1]]):
        if not (0 <= trim_range <= 3 and 0 <= gain <= 63 and 0 <= code <= 63):
            raise SimulationError(f"delay-line setting out of range: {trim_range, gain, code}")
        word = trim_range | gain << 2 | code << 8 | int(index == len(settings)) << 14
        levels = " ".join(f"{(word >> bit) & 1}s" for bit in range(len(DCDL_CONTROLS) + 1))
        lines.append(f"{index} {levels} 0 -> {min(index + 1, len(settings))}")
    return "\n".join(lines) + "\n"


def dcdl_deck(corner, name, settings, power_up):
    """The deck of dcdl_delays, whose supply ramps up over power_up."""
    # the first pulse repeats the first setting and is dropped, because it ran 0.3 ps slow at ss
    states = corner.folder / f"{name}.states"
    states.write_text(dcdl_states(list(settings[:1]) + list(settings)))
    half = corner.vdd / 2
    measures = "".join(
        f"let delay = -1\n"
        f"meas tran delay trig v(ckdiv) val={half} rise={index + 2} td={power_up} "
        f"targ v(ckfb) val={half} rise={index + 2} td={power_up}\n"
        f"echo d_{index} = $&delay\n" for index in range(len(settings)))
    nets = DCDL_CONTROLS + ["ckdiv", "ckfb", "ib_dcdl", "ib_cp", "up", "upb", "dn", "dnb", "ckref", "early",
                            "in_window"]
    wires = "".join(f"cw_{net} {net} 0 {{1f*wire}}\n" for net in nets)
    digital = " ".join(f"{net}_d" for net in DCDL_CONTROLS)
    return corner.preamble(f"delay line driven as in the loop at {corner.name}") + f"""
vdd vdd 0 pwl(0 0 200p {{vdd}})
vpd pd 0 0
xdiv1 ckdiv_src div_b vdd 0 inverter
xdiv2 div_b ckdiv vdd 0 inverter
cw_div_b div_b 0 {{1f*wire}}
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Nvco_load ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ oscillator bias input
xdcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ ckfb ib_dcdl vdd 0 dcdl

* the line's loads as in the loop, each with its next stage: an unloaded gate output switched in
* well under a picosecond and stopped the run with a time step too small
xpfd 0 ckfb vdd up upb dn dnb ckref vdd 0 pfd
xbbpd ckref ckfb skew0 skew1 skew2 skew3 skew4 skew5 early in_window vdd 0 bbpd
{skew_lines()}vvctrl vctrl 0 {VMID}
xcp up upb dn dnb vctrl ib_cp vdd 0 cp
{wires}
* ckdiv, timed from ckfb
vhold hold 0 pwl(0 {{vdd}} {power_up:.4e} {{vdd}} {power_up + 20e-12:.4e} 0)
aclock [ckfb hold] [ckfb_d hold_d] to_digital
alate ckfb_d ckfb_late late
.model late d_buffer rise_delay={DCDL_HOLD:.4e} fall_delay={DCDL_REST:.4e}
astart [ckfb_late hold_d] ckdiv_d start
.model start d_nor rise_delay=1e-12 fall_delay=1e-12

* settings written after each ckfb edge
atie [zero_a] [zero] to_digital
vzero zero_a 0 0
asequence [zero] ckfb_d zero [{digital} finished_d] sequence
.model sequence d_state clk_delay=1e-12 reset_delay=1e-12 state_file="{states}" reset_state=0
acontrol [ckdiv_d {digital} finished_d] [ckdiv_src {' '.join(DCDL_CONTROLS)} finished] to_analog
.model to_digital adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p
.options {SOLVER}
{saved("v(ckdiv)", "v(ckfb)", "v(finished)")}.control
stop when v(finished) > {half}
tran 1p {power_up + (len(settings) + 1) * DCDL_PULSE_LIMIT:.5e} 0 {DCDL_STEP * 1e12:g}p
{measures}
.endc
.end
"""


def dcdl_delays(corner, name, settings):
    """Delay from ckdiv to ckfb for each (range, gain, code), one ckdiv pulse each, as the loop
    drives the line.

    ckdiv comes from a bridge with 10 ps edges through the loop's two kit inverters, and a state
    machine stands in for the logic, writing the next setting about 1 ps after each ckfb edge while
    the ramp is still low. Each ckdiv pulse ends DCDL_HOLD after its ckfb edge and the next begins
    DCDL_REST after ckfb has cleared, which cuts the run to about a sixth of the loop's 4 ns cycles.
    At ff the full scale so measured agreed within 0.02 ps with the one the line showed in the split
    loop deck with the logic and divider co-simulated. The supply ramps up first, because the operating
    point with the bias block powered failed to converge at ff.
    """
    # a time step too small at ff was met with the kit cells' drivers, and moving every edge by a few
    # picoseconds ran through, so the run is repeated up to four times so moved before it fails
    for attempt, shift in enumerate(DCDL_SHIFTS):
        deck = dcdl_deck(corner, name, settings, DCDL_POWER_UP + shift)
        try:
            figures, _, _ = run_converged(corner, name if attempt == 0 else f"{name}_moved{attempt}",
                                            deck)
            break
        except SimulationError as failure:
            if "timestep too small" not in str(failure).lower() or shift == DCDL_SHIFTS[-1]:
                raise
    delays = np.array(need(figures, *[f"d_{index}" for index in range(len(settings))]))
    wrong = [index for index, delay in enumerate(delays) if not 0 < delay < DCDL_PULSE_LIMIT]
    if wrong:
        raise SimulationError(f"{name}: no ckfb edge for the ckdiv pulses of settings "
                              + ", ".join(str(settings[index]) for index in wrong))
    return delays


def dcdl_points(corner, name, points):
    """Full scale (64 LSB) and code-0 delay at each (range, gain), from codes 0 and 63.

    Every setting runs at code 0 first and then at code 63, so that no unit is switched off while
    the ramp is low, which shortened the next delays by up to 1.8 ps at ss.
    """
    delays = dcdl_delays(corner, name, [(trim_range, gain, code) for code in (0, 63)
                                        for trim_range, gain in points])
    starts, ends = delays[:len(points)], delays[len(points):]
    return (ends - starts) * 64 / 63, starts


def dcdl_full_scale(corner, name, points):
    """Full scale (64 LSB) of the delay line at each (range, gain), loaded by the PFD and BBPD."""
    return list(dcdl_points(corner, name, points)[0])


def dcdl_gain_for(gains, scales, period):
    """Gain, as a real number, whose full scale is period.

    The full scale goes as k / (a - gain) within a range, because a leg takes its current from the
    starving mirror while its bit is low, so 1 / full scale is a straight line in gain.
    """
    gains = np.asarray(gains, dtype=float)
    scales = np.asarray(scales, dtype=float)
    if len(set(gains)) < 2 or not np.all(np.isfinite(scales)) or np.any(scales <= 0):
        raise SimulationError(f"no gain law from gains {list(gains)} and full scales {list(scales)}")
    slope, intercept = np.polyfit(gains, 1 / scales, 1)
    if slope >= 0:
        raise SimulationError(f"full scale does not grow with gain: {list(scales)}")
    return (intercept - 1 / period) / -slope


def dcdl_inl(delays):
    """INL of each code in LSB against the line through codes 0 and 63."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (64,) or not np.all(np.isfinite(delays)):
        raise SimulationError(f"INL needs 64 finite delays, got {delays.shape}")
    lsb = (delays[63] - delays[0]) / 63
    if lsb <= 0:
        raise SimulationError("delay does not grow from code 0 to code 63")
    return (delays - delays[0]) / lsb - np.arange(64)


def dcdl_map(corner, period):
    """Full scale and code-0 delay over gain in every range, and the trim nearest one period.

    The range that places the gain nearest mid-code leaves the LMS room both ways. The gain law
    fitted to the range's map gives a guess, and the codes around it are measured.
    """
    # The first setting is measured twice, so that a line not settled from power-up is seen at code 0.
    # Its first code-63 pulse follows a code-0 pulse at range 3 and gain 63, where its second follows
    # itself, so the two differ by the line's memory of the setting before, which is printed.
    gains = list(DCDL_MAP_GAINS)
    points = [(trim_range, gain) for trim_range in range(4) for gain in gains]
    scales, starts = dcdl_points(corner, "dcdl_map", points[:1] + points)
    if abs(starts[1] - starts[0]) > DCDL_REPEAT:
        raise SimulationError(f"the delay line had not settled from power-up: code-0 delay "
                              f"{starts[0] * 1e12:.2f} then {starts[1] * 1e12:.2f} ps")
    memory = float(scales[0] - scales[1])
    scales, starts = scales[1:], starts[1:]
    ranges = []
    candidates = []
    for trim_range in range(4):
        picked = slice(len(gains) * trim_range, len(gains) * (trim_range + 1))
        ranges.append({"gain": gains[:], "full_scale_s": list(scales[picked]),
                       "delay0_s": list(starts[picked])})
        if not min(scales[picked]) <= period <= max(scales[picked]):
            continue
        guess = dcdl_gain_for(gains, scales[picked], period)
        candidates.append((abs(guess - 31.5), trim_range, int(round(guess))))
    if not candidates:
        raise SimulationError(f"no delay-line range covers {period * 1e12:.1f} ps: "
                              + ", ".join(f"{scale * 1e12:.1f}" for scale in scales))

    # the gains around the guess, and further out while the nearest is the last one measured
    _, trim_range, guess = min(candidates)
    fine = {}
    wanted = [gain for gain in range(guess - 1, guess + 2) if 0 <= gain <= 63]
    for attempt in range(DCDL_FINE_RUNS):
        fine_scales, fine_starts = dcdl_points(corner, f"dcdl_fine{attempt or ''}",
                                               [(trim_range, gain) for gain in wanted])
        fine.update({gain: (scale, start) for gain, scale, start in zip(wanted, fine_scales, fine_starts)})
        best = min(fine, key=lambda gain: abs(fine[gain][0] - period))
        beyond = best - 1 if best == min(fine) else best + 1 if best == max(fine) else best
        if beyond == best or not 0 <= beyond <= 63:
            break
        wanted = [beyond]
    else:
        raise SimulationError(f"the trim gain was not bracketed after {DCDL_FINE_RUNS} runs: "
                              + ", ".join(f"{gain}: {fine[gain][0] * 1e12:.2f} ps" for gain in sorted(fine)))

    # the fine points join the range's map, replacing a gain measured twice
    table = ranges[trim_range]
    merged = {gain: (scale, start) for gain, scale, start in
              zip(table["gain"], table["full_scale_s"], table["delay0_s"])}
    merged.update(fine)
    order = sorted(merged)
    ranges[trim_range] = {"gain": order, "full_scale_s": [merged[gain][0] for gain in order],
                          "delay0_s": [merged[gain][1] for gain in order]}
    for table in ranges:
        table["full_scale_s"] = [float(value) for value in table["full_scale_s"]]
        table["delay0_s"] = [float(value) for value in table["delay0_s"]]
    return {"ranges": ranges, "trim_range": trim_range, "trim_gain": best,
            "full_scale_s": float(fine[best][0]), "delay0_s": float(fine[best][1]), "code_memory_s": memory}


def dcdl_trim(corner, period):
    """Range and gain whose full scale is nearest one VCO period, and that full scale."""
    found = dcdl_map(corner, period)
    return found["trim_range"], found["trim_gain"], found["full_scale_s"]


def dcdl_model_table(corner, period):
    """The delay line for the real-number model, measured as the loop drives it.

    The model's delay is delay0 + full scale x (code + INL[code]) / 64, interpolated in gain within
    a range. The INL comes from every code in turn at the trimmed setting.
    """
    table = dcdl_map(corner, period)
    delays = dcdl_delays(corner, "dcdl_codes", [(table["trim_range"], table["trim_gain"], code)
                                                for code in range(64)])
    table["inl_lsb"] = [float(value) for value in dcdl_inl(delays)]
    table["code_full_scale_s"] = float((delays[63] - delays[0]) * 64 / 63)
    return table


def oscillator_setup(corner, fcw):
    """The band that band search picks for fcw, its curve and the lock voltage on it.

    Only the bands that band search counts and the chosen band's curve are run, not bench vco's
    whole sweep.
    """
    target = fcw * F_REF
    band, counts = band_search(corner, target)
    curve = band_curve(corner, band, counts[band])
    return {"fcw": fcw, "band": band, "curve": curve, "vlock": lock_voltage(curve, target)}


def loop_setup(corner, fcw, whole, oscillator=None, line=None):
    """Preset codes and the behavioural oscillator's table for a closed-loop run at this corner.

    oscillator and line, where given, are oscillator_setup's and the delay line's trim already
    measured for fcw.
    """
    setup = dict(oscillator or oscillator_setup(corner, fcw))
    line = line or dcdl_map(corner, 1 / (fcw * F_REF))
    setup.update({"range": line["trim_range"], "gain": line["trim_gain"], "full_scale": line["full_scale_s"],
                  "line": line, "code": 0, "release": RELEASE, "whole": whole})
    return setup


# bench vco's procedure for each point, on a list of control voltages in one band
VCO_POINTS = """
.control
let attempt = 0
let found = 0
set period = {period:.4e}
foreach vc {volts}
  let tstep = $period/50
  if tstep > 5e-12
    let tstep = 5e-12
  end
  let tstop = 6.3*$period + 30e-12
  set step = "$&tstep"
  set stop = "$&tstop"
  let const.attempt = 0
  let const.found = 0
  while const.attempt < 4
    if const.found = 0
      reset
      unset gminsteps
      unset noopiter
      alter eband0 gain={bit0}
      alter eband1 gain={bit1}
      alter eband2 gain={bit2}
      if const.attempt > 0
        echo retry band {band} vctrl $vc
        option gminsteps=50
      end
      if const.attempt = 2
        option noopiter
      end
      if const.attempt = 3
        let vnear = $vc - 0.005
        alter vctrl_src dc=$&vnear
        op
      end
      alter vctrl_src dc=$vc
      set before = $curplot
      tran $step $stop 0 $step
      strcmp same $curplot $before
      if $same ne 0
        let ta = -1
        let tb = -1
        meas tran ta when v(ckvco)=0.35 rise=3 > /dev/null
        meas tran tb when v(ckvco)=0.35 rise=6 > /dev/null
        if tb > 0
          meas tran quiet_avg avg v(xdut.quiet_vdd) from=$&ta to=$&tb > /dev/null
          let drift = abs(quiet_avg - v(xdut.quiet_vdd)[0])
          let offset = abs(v(xdut.replica)[0] - v(vctrl)[0])
          if drift < 10e-3
            if offset < 0.02
              let const.found = 1
            end
          end
        end
      end
    end
    let const.attempt = const.attempt + 1
  end
  if const.found = 1
    let tcycle = (tb-ta)/3
    set period = "$&tcycle"
    let fghz = 1e-9/tcycle
    echo band {band} vctrl $vc: $&fghz GHz
  else
    echo band {band} vctrl $vc: no valid run
  end
end
.endc
.end
"""


def bench_circuit(name):
    """A block bench's deck without its title line and control section."""
    text = (ROOT / "bench" / f"{name}.sp").read_text().split("\n", 1)[1]
    if text.count("\n.control") != 1:
        raise SimulationError(f"bench {name} has no single control section to replace")
    return text.split("\n.control", 1)[0]


def vco_points(corner, name, band, volts, period=500e-12, quiet=None):
    """Frequencies of one band at each control voltage, from bench vco's circuit and procedure.

    quiet, where given, starts the quiet supply at that voltage in place of its settled level.
    """
    circuit = bench_circuit("vco")
    if quiet is not None:
        circuit += f"\n.ic v(xdut.quiet_vdd)={quiet:.5f}"
    control = VCO_POINTS.format(period=period, volts=" ".join(f"{volt:.4f}" for volt in volts), band=band,
                                bit0=band & 1, bit1=(band >> 1) & 1, bit2=(band >> 2) & 1)
    _, log = run(corner, name, corner.preamble(f"oscillator band {band} at {corner.name}") + circuit + control,
                 retries_inside=True)
    found = {round(float(volt), 4): float(freq) * 1e9
             for point_band, volt, freq in POINT.findall(log) if int(point_band) == band}
    missing = [volt for volt in volts if round(volt, 4) not in found]
    if missing:
        raise SimulationError(f"{name}: band {band} gave no valid run at vctrl {missing}")
    return [found[round(volt, 4)] for volt in volts]


def band_search(corner, target):
    """The band that band search picks, and the frequencies at vmid of the bands it counted."""
    counts = {}

    def frequency(band):
        if band not in counts:
            counts[band] = vco_points(corner, f"vco_band{band}", band, [VMID])[0]
        return counts[band]

    return search_band(frequency, target), counts


def band_curve(corner, band, vmid_frequency):
    """The band's curve on bench vco's grid over the control window."""
    volts = [round(float(volt), 4) for volt in np.linspace(*WINDOW, CURVE_POINTS)]
    # the curve starts at its slow end, about a tenth below vmid
    freqs = vco_points(corner, f"vco_curve{band}", band, volts, period=1.15 / vmid_frequency)
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} is not monotonic in vctrl: {freqs}")
    return list(zip(volts, freqs))


# bench vco's control-path AC run, at one band and control voltage
VCO_POLE = """
.control
let attempt = 0
let fpole = -1
while const.attempt < 4
  if const.fpole < 0
    reset
    unset gminsteps
    unset noopiter
    alter eband0 gain={bit0}
    alter eband1 gain={bit1}
    alter eband2 gain={bit2}
    if const.attempt > 0
      echo retry band {band} vctrl {volt:.5f}
      option gminsteps=50
    end
    if const.attempt = 2
      option noopiter
    end
    if const.attempt = 3
      alter vctrl_src dc={near:.5f}
      op
    end
    alter vctrl_src dc={volt:.5f}
    alter vctrl_src ac=1
    set before = $curplot
    ac dec 20 100k 10g
    strcmp same $curplot $before
    if $same ne 0
      let hrail = vdb(xdut.rail) - vdb(vctrl)
      let hdc = hrail[0]
      let h3 = hdc - 3
      let hpk = vecmax(hrail) - hdc
      let fpole = -1
      meas ac fpole when hrail=h3 fall=1 > /dev/null
      if fpole > 0
        let const.fpole = fpole
        echo control path peaking $&hpk dB
      end
    end
  end
  let const.attempt = const.attempt + 1
end
setplot const
if fpole > 0
  let fpmhz = fpole/1e6
  echo ctrl_pole_mhz = $&fpmhz
else
  echo control pole: no valid run
end
.endc
.end
"""


def control_pole(corner, band, volt):
    """The ring's control pole (Hz) in one band at one control voltage, from bench vco's circuit and AC run.

    Only the AC run is made, not bench vco's sweep.
    """
    control = VCO_POLE.format(band=band, volt=volt, near=volt - 0.005,
                              bit0=band & 1, bit1=(band >> 1) & 1, bit2=(band >> 2) & 1)
    _, log = run(corner, "vco_pole", corner.preamble(f"oscillator control pole in band {band} at {corner.name}")
                 + bench_circuit("vco") + control, retries_inside=True)
    pole = POLE.findall(log)
    if len(pole) != 1:
        raise SimulationError(f"vco_pole: no control pole in band {band} at vctrl {volt:.4f} V")
    return float(pole[0]) * 1e6


QUIET_TIMES = (1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6)
QUIET_STOP = 3e-6


def fit_settling(times, values):
    """final, step and tau of values = final - step x exp(-times / tau), least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 4 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise SimulationError("a settling fit needs at least four finite points")

    def solve(tau):
        basis = np.column_stack([np.ones_like(times), -np.exp(-times / tau)])
        weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return weights, float(np.sum((basis @ weights - values) ** 2))

    span = times.max() - times.min()
    grid = np.geomspace(span / 100, span * 100, 400)
    best = int(np.argmin([solve(tau)[1] for tau in grid]))
    if best in (0, len(grid) - 1):
        raise SimulationError("the settling fit found no time constant inside its search range")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if solve(first)[1] < solve(second)[1]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    (final, step), _ = solve(tau)
    return float(final), float(step), float(tau)


def quiet_supply(corner, band):
    """The quiet supply's settling after power-up, and the ring's frequency along it at vmid.

    The quiet supply is an RC node that couples to the ring only through capacitors, so its voltage
    is run for 3 us with the oscillator's bias off, where the ring stands still and the solver takes
    nanosecond steps. The ring and its replica loop settle within nanoseconds, so the frequency at
    each instant is that of a short run started at the quiet supply's voltage then. The instants
    count from the supply reaching vdd, the earliest that the sequencer can turn the bias on.
    """
    bits = [corner.vdd * ((band >> bit) & 1) for bit in range(3)]
    deck = corner.preamble(f"quiet supply from power-up at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
vctrl_src vctrl_drive 0 {VMID}
rfilter vctrl_drive vctrl {{10k*rscale}}
cfilter vctrl 0 {{2p*cscale}}
cw_vctrl vctrl 0 {{1f*wire}}
vband0 band0 0 {bits[0]:.4f}
vband1 band1 0 {bits[1]:.4f}
vband2 band2 0 {bits[2]:.4f}
xdut vctrl band0 band1 band2 ckvco ib_vco vdd 0 vco
cload ckvco 0 3f
cw_ckvco ckvco 0 {{1f*wire}}
xload ckvco ckvco_b vdd 0 inverter nfn=6 nfp=6
cw_ckvco_b ckvco_b 0 {{1f*wire}}
* the supply steps up with the filter capacitor empty, as it stays through a ramp of tens of ns
.ic v(xdut.quiet_vdd)=0
.options method=trap rshunt=1e9
{saved("v(xdut.quiet_vdd)", "v(ckvco)")}.control
tran 1n {QUIET_STOP:.4e} 0 1n
wrdata quiet v(xdut.quiet_vdd) v(ckvco)
.endc
.end
"""
    run(corner, "quiet_supply", deck)
    time_axis, waves = read_wrdata(corner.folder / "quiet", ["v(xdut.quiet_vdd)", "v(ckvco)"])
    if time_axis[-1] < QUIET_STOP * 0.999:
        raise SimulationError(f"quiet supply run stopped at {time_axis[-1]:.3e} s")
    if waves["v(ckvco)"].max() > corner.vdd / 2:
        raise SimulationError("the ring ran with its bias off, so the quiet supply run is not valid")
    quiet = waves["v(xdut.quiet_vdd)"]
    late = time_axis >= QUIET_TIMES[0]
    final, _, tau = fit_settling(time_axis[late], quiet[late])

    levels = [float(np.interp(instant, time_axis, quiet)) for instant in QUIET_TIMES]
    freqs = [vco_points(corner, f"quiet_{index}", band, [VMID], quiet=level)[0]
             for index, level in enumerate(levels)]
    settled = vco_points(corner, "quiet_settled", band, [VMID])[0]

    ring_tau, start = fit_start(QUIET_TIMES, np.array(freqs) / settled)
    return {"band": band, "times_s": list(QUIET_TIMES), "quiet_v": levels, "frequency_hz": freqs,
            "settled_hz": settled, "final_v": final, "quiet_tau_s": tau, "tau_s": ring_tau, "start": start,
            "settle_cycles": int(np.ceil(5 * tau * F_REF))}


# the quiet supply's drift is read between these instants, after the ring's start
QUIET_DRIFT_FROM = 4e-9
QUIET_DRIFT_TO = 12e-9


def quiet_running(corner, band, vctrl):
    """How far above its operating point the quiet supply must start to run settled, at band and vctrl.

    The operating point finds the quiet supply with the ring standing still. When the ring starts, its
    nodes' mean voltages move, and the capacitors that couple them to the quiet supply pull it down by
    a few millivolts at once. It then recovers through its filter over microseconds, and the ring's
    frequency with it. The drift is linear in the supply's level, so a run of bench vco's circuit from
    the operating point and one started the first run's drop higher give the level after the start at
    which it stops drifting. Returns the operating point, the drop, that level, the start that leads
    to it (the offset a whole-loop deck adds to its own operating point) and the time constant.
    """
    bits = [band & 1, (band >> 1) & 1, (band >> 2) & 1]
    circuit = bench_circuit("vco")
    lines = {"vctrl_src vctrl_drive 0 0.31": f"vctrl_src vctrl_drive 0 {vctrl:.5f}"}
    for index, bit in enumerate(bits):
        lines[f"eband{index} band{index} 0 logic_high 0 0"] = f"eband{index} band{index} 0 logic_high 0 {bit}"
    for old, new in lines.items():
        if circuit.count(old) != 1:
            raise SimulationError(f"bench vco's circuit no longer holds '{old}' once")
        circuit = circuit.replace(old, new)

    def drift(name, start):
        held = "" if start is None else f"\n.ic v(xdut.quiet_vdd)={start:.6f}"

        def deck(options):
            return corner.preamble(f"quiet supply drift at band {band} and {corner.name}") + circuit + held + f"""
* the drift is tens of microvolts over the window, so the run holds the supply to a microvolt
.options reltol=1e-6{options}
.control
tran 2p {QUIET_DRIFT_TO:.4e} 0 2p
wrdata {name} v(xdut.quiet_vdd) v(ckvco)
.endc
.end
"""
        # as in bench vco, an operating point that fails is tried again without the direct iteration
        try:
            run(corner, name, deck(""))
        except SimulationError:
            if OP_FAILED not in (corner.folder / f"{name}.log").read_text(errors="replace"):
                raise
            run(corner, name, deck(" noopiter"))
        time_axis, waves = read_wrdata(corner.folder / name, ["v(xdut.quiet_vdd)", "v(ckvco)"])
        if time_axis[-1] < QUIET_DRIFT_TO * 0.999:
            raise SimulationError(f"{name}: stopped at {time_axis[-1]:.3e} s")
        edges = crossings(time_axis, waves["v(ckvco)"], corner.vdd / 2, "rise")
        edges = edges[edges > QUIET_DRIFT_FROM]
        if len(edges) < 10:
            raise SimulationError(f"{name}: the ring ran {len(edges)} cycles in the drift window")
        # whole ring cycles, so that the supply's ripple at the ring frequency averages out
        window = (time_axis >= edges[0]) & (time_axis <= edges[-1])
        middle = (edges[0] + edges[-1]) / 2
        rate, level = np.polyfit(time_axis[window] - middle, waves["v(xdut.quiet_vdd)"][window], 1)
        return float(waves["v(xdut.quiet_vdd)"][0]), float(level), float(rate), middle

    operating, level, rate, middle = drift("quiet_drift", None)
    drop = operating - level
    start, probe, probe_rate, _ = drift("quiet_drift2", operating + drop)
    slope = (probe_rate - rate) / (probe - level)
    if not slope < 0:
        raise SimulationError(f"the quiet supply's drift does not fall with its level ({slope:.3e} /s)")
    # each level is read at the middle of the window, so the settled level is reached there
    settled = level - rate / slope
    return {"operating_v": operating, "drop_v": drop, "settled_v": settled,
            "offset_v": settled - level, "drift_v_per_s": rate, "tau_s": -1 / slope}


QUIET_LEAST_START = 0.01


def fit_start(times, ratios):
    """tau and start of ratios = 1 - (1 - start) exp(-times / tau), least squares, start in [0.01, 1].

    The ring hardly runs while the quiet supply is low, so the unconstrained start is often below
    zero, and the clipped fit then reads the ring slower than it is late in the settling.
    """
    times = np.asarray(times, dtype=float)
    shortfall = 1 - np.asarray(ratios, dtype=float)
    if len(times) < 2 or len(times) != len(shortfall) or not np.all(np.isfinite(shortfall)):
        raise SimulationError("a start fit needs two finite ratios at least")

    def solve(tau):
        decay = np.exp(-times / tau)
        step = float(np.clip(shortfall @ decay / (decay @ decay), 0.0, 1 - QUIET_LEAST_START))
        return step, float(np.sum((shortfall - step * decay) ** 2))

    grid = np.geomspace(times.min() / 100, times.max() * 100, 2000)
    tau = float(grid[int(np.argmin([solve(tau)[1] for tau in grid]))])
    if tau in (grid[0], grid[-1]):
        raise SimulationError("the start fit found no time constant inside its search range")
    return tau, 1 - solve(tau)[0]


FILTER_SWEEP = (10e3, 1e9, 20)
FILTER_SPAN = 3.0
FILTER_FIT_ERROR = 0.01
FILTER_PASSES = 30


def fit_filter(frequencies, impedance):
    """R1, C1 and C2 of Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).

    Z s (a + s b) - s c = 1 is linear in a = C1 + C2, b = R1 C1 C2 and c = R1 C1. Each pass weighs
    a frequency by the last pass's 1 / |1 + s c|, so the passes converge on the least relative
    error of Z. The sweep must reach a factor FILTER_SPAN below the zero and above the C2 pole.
    Returns the values, the zero and pole (Hz) and the largest relative error of the fitted Z.
    """
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        impedance = np.asarray(impedance, dtype=complex)
    except (TypeError, ValueError):
        raise SimulationError("the filter fit needs numbers") from None
    if frequencies.ndim != 1 or frequencies.shape != impedance.shape or len(frequencies) < 6:
        raise SimulationError(f"the filter fit needs six impedances at least, one a frequency, "
                              f"not {impedance.shape} at {frequencies.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedance))):
        raise SimulationError("the filter fit met a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0) or np.any(impedance == 0):
        raise SimulationError("the filter fit needs rising positive frequencies and nonzero impedances")

    s = 2j * np.pi * frequencies
    columns = np.column_stack([impedance * s, impedance * s ** 2, -s])
    norms = np.linalg.norm(columns, axis=0)
    weight = np.ones_like(frequencies)
    solution = None
    for _ in range(FILTER_PASSES):
        rows = columns / norms * weight[:, None]
        stacked = np.vstack([rows.real, rows.imag])
        target = np.concatenate([weight, np.zeros_like(weight)])
        scaled, *_ = np.linalg.lstsq(stacked, target, rcond=None)
        found = scaled / norms
        if solution is not None and np.allclose(found, solution, rtol=1e-12, atol=0):
            break
        solution = found
        if not solution[2] > 0:
            break
        weight = 1 / np.abs(1 + s * solution[2])
    total, product, time_constant = solution
    if not (total > 0 and product > 0 and time_constant > 0):
        raise SimulationError(f"the impedance is not an integrator with a zero and a pole "
                              f"(C1 + C2 {total:.3e}, R1 C1 C2 {product:.3e}, R1 C1 {time_constant:.3e})")
    c2 = product / time_constant
    c1 = total - c2
    if not c1 > 0:
        raise SimulationError(f"the fitted C2 ({c2:.3e} F) is not below C1 + C2 ({total:.3e} F)")
    r1 = time_constant / c1

    fitted = (1 + s * r1 * c1) / (s * total * (1 + s * product / total))
    error = float(np.max(np.abs(fitted / impedance - 1)))
    zero = 1 / (2 * np.pi * r1 * c1)
    pole = total / (2 * np.pi * product)
    if error > FILTER_FIT_ERROR:
        raise SimulationError(f"the impedance departs from the filter's form by {100 * error:.2f} %")
    if not (frequencies[0] * FILTER_SPAN <= zero and pole * FILTER_SPAN <= frequencies[-1]):
        raise SimulationError(f"the sweep {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz does not show the "
                              f"zero ({zero:.3g} Hz) and the pole ({pole:.3g} Hz) with room either side")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "zero_hz": float(zero),
            "pole_hz": float(pole), "fit_error": error}


def loop_filter(corner):
    """The lf cell's R1, C1 and C2 at this corner, fitted to its impedance at vctrl.

    The preset is held off through a kit inverter and the lf cell's own buffers, vmid comes from
    the bias cell, and an AC current into vctrl is swept over FILTER_SWEEP (Hz, points a decade).
    """
    start, stop, points = FILTER_SWEEP
    deck = corner.preamble(f"loop filter impedance at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
vpd_in pd_in 0 {{vdd}}
xdrv_pd pd_in pd vdd 0 inverter
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ the pump's bias input
Ndcdl_load ib_dcdl ib_dcdl 0 0 nmos_rvt l=20n nfin=128 $ the delay line's bias input
{vco_bias_load()}
* preset low
vpreset_in preset_in 0 {{vdd}}
xdrv_preset preset_in preset vdd 0 inverter

xlf vctrl vmid preset vdd 0 lf
iac 0 vctrl dc 0 ac 1

cw_vmid vmid 0 {{1f*wire}}
cw_preset preset 0 {{1f*wire}}
.options abstol=1e-11
{saved("v(vctrl)")}.control
ac dec {points} {start:.4e} {stop:.4e}
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata loop_filter zre zim
.endc
.end
"""
    run(corner, "loop_filter", deck)
    frequencies, waves = read_wrdata(corner.folder / "loop_filter", ["zre", "zim"])
    if len(frequencies) != round(points * np.log10(stop / start)) + 1:
        raise SimulationError(f"the loop filter sweep holds {len(frequencies)} points")
    return fit_filter(frequencies, waves["zre"] + 1j * waves["zim"])


PUMP_VOLTS = (0.22, 0.31, 0.40)
PUMP_ERRORS = (0.0, 20e-12, -20e-12, 10e-12, -10e-12)
# the comparison that turns the pump on, at the settling run's preset error
PUMP_ENABLE_ERROR = 20e-12


def pump_enable_lines(edge, net):
    """The pump's enable raised at the first ckref edge after edge, through the bridges and the 1 ps
    delay that the logic's co-simulation gives cp_en in the closed-loop decks."""
    return f"""* the pump turned on at a reference edge, as the logic turns it on
venable enable_src 0 pwl(0 0 {edge:.6e} 0 {edge + 20e-12:.6e} {{vdd}})
aenable_in [ckref enable_src] [ckref_d enable_d] to_digital
aenable enable_d ckref_d null null enable_q enable_qb enable_flop
aenable_out [enable_q] [{net}] to_analog
.model enable_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model to_digital adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p
"""


def enable_charge(error, charge, up, down, zero):
    """Charge of the comparison that turns the pump on, beyond what the fit gives at its phase error."""
    return float(charge - (zero + (up * error if error >= 0 else down * error)))


def fit_pump(errors, charges):
    """Up current, down current and the charge at zero error of q = q0 + i_up x e+ + i_dn x e-.

    e is ckfb's edge less ckref's, so a positive e (ckref early) pumps up, and charges are into vctrl.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(errors) != len(charges) or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise SimulationError("the pump fit needs one finite charge for each finite phase error")
    if np.sum(errors > 1e-12) < 1 or np.sum(errors < -1e-12) < 1 or len(errors) < 4:
        raise SimulationError("the pump fit needs phase errors of both signs and four points at least")
    basis = np.column_stack([np.ones_like(errors), np.maximum(errors, 0), np.minimum(errors, 0)])
    (zero, up, down), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    if up <= 0 or down <= 0:
        raise SimulationError(f"the pump fit gave a current of the wrong sign: up {up:.3e} A, down {down:.3e} A")
    return float(up), float(down), float(zero)


def comparison_charges(time_axis, reference_wave, feedback_wave, current, level, begins, period):
    """Phase error (ckfb less ckref) and charge of each comparison, one a cycle from each begin.

    current flows into vctrl. Each cycle must hold exactly one rising edge of each clock.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    reference = crossings(time_axis, reference_wave, level, "rise")
    feedback = crossings(time_axis, feedback_wave, level, "rise")
    if time_axis[0] > begins[0] or time_axis[-1] < begins[-1] + period:
        raise SimulationError("the waves do not cover every cycle")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * (current[1:] + current[:-1]) / 2)])
    errors, charges = [], []
    for begin in begins:
        end = begin + period
        inside_reference = reference[(reference >= begin) & (reference < end)]
        inside_feedback = feedback[(feedback >= begin) & (feedback < end)]
        if len(inside_reference) != 1 or len(inside_feedback) != 1:
            raise SimulationError(f"the cycle from {begin:.4e} s holds {len(inside_reference)} ckref and "
                                  f"{len(inside_feedback)} ckfb edges, not one of each")
        errors.append(float(inside_feedback[0] - inside_reference[0]))
        charges.append(float(np.interp(end, time_axis, charge) - np.interp(begin, time_axis, charge)))
    return errors, charges


# the loop's reference period; the pump deck runs a cycle whose ckref edge raises the enable, the
# comparison after it, which the PFD's enable latch lets through first, and the comparisons of the fit
LOOP_PERIOD = 1 / F_REF
LOOP_PUMP_ERRORS = (0.0, PUMP_ENABLE_ERROR) + PUMP_ERRORS
LOOP_PUMP_FIRST = 2e-9
# ckdiv's two inverters less the PFD's reference buffer behind the 1 kohm, the guess for a short run
# through the first comparison whose measured skew places the first deck's edges; each later deck
# takes the skew that the one before it measured
LOOP_PUMP_SKEW = 0.0
# The pump deck's step is set by the truncation-error test. At ngspice's default chgtol of 1e-14 C the
# test passes any step on these femtofarad nodes, so the deck ran on its maximum step, and at 4 ps the
# switching transients of each comparison fell on that coarse grid (3.3 % between up and down at ss,
# Design failures). At 3e-16 C the test takes the step to a picosecond or less through each edge and
# reset, and the quiet part of each cycle runs at up to 16 ps.
PUMP_STEP = 16e-12
PUMP_CHARGE_TOLERANCE = 3e-16
# starts of the pump's drains tried in turn where the operating point fails (spicerun.run_started)
PUMP_STARTS = (0.0, 0.01, -0.01)
# the reference's one probe pulse during reset, in the closed-loop dry runs
PROBE_EDGE = 1e-9

# ckdiv from its bridge through the loop's two kit inverters, in the split deck and the in-loop pump deck
DIVIDER_DRIVE = """xckdiv1 ckdiv_src ckdiv_b vdd 0 inverter
xckdiv2 ckdiv_b ckdiv vdd 0 inverter
cw_ckdiv_b ckdiv_b 0 {1f*wire}
"""

# The nets between blocks are held at their levels in reset while the operating point is found,
# because a clock that swings during the Newton iterations flips the flops, latches and dynamic
# stages it drives, and the iterations then fail to converge.
SPLIT_HOLD = (".ic v(early)=0 v(in_window)=0 v(xanalog.up)=0 v(xanalog.dn)=0 "
              "v(xanalog.upb)={vdd} v(xanalog.dnb)={vdd} v(ckdiv)=0 v(ckfb)=0 v(ckref)=0")


def pump_nodeset(instance, volt):
    """Start the pump's source drains and dummy at vctrl. With the pump disabled in reset, KLU's operating
    point of the analog cell otherwise found a singular matrix at the down source's drain."""
    return ".nodeset " + " ".join(f"v({instance}.xcp.{node})={volt:.5f}" for node in ("sn", "sp", "dum")) + "\n"


def reference_lines(first_edge):
    """The loop's 250 MHz reference through 1 kohm from first_edge on, or one probe pulse during reset
    when first_edge is None."""
    if first_edge is None:
        wave = f"pwl(0 0 {PROBE_EDGE:.4e} 0 {PROBE_EDGE + 20e-12:.4e} {{vdd}} {PROBE_EDGE + 1e-9:.4e} {{vdd}} " \
               f"{PROBE_EDGE + 1.02e-9:.4e} 0)"
    else:
        wave = f"pulse(0 {{vdd}} {first_edge - 10e-12:.6e} 20p 20p {LOOP_PERIOD / 2 - 20e-12:.6e} {LOOP_PERIOD:.6e})"
    return f"""
* reference through 1 kohm
vref ref_src 0 {wave}
rref ref_src ckref_in 1k
"""


def pump_voltages(vctrl):
    """The two points of PUMP_VOLTS whose segment the model interpolates at vctrl.

    The model interpolates the pump linearly between these points, so a deck run at them alone gives
    the model exactly the pump that all three points give it at vctrl.
    """
    volts = list(PUMP_VOLTS)
    index = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
    return volts[index:index + 2]


def pump_charge_in_loop(corner, line, volts=PUMP_VOLTS, code=0):
    """Charge per comparison at each vctrl of volts, the PFD and pump driven as the loop drives them.

    The whole pll_analog cell runs as in bench loop's split deck: the reference through 1 kohm,
    ckdiv through the loop's two inverters into the delay line at the trimmed range and gain of
    line, the BBPD on ckref and ckfb and 4 ns cycles. The step follows the truncation-error test at
    PUMP_CHARGE_TOLERANCE, up to PUMP_STEP. Only vctrl is held, through a current sense, with C1
    started at the same voltage. ckdiv leads each reference edge by the line's code-0 delay and a
    skew. A short run through the first comparison measures the skew for the first deck, and each
    deck measures it for the next, because the charge is not straight in the error and errors
    landing off to one side move the fitted currents apart. The fit takes the errors measured at
    ckref and ckfb. The gain near zero error is left to bench pfd, whose small errors of 1 and 2 ps
    this deck does not run. The logic's enable rises at the first cycle's ckref edge, and the PFD
    lets the second comparison through first, as in the loop. That comparison's charge beyond the
    fit is the enable charge. This is the one pump characterisation that bench model and bench loop
    share.
    """
    period = LOOP_PERIOD
    first = LOOP_PUMP_FIRST
    stop = first + len(LOOP_PUMP_ERRORS) * period
    begins = [first + (cycle - 0.25) * period for cycle in range(len(LOOP_PUMP_ERRORS))]
    vdd = corner.vdd
    skew = LOOP_PUMP_SKEW

    def divider_wave(lead):
        divider = [(0.0, 0.0)]
        for index, error in enumerate(LOOP_PUMP_ERRORS):
            edge = first + index * period + error - lead
            divider.extend([(edge - 5e-12, 0.0), (edge + 5e-12, vdd), (edge + period / 2 - 5e-12, vdd),
                            (edge + period / 2 + 5e-12, 0.0)])
        return "pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in divider) + ")"

    word = line["trim_range"] | line["trim_gain"] << 2 | code << 8
    controls = "".join(f"v{net} {net} 0 {{{vdd * ((word >> bit) & 1):.4f}}}\n"
                       for bit, net in enumerate(DCDL_CONTROLS))
    names = ["v(ckref)", "v(ckfb)", "i(vsense)", "v(xanalog.vmid)"]

    def run_deck(name, volt, until):
        lead = line["delay0_s"] + skew

        def deck(shift):
            return corner.preamble(f"charge per comparison as the loop drives the pump at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{reference_lines(first)}
xanalog ckref_in ckdiv ckref ckfb early in_window vctrl ib_vco
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd 0 pll_analog
{vco_bias_load()}{skew_lines()}
* ckdiv with the bridge's 10 ps edges
vdiv ckdiv_src 0 {divider_wave(lead)}
{DIVIDER_DRIVE}* the trimmed range and gain, the preset switch open, the bias powered
{controls}vlf_preset lf_preset 0 0
vbias_pd bias_pd 0 0
{pump_enable_lines(first - period / 4, "cp_en")}* vctrl held through a current sense
vhold vset 0 {volt:.5f}
vsense vset vctrl 0
.ic v(xanalog.xlf.vc1)={volt:.5f}
{SPLIT_HOLD}
{pump_nodeset("xanalog", volt + shift)}.options {SOLVER} chgtol={PUMP_CHARGE_TOLERANCE:g}
{saved(*names)}.control
tran 1p {until:.6e} 0 {PUMP_STEP * 1e12:g}p
wrdata {name} {' '.join(names)}
.endc
.end
"""
        started = cpu_seconds()
        run_started(corner, name, deck, PUMP_STARTS)
        time_axis, waves = transient_waves(corner, f"the in-loop pump run at vctrl {volt}", name, names, until)
        return time_axis, waves, cpu_seconds() - started

    table = {"vctrl_v": [float(volt) for volt in volts], "i_up_a": [], "i_dn_a": [], "q_zero_c": [],
             "q_enable_c": [], "skew_s": [], "points": [], "cpu_s": []}
    time_axis, waves, table["skew_cpu_s"] = run_deck("pump_skew", volts[0], first + period / 8)
    reference = crossings(time_axis, waves["v(ckref)"], vdd / 2, "rise")
    feedback = crossings(time_axis, waves["v(ckfb)"], vdd / 2, "rise")
    if len(reference) != 1 or len(feedback) != 1:
        raise SimulationError(f"the pump's skew run holds {len(reference)} ckref and {len(feedback)} ckfb edges, "
                              "not one of each")
    skew += float(feedback[0] - reference[0]) - LOOP_PUMP_ERRORS[0]
    vmid = []
    for index, volt in enumerate(volts):
        time_axis, waves, seconds = run_deck(f"pump_loop{index}", volt, stop)
        try:
            errors, charges = comparison_charges(time_axis, waves["v(ckref)"], waves["v(ckfb)"],
                                                 -waves["i(vsense)"], vdd / 2, begins, period)
        except SimulationError as error:
            raise SimulationError(f"in-loop pump run at vctrl {volt}: {error}") from None
        up, down, zero = fit_pump(errors[2:], charges[2:])
        table["skew_s"].append(skew)
        skew += float(np.median(np.asarray(errors) - np.asarray(LOOP_PUMP_ERRORS)))
        table["i_up_a"].append(up)
        table["i_dn_a"].append(down)
        table["q_zero_c"].append(zero)
        table["q_enable_c"].append(enable_charge(errors[1], charges[1], up, down, zero))
        table["points"].append({"vctrl_v": volt, "error_s": errors[2:], "charge_c": charges[2:]})
        table["cpu_s"].append(seconds)
        # the step is uneven, so vmid is averaged over time rather than over samples
        vmid.append(float(np.trapezoid(waves["v(xanalog.vmid)"], time_axis) / (time_axis[-1] - time_axis[0])))
    table["vmid_v"] = float(np.mean(vmid))
    return table


# one trial of either search: the clocks' first edges skewed by the ps in var, their pin offset in pin
BBPD_TRIAL = """let tdref = 0.2e-9 - 1e-12*{var}*({var} lt 0)
let tdfb = 0.2e-9 + 1e-12*{var}*({var} gt 0)
let vs = {{vdd}}
alter @vref[pulse] = [ $&vs 0 $&tdref 15p 15p 0.5n 4n ]
alter @vfb[pulse] = [ $&vs 0 $&tdfb 15p 15p 0.5n 4n ]
tran 1p {stop}n 0 {{step}} uic
if time[length(time)-1] < {last}e-9
  let const.nbad = const.nbad + 1
end
let tref = -1e30
let tfb = -1e30
meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n > /dev/null
meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n > /dev/null
if tref < -1e29 | tfb < -1e29
  let const.nbad = const.nbad + 1
end
let const.pin = (tfb - tref)*1e12
"""


def bbpd_trial(var, stop_ns, last_ns, indent):
    text = BBPD_TRIAL.format(var=var, stop=stop_ns, last=last_ns)
    return "".join(indent + line + "\n" for line in text.splitlines())


# bench bbpd's search for the decision's flip and the window's two edges, without its power run, on
# bench bbpd's circuit
# the bisection step that the window and trim searches share, after each trial
BBPD_BISECT = """    if late
      let hi = mid
      let pinhi = pin
    else
      let lo = mid
      let pinlo = pin
    end
    let n = n + 1
  end
  if pinlo = 0 | pinhi = 0
    let nbad = nbad + 1
  end
"""

BBPD_SEARCH_STEPS = """
.save v(ckref) v(ckfb) v(early) v(xbbpd.laten) v(xbbpd.soonn) v(xbbpd.fbs) v(xbbpd.fbt)
.control
let vhalf = {{vdd}}/2
let nbad = 0
let trimdelay = 0
let tstop = 0
let lo = -8
let hi = 8
let pinlo = 0
let pinhi = 0
let pin = 0
let late = 0
let mid = 0
let n = 0
while n < 7
  if n = 0
    let mid = 0
  else
    let mid = (lo + hi)/2
  end
{flip_trial}  let const.late = v(early)[length(v(early))-1] gt const.vhalf
  if const.n = 0
    let tfbs = -1e30
    let tfbt = -1e30
    meas tran tfbs when v(xbbpd.fbs)=const.vhalf rise=1 from=0.15n > /dev/null
    meas tran tfbt when v(xbbpd.fbt)=const.vhalf rise=1 from=0.15n > /dev/null
    if tfbs < -1e29 | tfbt < -1e29
      let const.nbad = const.nbad + 1
    end
    let const.trimdelay = (tfbt - tfbs)*1e12
  end
  setplot const
  echo search step $&n: skew $&mid ps, pin offset $&pin ps, early $&late
  if n = 0
    let lo = 0 - pin - 8
    let hi = 0 - pin + 8
  else
    if late
      let hi = mid
      let pinhi = pin
    else
      let lo = mid
      let pinlo = pin
    end
  end
  let n = n + 1
end
if pinlo = 0 | pinhi = 0
  let nbad = nbad + 1
end
let flip = (pinlo + pinhi)/2
let flipskew = (lo + hi)/2

* window edges, 2 ps apart after six steps over 40 to 168 ps of skew either way
let side = 0
let wlate = 0
let wsoon = 0
while side < 2
  let lo = 40
  let hi = 168
  let pinlo = 0
  let pinhi = 0
  let n = 0
  while n < 6
    let mid = (lo + hi)/2
    let skew = mid*(1 - 2*side)
{window_trial}    * each window flop's output is low while ckfb lies inside its side of the window
    if const.side = 0
      let const.late = v(xbbpd.laten)[length(v(xbbpd.laten))-1] gt const.vhalf
    else
      let const.late = v(xbbpd.soonn)[length(v(xbbpd.soonn))-1] gt const.vhalf
    end
    setplot const
    echo window search side $&side step $&n: skew $&skew ps, pin offset $&pin ps, outside $&late
{bisect}  if side = 0
    let wlate = (pinlo + pinhi)/2
  else
    let wsoon = 0 - (pinlo + pinhi)/2
  end
  let side = side + 1
end

* flips at codes 0 and 63, each searched from the mid-code flip moved by 0.26 to 0.46 of the
* mid-code trim's delay (0.33 to 0.42 on bench bbpd at the three corners), 1/160 of that delay apart
let side = 0
let flip0 = 0
let flip63 = 0
while side < 2
  let bit = {{vdd}}*side
  alter @vskew0[pwl] = [ 0 $&bit ]
  alter @vskew1[pwl] = [ 0 $&bit ]
  alter @vskew2[pwl] = [ 0 $&bit ]
  alter @vskew3[pwl] = [ 0 $&bit ]
  alter @vskew4[pwl] = [ 0 $&bit ]
  alter @vskew5[pwl] = [ 0 $&bit ]
  let lo = flipskew + (1 - 2*side)*0.36*trimdelay - 0.1*trimdelay
  let hi = lo + 0.2*trimdelay
  let tstop = 0.4e-9 + (abs(lo) + 1.7*trimdelay)*1e-12
  let pinlo = 0
  let pinhi = 0
  let n = 0
  while n < 5
    let mid = (lo + hi)/2
{ends_trial}    let const.late = v(early)[length(v(early))-1] gt const.vhalf
    setplot const
    echo trim search side $&side step $&n: skew $&mid ps, pin offset $&pin ps, early $&late
{bisect}  if side = 0
    let flip0 = (pinlo + pinhi)/2
  else
    let flip63 = (pinlo + pinhi)/2
  end
  let side = side + 1
end

if nbad > 0
  echo "bbpd search: an edge or a decision was not found"
else
  echo "flip_ps = $&flip"
  echo "window_late_ps = $&wlate"
  echo "window_soon_ps = $&wsoon"
  echo "flip0_ps = $&flip0"
  echo "flip63_ps = $&flip63"
  echo "trim_delay_ps = $&trimdelay"
end
.endc
.end
"""

# a trial of the trim's end codes runs until tstop, which follows the skew and the trim's delay
BBPD_ENDS_TRIAL = "".join("    " + line + "\n" for line in BBPD_TRIAL.format(var="mid", stop="0", last="0").replace(
    "tran 1p 0n 0 {step} uic", "tran 1p $&tstop 0 {step} uic").replace(
    "if time[length(time)-1] < 0e-9", "if time[length(time)-1] < const.tstop - 0.01e-9").splitlines())

BBPD_SEARCH = BBPD_SEARCH_STEPS.format(flip_trial=bbpd_trial("mid", "0.7", "0.69", "  "),
                                       window_trial=bbpd_trial("skew", "0.6", "0.59", "    "),
                                       ends_trial=BBPD_ENDS_TRIAL, bisect=BBPD_BISECT)

BBPD_STEP = "2p"


def bbpd_offset(corner):
    """The BBPD's flip point and its window's edges as ckfb's edge less ckref's, on bench bbpd's circuit,
    and the skew trim's mean step below and above mid-code from the flips at codes 0 and 63.

    The window is returned as its late and soon reach from zero skew, both positive: the window flops
    report ckfb inside it while -soon < ckfb - ckref < late. The steps are magnitudes, and skew_sign is
    +1 where a higher code lowers the flip point, so that early = 1 comes more often.
    """
    circuit = bench_circuit("bbpd")
    deck = (corner.preamble(f"bbpd decision at {corner.name}") + circuit
            + BBPD_SEARCH.format(vdd=corner.vdd, step=BBPD_STEP))
    figures, _ = run(corner, "bbpd_offset", deck)
    flip, late, soon, low, high = need(figures, "flip_ps", "window_late_ps", "window_soon_ps", "flip0_ps",
                                       "flip63_ps")
    if not (late > 0 and soon > 0):
        raise MeasurementError(f"bbpd window edges {late:.1f} and {-soon:.1f} ps do not bracket zero")
    sign = 1 if low > high else -1
    below, above = sign * (low - flip) / 32, sign * (flip - high) / 31
    if not (below > 0 and above > 0):
        raise MeasurementError(f"bbpd flip points {low:.2f}, {flip:.2f} and {high:.2f} ps at codes 0, 32 and 63 "
                               "do not move one way")
    return {"offset_s": flip * 1e-12, "window_late_s": late * 1e-12, "window_soon_s": soon * 1e-12,
            "skew_step_low_s": below * 1e-12, "skew_step_high_s": above * 1e-12, "skew_sign": sign,
            "trim_delay_s": need(figures, "trim_delay_ps")[0] * 1e-12}


# the real-number model's parameters
# the delay line is trimmed where both spur rows run, near 5.1 GHz
TRIM_FCW = 20.4375
# band search's hardest targets lie between band centres at FCW 19.0 to 19.3
QUIET_FCW = 19.2
# bench model sizes the noise from the noise budget, and bench loop's comparison runs without it
NO_NOISE = {"vco_cycle_s": 0.0, "ref_edge_s": 0.0, "feedback_edge_s": 0.0, "pump_q_c": 0.0}


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def commit():
    head = git("log", "-1", "--format=%h")
    if not head:
        return "an unknown commit"
    changes = git("status", "--porcelain")
    return f"commit {head}" + ("" if changes == "" else " with uncommitted changes")


def model_parameters(corner, fcw=TRIM_FCW, pump_volts=PUMP_VOLTS, oscillator=True):
    """The model's parameters at this corner, and the figures worth printing beside the rows.

    Bench loop calls this too, with oscillator False where its settling run holds a fitted
    oscillator of its own, and with the pump run only at the two voltages around its lock voltage.
    """
    spent = StepTimes()
    timed = spent.timed

    if oscillator:
        curves, pole = timed("vco", vco_sweep, corner)
        quiet = timed("quiet", quiet_supply, corner,
                      choose_band(curves, QUIET_FCW * F_REF))
    table = timed("dcdl", dcdl_model_table, corner, 1 / (fcw * F_REF))
    pump = timed("pump", pump_charge_in_loop, corner, table, pump_volts)
    decision = timed("bbpd", bbpd_offset, corner)
    fitted = timed("filter", loop_filter, corner)
    line = {key: table[key] for key in ("ranges", "inl_lsb", "trim_range", "trim_gain")}

    start, stop, points = FILTER_SWEEP
    params = {
        "run": f"characterisation at {corner.name}, {commit()}; every deck on the cells' transistors: "
               + (f"oscillator curves and control pole from bench vco's sweep, quiet supply settling in band "
                  f"{quiet['band']}, " if oscillator else "no oscillator, ")
               + f"pump currents, zero-error charge and enable charge from the whole analog cell driven as in "
               f"the loop at vctrl {', '.join(f'{volt:.2f}' for volt in pump_volts)} V, "
               f"BBPD flip point and window edges from bench bbpd's searches, the skew trim's steps below and above mid-code from its flips at codes 0 and 63, R1, C1 and C2 fitted to the lf cell's impedance "
               f"from {start:.0e} to {stop:.0e} Hz (fit error {100 * fitted['fit_error']:.3f} %), vmid from "
               f"the bias cell in the pump deck, delay-line tables and INL driven as in the loop, "
               f"at the trim for FCW {fcw}; no noise",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "f_ref_hz": F_REF,
        "pump": {key: pump[key] for key in ("vctrl_v", "i_up_a", "i_dn_a", "q_zero_c", "q_enable_c")},
        "filter": {"r1_ohm": fitted["r1_ohm"], "c1_f": fitted["c1_f"], "c2_f": fitted["c2_f"],
                   "vmid_v": pump["vmid_v"]},
        "dcdl": line,
        "bbpd": {key: decision[key] for key in ("offset_s", "skew_step_low_s", "skew_step_high_s", "skew_sign",
                                                "window_late_s", "window_soon_s")},
        "jitter": dict(NO_NOISE),
    }
    figures = {}
    for index, volt in enumerate(pump["vctrl_v"]):
        tag = f"{round(volt * 100):02d}"
        figures[f"pump_up_ua_{tag}"] = pump["i_up_a"][index] * 1e6
        figures[f"pump_dn_ua_{tag}"] = pump["i_dn_a"][index] * 1e6
        figures[f"pump_q_zero_fc_{tag}"] = pump["q_zero_c"][index] * 1e15
        figures[f"pump_q_enable_fc_{tag}"] = pump["q_enable_c"][index] * 1e15
        figures[f"pump_skew_ps_{tag}"] = pump["skew_s"][index] * 1e12
        figures[f"pump_deck_cpu_s_{tag}"] = pump["cpu_s"][index]
    figures["pump_enable_fc"] = max(abs(charge) for charge in pump["q_enable_c"]) * 1e15
    figures["pump_skew_cpu_s"] = pump["skew_cpu_s"]
    figures.update({
        "vmid_v": pump["vmid_v"],
        "bbpd_flip_ps": decision["offset_s"] * 1e12,
        "bbpd_window_late_ps": decision["window_late_s"] * 1e12,
        "bbpd_window_soon_ps": decision["window_soon_s"] * 1e12,
        "bbpd_trim_step_low_ps": decision["skew_step_low_s"] * 1e12,
        "bbpd_trim_step_high_ps": decision["skew_step_high_s"] * 1e12,
        "bbpd_trim_span_low_ps": decision["skew_step_low_s"] * 32e12,
        "bbpd_trim_span_high_ps": decision["skew_step_high_s"] * 31e12,
        "bbpd_trim_sign": decision["skew_sign"],
        "lf_r1_kohm": fitted["r1_ohm"] / 1e3,
        "lf_c1_pf": fitted["c1_f"] * 1e12,
        "lf_c2_pf": fitted["c2_f"] * 1e12,
        "lf_fit_error_pct": 100 * fitted["fit_error"],
        "trim_range": line["trim_range"],
        "trim_gain": line["trim_gain"],
        "dcdl_code_memory_ps": table["code_memory_s"] * 1e12,
    })
    details = {"pump": pump, "filter": fitted, "dcdl": table, "cpu_s": spent}
    if oscillator:
        params["vco"] = {"bands": [[list(point) for point in curves[band]] for band in range(8)], "pole_hz": pole,
                         "quiet_tau_s": quiet["tau_s"], "quiet_start": quiet["start"]}
        figures.update({
            "ctrl_pole_mhz": pole / 1e6,
            "quiet_supply_tau_us": quiet["quiet_tau_s"] * 1e6,
            "ring_settle_tau_us": quiet["tau_s"] * 1e6,
            "ring_settle_start": quiet["start"],
            "bias_settle_cycles": quiet["settle_cycles"],
        })
        for instant, freq in zip(quiet["times_s"], quiet["frequency_hz"]):
            figures[f"quiet_freq_{instant * 1e7:.0f}_pct"] = 100 * freq / quiet["settled_hz"]
        details["quiet"] = quiet
    for name, seconds in spent.items():
        figures[f"cpu_{name}_s"] = seconds
    return params, figures, details
