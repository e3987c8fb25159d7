import math

import numpy as np

from measure import MeasurementError


def closed_loop(frequencies, icp, kvco, ratio, r1, c1, c2, pole_hz=None):
    """Closed-loop transfer of the output phase over the reference phase, continuous time.

    icp in A, kvco in Hz/V, r1 in ohm, c1 and c2 in F. The replica-bias pole is included where
    pole_hz is given.
    """
    gain = open_loop(frequencies, icp, kvco, ratio, r1, c1, c2, pole_hz)
    return gain / (1 + gain)


def open_loop(frequencies, icp, kvco, ratio, r1, c1, c2, pole_hz=None):
    """Open-loop gain G of the charge-pump loop, from the phase error at the PFD back to the PFD."""
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, not {value}")
    frequencies = _frequencies(frequencies)
    impedance = filter_impedance(frequencies, r1, c1, c2)
    return icp / (2 * math.pi) * impedance * oscillator_gain(frequencies, kvco, pole_hz) / ratio


def filter_impedance(frequencies, r1, c1, c2):
    """Impedance (ohm) of R1 in series with C1, with C2 in parallel."""
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, not {value}")
    s = 2j * math.pi * _frequencies(frequencies)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def oscillator_gain(frequencies, kvco, pole_hz=None):
    """Output phase (rad) over the control voltage (V), 2 pi Kvco / s, with the replica-bias pole."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise MeasurementError(f"kvco must be positive, not {kvco}")
    s = 2j * math.pi * _frequencies(frequencies)
    gain = 2 * math.pi * kvco / s
    if pole_hz is not None:
        if not (math.isfinite(pole_hz) and pole_hz > 0):
            raise MeasurementError(f"pole must be positive, not {pole_hz}")
        gain = gain / (1 + s / (2 * math.pi * pole_hz))
    return gain


def impulse_response(output, step):
    """Impulse response per sample from the output's response to an input step of size step."""
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or output.size < 8:
        raise MeasurementError("the step response needs at least 8 samples")
    if not np.all(np.isfinite(output)):
        raise MeasurementError("non-finite value in the step response")
    if not (math.isfinite(step) and step != 0):
        raise MeasurementError(f"step must be finite and non-zero, not {step}")
    return np.diff(np.concatenate(([0.0], output))) / step


def frequency_response(impulse, sample_rate, frequencies):
    """Discrete-time transfer of an impulse response sampled at sample_rate."""
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size < 2 or not np.all(np.isfinite(impulse)):
        raise MeasurementError("impulse response must be a finite one-dimensional array")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasurementError(f"sample rate must be positive, not {sample_rate}")
    frequencies = _frequencies(frequencies)
    if frequencies.max() >= sample_rate / 2:
        raise MeasurementError("frequencies must stay below half the sample rate")
    index = np.arange(impulse.size)
    kernel = np.exp(-2j * math.pi * np.outer(frequencies / sample_rate, index))
    return kernel @ impulse


def bandwidth(frequencies, response):
    """-3 dB bandwidth (Hz) and peaking (dB) of a low-pass closed-loop response.

    The response must be near unity at the lowest frequency and fall below -3 dB
    before the highest, so that the crossing lies inside the grid.
    """
    frequencies = _frequencies(frequencies)
    magnitude = np.abs(np.asarray(response))
    if magnitude.shape != frequencies.shape:
        raise MeasurementError(f"{frequencies.size} frequencies against {magnitude.size} values")
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("non-finite value in the response")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must increase")
    decibels = 20 * np.log10(np.maximum(magnitude, 1e-300))
    if abs(decibels[0]) > 1.0:
        raise MeasurementError(f"response is {decibels[0]:.2f} dB at the lowest frequency, not near 0 dB")
    below = np.flatnonzero(decibels < -3.0103)
    if below.size == 0:
        raise MeasurementError("the response does not fall to -3 dB inside the grid")
    last = below[0]
    if last == 0:
        raise MeasurementError("the response is below -3 dB at the lowest frequency")
    # interpolate the crossing in log frequency
    low, high = decibels[last - 1], decibels[last]
    weight = (-3.0103 - low) / (high - low)
    crossing = math.exp(math.log(frequencies[last - 1]) + weight * math.log(frequencies[last] / frequencies[last - 1]))
    peaking = max(0.0, float(decibels[:last].max()))
    return crossing, peaking


def _frequencies(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasurementError("frequencies must be a one-dimensional grid of two or more")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError("frequencies must be finite and positive")
    return frequencies
