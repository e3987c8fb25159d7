import math

import numpy as np

from measure import MeasurementError
from measure import noise
from measure.noise import BAND, Loop, NodeNoise

GRID_POINTS = 241
RING_STAGES = 3
# the modulator truncates to 1/64 of a VCO period, and the delay line cancels the accumulator's residue
TRUNCATION_BITS = 6


def grid(band=BAND, points=GRID_POINTS):
    """Offsets (Hz), log-spaced across the integration band."""
    low, high = band
    return np.logspace(math.log10(low), math.log10(high), points)


def resample(frequencies, psd, offsets):
    """A PSD on a simulated sweep, interpolated log-log onto the offsets, which must lie inside it."""
    frequencies = noise._grid(frequencies)
    psd = noise._psd(psd, frequencies.size)
    if offsets[0] < frequencies[0] * (1 - 1e-9) or offsets[-1] > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"offsets {offsets[0]:.4g} to {offsets[-1]:.4g} Hz lie outside the sweep "
                               f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    if np.any(psd <= 0):
        raise MeasurementError("a simulated PSD must be positive to be interpolated")
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(psd)))


def white_and_flicker(frequencies, psd, band=BAND):
    """Least-squares fit of psd = white + flicker / f over the band's sweep points.

    Both parts must come out not negative, so that the fit describes a real source.
    """
    frequencies = noise._grid(frequencies)
    psd = noise._psd(psd, frequencies.size)
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three sweep points inside the band")
    design = np.column_stack([np.ones(np.count_nonzero(inside)), 1 / frequencies[inside]])
    # weighted by 1 / psd, so that each point counts by its relative error
    weight = 1 / psd[inside]
    (white, flicker), *_ = np.linalg.lstsq(design * weight[:, None], psd[inside] * weight, rcond=None)
    # rounding leaves a part a millionth of the PSD below zero where the source has none
    floor = 1e-6 * float(np.min(psd[inside]))
    white = 0.0 if -floor < white < 0 else white
    flicker = 0.0 if -floor * band[0] < flicker < 0 else flicker
    if white < 0 or flicker < 0:
        raise MeasurementError(f"the fit white {white:.3e} + {flicker:.3e} / f has a negative part")
    return float(white), float(flicker)


def periodic(phases, values, targets):
    """Samples over one cycle (radians), interpolated periodically at the targets."""
    return np.interp(targets, phases, values, period=2 * math.pi)


# free-running oscillator, phase PSDs (rad^2/Hz) at the offsets

def ring_psd(offsets, isf, ring_noise, stages=RING_STAGES):
    """The ring's own devices through the impulse sensitivity, each of the stages alike."""
    phases = 2 * math.pi * np.asarray(isf["phase_cycles"], dtype=float)
    points = 2 * math.pi * np.asarray([entry["phase_cycles"] for entry in ring_noise], dtype=float)
    parts = [white_and_flicker(entry["frequency_hz"], entry["total_a2_hz"]) for entry in ring_noise]
    white = periodic(points, [part[0] for part in parts], phases)
    flicker = periodic(points, [part[1] for part in parts], phases)
    node = NodeNoise(phases, isf["gamma"], isf["q_max_c"], white, flicker=flicker)
    return noise.phase_psd(noise.ring_phase_noise(offsets, [node] * stages))


def current_psd(offsets, frequencies, current_a2_hz, dfdi):
    """Frequency noise of a current into the ring's rail, (df/dI)^2 S_I / f^2."""
    return resample(frequencies, current_a2_hz, offsets) * dfdi ** 2 / offsets ** 2


def rail_pmos_psd(offsets, ring_noise, dfdi, stages=RING_STAGES):
    """The pmos drivers' current, which leaves the rail as it enters a ring node, averaged over the cycle."""
    frequencies = ring_noise[0]["frequency_hz"]
    mean = np.mean([np.asarray(entry["pmos_a2_hz"], dtype=float) for entry in ring_noise], axis=0)
    return current_psd(offsets, frequencies, stages * mean, dfdi)


# sources at the PFD and in the filter

def pump_psd(offsets, pump):
    """Pump current noise with both switches on, for the on-time of each reference period."""
    duty = pump["on_time_s"] / pump["reference_period_s"]
    if not 0 < duty < 1:
        raise MeasurementError(f"the pump's duty {duty:.4g} is not a fraction of the reference period")
    return resample(pump["frequency_hz"], pump["psd_a2_hz"]["overlap"], offsets) * duty


def quantisation_psd(offsets, period, f_ref, scale=1.0, bits=TRUNCATION_BITS):
    """Time-error PSD (s^2/Hz) at the PFD left by the second-order modulator after cancellation.

    The modulator's truncation error q, uniform over one step of T / 2^bits, is shaped by
    (1 - z^-1)^2, and the accumulator and the delay line take one difference back, so the feedback
    edge moves by T (1 - z^-1) q. scale bounds the delay line's gain error and INL on that step.
    """
    step = noise._positive(period, "period") / 2 ** bits
    f_ref = noise._positive(f_ref, "reference frequency")
    variance = (scale * step) ** 2 / 12
    shaping = 4 * np.sin(math.pi * np.asarray(offsets, dtype=float) / f_ref) ** 2
    return noise.edge_psd(offsets, math.sqrt(variance), f_ref) * shaping


def band_mean(frequencies, psd, band=BAND):
    """Mean of a simulated PSD across the band, for a white source's size."""
    low, high = band
    return noise.integrate_psd(frequencies, psd, band) / (high - low)


def edge_time_psd(offsets, sigma, f_ref):
    return noise.edge_psd(offsets, sigma, f_ref)


# the budget

SOURCES = ("isf", "ring_noise", "bias", "pump", "edges", "quantisation_scale")
PARAMETERS = ("icp_a", "kvco_hz_per_v", "ratio", "r1_ohm", "c1_f", "c2_f", "f_ref_hz", "kelvin")

def loop_from(parameters):
    return Loop(parameters["icp_a"], parameters["kvco_hz_per_v"], parameters["ratio"], parameters["r1_ohm"],
                parameters["c1_f"], parameters["c2_f"])


def free_running(offsets, sources):
    """Phase PSD of the free-running oscillator's lines: the ring's devices, its rail and its bias."""
    bias = sources["bias"]
    dfdi = bias["dfdi_hz_per_a"]
    return {"ring": ring_psd(offsets, sources["isf"], sources["ring_noise"]),
            "ring_rail": rail_pmos_psd(offsets, sources["ring_noise"], dfdi),
            "oscillator_bias": current_psd(offsets, bias["frequency_hz"], bias["tail_psd_a2_hz"], dfdi)}


def output_lines(sources, parameters, reference_level, band=BAND):
    """Output phase PSD (rad^2/Hz) of every source at the offsets, with the offsets.

    sources holds bench budget's measured figures, and parameters the loop's (icp, kvco at the
    lock voltage, ratio, R1, C1, C2, the reference frequency and the temperature in kelvin).
    """
    missing = [key for key in SOURCES if key not in sources] + [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise MeasurementError(f"the budget has no {', '.join(missing)}")
    offsets = grid(band)
    loop = loop_from(parameters)
    f_ref = parameters["f_ref_hz"]

    free = noise.oscillator_transfer(offsets, loop)
    to_time = noise.time_transfer(offsets, loop, f_ref)
    lines = {name: noise.output_psd(psd, free) for name, psd in free_running(offsets, sources).items()}
    lines |= {
        "pump": noise.output_psd(pump_psd(offsets, sources["pump"]), noise.pump_transfer(offsets, loop)),
        "r1": noise.output_psd(np.full(offsets.size, noise.resistor_psd(parameters["r1_ohm"], parameters["kelvin"])),
                               noise.resistor_transfer(offsets, loop)),
        "reference": noise.output_psd(np.full(offsets.size, noise.phase_psd(reference_level)),
                                      noise.reference_transfer(offsets, loop)),
        "edges": noise.output_psd(edge_time_psd(offsets, sources["edges"]["sigma_s"], f_ref), to_time),
        "quantisation": noise.output_psd(
            quantisation_psd(offsets, 1 / (parameters["ratio"] * f_ref), f_ref, sources["quantisation_scale"]),
            to_time),
    }
    return offsets, lines


def bias_split(bias, parameters, band=BAND):
    """Output phase PSD of the oscillator's bias line and of each group of its devices, with the offsets.

    Each group's tail current PSD goes through the same df/dI and loop transfer as the whole line. The
    group "other" holds what the named groups leave of the tail's PSD, the devices that no group names.
    """
    offsets = grid(band)
    free = noise.oscillator_transfer(offsets, loop_from(parameters))
    dfdi = bias["dfdi_hz_per_a"]
    whole = noise._psd(bias["tail_psd_a2_hz"], len(bias["frequency_hz"]))
    groups = {group: noise._psd(psd, whole.size) for group, psd in bias["groups_psd_a2_hz"].items()}
    # the remainder is floored just above zero, where the named groups hold the whole PSD
    groups["other"] = np.maximum(whole - sum(groups.values()), 1e-12 * whole)

    def through(psd):
        return noise.output_psd(current_psd(offsets, bias["frequency_hz"], psd, dfdi), free)

    return offsets, through(whole), {group: through(psd) for group, psd in groups.items()}


def bias_jitter(bias, parameters, carrier, band=BAND):
    """Integrated jitter (s) of the bias line and of each group of its devices."""
    offsets, whole, groups = bias_split(bias, parameters, band)
    return (noise.psd_jitter(offsets, whole, carrier, band),
            {group: noise.psd_jitter(offsets, psd, carrier, band) for group, psd in groups.items()})


def jitter(offsets, lines, carrier, band=BAND):
    """Integrated jitter (s) of each line and their root sum of squares."""
    table = {name: noise.psd_jitter(offsets, psd, carrier, band) for name, psd in lines.items()}
    return table, noise.budget_total(table)
