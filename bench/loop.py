#!/usr/bin/env python3
import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise
from spicerun import OP_FAILED, ROOT, Corner, SimulationError, cpu_seconds, run_started, saved
from measure import MeasurementError, crossings, enable_release, read_wrdata
from measure.timing import (correction_ok, count_errors, divider_cycle_frequency, lock_figures,
                            model_error_pct, peak_to_peak, phase_errors, pulse_balance)
from model import run as model

F_REF = 250e6
T_REF = 1 / F_REF
FRACTION_BITS = 20
START_LIMIT_PCT = 0.05
# the whole loop's start voltage is refined on its dry run until ckvco is this close to its target
START_TARGET_PCT = 0.005
START_REFINEMENTS = 4
# The dry run's frequency is ckvco's over its last whole divider cycle, which must start after
# START_SETTLE: the ring starts from its operating point 26 % slow and settles in about 3.5 ns at tt
# (make loop at tt on commit 75b43ca), and a frequency from 2 ns on took in that start, so that the
# refined start ran 0.12 % fast once settled.
START_SETTLE = 4e-9
# A whole loop's first dry run had served only to read the quiet supply's operating point, which the
# first steps of a short run give to the same microvolt (0.697923 V at tt on commit d6019a3, 6 CPU s
# against 96 to 188 s a dry run).
OPERATING_STOP = 5e-12

# d_cosim takes each vector MSB first.
CTRL_OUTPUTS = ["p4", "p3", "p2", "p1", "p0", "code5", "code4", "code3", "code2", "code1", "code0",
                "gain5", "gain4", "gain3", "gain2", "gain1", "gain0", "range1", "range0",
                "band2", "band1", "band0", "skew5", "skew4", "skew3", "skew2", "skew1", "skew0",
                "cp_en", "lf_preset", "bias_pd", "lock", "cal_fail", "mon_flag"]
CODE_NETS = [name for name in CTRL_OUTPUTS if not name.startswith("p")
             and name not in ("lock", "cal_fail", "mon_flag")]
SKEW_MID = 32


def bits(value, width):
    return ["one" if (value >> index) & 1 else "zero" for index in reversed(range(width))]


def ctrl_inputs(fcw, band, trim_range, gain, code, skew=SKEW_MID):
    word = round(fcw * (1 << FRACTION_BITS))
    live = ["ckref_d", "ckfb_d", "ckpre_d", "rst_d", "early_d", "in_window_d", "one"] + bits(word, 25)
    codes = bits(band, 3) + bits(trim_range, 2) + bits(gain, 6) + bits(code, 6) + bits(skew, 6)
    dsm = bits(0, 28)
    return live + codes + dsm


def wrap(nodes, per_line=12):
    lines = [" ".join(nodes[index:index + per_line]) for index in range(0, len(nodes), per_line)]
    return "\n+ ".join(lines)


def logic_lines(fcw, band, trim_range, gain, code, release, whole):
    outputs = [f"{name}_d" for name in CTRL_OUTPUTS]
    analog = [name if name in CODE_NETS else f"{name}_a" for name in CTRL_OUTPUTS]
    return f"""
* logic, compiled by verilator
vrst rst_src 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})
aclk [ckref ckfb {'ckpre' if whole else 'zero_a'} rst_src early in_window] [ckref_d ckfb_d {'ckpre_d' if whole else 'ckpre_unused'} rst_d early_d in_window_d] to_digital
atie [vdd 0] [one zero] to_digital
vzero zero_a 0 0
actrl [ {wrap(ctrl_inputs(fcw, band, trim_range, gain, code))} ]
+ [ {wrap(outputs)} ] ctrl
aout [ {wrap(outputs)} ]
+ [ {wrap(analog)} ] to_analog
.model ctrl d_cosim simulation="{ROOT / 'build' / 'cosim' / 'pll_ctrl_cosim.so'}" delay=1e-12
+ irreversible=1
.model to_digital adc_bridge in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p
"""


# The whole loop's nets are held in reset as the split deck's are (characterise.SPLIT_HOLD). With the
# oscillator on transistors KLU failed even with these holds, so the whole loop uses the sparse solver.
RESET_HOLD = (".ic v(early)=0 v(in_window)=0 v(xcore.xanalog.up)=0 v(xcore.xanalog.dn)=0 "
              "v(xcore.xanalog.upb)={vdd} v(xcore.xanalog.dnb)={vdd} v(xcore.ckmod)=0 "
              "v(ckdiv)=0 v(ckfb)=0 v(ckref)=0 v(ckpre)=0")


# Maximum steps of the closed-loop decks, each deck's dry runs included. The settling run stays at 4 ps,
# because at 8 ps its main run missed its dry run's ckfb edge and at 6 ps its figures moved. The whole
# loop's transistor ring holds its step below 4 ps at tt, so a longer maximum saves it nothing.
SPLIT_STEP = 4e-12
WHOLE_STEP = 4e-12

# The dry run ends just after the second ckfb edge from reset, which is all that settle() reads of it.
# The main run holds the same flops, so that both decks solve one matrix for their operating point:
# with them in the dry deck alone the main run settled in another state of the kit cells' flops.
DRY_STOP = """adry1 rst_d ckfb_d null null dry1 null dry_flop
adry2 dry1 ckfb_d null null dry2 null dry_flop
adry_out [dry2] [dry_done] to_analog
.model dry_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
"""


def run_lines(corner, first_edge, stop, probes, step):
    """The control section: the dry run (first_edge None) stops at its second ckfb edge from reset."""
    dry = first_edge is None
    return (DRY_STOP + saved(*probes, "v(dry_done)") + ".control\n"
            + (f"stop when v(dry_done) > {corner.vdd / 2:.4f}\n" if dry else "")
            + f"tran 1p {stop:.6e} 0 {step * 1e12:g}p\nwrdata waves {' '.join(probes)}\n.endc\n.end\n")


def split_deck(corner, setup, first_edge, release, stop, probes, start=0.0):
    """Behavioural oscillator and dividers fitted at this corner, every other block on transistors."""
    curve = setup["curve"]
    volts = " ".join(f"{volt:.4f}" for volt, _ in curve)
    freqs = " ".join(f"{freq:.6e}" for _, freq in curve)
    return corner.preamble("closed loop, behavioural oscillator and dividers") + f"""
vdd vdd 0 {{vdd}}
{characterise.reference_lines(first_edge)}
xanalog ckref_in ckdiv ckref ckfb early in_window vctrl ib_vco
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd 0 pll_analog
{characterise.vco_bias_load()}

* behavioural oscillator fitted to the vco bench at this corner
* the ring follows vctrl through its replica-bias pole, measured at this band and lock voltage
* the pole's R and C take no rscale or cscale, as the measured pole already holds the corner's spread
epole vctrl_copy 0 vctrl 0 1
rpole vctrl_copy vctrl_ring 1k
cpole vctrl_ring 0 {1 / (2 * np.pi * setup['pole_hz'] * 1e3):.6e}
aosc vctrl_ring ckvco_d vco_fit
.model vco_fit d_osc cntl_array=[{volts}] freq_array=[{freqs}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* behavioural divider and prescaler
adiv [ckvco_d p4_d p3_d p2_d p1_d p0_d] [ckdiv_d ckpre_d] divider
.model divider d_cosim simulation="{ROOT / 'build' / 'cosim' / 'divider_cosim.so'}" delay=1e-12
+ irreversible=2
avcoa [ckvco_d ckdiv_d] [ckvco ckdiv_src] to_analog
{characterise.DIVIDER_DRIVE}{logic_lines(setup['fcw'], setup['band'], setup['range'], setup['gain'], setup['code'], release, False)}
.ic v(vctrl)={setup['vlock']:.5f} v(xanalog.xlf.vc1)={setup['vlock']:.5f} v(vctrl_ring)={setup['vlock']:.5f}
{characterise.SPLIT_HOLD}
{characterise.pump_nodeset('xanalog', setup['vlock'] + start)}.options {characterise.SOLVER}
{run_lines(corner, first_edge, stop, probes, SPLIT_STEP)}"""


def whole_deck(corner, setup, first_edge, release, stop, probes, start=0.0):
    """Every analog block on transistors."""
    return corner.preamble("closed loop on transistors") + f"""
vdd vdd 0 {{vdd}}
{characterise.reference_lines(first_edge)}
xcore ckref_in clkout ckref ckfb ckpre early in_window vctrl ckvco ckdiv
+ p0_a p1_a p2_a p3_a p4_a band0 band1 band2
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd 0 pll_core
cload clkout 0 20f
{logic_lines(setup['fcw'], setup['band'], setup['range'], setup['gain'], setup['code'], release, True)}
{characterise.vco_start('xcore.xvco', setup['vlock'], setup.get('quiet_start'))}
.ic v(xcore.xanalog.xlf.vc1)={setup['vlock']:.5f}
{RESET_HOLD}
{characterise.pump_nodeset('xcore.xanalog', setup['vlock'] + start)}.options {characterise.SOLVER}
{run_lines(corner, first_edge, stop, probes, WHOLE_STEP)}"""


# The operating point at ff was found or lost by changes to the deck as small as two added lines, so
# where it fails the run is repeated with the pump's drains started 10 mV either side.
START_SHIFTS = (0.0, 0.01, -0.01)
START_TOLERANCE = 0.5e-12


def probes_for(whole):
    core = "xcore.xanalog" if whole else "xanalog"
    return ["v(ref_src)", "v(ckref)", "v(ckfb)", "v(ckvco)", "v(ckdiv)", "v(vctrl)",
            f"v({core}.up)", f"v({core}.dnb)", "v(p4_a)", "v(p3_a)", "v(p2_a)", "v(p1_a)", "v(p0_a)",
            "i(vdd)"] + (["v(xcore.xvco.quiet_vdd)"] if whole else [])


def edges(waves, time_axis, name, level, after=0.0):
    found = crossings(time_axis, waves[name], level, "rise")
    return found[found > after]


def curve_slope(curve, volt):
    """df/dvctrl of a band curve at volt.

    Each segment's chord is the slope at its middle, and the slope at volt is interpolated between the
    middles, which is the derivative of the parabola through the three points nearest volt. The chord of
    the segment that holds volt misses the local slope by several percent where the curve bends, enough
    to leave the first refinement outside START_TARGET_PCT and run a fourth dry run.
    """
    volts = np.array([point for point, _ in curve])
    freqs = np.array([freq for _, freq in curve])
    return float(np.interp(volt, (volts[1:] + volts[:-1]) / 2, np.diff(freqs) / np.diff(volts)))


def dry_run(corner, setup, deck, release, probes, name):
    """The deck with the pump off until its second ckfb edge from reset, for a whole loop repeated from
    a refined start voltage until ckvco lies within START_TARGET_PCT of its target.

    Returns the waves, the deck's start shift, the setup that ran and ckvco's error in percent.
    """
    level = corner.vdd / 2
    target = setup["fcw"] * characterise.F_REF
    dry_stop = release + 3 * T_REF
    if setup["whole"] and "quiet_start" not in setup:
        # the deck's own operating point of the quiet supply, which every run starts above by the offset
        # that leaves it settled once the ring runs
        run_started(corner, f"{name}_op", lambda start: deck(
            corner, setup, None, release, OPERATING_STOP, probes, start), START_SHIFTS)
        _, waves = read_wrdata(corner.folder / "waves", probes)
        operating = float(waves["v(xcore.xvco.quiet_vdd)"][0])
        setup = dict(setup, quiet_start=operating + setup["quiet"]["offset_v"])
        print(f"{name}_quiet_operating_v = {operating:.6f}")
        print(f"{name}_quiet_start_v = {setup['quiet_start']:.6f}")
    for refinement in range(START_REFINEMENTS + 1):
        label = name if refinement == 0 else f"{name}{refinement + 1}"
        _, _, ran, shift = run_started(corner, label, lambda start: deck(
            corner, setup, None, release, dry_stop, probes, start), START_SHIFTS)
        time_axis, waves = read_wrdata(corner.folder / "waves", probes)
        divider = edges(waves, time_axis, "v(ckdiv)", level, after=START_SETTLE)
        if len(divider) < 2:
            raise SimulationError(f"{name}: ckdiv ran {len(divider)} edges after {START_SETTLE * 1e9:g} ns "
                                  f"in the dry run, two are needed")
        measured = divider_cycle_frequency(edges(waves, time_axis, "v(ckvco)", level), divider)
        error_pct = 100 * (measured / target - 1)
        print(f"{name}_start_error_pct_{refinement} = {error_pct:.5f}")
        if not setup["whole"] or abs(error_pct) <= START_TARGET_PCT:
            return time_axis, waves, ran, shift, setup, error_pct
        if refinement < START_REFINEMENTS:
            setup = dict(setup, vlock=setup["vlock"] - (measured - target) / curve_slope(setup["curve"], setup["vlock"]))
    raise SimulationError(f"{name}: ckvco still {error_pct:+.4f} % from its target after {START_REFINEMENTS} "
                          f"refinements of the start voltage")


def settle(corner, setup, whole, phase_error, cycles, name, tail=0.5):
    """Preset the loop, place the reference phase_error ahead of ckfb, and run for cycles and tail
    reference periods more.

    The first comparison pumped is the one after the reference edge at which the logic raises the
    pump's enable, because the PFD's enable latch lets it through only on ckref's low phase. That edge
    is made the first reference edge after reset, so that the first pumped comparison is the one with
    phase_error.
    """
    deck = whole_deck if whole else split_deck
    probes = probes_for(whole)
    level = corner.vdd / 2
    release = setup["release"]

    # find where ckfb falls with the pump still off: the one reference pulse comes during reset
    time_axis, waves, dry_deck, shift, setup, start_error = dry_run(
        corner, setup, deck, release, probes, f"{name}_dry")
    feedback = edges(waves, time_axis, "v(ckfb)", level, after=release)
    if len(feedback) < 2:
        raise SimulationError(f"{name}: ckfb did not run after reset ({len(feedback)} edges)")
    probe = edges(waves, time_axis, "v(ref_src)", level)
    buffered = edges(waves, time_axis, "v(ckref)", level)
    if len(probe) != 1 or len(buffered) != 1:
        raise SimulationError(f"{name}: the reference probe pulse was not seen once at ckref")
    first_edge = feedback[1] - phase_error - (buffered[0] - probe[0])
    while first_edge - T_REF > 0.5e-9:
        first_edge -= T_REF

    # The cycle ending at feedback[0] began in reset at the integer ratio, so its edge is off the
    # reference grid and must not be pumped. Reset is released just before the grid edge before
    # feedback[1], which raises the enable, and the latch passes the comparison with feedback[1] first.
    # ckfb does not move, because the modulators still start at feedback[0].
    previous = edges(waves, time_axis, "v(ckfb)", level)
    previous = previous[previous <= release]
    release = enable_release(feedback, previous, feedback[1] - phase_error - T_REF, T_REF)

    stop = feedback[1] + (cycles + tail) * T_REF
    started = time.process_time()
    child = os.times()
    # The flops let the operating point settle in more than one state, and the run found
    # another than its dry run at ss once, with ckfb 196 ps away. The run must reach the dry run's ckfb
    # edge, which the reference was placed against, or it is repeated from the next start.
    missed = []
    for attempt, start in enumerate([shift] + [other for other in START_SHIFTS if other != shift]):
        label = name if attempt == 0 else f"{name}_again{attempt}"
        try:
            run_started(corner, label, lambda offset: deck(corner, setup, first_edge, release, stop, probes,
                                                           offset), [start], klu_first=" klu " in dry_deck)
        except SimulationError as failure:
            if OP_FAILED not in str(failure):
                raise
            missed.append("no operating point")
            continue
        time_axis, waves = read_wrdata(corner.folder / "waves", probes)
        reached = edges(waves, time_axis, "v(ckfb)", level)
        if len(reached) == 0:
            raise SimulationError(f"{name}: ckfb did not run")
        shift_ps = float(reached[np.argmin(np.abs(reached - feedback[1]))] - feedback[1]) * 1e12
        if abs(shift_ps) <= START_TOLERANCE * 1e12:
            print(f"start_shift_ps = {shift_ps:.3f}")
            print(f"start_error_pct = {abs(start_error):.5f}")
            print(f"start_vlock = {setup['vlock']:.5f}")
            child_cpu = (os.times().children_user - child.children_user + os.times().children_system
                         - child.children_system)
            return {"time": time_axis, "waves": waves, "level": level, "start": feedback[1] - phase_error,
                    "cpu_s": child_cpu + time.process_time() - started, "setup": setup,
                    "start_error_pct": start_error}
        missed.append(f"ckfb {shift_ps:+.1f} ps from the dry run's edge")
    raise SimulationError(f"{name}: the run did not start as its dry run did at any start: " + ", ".join(missed))


def comparison_params(params, setup):
    """Bench model's parameters with what the settling run holds differently put in their place.

    Each override is printed. The settling run's behavioural oscillator is its fitted curve in the
    preset band, which every band slot carries because the run never leaves it. It follows vctrl
    through the control pole measured at the preset band and lock voltage, and the model takes that
    pole. It starts settled, so the model gets no quiet-supply settling. The transistor run has no
    noise, so the model runs without it.
    """
    params = dict(params)
    params["vco"] = {"bands": [[list(point) for point in setup["curve"]]] * 8, "pole_hz": setup["pole_hz"],
                     "quiet_tau_s": 1e-6, "quiet_start": 1.0}
    print(f"override: the oscillator is the settling run's fitted curve of band {setup['band']} in every band slot")
    print(f"override: the control pole is the settling run's, {setup['pole_hz'] / 1e6:.1f} MHz in band "
          f"{setup['band']} at vctrl {setup['vlock']:.4f} V")
    print("override: no quiet-supply settling, as the behavioural oscillator starts settled")
    print("override: no noise, as the transistor run has none")
    return params


def model_comparison(corner, setup, params, transistor_errors):
    """The model from the same preset and step, and its settling error against the transistor run's."""
    params = comparison_params(params, setup)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    pump = params["pump"]
    volt = setup["vlock"]

    def at_lock(key):
        return float(np.interp(volt, pump["vctrl_v"], pump[key]))

    up, down, zero = at_lock("i_up_a"), at_lock("i_dn_a"), at_lock("q_zero_c")
    print(f"pump_loop_up_ua = {up * 1e6:.3f}")
    print(f"pump_loop_dn_ua = {down * 1e6:.3f}")
    print(f"pump_loop_mismatch_pct = {100 * (max(up, down) / min(up, down) - 1):.3f}")
    # a net down charge is cancelled by ckfb late, where the up current flows, and a net up charge by ckfb early
    print(f"pump_loop_offset_ps = {-zero / (up if zero < 0 else down) * 1e12:.3f}")
    print(f"pump_loop_enable_fc = {at_lock('q_enable_c') * 1e15:.3f}")
    outcome = model.run_case(params, "settle", corner.folder / "model", seed=1, noise=0.0,
                             fcw=setup["fcw"], phase_error=20e-12, cycles=len(transistor_errors),
                             band=setup["band"], trim_range=setup["range"], gain=setup["gain"],
                             code=setup["code"])
    errors = outcome["pfd_error_s"]
    np.savetxt(corner.folder / "settling_errors.txt", np.column_stack([transistor_errors, errors]),
               header="ckfb - ckref per reference cycle (s): transistors, model")
    print(f"model_settled_ps = {errors[-32:].mean() * 1e12:.3f}")
    print(f"model_error_pct = {model_error_pct(transistor_errors, errors):.3f}")


def lock_run(corner, setup, whole, params=None):
    cycles = 64
    result = settle(corner, setup, whole, 20e-12, cycles, "loop_whole" if whole else "loop")
    time_axis, waves, level = result["time"], result["waves"], result["level"]
    reference = edges(waves, time_axis, "v(ref_src)", level, after=result["start"] - 0.5 * T_REF)
    vco = edges(waves, time_axis, "v(ckvco)", level, after=reference[0] - T_REF)
    figures = lock_figures(vco, reference, setup["fcw"], first_cycles=10, last_cycles=32)
    print(f"start_freq_error_pct = {abs(figures.freq_error_pct):.5f}")
    print(f"lock_tie_pp_ps = {figures.lock_tie_pp_ps:.3f}")

    # phase error at the pfd inputs, one a reference cycle
    compared = edges(waves, time_axis, "v(ckref)", level, after=result["start"] - 0.5 * T_REF)
    errors = phase_errors(compared[:cycles], edges(waves, time_axis, "v(ckfb)", level))
    print(f"pfd_error_pp_ps = {peak_to_peak(errors, 32) * 1e12:.3f}")
    print(f"pfd_settled_ps = {errors[-32:].mean() * 1e12:.3f}")
    print(f"cpu_min = {result['cpu_s'] / 60:.2f}")
    if abs(figures.freq_error_pct) > START_LIMIT_PCT:
        raise SimulationError(f"failed start: frequency error {figures.freq_error_pct:.4f} % over the "
                              f"first 10 reference cycles, above {START_LIMIT_PCT} %")
    if not whole:
        model_comparison(corner, setup, params, errors)


def ratio_of(waves, time_axis, level, instant):
    value = 0
    for bit in ("p4_a", "p3_a", "p2_a", "p1_a", "p0_a"):
        value = value * 2 + int(waves[f"v({bit})"][time_axis.searchsorted(instant)] > level)
    return value


# Benches top and power stop this share of a reference period past the last cycle they read, not half
# a period. The last edges they read, ckdiv's and ref_src's, come tens to hundreds of picoseconds before
# that cycle's end on the ckfb grid.
RUN_TAIL = 0.1


def top_run(corner, setup):
    cycles = 10
    result = settle(corner, setup, True, 10e-12, cycles, "top", tail=RUN_TAIL)
    time_axis, waves, level = result["time"], result["waves"], result["level"]
    start = result["start"]
    divider = edges(waves, time_axis, "v(ckdiv)", level, after=start - 0.5 * T_REF)
    vco = edges(waves, time_axis, "v(ckvco)", level, after=divider[0] - T_REF)
    # the ratio of the cycle that starts at divider edge k is the one on the pins just before
    # the logic rewrites them at ckfb edge k
    feedback = edges(waves, time_axis, "v(ckfb)", level, after=divider[0])
    ratios = [ratio_of(waves, time_axis, level, instant - 2e-12) for instant in feedback[:len(divider) - 1]]
    errors = count_errors(vco, divider, ratios)

    # first pump pulses after the preset error
    window_end = start + 1.5 * T_REF

    def inside(values):
        return values[(values > start - 0.5 * T_REF) & (values < window_end)]

    # up and dnb drive the main switches, and upb and dn the dummies with a shorter pulse
    balance = pulse_balance(
        inside(crossings(time_axis, waves["v(xcore.xanalog.up)"], level, "rise")),
        inside(crossings(time_axis, waves["v(xcore.xanalog.up)"], level, "fall")),
        inside(crossings(time_axis, waves["v(xcore.xanalog.dnb)"], level, "fall")),
        inside(crossings(time_axis, waves["v(xcore.xanalog.dnb)"], level, "rise")))
    print(f"count_errors = {errors}")
    print(f"correction_ok = {correction_ok(balance, 10e-12)}")
    print(f"pump_balance_ps = {balance * 1e12:.3f}")
    print(f"cpu_min = {result['cpu_s'] / 60:.2f}")


def power_run(corner, setup):
    # three cycles in lock are averaged, after the comparison that turns the pump on
    averaged = 3
    result = settle(corner, setup, True, 0.0, averaged + 1, "power", tail=RUN_TAIL)
    time_axis, waves = result["time"], result["waves"]
    reference = edges(waves, time_axis, "v(ref_src)", result["level"], after=result["start"] - 0.5 * T_REF)
    if len(reference) < averaged + 2:
        raise SimulationError(f"power: only {len(reference)} reference edges were run, {averaged + 2} are needed")
    window = (time_axis >= reference[1]) & (time_axis <= reference[averaged + 1])
    current = np.trapezoid(waves["i(vdd)"][window], time_axis[window]) / (
        time_axis[window][-1] - time_axis[window][0])
    print(f"power_mw = {-current * corner.vdd * 1e3:.3f}")
    print(f"cpu_min = {result['cpu_s'] / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "wholeloop", "top", "power", "hand"])
    args = parser.parse_args()
    if args.mode == "hand":
        args.mode = os.environ.get("LOOP_MODE", "wholeloop")
    corner = Corner()
    fcw = float(os.environ.get("LOOP_FCW", "20.4375"))
    if args.mode == "power":
        fcw = 20.0
    params = None
    if args.mode == "loop":
        # bench model's own characterisation, the pump at the two voltages the model interpolates at lock
        oscillator = characterise.oscillator_setup(corner, fcw)
        started = cpu_seconds()
        oscillator["pole_hz"] = characterise.control_pole(corner, oscillator["band"], oscillator["vlock"])
        print(f"ctrl_pole_mhz = {oscillator['pole_hz'] / 1e6:.6g}")
        print(f"ctrl_pole_cpu_s = {cpu_seconds() - started:.1f}")
        params, figures, details = characterise.model_parameters(
            corner, fcw, characterise.pump_voltages(oscillator["vlock"]), oscillator=False)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        setup = characterise.loop_setup(corner, fcw, whole=False, oscillator=oscillator, line=details["dcdl"])
    else:
        setup = characterise.loop_setup(corner, fcw, whole=True)
        setup["quiet"] = characterise.quiet_running(corner, setup["band"], setup["vlock"])
        for key, value in setup["quiet"].items():
            print(f"quiet_{key} = {value:.6g}")
    for key in ("band", "range", "gain", "vlock"):
        print(f"preset_{key} = {setup[key]}")
    if args.mode == "loop":
        lock_run(corner, setup, whole=False, params=params)
    elif args.mode == "wholeloop":
        lock_run(corner, setup, whole=True)
    elif args.mode == "top":
        top_run(corner, setup)
    else:
        power_run(corner, setup)
    print(f"bench_cpu_min = {cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, model.ModelError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
