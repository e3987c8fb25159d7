import math

import numpy as np

import characterise
from spicerun import SimulationError, cpu_seconds, noise_sweep, run_started, run, saved, transient_waves
from measure import MeasurementError, crossings
from measure.noise import budget_total, edge_jitter, integrate_psd

# the edges' transient
VCO_PERIOD = 1 / (20.4375 * characterise.F_REF)
VCO_START = 0.1e-9
SAMPLING_EDGE = 3
REFERENCE_EDGE = 1.2e-9
STOP = 2.0e-9
STEP = 1e-12
EDGE_OPTIONS = characterise.SOLVER

# the delay line at its longest setting, range 3, gain 63 and code 63, bounds every trim and code
LINE_CONTROLS = {net: 1 for net in characterise.DCDL_CONTROLS}
LINE_SETTING = "range 3, gain 63, code 63"

# noise decks, which must not use KLU
NOISE_OPTIONS = "abstol=1e-11 rshunt=1e9 reltol=1e-4"
NOISE_SWEEP = (1e6, 1e12, 5)
NOISE_POINTS = 31
# Noise slower than the jitter row's lower edge moves the edges too slowly to count in it.
BAND_LOW = 1e6

# stages: (name, output, edge), each timed at mid-swing after the crossing before it in its chain.
# the first entry of a chain is the launching edge and is not a stage. the line's ramp is timed
# separately, at its level where the sense output crosses mid-swing.
CHAINS = {
    "reference": [("ckref_in", "ckref_in", "rise"),
                  ("inref1", "xpfd.ckrefn", "fall"),
                  ("inref2", "ckref", "rise")],
    # The MMD's own jitter is removed by the retiming, because only ckvco's edge clocks the flop and
    # ckmod has settled long before it, so the chain starts at the flop's evaluating stage.
    "retimer": [("ckvco", "ckvco", "rise"),
                ("flop_evaluate", "xretime.fy", "fall"),
                ("flop_output", "xretime.set", "rise"),
                ("stretcher", "xretime.holdb", "fall"),
                ("driver", "ckdiv", "rise")],
    "line": [("ckdiv", "ckdiv", "rise"),
             ("sense", "xdcdl.sense", "rise"),
             ("latch", "xdcdl.fire_b", "fall"),
             ("output", "ckfb", "rise")],
    "up_start": [("ckref", "ckref", "rise"),
                 ("up_flop", "xpfd.yup", "fall"),
                 ("up_driver", "up", "rise")],
    "down_start": [("ckfb", "ckfb", "rise"),
                   ("down_flop", "xpfd.ydn", "fall"),
                   ("down_predriver", "xpfd.ydnb", "rise"),
                   ("down_driver", "dnb", "fall")],
    "up_end": [("reset", "xpfd.rst", "rise"),
               ("up_clear", "xpfd.qup", "fall"),
               ("up_flop_end", "xpfd.yup", "rise"),
               ("up_driver_end", "up", "fall")],
    "down_end": [("reset", "xpfd.rst", "rise"),
                 ("down_clear", "xpfd.qdn", "fall"),
                 ("down_flop_end", "xpfd.ydn", "rise"),
                 ("down_predriver_end", "xpfd.ydnb", "fall"),
                 ("down_driver_end", "dnb", "rise")],
}
# The reset chain's noise ends the up and down pulses together, so it cancels in the pump's net
# charge and is left out. The pump's own switch drivers belong to the pump.
PATHS = {"reference": ["reference"], "feedback": ["retimer", "line"],
         "pfd": ["up_start", "down_start", "up_end", "down_end"]}

# nodes forced in each block's noise deck, by their names there
FORCED = {
    "pfd": ["ckref_in", "ckfb", "ckref", "up", "upb", "dn", "dnb"]
           + [f"xpfd.{node}" for node in ("ckrefn", "yup", "qup", "ydn", "ydnb", "qdn", "qdnb", "bothn", "delay1",
                                          "delay2", "rst", "enl")]
           + [f"xpfd.{flop}.{node}" for flop in ("xffup", "xffdn") for node in ("m", "mb")],
    "retime": ["ckvco", "ckmod", "ckmod_last", "ckdiv"]
              + [f"xretime.{node}" for node in ("din", "fx", "fy", "set", "hold", "holdb")],
    "dcdl": ["ckdiv", "ckfb"] + [f"xdcdl.{node}" for node in ("ckin_b", "ramp", "sense", "fire_b", "rearm_b", "pre")],
}
BLOCK_OF_CHAIN = {"reference": "pfd", "retimer": "retime", "line": "dcdl", "up_start": "pfd",
                  "down_start": "pfd", "up_end": "pfd", "down_end": "pfd"}


def transient_name(node):
    """Vector of a noise deck's node in the transient, where the PFD and line sit in xanalog."""
    if node.startswith(("xpfd.", "xdcdl.")) or node in ("up", "upb", "dn", "dnb"):
        return f"v(xanalog.{node})"
    return f"v({node})"


# arithmetic

def noise_charge(frequency, density, ramp_time, low=BAND_LOW):
    """Rms charge (C) that a current noise density S_I (A^2/Hz, one-sided) leaves on a node over ramp_time.

    An integration over a time t passes S_I with weight t^2 up to its noise bandwidth 1 / (2 t),
    so q^2 = t^2 x (integral of S_I from low to 1 / (2 t)). For white noise this is S_I t / 2,
    less the part below low.
    """
    if not (ramp_time > 0 and math.isfinite(ramp_time)):
        raise MeasurementError(f"a ramp time must be positive, not {ramp_time}")
    return ramp_time * math.sqrt(integrate_psd(frequency, density, (low, 1 / (2 * ramp_time))))


def stage_jitter(charge, current, slope):
    """Rms jitter (s) of a stage's edge: its noise voltage q / C over its slope, with C = I / slope.

    A node never settles during its edge, so its noise voltage is the charge that the stage's noise
    current leaves on it over the ramp, not the steady output noise of the stage held at that bias.
    """
    for value, what in ((current, "stage current"), (slope, "edge slope")):
        if not (value > 0 and math.isfinite(value)):
            raise MeasurementError(f"a {what} must be positive, not {value}")
    capacitance = current / slope
    return edge_jitter(charge / capacitance, slope)


def ramp_jitter(white_density, ramp_time, current):
    """sigma_t = sqrt(S_I t / (2 I^2)) of a ramp of duration t discharged by current I with white noise S_I."""
    for value, what in ((white_density, "noise density"), (ramp_time, "ramp time"), (current, "current")):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{what} must be finite and not negative, not {value}")
    if current == 0:
        raise MeasurementError("a ramp needs a current")
    return math.sqrt(white_density * ramp_time / (2 * current ** 2))


def series(sigmas):
    """Stages in series, independent, in root sum of squares."""
    return budget_total(dict(enumerate(sigmas)))


def noise_table(path, vector="onoise_spectrum"):
    """Frequencies and the current density (A^2/Hz) of one noise run through its 1 ohm sense."""
    frequency, waves = noise_sweep(path, [vector], NOISE_SWEEP, NOISE_POINTS)
    density = waves[vector]
    if not np.all(density > 0):
        raise SimulationError(f"{path}: a noise density that is not positive")
    return frequency, density ** 2


def crossing_after(time_axis, wave, level, edge, after):
    """First crossing of level on edge after a time, with the wave's slope (V/s) there."""
    found = crossings(time_axis, wave, level, edge)
    found = found[found > after]
    if len(found) == 0:
        raise MeasurementError(f"no {edge} crossing of {level:.4f} V after {after:.4e} s")
    instant = float(found[0])
    index = int(np.searchsorted(time_axis, instant))
    slope = (wave[index] - wave[index - 1]) / (time_axis[index] - time_axis[index - 1])
    if not abs(slope) > 0:
        raise MeasurementError(f"a flat edge at {instant:.4e} s")
    return instant, abs(float(slope))


def read_edges(time_axis, waves, vdd):
    """Each stage's instant, slope, start level and crossing level from the transient."""
    half = vdd / 2
    edges = {}
    for chain, stages in CHAINS.items():
        after = 0.0
        for name, node, edge in stages:
            instant, slope = crossing_after(time_axis, waves[transient_name(node)], half, edge, after)
            rail = vdd if edge == "fall" else 0.0
            edges[(chain, name)] = {"node": node, "instant_s": instant, "slope_v_per_s": slope,
                                    "ramp_time_s": abs(rail - half) / slope, "level_v": half}
            after = instant
    return edges


def ramp_edge(time_axis, waves, edges):
    """The line's ramp, timed from ckdiv to the sense stage's trip, and its level and slope there."""
    start = edges[("line", "ckdiv")]["instant_s"]
    trip = edges[("line", "sense")]["instant_s"]
    ramp = waves["v(xanalog.xdcdl.ramp)"]
    level = float(np.interp(trip, time_axis, ramp))
    _, slope = crossing_after(time_axis, ramp, level, "fall", start)
    return {"node": "xdcdl.ramp", "instant_s": trip, "slope_v_per_s": slope, "ramp_time_s": trip - start,
            "level_v": level}


# decks

def control_sources(vdd):
    return "".join(f"v{net} {net} 0 {vdd * LINE_CONTROLS[net]:.4f}\n" for net in characterise.DCDL_CONTROLS)


def edge_probes():
    nodes = {node for stages in CHAINS.values() for _, node, _ in stages}
    nodes |= {node for block in FORCED.values() for node in block}
    return sorted({transient_name(node) for node in nodes})


def edge_deck(corner, probes, shift):
    """The retimer on ckvco driving ckdiv into the analog cell, the reference through 1 kohm, one comparison."""
    vdd = corner.vdd
    sample = VCO_START + SAMPLING_EDGE * VCO_PERIOD
    ckmod = (f"pwl(0 0 {sample - 0.6 * VCO_PERIOD:.6e} 0 {sample - 0.5 * VCO_PERIOD:.6e} {vdd:.4f} "
             f"{sample + 0.5 * VCO_PERIOD:.6e} {vdd:.4f} {sample + 0.6 * VCO_PERIOD:.6e} 0)")
    ckmod_last = f"pwl(0 {vdd:.4f} {VCO_START:.6e} {vdd:.4f} {VCO_START + 20e-12:.6e} 0)"
    return corner.preamble(f"edges of the reference, feedback and pfd paths at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
{characterise.reference_lines(REFERENCE_EDGE)}
* ckvco from the oscillator's output stage, loaded as in the loop
vckvco ckvco_src 0 pulse(0 {{vdd}} {VCO_START - VCO_PERIOD / 2:.6e} 15p 15p {VCO_PERIOD / 2 - 15e-12:.6e} {VCO_PERIOD:.6e})
xckvco1 ckvco_src ckvco_b vdd 0 inverter nfn=4 nfp=4
xckvco2 ckvco_b ckvco vdd 0 inverter nfn=8 nfp=10
cw_ckvco_b ckvco_b 0 {{0.15f*wire}}
xoutbuf ckvco clkout vdd 0 outbuf
cload clkout 0 20f
xprescaler ckvco ckpre vdd 0 prescaler

* the MMD's pulses, ckmod around the sampling edge and ckmod_last clearing the stretcher first
vckmod ckmod 0 {ckmod}
vckmod_last ckmod_last 0 {ckmod_last}
xretime ckvco ckmod ckmod_last ckdiv vdd 0 retime

xanalog ckref_in ckdiv ckref ckfb early in_window vctrl ib_vco
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd 0 pll_analog
{characterise.vco_bias_load()}{characterise.skew_lines()}{control_sources(vdd)}vcp_en cp_en 0 {vdd:.4f}
vlf_preset lf_preset 0 0
vbias_pd bias_pd 0 0
vvctrl vctrl 0 {characterise.VMID}
""" + "".join(f"cw_{net} {net} 0 {{1f*wire}}\n" for net in ("ckvco", "ckpre", "clkout", "ckmod", "ckmod_last")) + f"""
.ic v(xanalog.xlf.vc1)={characterise.VMID} v(xretime.set)=0 v(xretime.fy)={vdd:.4f} v(ckdiv)=0
{characterise.SPLIT_HOLD}
{characterise.pump_nodeset("xanalog", characterise.VMID + shift)}.options {EDGE_OPTIONS}
{saved(*probes)}.control
tran {STEP:.1e} {STOP:.4e} 0 {STEP:.1e}
wrdata edges {' '.join(probes)}
.endc
.end
"""


def block_lines(block, vdd):
    """A block alone, as the noise deck holds it; the forced nodes stand in for its neighbours."""
    if block == "pfd":
        return "xpfd ckref_in ckfb en up upb dn dnb ckref vdd 0 pfd\nven en 0 {vdd}\n"
    if block == "retime":
        return "xretime ckvco ckmod ckmod_last ckdiv vdd 0 retime\n"
    return f"""vpd pd 0 0
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ the pump's bias input
{characterise.vco_bias_load()}cw_ib_cp ib_cp 0 {{1f*wire}}
cw_ib_dcdl ib_dcdl 0 {{1f*wire}}
cw_ib_vco ib_vco 0 {{1f*wire}}
xdcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ ckfb ib_dcdl vdd 0 dcdl
{control_sources(vdd)}"""


def source_name(node):
    return "vforce_" + node.replace(".", "_")


def noise_deck(corner, block, points):
    """Each point's forced levels, then its stage's output current: op for the current, .noise for its density.

    points are (chain, stage, output node, {node: level}). With the stage's input and output held at
    their levels at the crossing, the output source carries the current that slewed the node there and
    the stage's short-circuit noise current. Every other timed node is held too, so that no other
    stage's noise reaches the output.
    """
    start, stop, per_decade = NOISE_SWEEP
    forced = FORCED[block]
    first = points[0][3]
    sources = "".join(f"{source_name(node)} {node} 0 dc {first[node]:.6f}\n" for node in forced)
    outputs = sorted({output for _, _, output, _ in points})
    senses = "".join(f"hsense_{source_name(node)} sense_{source_name(node)} 0 {source_name(node)} 1\n"
                     for node in outputs)
    steps = ""
    for chain, name, output, levels in points:
        label = f"{chain}_{name}"
        source = source_name(output)
        steps += "".join(f"alter {source_name(node)} dc={levels[node]:.6f}\n" for node in forced)
        steps += (f"op\nlet current = -i({source})\necho current_{label} = $&current\n"
                  f"noise v(sense_{source}) vnoise_input dec {per_decade} {start:.3e} {stop:.3e} 1\n"
                  f"setplot noise1\nwrdata noise_{label} onoise_spectrum\ndestroy all\n")
    return corner.preamble(f"{block} stage noise at the edges' switching points at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
{block_lines(block, corner.vdd)}{sources}{senses}.options {NOISE_OPTIONS}
.control
{steps}.endc
.end
"""


# measurement

def run_edges(corner):
    probes = edge_probes()
    run_started(corner, "edges", lambda shift: edge_deck(corner, probes, shift), characterise.PUMP_STARTS)
    return transient_waves(corner, "edges", "edges", probes, STOP)


def stage_points(time_axis, waves, edges, block):
    """(chain, stage, output node, forced levels) of each stage of a block at its output's crossing."""
    points = []
    for (chain, name), edge in edges.items():
        if BLOCK_OF_CHAIN[chain] != block or name == CHAINS[chain][0][0]:
            continue
        levels = {node: float(np.interp(edge["instant_s"], time_axis, waves[transient_name(node)]))
                  for node in FORCED[block]}
        # the output is held where its edge is timed, not at the sample nearest the instant
        levels[edge["node"]] = edge["level_v"]
        points.append((chain, name, edge["node"], levels))
    return points


def stage_figures(edge, current, frequency, density, chain, ramp=False):
    ramp_time, slope = edge["ramp_time_s"], edge["slope_v_per_s"]
    try:
        charge = noise_charge(frequency, density, ramp_time)
        entry = dict(edge, chain=chain, current_a=current, charge_c=charge, capacitance_f=current / slope,
                     band_hz=[BAND_LOW, 1 / (2 * ramp_time)], frequency_hz=list(frequency),
                     density_a2_hz=list(density), sigma_s=stage_jitter(charge, current, slope))
        if ramp:
            # the white floor at the band's top edge, without the flicker below it
            white = float(np.exp(np.interp(np.log(1 / (2 * ramp_time)), np.log(frequency), np.log(density))))
            entry["white_a2_hz"] = white
            entry["white_sigma_s"] = ramp_jitter(white, ramp_time, current)
    except MeasurementError as error:
        raise SimulationError(f"edge {edge['node']}: {error}") from None
    return entry


def measure_edges(corner):
    started = cpu_seconds()
    time_axis, waves = run_edges(corner)
    try:
        edges = read_edges(time_axis, waves, corner.vdd)
        edges[("line", "ramp")] = ramp_edge(time_axis, waves, edges)
    except MeasurementError as error:
        raise SimulationError(f"edges: {error}") from None

    stages = {}
    for block in FORCED:
        points = stage_points(time_axis, waves, edges, block)
        figures, _ = run(corner, f"edge_noise_{block}", noise_deck(corner, block, points))
        for chain, name, _, _ in points:
            label = f"{chain}_{name}"
            if f"current_{label}" not in figures:
                raise SimulationError(f"edge_noise_{block} printed no current for {label}")
            frequency, density = noise_table(corner.folder / f"noise_{label}")
            stages[label] = stage_figures(edges[(chain, name)], abs(figures[f"current_{label}"]), frequency,
                                          density, chain, ramp=name == "ramp")

    result = {}
    for path, chains in PATHS.items():
        found = {label: entry for label, entry in stages.items() if entry["chain"] in chains}
        result[path] = {"sigma_s": series([entry["sigma_s"] for entry in found.values()]), "stages": found}
    result["sigma_s"] = series([result[path]["sigma_s"] for path in PATHS])
    result["run"] = (f"bench budget's edges at {corner.name}, {characterise.commit()}: one transient of the retimer on a "
                     f"{1e-9 / VCO_PERIOD:.4f} GHz ckvco into the analog cell with the delay line at {LINE_SETTING} and "
                     f"vctrl held at {characterise.VMID} V, the reference through 1 kohm, {STEP * 1e12:.0f} ps step; "
                     f"one .noise deck each for the PFD, the retimer and the line with its bias block, each stage's "
                     f"nodes forced at its output's crossing; current noise integrated from {BAND_LOW:.0e} Hz to "
                     f"1 / (2 t) of each stage's ramp time t; flicker at BSIM-CMG's defaults")
    result["cpu_s"] = cpu_seconds() - started
    return result
