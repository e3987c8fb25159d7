import math

import numpy as np

from measure import MeasurementError

# four-term Blackman-Harris, whose sidelobes stay below -92 dB
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


def window(length):
    index = np.arange(length)
    shape = np.zeros(length)
    for order, term in enumerate(WINDOW_TERMS):
        shape += (-1) ** order * term * np.cos(2 * math.pi * order * index / length)
    return shape


def tone_amplitude(samples, sample_rate, frequency):
    """Peak amplitude of the sinusoid at frequency, read through the window.

    A mean and a linear trend are removed first, since a loop's phase can drift by a frequency
    error far smaller than anything that would be read as a spur.
    """
    samples = _samples(samples)
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasurementError(f"sample rate must be positive, not {sample_rate}")
    if not (math.isfinite(frequency) and 0 < frequency < sample_rate / 2):
        raise MeasurementError(f"frequency {frequency} must lie between 0 and half the sample rate")
    index = np.arange(samples.size)
    slope, intercept = np.polyfit(index, samples, 1)
    detrended = samples - (slope * index + intercept)
    weights = window(samples.size)
    tone = np.exp(-2j * math.pi * frequency / sample_rate * index)
    return float(2 * abs(np.sum(weights * detrended * tone)) / np.sum(weights))


def spur_dbc(phase_rad, sample_rate, frequency):
    """Sideband level (dBc) of a phase modulation at frequency: 20 log10(beta / 2)."""
    beta = tone_amplitude(phase_rad, sample_rate, frequency)
    if beta <= 0:
        raise MeasurementError(f"no tone at {frequency} Hz")
    return 20 * math.log10(beta / 2)


def fractional_spurs(phase_rad, sample_rate, denominator):
    """Levels (dBc) at every multiple of sample_rate / denominator up to half the sample rate.

    The phase must be sampled once a reference cycle over a whole number of fractional periods,
    so that each spur sits on a bin of the window.
    """
    if not (isinstance(denominator, int) and denominator >= 2):
        raise MeasurementError(f"denominator must be a whole number of 2 or more, not {denominator}")
    samples = _samples(phase_rad)
    if samples.size % denominator:
        raise MeasurementError(f"{samples.size} samples are not a whole number of {denominator}-cycle periods")
    if samples.size < 8 * denominator:
        raise MeasurementError(f"{samples.size} samples hold fewer than 8 periods of {denominator}")
    levels = {}
    for multiple in range(1, denominator // 2 + (denominator % 2)):
        frequency = multiple * sample_rate / denominator
        levels[frequency] = spur_dbc(samples, sample_rate, frequency)
    if denominator % 2 == 0:
        # the tone at half the sample rate is read from the alternating component
        signs = (-1.0) ** np.arange(samples.size)
        amplitude = abs(np.sum(window(samples.size) * (samples - samples.mean()) * signs)) / np.sum(
            window(samples.size))
        levels[sample_rate / 2] = 20 * math.log10(max(amplitude, 1e-300) / 2)
    return levels


def phase_psd(samples, sample_rate):
    """One-sided PSD (unit^2/Hz) of samples taken once a cycle, at bins k sample_rate / length.

    A mean and a linear trend are removed and the window's power is divided out, so white samples of
    variance s^2 read 2 s^2 / sample_rate on every bin.
    """
    samples = _samples(samples)
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise MeasurementError(f"sample rate must be positive, not {sample_rate}")
    index = np.arange(samples.size)
    slope, intercept = np.polyfit(index, samples, 1)
    weights = window(samples.size)
    spectrum = np.fft.rfft(weights * (samples - (slope * index + intercept)))
    psd = 2 * np.abs(spectrum) ** 2 / (sample_rate * np.sum(weights ** 2))
    psd[0] /= 2
    if samples.size % 2 == 0:
        psd[-1] /= 2
    return np.arange(psd.size) * sample_rate / samples.size, psd


def integrated_jitter(phase_rad, sample_rate, carrier, band):
    """Rms jitter (s) of a carrier from its phase sampled once a reference cycle, over band (Hz).

    Each bin counts for its width, so the band's edges fall within half a bin.
    """
    if not (math.isfinite(carrier) and carrier > 0):
        raise MeasurementError(f"carrier frequency must be positive, not {carrier}")
    low, high = band
    if not (0 < low < high <= sample_rate / 2):
        raise MeasurementError(f"band {low} to {high} Hz must lie between 0 and half the sample rate")
    frequencies, psd = phase_psd(phase_rad, sample_rate)
    width = sample_rate / len(phase_rad)
    if high - low < 4 * width:
        raise MeasurementError(f"band {low} to {high} Hz holds fewer than four bins of {width} Hz")
    inside = (frequencies >= low - width / 2) & (frequencies < high + width / 2)
    return math.sqrt(float(np.sum(psd[inside])) * width) / (2 * math.pi * carrier)


def worst_spur(levels):
    """(frequency, dBc) of the largest spur."""
    if not levels:
        raise MeasurementError("no spur levels")
    for frequency, level in levels.items():
        if not (math.isfinite(frequency) and math.isfinite(level)):
            raise MeasurementError(f"non-finite spur {frequency}: {level}")
    frequency = max(levels, key=levels.get)
    return frequency, levels[frequency]


def _samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasurementError("at least 16 samples in one dimension are needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("non-finite sample")
    return samples
