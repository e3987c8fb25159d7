#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise
import edges as edge_noise
from spicerun import Corner, SimulationError, StepTimes, cpu_seconds, noise_sweep, print_cpu, run, saved, transient_waves
from measure import MeasurementError, crossings
from measure import budget as lines
from measure.noise import phase_level

FCW = 20.4375
RATIO = 20

# oscillator transients
SETTLE = 1e-9
PERIOD_CYCLES = 12
STEPS_PER_CYCLE = 200
TRANSIENT_OPTIONS = characterise.SOLVER
PROBES = ["v(ckvco)", "v(xvco.ring1)", "v(xvco.ring2)", "v(xvco.ring3)", "v(xvco.rail)", "i(vsupply_vco)"]

# charge kicks into ring1
KICKS = 20
KICK_SPACING = 4
KICK_SETTLE = 2
# Kick k goes to kicked run k % KICK_RUNS, and each kicked run is read against the one reference run,
# which shortens the three transients to ten slots each.
KICK_RUNS = 2
KICK_CHARGE = 1e-15
KICK_EDGE = 0.5e-12
KICK_FLAT = 1e-12
# The three stages are alike, so ring1's sensitivity serves all three. Kicked on ring2 at tt on commit 28fa1bc,
# with phases from ring2's own edge, the sensitivity came within 0.05 rms of ring1's and q_max within 1.2 %.
KICK_NODE = "ring1"

# noise decks, which must not use KLU
NOISE_OPTIONS = "abstol=1e-11 rshunt=1e9 reltol=1e-4"
NOISE_SWEEP = (1e6, 1e9, 10)
NOISE_POINTS = 31
BIAS_INSTANTS = 12
RING_DEVICES = {"pmos": "nring_p3", "nmos": "nring_n3"}

# the bias noise deck's devices, by the paths of the design review's finding 29
BIAS_GROUPS = {
    "tail": ["ntail", "ntail_casc"],
    "replica_amplifier": ["namp_tail", "namp_in_replica", "namp_in_ctrl", "namp_load_diode", "namp_load_out",
                          "nbias_amp", "namp_bias_diode"],
    "replica_branch": ["nreplica_tail", "nreplica_casc", "nreplica_load"],
    "cascode_gate": ["nbias_casc", "ncasc_diode", "ncasc_decap"],
    "quiet_supply": ["nfilter_res", "nfilter_cap"],
    "bias_input": ["nbias_diode"],
}
BIAS_BLOCK = ["nnp1", "nnn1", "nnp2", "nnn2", "novco"]
# about one hundredth of the tail current, either way, for df/dI
TAIL_STEP = 50e-6

# the pump's switch states: (up, dn) held at these logic levels
PUMP_STATES = {"overlap": (1, 1), "up": (1, 0), "down": (0, 1)}
# Both switches are on for the PFD's reset pulse at every comparison. The pulse is bench pfd's reset_ps
# in the sign-off run of commit 9da741f, and 42.29 ps again at tt on commit bc5d0d8.
RESET_PULSE = {"tt": 42.3e-12, "ss": 58.3e-12, "ff": 31.7e-12}
RESET_SOURCE = "bench pfd's reset_ps in the sign-off run of commit 9da741f"

# The reference is an input, not simulated: the budget asks the 250 MHz source for this floor from
# 1 MHz up, which a low-noise crystal oscillator meets.
REFERENCE_FLOOR = -145.0
# The delay line's residual step is scaled by 1 + gain error + 2 x INL, with the worst full-scale error
# after trim (0.119 %) and nominal INL (0.206 LSB) of bench dcdl in the sign-off run of commit 9da741f.
QUANTISATION_SCALE = 1 + 0.00119 + 2 * 0.206


def band_sources(band, vdd):
    return "".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}\n" for bit in range(3))


def bias_lines(pump=False):
    """The bias block, each output loaded by its receiver or the receiver's input device."""
    receiver = "" if pump else "Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ the pump's bias input\n"
    return """vpd pd 0 0
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
""" + receiver + """Ndcdl_load ib_dcdl ib_dcdl 0 0 nmos_rvt l=20n nfin=128 $ the delay line's bias input
cw_ib_vco ib_vco 0 {1f*wire}
cw_ib_cp ib_cp 0 {1f*wire}
cw_ib_dcdl ib_dcdl 0 {1f*wire}
cw_vmid vmid 0 {1f*wire}
"""


def ratio_sources(ratio, vdd):
    return "".join(f"vp{bit} p{bit} 0 {vdd * ((ratio >> bit) & 1):.4f}\n" for bit in range(5))


def kick_wave(times, charge):
    """PWL current of one trapezoid per kick start, each holding charge (one for all, or one a kick)."""
    levels = np.broadcast_to(np.asarray(charge, dtype=float), (len(times),)) / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for start, level in zip(times, levels):
        points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_FLAT, level),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    if np.any(np.diff([time for time, _ in points[1:]]) <= 0):
        raise SimulationError("charge kicks overlap")
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def oscillator_deck(corner, setup, stop, step, kicks=(), charge=0.0, extra=0.0, name="osc", node=KICK_NODE):
    """The ring at the lock point, vctrl held, bias from the bias block and the whole loop's load on ckvco."""
    vdd = corner.vdd
    kick = f"ikick 0 xvco.{node} {kick_wave(kicks, charge)}\n" if len(kicks) else ""
    added = f"iextra 0 xvco.rail dc {extra:.6e}\n" if extra else ""
    return corner.preamble(f"ring at the lock point of band {setup['band']} at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{bias_lines()}vvctrl vctrl 0 {setup['vlock']:.5f}
cw_vctrl vctrl 0 {{1f*wire}}
{band_sources(setup['band'], vdd)}
vsupply_vco vdd vdd_vco 0
xvco vctrl band0 band1 band2 ckvco ib_vco vdd_vco 0 vco

* the whole loop's load on ckvco
xoutbuf ckvco clkout vdd 0 outbuf
cload clkout 0 20f
{ratio_sources(RATIO, vdd)}xmmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd 0 mmd
xretime ckvco ckmod ckmod_last ckdiv vdd 0 retime
xprescaler ckvco ckpre vdd 0 prescaler
xckdiv_load ckdiv ckdiv_b vdd 0 inverter
""" + "".join(f"cw_{net} {net} 0 {{1f*wire}}\n" for net in
              ["ckvco", "ckmod", "ckmod_last", "ckpre", "clkout", "ckdiv", "ckdiv_b", "p0", "p1", "p2", "p3", "p4",
               "band0", "band1", "band2"]) + f"""
{kick}{added}{characterise.vco_start('xvco')}
.ic v(ckmod)=0 v(ckmod_last)=0 v(ckdiv)=0 v(ckpre)=0
.options {TRANSIENT_OPTIONS}
{saved(*PROBES)}.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name} {' '.join(PROBES)}
.endc
.end
"""


def oscillator_run(corner, setup, name, stop, step, **options):
    run(corner, name, oscillator_deck(corner, setup, stop, step, name=name, **options))
    return transient_waves(corner, name, name, PROBES, stop)


def rising_edges(time_axis, wave, after):
    level = (np.max(wave[time_axis > after]) + np.min(wave[time_axis > after])) / 2
    found = crossings(time_axis, wave, level, "rise")
    return found[found > after], level


def period_of(edges):
    if len(edges) < 4:
        raise SimulationError(f"{len(edges)} rising edges, too few for a period")
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def kick_times(ring_rise, period, first_cycle):
    """Kick starts at phases k / KICKS, counted from a ring1 rising edge, in slots KICK_SPACING cycles
    apart that hold one kick of each kicked run."""
    return np.array([ring_rise + (first_cycle + KICK_SPACING * (index // KICK_RUNS) + index / KICKS) * period
                     for index in range(KICKS)])


def kick_runs():
    """Which kicks each kicked run carries, as masks over kick_times."""
    return [np.arange(KICKS) % KICK_RUNS == run_index for run_index in range(KICK_RUNS)]


def edge_shifts(reference, kicked, period):
    """Kicked less reference edge time, edge by edge."""
    if len(kicked) < len(reference) - 1 or abs(kicked[0] - reference[0]) > period / 4:
        raise SimulationError("the kicked run's edges do not pair with the reference's")
    count = min(len(reference), len(kicked))
    return reference[:count], kicked[:count] - reference[:count]


def kick_shifts(edges, shifts, starts, period):
    """Timing shift each kick leaves on the edges KICK_SETTLE cycles and more after it.

    The shift before a kick is read on the edges of the cycle and a half before it, and that after
    it up to the next kick, so each kick's shift is its own even though the shifts accumulate.
    """
    result, spread, accumulated = [], [], []
    bounds = list(starts[1:]) + [starts[-1] + KICK_SPACING * period]
    for start, end in zip(starts, bounds):
        before = shifts[(edges > start - 1.5 * period) & (edges <= start)]
        after = shifts[(edges >= start + KICK_SETTLE * period) & (edges < end)]
        if len(before) == 0 or len(after) < 2:
            raise SimulationError(f"no settled edges around the kick at {start:.4e} s")
        result.append(float(np.mean(after) - np.mean(before)))
        spread.append(float(np.ptp(after)))
        accumulated.append(float(np.mean(before)))
    return np.array(result), np.array(spread), np.array(accumulated)


def isf_figures(gamma):
    """Gamma_rms and c0 of Gamma(x) = c0 / 2 + sum of c_n cos(n x + theta_n), from uniform samples."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.size < 8 or not np.all(np.isfinite(gamma)):
        raise SimulationError("the impulse sensitivity needs eight finite samples at least")
    return float(np.sqrt(np.mean(gamma ** 2))), float(2 * np.mean(gamma))


def node_capacitance(time_axis, reference, kicked, starts, charge, shifts_before):
    """q / dV of each kick, dV taken across the kick on the kicked run against the reference moved by the
    shift that the earlier kicks left."""
    values = []
    for start, before in zip(starts, shifts_before):
        end = start + 2 * KICK_EDGE + KICK_FLAT
        jump = [np.interp(instant, time_axis, kicked) - np.interp(instant - before, time_axis, reference)
                for instant in (start, end)]
        values.append(charge / (jump[1] - jump[0]))
    return np.array(values)


def ring_noise_deck(corner, setup, instants):
    """The ring's nodes and rail forced at each instant, with the current into ring1 as the output."""
    vdd = corner.vdd
    start, stop, per_decade = NOISE_SWEEP
    vectors = ["onoise_spectrum"] + [f"onoise_n.xvco.{device}{part}" for device in RING_DEVICES.values()
                                     for part in ("", "_1overf")]
    steps = ""
    for index, levels in enumerate(instants):
        steps += "".join(f"alter vforce_{node} dc={levels[node]:.6f}\n" for node in ("ring1", "ring2", "ring3", "rail"))
        steps += (f"noise v(sense) vvctrl dec {per_decade} {start:.3e} {stop:.3e} 1\n"
                  f"setplot noise1\nwrdata ring_noise{index} {' '.join(vectors)}\ndestroy all\n")
    forced = "".join(f"vforce_{node} xvco.{node} 0 dc {instants[0][node]:.6f}\n"
                     for node in ("ring1", "ring2", "ring3", "rail"))
    return corner.preamble(f"ring device noise at the cycle's bias points at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{bias_lines()}vvctrl vctrl 0 {setup['vlock']:.5f} ac 1
{band_sources(setup['band'], vdd)}xvco vctrl band0 band1 band2 ckvco ib_vco vdd 0 vco
cload ckvco 0 3f
{forced}hsense sense 0 vforce_ring1 1
.options {NOISE_OPTIONS}
.control
{steps}.endc
.end
""", vectors


def noise_table(path, vectors):
    """Frequencies and the named densities (A / sqrt(Hz) through the 1 ohm sense) of one noise run."""
    frequency, waves = noise_sweep(path, vectors, NOISE_SWEEP, NOISE_POINTS)
    if not np.all(waves[vectors[0]] > 0):
        raise SimulationError(f"{path}: the total noise is not positive")
    return frequency, waves


def at(frequency, psd, target):
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(psd))))


def bias_noise_deck(corner, setup, rail):
    """The oscillator's bias with the tail current into the rail as the output.

    The ring nodes are held at vdd, which turns the ring's pmos devices off, so only the tail and what
    drives its gates reach the output.
    """
    vdd = corner.vdd
    start, stop, per_decade = NOISE_SWEEP
    devices = [f"xvco.{device}" for group in BIAS_GROUPS.values() for device in group] + \
              [f"xbias.{device}" for device in BIAS_BLOCK]
    vectors = ["onoise_spectrum"] + [f"onoise_n.{device}" for device in devices]
    held = "".join(f"vforce_{node} xvco.{node} 0 dc {vdd:.4f}\n" for node in ("ring1", "ring2", "ring3"))
    deck = corner.preamble(f"oscillator bias noise at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{bias_lines()}vvctrl vctrl 0 {setup['vlock']:.5f} ac 1
{band_sources(setup['band'], vdd)}xvco vctrl band0 band1 band2 ckvco ib_vco vdd 0 vco
cload ckvco 0 3f
{held}vforce_rail xvco.rail 0 dc {rail:.6f}
hsense sense 0 vforce_rail 1
.options {NOISE_OPTIONS}
.control
op
let tail_current = i(vforce_rail)
echo tail_current = $&tail_current
noise v(sense) vvctrl dec {per_decade} {start:.3e} {stop:.3e} 1
setplot noise1
wrdata bias_noise {' '.join(vectors)}
.endc
.end
"""
    return deck, vectors


def pump_noise_deck(corner, setup):
    """The pump's output current noise into vctrl held at the lock voltage, in each switch state."""
    vdd = corner.vdd
    start, stop, per_decade = NOISE_SWEEP
    steps = ""
    for state, (up, down) in PUMP_STATES.items():
        steps += (f"alter vup dc={vdd * up:.4f}\nalter vupb dc={vdd * (1 - up):.4f}\n"
                  f"alter vdn dc={vdd * down:.4f}\nalter vdnb dc={vdd * (1 - down):.4f}\n"
                  f"op\nlet pump_{state} = i(vforce_vctrl)\necho pump_{state} = $&pump_{state}\ndestroy all\n"
                  f"noise v(sense) vup dec {per_decade} {start:.3e} {stop:.3e} 1\n"
                  f"setplot noise1\nwrdata pump_noise_{state} onoise_spectrum\ndestroy all\n")
    return corner.preamble(f"pump output noise at the lock voltage at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{bias_lines(pump=True)}{characterise.vco_bias_load()}vup up 0 dc {vdd:.4f} ac 1
vupb upb 0 dc 0
vdn dn 0 dc {vdd:.4f}
vdnb dnb 0 dc 0
xcp up upb dn dnb vctrl ib_cp vdd 0 cp
vforce_vctrl vctrl 0 dc {setup['vlock']:.5f}
hsense sense 0 vforce_vctrl 1
.options {NOISE_OPTIONS}
.control
{steps}.endc
.end
"""


def lock_point(corner):
    setup = characterise.oscillator_setup(corner, FCW)
    return {"band": setup["band"], "vlock": setup["vlock"], "fcw": FCW,
            "kvco_hz_per_v": kvco_at(setup["curve"], setup["vlock"])}


def kvco_at(curve, volt):
    """Slope of a band's curve at volt, interpolated between its points' central differences."""
    volts, freqs = (np.array(column, dtype=float) for column in zip(*curve))
    if not volts[0] <= volt <= volts[-1]:
        raise SimulationError(f"the lock voltage {volt:.4f} V lies off the curve's {volts[0]} to {volts[-1]} V")
    slope = float(np.interp(volt, volts, np.gradient(freqs, volts)))
    if not slope > 0:
        raise SimulationError(f"the curve falls at the lock voltage ({slope:.4g} Hz/V)")
    return slope



def phases(instants, rises, period):
    """Phase in cycles of each instant after the last ring1 rising edge before it."""
    found = []
    for instant in instants:
        earlier = rises[rises <= instant]
        if len(earlier) == 0 or instant - earlier[-1] > 1.5 * period:
            raise SimulationError(f"no ring1 rising edge in the cycle before {instant:.4e} s")
        found.append(float((instant - earlier[-1]) / period))
    return np.array(found)


def frequency_run(corner, setup, name, period, extra=0.0):
    step = period / STEPS_PER_CYCLE
    time_axis, waves = oscillator_run(corner, setup, name, SETTLE + PERIOD_CYCLES * period, step, extra=extra)
    clock, _ = rising_edges(time_axis, waves["v(ckvco)"], SETTLE)
    return time_axis, waves, period_of(clock)


def measure_gain(corner, setup):
    """Frequency with the tail current moved TAIL_STEP either way, which also gives the period, the rail
    level and a ring1 rising edge for the kicked runs."""
    period = 1 / (FCW * characterise.F_REF)
    found = []
    for name, extra in (("osc_more_current", TAIL_STEP), ("osc_less_current", -TAIL_STEP)):
        time_axis, waves, cycle = frequency_run(corner, setup, name, period, extra=extra)
        rises, _ = rising_edges(time_axis, waves["v(xvco.ring1)"], SETTLE)
        running = time_axis > SETTLE
        found.append((cycle, float(np.mean(waves["v(xvco.rail)"][running])), rises[-1],
                      float(np.mean(waves["i(vsupply_vco)"][running]))))
    (faster, rail_more, _, supply_more), (slower, rail_less, rise, supply_less) = found
    gain = (1 / faster - 1 / slower) / (2 * TAIL_STEP)
    if not gain > 0:
        raise SimulationError(f"the ring did not speed up with more tail current ({1 / slower:.6e} to "
                              f"{1 / faster:.6e} Hz)")
    period = (faster + slower) / 2
    return {"current_step_a": TAIL_STEP, "dfdi_hz_per_a": gain, "frequency_more_hz": 1 / faster,
            "frequency_less_hz": 1 / slower, "period_s": period, "rail_v": (rail_more + rail_less) / 2,
            "ring_rise_s": rise, "power_w": corner.vdd * (supply_more + supply_less) / 2}


def measure_tail(corner, setup, rail):
    """Tail current and its noise from the bias noise deck."""
    deck, vectors = bias_noise_deck(corner, setup, rail)
    figures, _ = run(corner, "bias_noise", deck)
    if "tail_current" not in figures:
        raise SimulationError("the bias noise deck printed no tail current")
    frequency, waves = noise_table(corner.folder / "bias_noise", vectors)
    groups = {}
    for group, devices in BIAS_GROUPS.items():
        groups[group] = sum(waves[f"onoise_n.xvco.{device}"] ** 2 for device in devices)
    groups["bias_block"] = sum(waves[f"onoise_n.xbias.{device}"] ** 2 for device in BIAS_BLOCK)
    return {"tail_current_a": abs(figures["tail_current"]), "rail_v": rail, "frequency_hz": list(frequency),
            "tail_psd_a2_hz": list(waves["onoise_spectrum"] ** 2),
            "groups_psd_a2_hz": {group: list(values) for group, values in groups.items()}}


def measure_isf(corner, setup, period, ring_rise):
    """Shift of ckvco's edges after each kick into ring1, each kicked run against one run with the kicks at
    zero."""
    step = period / STEPS_PER_CYCLE
    # the kicks begin two cycles after SETTLE, counted back from a late ring1 edge of the gain runs
    ring_rise -= np.floor((ring_rise - SETTLE) / period - 2) * period
    starts = kick_times(ring_rise, period, 0)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    # a hand run may scale the kicks or move them to another ring node, to check linearity and the stages
    charge = KICK_CHARGE * float(os.environ.get("BUDGET_KICK_SCALE", "1"))
    node = os.environ.get("BUDGET_KICK_NODE", KICK_NODE)
    if node not in ("ring1", "ring2", "ring3"):
        raise SimulationError(f"no ring node {node} to kick")
    wave = f"v(xvco.{node})"
    # every run carries every kick's breakpoints, with no charge in those it does not kick, so that the
    # kicked runs share the reference's time steps
    time_axis, reference = oscillator_run(corner, setup, "osc_reference", stop, step, kicks=starts, charge=0.0,
                                          node=node)
    edges, _ = rising_edges(time_axis, reference["v(ckvco)"], SETTLE)
    rises, _ = rising_edges(time_axis, reference[wave], SETTLE)
    centres = starts + KICK_EDGE + KICK_FLAT / 2
    phase = phases(centres, rises, period)

    shift, spread, capacitance = np.zeros(KICKS), np.zeros(KICKS), np.zeros(KICKS)
    for run_index, own in enumerate(kick_runs()):
        name = f"osc_kicked{run_index}"
        kicked_axis, kicked = oscillator_run(corner, setup, name, stop, step, kicks=starts, charge=charge * own,
                                             node=node)
        kicked_edges, _ = rising_edges(kicked_axis, kicked["v(ckvco)"], SETTLE)
        paired, shifts = edge_shifts(edges, kicked_edges, period)
        shift[own], spread[own], before = kick_shifts(paired, shifts, starts[own], period)
        kicked_ring = np.interp(time_axis, kicked_axis, kicked[wave])
        capacitance[own] = node_capacitance(time_axis, reference[wave], kicked_ring, starts[own], charge, before)

    ring = reference[wave][time_axis > SETTLE]
    swing = float(np.max(ring) - np.min(ring))
    median = float(np.median(capacitance))
    q_max = median * swing
    gamma = -2 * np.pi * shift / period * q_max / charge
    order = np.argsort(phase)
    gamma_rms, c0 = isf_figures(gamma)

    # the cycle before the first kick gives the bias points of the noise decks
    first = rises[rises < starts[0]][-1]
    instants = first + np.arange(BIAS_INSTANTS) / BIAS_INSTANTS * period
    levels = [{node_name: float(np.interp(instant, time_axis, reference[f"v(xvco.{node_name})"]))
               for node_name in ("ring1", "ring2", "ring3", "rail")} for instant in instants]
    return {"charge_c": charge, "phase_cycles": list(phase[order]), "gamma": list(gamma[order]),
            "shift_s": list(shift[order]), "settled_spread_s": list(spread[order]),
            "capacitance_f": list(capacitance[order]), "node_capacitance_f": median, "swing_v": swing,
            "q_max_c": q_max, "gamma_rms": gamma_rms, "c0": c0, "kick_node": node,
            "bias_points": [dict(levels[index], phase_cycles=index / BIAS_INSTANTS)
                            for index in range(BIAS_INSTANTS)]}


def measure_ring_noise(corner, setup, points):
    deck, vectors = ring_noise_deck(corner, setup, points)
    run(corner, "ring_noise", deck)
    table = []
    for index, point in enumerate(points):
        frequency, waves = noise_table(corner.folder / f"ring_noise{index}", vectors)
        entry = {"phase_cycles": point["phase_cycles"], "frequency_hz": list(frequency),
                 "total_a2_hz": list(waves["onoise_spectrum"] ** 2)}
        for kind, device in RING_DEVICES.items():
            whole = waves[f"onoise_n.xvco.{device}"] ** 2
            flicker = waves[f"onoise_n.xvco.{device}_1overf"] ** 2
            entry[f"{kind}_a2_hz"] = list(whole)
            entry[f"{kind}_flicker_a2_hz"] = list(flicker)
            entry[f"{kind}_thermal_a2_hz"] = list(np.maximum(whole - flicker, 0))
        table.append(entry)
    return table


def measure_pump(corner, setup):
    figures, _ = run(corner, "pump_noise", pump_noise_deck(corner, setup))
    missing = [state for state in PUMP_STATES if f"pump_{state}" not in figures]
    if missing:
        raise SimulationError(f"the pump noise deck printed no current for {', '.join(missing)}")
    # ngspice reads current into the force source's positive node, so the up current shows positive
    # (bench budget at ss on the working tree of commit 974221c read +24.25 uA with up alone and -24.44 uA
    # with down alone)
    up, down = figures["pump_up"], -figures["pump_down"]
    if not (up > 0 and down > 0):
        raise SimulationError(f"the pump's up and down currents at the lock voltage are {up:.4g} and {down:.4g} A")
    states = {}
    for state in PUMP_STATES:
        frequency, waves = noise_table(corner.folder / f"pump_noise_{state}", ["onoise_spectrum"])
        states[state] = list(waves["onoise_spectrum"] ** 2)
    if corner.name not in RESET_PULSE:
        raise SimulationError(f"no reset pulse of the PFD is known at corner {corner.name}")
    return {"frequency_hz": list(frequency), "psd_a2_hz": states, "on_time_s": RESET_PULSE[corner.name],
            "i_up_a": up, "i_dn_a": down,
            "on_time_from": RESET_SOURCE,
            "reference_period_s": 1 / characterise.F_REF, "vctrl_v": setup["vlock"]}


def loop_parameters(corner, setup, pump, filter_fit):
    return {"icp_a": (pump["i_up_a"] + pump["i_dn_a"]) / 2, "kvco_hz_per_v": setup["kvco_hz_per_v"], "ratio": FCW,
            "r1_ohm": filter_fit["r1_ohm"], "c1_f": filter_fit["c1_f"], "c2_f": filter_fit["c2_f"],
            "f_ref_hz": characterise.F_REF, "kelvin": corner.temp + 273.15}


def write_lines(path, offsets, table):
    """Output phase noise of each line in dBc/Hz, one row an offset, for the README's plot."""
    names = list(table)
    rows = [" ".join(["offset_hz"] + names)]
    for index, offset in enumerate(offsets):
        rows.append(" ".join([f"{offset:.6e}"] + [f"{phase_level(max(table[name][index], 1e-300)):.3f}"
                                                 for name in names]))
    path.write_text("\n".join(rows) + "\n")


def print_edges(found):
    for path in edge_noise.PATHS:
        print(f"edge_{path}_fs = {found[path]['sigma_s'] * 1e15:.3f}")
    print(f"edge_total_fs = {found['sigma_s'] * 1e15:.3f}")
    ramp = found["feedback"]["stages"]["line_ramp"]
    print(f"line_ramp_ps = {ramp['ramp_time_s'] * 1e12:.2f}")
    print(f"line_ramp_ua = {ramp['current_a'] * 1e6:.3f}")
    print(f"line_ramp_fs = {ramp['sigma_s'] * 1e15:.3f}")
    print(f"line_ramp_white_fs = {ramp['white_sigma_s'] * 1e15:.3f}")
    print(f"line_sense_fs = {found['feedback']['stages']['line_sense']['sigma_s'] * 1e15:.3f}")


def edges_only(corner):
    """BUDGET_ONLY=edges: the edges' jitter alone, for a hand run at one corner."""
    spent = StepTimes()
    found = spent.timed("edges", edge_noise.measure_edges, corner)
    (corner.folder / "budget_edges.json").write_text(json.dumps(found, indent=1) + "\n")
    print_edges(found)
    print(f"cpu_edges_s = {spent['edges']:.1f}")
    print(f"bench_cpu_min = {cpu_seconds() / 60:.3f}")
    return 0


def print_bias(tail, parameters):
    try:
        line, table = lines.bias_jitter(tail, parameters, FCW * characterise.F_REF)
    except MeasurementError as error:
        raise SimulationError(f"budget: {error}") from None
    for group, value in table.items():
        print(f"jitter_bias_{group}_ps = {value * 1e12:.4f}")
    return line


def bias_only(corner):
    """BUDGET_ONLY=bias: the oscillator's bias line by source and in total, for a hand run at one corner."""
    spent = StepTimes()
    timed = spent.timed
    setup = timed("lock", lock_point, corner)
    gain = timed("gain", measure_gain, corner, setup)
    tail = timed("bias", measure_tail, corner, setup, gain["rail_v"])
    tail.update(gain)
    pump = timed("pump", measure_pump, corner, setup)
    filter_fit = timed("filter", characterise.loop_filter, corner)
    parameters = loop_parameters(corner, setup, pump, filter_fit)
    (corner.folder / "budget_bias.json").write_text(json.dumps({"bias": tail, "loop": parameters}, indent=1) + "\n")

    print(f"lock_band = {setup['band']}")
    print(f"lock_vctrl = {setup['vlock']:.5f}")
    print(f"kvco_ghz_per_v = {setup['kvco_hz_per_v'] * 1e-9:.4f}")
    print(f"ring_freq_ghz = {1e-9 / gain['period_s']:.5f}")
    for target, tag in ((1e6, "1mhz"), (100e6, "100mhz")):
        print(f"tail_psd_{tag} = {at(tail['frequency_hz'], tail['tail_psd_a2_hz'], target):.4e}")
        for group, psd in tail["groups_psd_a2_hz"].items():
            print(f"tail_{group}_psd_{tag} = {at(tail['frequency_hz'], psd, target):.4e}")
    print(f"tail_current_ma = {tail['tail_current_a'] * 1e3:.4f}")
    print(f"dfdi_ghz_per_ma = {tail['dfdi_hz_per_a'] * 1e-12:.4f}")
    line = print_bias(tail, parameters)
    print(f"jitter_oscillator_bias_ps = {line * 1e12:.4f}")
    print_cpu(spent)
    return 0


def figure_of_merit(level, offset, frequency, power):
    """The oscillator's figure of merit, L(offset) - 20 log(f / offset) + 10 log(P / 1 mW), in dBc/Hz."""
    if not (power > 0 and frequency > offset > 0 and np.isfinite(level)):
        raise SimulationError(f"no figure of merit from L {level} at {offset} Hz, {frequency} Hz and {power} W")
    return float(level - 20 * np.log10(frequency / offset) + 10 * np.log10(power / 1e-3))


def measure(corner):
    """Every source of the budget at the corner, and each line's integrated jitter with their total."""
    spent = StepTimes()
    timed = spent.timed

    setup = timed("lock", lock_point, corner)
    gain = timed("gain", measure_gain, corner, setup)
    period = gain["period_s"]
    tail = timed("bias", measure_tail, corner, setup, gain["rail_v"])
    tail.update(gain)
    isf = timed("isf", measure_isf, corner, setup, period, gain["ring_rise_s"])
    ring = timed("ring_noise", measure_ring_noise, corner, setup, isf["bias_points"])
    pump = timed("pump", measure_pump, corner, setup)
    filter_fit = timed("filter", characterise.loop_filter, corner)
    edge = timed("edges", edge_noise.measure_edges, corner)

    sources = {"isf": isf, "ring_noise": ring, "bias": tail, "pump": pump, "edges": edge,
               "quantisation_scale": QUANTISATION_SCALE}
    parameters = loop_parameters(corner, setup, pump, filter_fit)
    try:
        offsets, table = lines.output_lines(sources, parameters, REFERENCE_FLOOR)
        share, total = lines.jitter(offsets, table, FCW * characterise.F_REF)
        free = lines.free_running(np.array([1e6]), sources)
        pump_mean = lines.band_mean(pump["frequency_hz"], pump["psd_a2_hz"]["overlap"])
    except MeasurementError as error:
        raise SimulationError(f"budget: {error}") from None
    return {
        "run": f"bench budget at {corner.name}, {characterise.commit()}; ring, bias, pump, filter and edges on "
               f"transistors; flicker noise at BSIM-CMG's defaults, as the ASAP7 cards set no noise parameters; "
               f"reference floor {REFERENCE_FLOOR} dBc/Hz assumed",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "fcw": FCW, "band": setup["band"],
        "vctrl_v": setup["vlock"], "kvco_hz_per_v": setup["kvco_hz_per_v"], "period_s": period, "isf": isf,
        "ring_noise": ring, "bias": tail, "pump": pump, "pump_overlap_band_a2_hz": pump_mean,
        "filter": filter_fit, "edges": edge, "loop": parameters,
        "reference_floor_dbc_hz": REFERENCE_FLOOR, "quantisation_scale": QUANTISATION_SCALE,
        "ring_l_1mhz_dbc": float(phase_level(free["ring"])[0]),
        "oscillator_l_1mhz_dbc": float(phase_level(sum(free.values()))[0]),
        "oscillator_fom_dbc_hz": figure_of_merit(float(phase_level(sum(free.values()))[0]), 1e6, 1 / period,
                                                 gain["power_w"]),
        "offsets_hz": offsets, "lines_rad2_hz": table, "jitter_s": share, "total_s": total, "cpu_s": spent}


def write_sources(path, found):
    """budget_sources.json, without the lines' PSDs, which phase_noise.txt holds."""
    kept = {key: value for key, value in found.items() if key not in ("offsets_hz", "lines_rad2_hz")}
    path.write_text(json.dumps(kept, indent=1) + "\n")


def main():
    corner = Corner()
    only = os.environ.get("BUDGET_ONLY")
    if only == "edges":
        return edges_only(corner)
    if only == "bias":
        return bias_only(corner)
    if only:
        raise SimulationError(f"BUDGET_ONLY={only} names no step; edges and bias are the ones that run alone")

    found = measure(corner)
    isf, ring, tail, pump, filter_fit, edge, share, total = (
        found[key] for key in ("isf", "ring_noise", "bias", "pump", "filter", "edges", "jitter_s", "total_s"))
    write_lines(corner.folder / "phase_noise.txt", found["offsets_hz"],
                found["lines_rad2_hz"] | {"total": sum(found["lines_rad2_hz"].values())})
    write_sources(corner.folder / "budget_sources.json", found)

    print(f"lock_band = {found['band']}")
    print(f"lock_vctrl = {found['vctrl_v']:.5f}")
    print(f"kvco_ghz_per_v = {found['kvco_hz_per_v'] * 1e-9:.4f}")
    print(f"ring_freq_ghz = {1e-9 / found['period_s']:.5f}")
    print(f"isf_gamma_rms = {isf['gamma_rms']:.4f}")
    print(f"isf_c0 = {isf['c0']:.4f}")
    print(f"isf_gamma_max = {max(abs(value) for value in isf['gamma']):.4f}")
    print(f"kick_node_cap_ff = {isf['node_capacitance_f'] * 1e15:.2f}")
    print(f"kick_node_swing_v = {isf['swing_v']:.4f}")
    print(f"q_max_fc = {isf['q_max_c'] * 1e15:.3f}")
    print(f"kick_settle_spread_ps = {max(isf['settled_spread_s']) * 1e12:.4f}")
    for target, tag in ((1e6, "1mhz"), (100e6, "100mhz")):
        for kind in RING_DEVICES:
            worst = max(at(entry["frequency_hz"], entry[f"{kind}_a2_hz"], target) for entry in ring)
            mean = np.mean([at(entry["frequency_hz"], entry[f"{kind}_a2_hz"], target) for entry in ring])
            print(f"ring_{kind}_psd_{tag}_max = {worst:.4e}")
            print(f"ring_{kind}_psd_{tag}_mean = {mean:.4e}")
        print(f"tail_psd_{tag} = {at(tail['frequency_hz'], tail['tail_psd_a2_hz'], target):.4e}")
        for state in PUMP_STATES:
            print(f"pump_{state}_psd_{tag} = {at(pump['frequency_hz'], pump['psd_a2_hz'][state], target):.4e}")
    print(f"tail_current_ma = {tail['tail_current_a'] * 1e3:.4f}")
    print(f"dfdi_ghz_per_ma = {tail['dfdi_hz_per_a'] * 1e-12:.4f}")
    print(f"pump_up_ua = {pump['i_up_a'] * 1e6:.3f}")
    print(f"pump_dn_ua = {pump['i_dn_a'] * 1e6:.3f}")
    print(f"pump_on_ps = {pump['on_time_s'] * 1e12:.2f}")
    print(f"r1_kohm = {filter_fit['r1_ohm'] / 1e3:.4f}")
    print(f"c1_pf = {filter_fit['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {filter_fit['c2_f'] * 1e12:.4f}")
    print_edges(edge)
    print(f"ring_l_1mhz_dbc = {found['ring_l_1mhz_dbc']:.2f}")
    print(f"oscillator_l_1mhz_dbc = {found['oscillator_l_1mhz_dbc']:.2f}")
    print(f"oscillator_power_mw = {found['bias']['power_w'] * 1e3:.3f}")
    print(f"oscillator_fom_dbc_hz = {found['oscillator_fom_dbc_hz']:.1f}")
    for name, value in share.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print_bias(tail, found["loop"])
    print(f"jitter_ps = {total * 1e12:.4f}")
    print_cpu(found["cpu_s"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as failure:
        print(f"budget bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
