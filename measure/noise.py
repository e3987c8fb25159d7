import math
from dataclasses import dataclass

import numpy as np

from measure import MeasurementError
from measure.response import filter_impedance, open_loop, oscillator_gain

BAND = (1e6, 125e6)
BOLTZMANN = 1.380649e-23


# every PSD here is one-sided. L(f) is the single-sideband phase noise in dBc/Hz, and the
# one-sided phase PSD is S_phi(f) = 2 x 10^(L/10) rad^2/Hz, so a carrier f0 has
# sigma_t = sqrt(integral of S_phi from f1 to f2) / (2 pi f0).
# a positive phase is an advance, so an edge that comes later by dt carries -2 pi f0 dt.

# integration

def phase_psd(level):
    """One-sided phase PSD (rad^2/Hz) from L in dBc/Hz."""
    level = _finite(level, "phase noise")
    return 2 * 10 ** (level / 10)


def phase_level(psd):
    """L in dBc/Hz from a one-sided phase PSD (rad^2/Hz)."""
    psd = _finite(psd, "phase PSD")
    if np.any(psd <= 0):
        raise MeasurementError("a phase PSD must be positive to be given in dBc/Hz")
    return 10 * np.log10(psd / 2)


def integrate_psd(frequencies, psd, band=BAND):
    """Integral of a one-sided PSD over band, interpolated as a power law between grid points.

    The power law is exact for PSDs that follow f^k between points. A segment with a zero end is
    integrated as a straight line, because it has no power law.
    """
    frequencies = _grid(frequencies)
    psd = _psd(psd, frequencies.size)
    low, high = _band(frequencies, band)

    start, stop = frequencies[:-1], frequencies[1:]
    lower = np.maximum(start, low)
    upper = np.minimum(stop, high)
    inside = upper > lower
    start, stop, lower, upper = start[inside], stop[inside], lower[inside], upper[inside]
    first, last = psd[:-1][inside], psd[1:][inside]

    total = 0.0
    positive = (first > 0) & (last > 0)
    if np.any(positive):
        f_a, s_a = start[positive], first[positive]
        slope = np.log(last[positive] / s_a) / np.log(stop[positive] / f_a)
        near = np.log(lower[positive] / f_a)
        far = np.log(upper[positive] / f_a)
        total += float(np.sum(s_a * f_a * _power_integral(slope + 1, near, far)))
    if np.any(~positive):
        width = stop[~positive] - start[~positive]
        rise = (last[~positive] - first[~positive]) / width
        at_lower = first[~positive] + rise * (lower[~positive] - start[~positive])
        at_upper = first[~positive] + rise * (upper[~positive] - start[~positive])
        total += float(np.sum((at_lower + at_upper) / 2 * (upper[~positive] - lower[~positive])))
    return total


def psd_jitter(frequencies, psd, f0, band=BAND):
    """Rms jitter (s) of a carrier f0 from its one-sided phase PSD (rad^2/Hz)."""
    f0 = _positive(f0, "carrier frequency")
    return math.sqrt(integrate_psd(frequencies, psd, band)) / (2 * math.pi * f0)


def level_jitter(frequencies, level, f0, band=BAND):
    """Rms jitter (s) of a carrier f0 from L in dBc/Hz."""
    return psd_jitter(frequencies, phase_psd(level), f0, band)


def _power_integral(exponent, near, far):
    # integral of e^(exponent u) du from near to far, with its limit where the PSD goes as 1/f
    small = np.abs(exponent) < 1e-9
    safe = np.where(small, 1.0, exponent)
    value = np.exp(safe * near) * np.expm1(safe * (far - near)) / safe
    return np.where(small, far - near, value)


# ring phase noise from the impulse sensitivity function

def isf_from_kicks(shifts, charge, q_max, f0):
    """ISF samples from the output timing shifts (s, positive when the edge is later) of charge kicks.

    A kick of charge (C, positive into the node) advances the phase by Gamma x charge / q_max, and
    an advance makes the edges earlier, so Gamma = -2 pi f0 dt q_max / charge.
    """
    shifts = _finite(shifts, "timing shifts")
    if shifts.ndim != 1 or shifts.size == 0:
        raise MeasurementError("timing shifts must be a one-dimensional array of one or more")
    charge = float(charge)
    if not (math.isfinite(charge) and charge != 0):
        raise MeasurementError(f"kick charge must be finite and non-zero, not {charge}")
    q_max = _positive(q_max, "q_max")
    f0 = _positive(f0, "oscillator frequency")
    return -2 * math.pi * f0 * shifts * q_max / charge


def isf_moments(phases, isf):
    """Rms and mean of an ISF over one cycle.

    The mean is the DC term, c0 / 2 in the Fourier series Gamma = c0 / 2 + sum c_n cos(n x + theta_n)
    of Hajimiri and Lee.
    """
    phases, isf = _cycle(phases, isf, "ISF")
    return math.sqrt(_cycle_mean(phases, isf ** 2)), _cycle_mean(phases, isf)


@dataclass(frozen=True)
class NodeNoise:
    """One noisy current into one node of the ring, with that node's ISF and swing charge.

    white is the one-sided current PSD (A^2/Hz), either one number or one value a phase where it
    follows the cycle's bias points. The 1/f part is given either by its corner (Hz) or by its
    coefficient flicker (A^2, for a PSD of flicker / f), which may also follow the cycle.
    """

    phases: object
    isf: object
    q_max: float
    white: object
    corner: float | None = None
    flicker: object = None


def ring_phase_noise(offsets, nodes):
    """L in dBc/Hz at the offsets (Hz) of a free-running ring, summed over independent noisy nodes.

    Each node follows Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators" (IEEE Journal of Solid-State Circuits, 1998). White noise gives the 1/f^2 region,
    L = Gamma_rms^2 S_i / (2 q_max^2 (2 pi df)^2), and 1/f noise reaches the carrier only through
    the ISF's mean, giving the 1/f^3 region with Gamma_dc^2 in place of Gamma_rms^2. Noise that
    follows the cycle is taken as one source modulated by its bias, so Gamma^2 S_i and
    Gamma sqrt(S_i) are averaged over the cycle.
    """
    offsets = _grid(offsets, least=1)
    if isinstance(nodes, NodeNoise):
        nodes = [nodes]
    if not isinstance(nodes, (list, tuple)) or not nodes:
        raise MeasurementError("the ring needs one or more noisy nodes")
    total = np.zeros_like(offsets)
    for node in nodes:
        total += _node_phase_psd(offsets, node)
    return phase_level(total)


def _node_phase_psd(offsets, node):
    if not isinstance(node, NodeNoise):
        raise MeasurementError(f"a ring source must be a NodeNoise, not {type(node).__name__}")
    phases, isf = _cycle(node.phases, node.isf, "ISF")
    q_max = _positive(node.q_max, "q_max")
    white = _along_cycle(node.white, phases, "white current PSD")
    if node.corner is not None and node.flicker is not None:
        raise MeasurementError("give the 1/f noise as a corner or as a coefficient, not both")
    if node.corner is not None:
        flicker = white * _positive(node.corner, "flicker corner")
    elif node.flicker is not None:
        flicker = _along_cycle(node.flicker, phases, "1/f current coefficient")
    else:
        flicker = np.zeros_like(white)

    white_part = _cycle_mean(phases, isf ** 2 * white)
    flicker_part = _cycle_mean(phases, isf * np.sqrt(flicker)) ** 2
    current = white_part + flicker_part / offsets
    # L is half the one-sided phase PSD
    level = current / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)
    return 2 * level


def _cycle_mean(phases, values):
    # trapezoid over one period, closing the last sample back onto the first
    closed_phases = np.append(phases, phases[0] + 2 * math.pi)
    closed_values = np.append(values, values[0])
    return float(np.sum((closed_values[1:] + closed_values[:-1]) / 2 * np.diff(closed_phases)) / (2 * math.pi))


# loop transfers

@dataclass(frozen=True)
class Loop:
    """The charge-pump loop: icp (A), kvco (Hz/V), divider ratio, R1 (ohm) with C1 and C2 (F)."""

    icp: float
    kvco: float
    ratio: float
    r1: float
    c1: float
    c2: float
    pole_hz: float | None = None

    def __post_init__(self):
        for name in ("icp", "kvco", "ratio", "r1", "c1", "c2"):
            _positive(getattr(self, name), name)
        if self.pole_hz is not None:
            _positive(self.pole_hz, "replica-bias pole")

    def gain(self, frequencies):
        return open_loop(frequencies, self.icp, self.kvco, self.ratio, self.r1, self.c1, self.c2, self.pole_hz)


def reference_transfer(frequencies, loop):
    """Output phase over the reference phase at the PFD, N G / (1 + G)."""
    gain = loop.gain(frequencies)
    return loop.ratio * gain / (1 + gain)


def time_transfer(frequencies, loop, f_ref):
    """Output phase (rad) over the time error (s) of the reference edge at the PFD.

    A later edge is a phase lag, so the transfer is -2 pi f_ref N G / (1 + G).
    """
    f_ref = _positive(f_ref, "reference frequency")
    return -2 * math.pi * f_ref * reference_transfer(frequencies, loop)


def pump_transfer(frequencies, loop):
    """Output phase (rad) over the pump's output noise current (A), (2 pi / Icp) N G / (1 + G).

    A pump that conducts for only part of each reference cycle must be given as its noise PSD
    averaged over the cycle, which is the PSD while it conducts times that fraction.
    """
    return 2 * math.pi / loop.icp * reference_transfer(frequencies, loop)


def resistor_transfer(frequencies, loop):
    """Output phase (rad) over a noise voltage (V) in series with R1.

    The source in series with R1 and C1 is a Norton current v_n / (R1 + 1 / s C1) into the
    filter's own impedance Z, so it reaches vctrl as v_n Z / (R1 + 1 / s C1), which is
    v_n C1 / (C1 + C2) / (1 + s R1 C1 C2 / (C1 + C2)). From vctrl it passes the oscillator's
    2 pi Kvco / s inside the loop, which divides it by 1 + G.
    """
    impedance = filter_impedance(frequencies, loop.r1, loop.c1, loop.c2)
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    control = impedance / (loop.r1 + 1 / (s * loop.c1))
    return control * oscillator_gain(frequencies, loop.kvco, loop.pole_hz) / (1 + loop.gain(frequencies))


def oscillator_transfer(frequencies, loop):
    """Output phase over the free-running oscillator's own phase, 1 / (1 + G)."""
    return 1 / (1 + loop.gain(frequencies))


def resistor_psd(resistance, kelvin):
    """Thermal noise voltage PSD 4 k T R (V^2/Hz), one-sided."""
    return 4 * BOLTZMANN * _positive(kelvin, "temperature") * _positive(resistance, "resistance")


def output_psd(psd, transfer):
    """One-sided output phase PSD |transfer|^2 x psd of a source."""
    try:
        transfer = np.asarray(transfer, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError("a transfer must be numeric") from error
    if transfer.ndim != 1 or transfer.size == 0 or not np.all(np.isfinite(transfer)):
        raise MeasurementError("a transfer must be a finite one-dimensional array")
    return np.abs(transfer) ** 2 * _psd(psd, transfer.size)


# edge jitter

def edge_jitter(noise, slope):
    """Rms time jitter (s) of an edge from its rms noise voltage (V) and the magnitude of its slope (V/s)."""
    noise = _finite(noise, "noise voltage")
    if np.any(noise < 0):
        raise MeasurementError("an rms noise voltage must not be negative")
    return noise / _positive(slope, "edge slope")


def edge_psd(frequencies, sigma, rate):
    """Flat one-sided time-noise PSD (s^2/Hz) of independent edge jitter sigma (s) at rate (Hz).

    The samples are white, so their two-sided PSD is sigma^2 / rate over -rate/2 to rate/2 and
    the one-sided PSD is 2 sigma^2 / rate over 0 to rate/2, whose integral is sigma^2.
    Frequencies above rate / 2 would fold back and are refused.
    """
    frequencies = _grid(frequencies)
    sigma = float(sigma)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise MeasurementError(f"edge jitter must be finite and not negative, not {sigma}")
    rate = _positive(rate, "edge rate")
    if frequencies[-1] > rate / 2 * (1 + 1e-12):
        raise MeasurementError(f"{frequencies[-1]:.4g} Hz lies above half the edge rate {rate:.4g} Hz")
    return np.full(frequencies.size, 2 * sigma ** 2 / rate)


def edge_phase_psd(frequencies, sigma, loop, f_ref):
    """Output phase PSD (rad^2/Hz) of independent jitter sigma (s) on the edges at the PFD."""
    return output_psd(edge_psd(frequencies, sigma, f_ref), time_transfer(frequencies, loop, f_ref))


# budget

def budget_total(budget):
    """Root sum of squares of a budget that maps each source to its integrated jitter (s)."""
    if not isinstance(budget, dict) or not budget:
        raise MeasurementError("a budget must map one or more sources to their jitter")
    total = 0.0
    for source, value in budget.items():
        value = float(value)
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"jitter of {source} must be finite and not negative, not {value}")
        total += value ** 2
    return math.sqrt(total)


# input checks

def _finite(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not numeric") from error
    if values.size == 0:
        raise MeasurementError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite value in the {what}")
    return values


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{what} is not a number") from error
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{what} must be positive, not {value}")
    return value


def _grid(frequencies, least=2):
    frequencies = _finite(frequencies, "frequency grid")
    if frequencies.ndim != 1 or frequencies.size < least:
        raise MeasurementError(f"frequencies must be a one-dimensional grid of {least} or more")
    if np.any(frequencies <= 0):
        raise MeasurementError("frequencies must be positive")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must increase")
    return frequencies


def _psd(psd, size):
    psd = _finite(psd, "PSD")
    if psd.shape != (size,):
        raise MeasurementError(f"{size} frequencies against a PSD of shape {psd.shape}")
    if np.any(psd < 0):
        raise MeasurementError("a PSD must not be negative")
    return psd


def _band(frequencies, band):
    try:
        low, high = (float(edge) for edge in band)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a band is two frequencies, not {band!r}") from error
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is not an interval")
    # allow a rounding error at the grid's ends, then clip to them
    if low < frequencies[0] * (1 - 1e-12) or high > frequencies[-1] * (1 + 1e-12):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz lies outside the grid "
                               f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    return max(low, frequencies[0]), min(high, frequencies[-1])


def _cycle(phases, values, what):
    phases = _finite(phases, "phases")
    values = _finite(values, what)
    if phases.ndim != 1 or phases.size < 4:
        raise MeasurementError("a cycle needs four or more phases")
    if values.shape != phases.shape:
        raise MeasurementError(f"{phases.size} phases against {what} of shape {values.shape}")
    if phases[0] < 0 or phases[-1] >= 2 * math.pi or np.any(np.diff(phases) <= 0):
        raise MeasurementError("phases must increase within one cycle, 0 to 2 pi")
    return phases, values


def _along_cycle(values, phases, what):
    values = _finite(values, what)
    if values.ndim == 0:
        values = np.full(phases.size, float(values))
    if values.shape != phases.shape:
        raise MeasurementError(f"{phases.size} phases against {what} of shape {values.shape}")
    if np.any(values < 0):
        raise MeasurementError(f"{what} must not be negative")
    return values
