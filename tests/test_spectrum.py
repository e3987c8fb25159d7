import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.response import bandwidth, closed_loop, frequency_response, impulse_response
from measure.spectrum import fractional_spurs, integrated_jitter, phase_psd, spur_dbc, tone_amplitude, worst_spur

F_REF = 250e6


def modulated(level_dbc, frequency, samples=16384, noise_rad=0.0, seed=3, drift=0.0):
    """Phase (rad) on the reference grid with one sinusoidal modulation of the given sideband level."""
    beta = 2 * 10 ** (level_dbc / 20)
    index = np.arange(samples)
    phase = beta * np.sin(2 * math.pi * frequency / F_REF * index + 0.7) + drift * index
    if noise_rad:
        phase += np.random.default_rng(seed).normal(0.0, noise_rad, samples)
    return phase


# spur reading

@pytest.mark.parametrize("level", [-35.0, -48.0])
def test_known_spur_in_noise(level):
    # 0.02 rad rms of white phase noise, about the model's in a 16384-cycle window
    phase = modulated(level, F_REF / 64, noise_rad=0.02)
    assert spur_dbc(phase, F_REF, F_REF / 64) == pytest.approx(level, abs=0.5)


def test_factor_two_in_amplitude_is_seen():
    phase = modulated(-40.0, F_REF / 16)
    assert spur_dbc(phase, F_REF, F_REF / 16) == pytest.approx(-40.0, abs=0.05)
    assert spur_dbc(2 * phase, F_REF, F_REF / 16) == pytest.approx(-40.0 + 6.02, abs=0.05)


def test_drift_is_not_read_as_spur():
    phase = modulated(-50.0, F_REF / 64, drift=1e-3)
    assert spur_dbc(phase, F_REF, F_REF / 64) == pytest.approx(-50.0, abs=0.3)


def test_fractional_spurs_pick_the_worst_in_both_orders():
    index = np.arange(4096)

    def tone(level, multiple):
        return 2 * 10 ** (level / 20) * np.sin(2 * math.pi * multiple * index / 16)

    for first, third, expected in ((-45.0, -38.0, 3 * F_REF / 16), (-38.0, -45.0, F_REF / 16)):
        levels = fractional_spurs(tone(first, 1) + tone(third, 3), F_REF, 16)
        frequency, level = worst_spur(levels)
        assert frequency == pytest.approx(expected)
        assert level == pytest.approx(-38.0, abs=0.05)
    assert worst_spur({1.0: -50.0, 2.0: -40.0}) == (2.0, -40.0)
    assert worst_spur({2.0: -40.0, 1.0: -50.0}) == (2.0, -40.0)


def test_spur_at_half_the_reference():
    index = np.arange(1024)
    phase = 2 * 10 ** (-42 / 20) * np.cos(math.pi * index)
    levels = fractional_spurs(phase, F_REF, 2)
    assert levels[F_REF / 2] == pytest.approx(-42.0, abs=0.05)


def test_spur_reading_refuses_bad_input():
    good = modulated(-40.0, F_REF / 64, samples=4096)
    with pytest.raises(MeasurementError):
        fractional_spurs(good[:-1], F_REF, 64)
    with pytest.raises(MeasurementError):
        spur_dbc(np.where(np.arange(good.size) == 7, np.nan, good), F_REF, F_REF / 64)
    with pytest.raises(MeasurementError):
        spur_dbc(good, F_REF, 0.6 * F_REF)
    with pytest.raises(MeasurementError):
        tone_amplitude(good[:8], F_REF, F_REF / 64)
    with pytest.raises(MeasurementError):
        worst_spur({})


# closed-loop response

def test_bandwidth_of_a_single_pole():
    frequencies = np.geomspace(1e4, 1e8, 2000)
    response = 1 / (1 + 1j * frequencies / 3e6)
    bw, peaking = bandwidth(frequencies, response)
    assert bw == pytest.approx(3e6, rel=0.002)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_peaking_of_a_second_order_loop():
    # H = wn^2 / (s^2 + 2 zeta wn s + wn^2) peaks at 1 / (2 zeta sqrt(1 - zeta^2))
    zeta, natural = 0.4, 2e6
    frequencies = np.geomspace(1e4, 1e8, 4000)
    s = 1j * frequencies / natural
    response = 1 / (s * s + 2 * zeta * s + 1)
    bw, peaking = bandwidth(frequencies, response)
    expected_bw = natural * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    assert bw == pytest.approx(expected_bw, rel=0.002)
    assert peaking == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2)), abs=0.01)


def test_charge_pump_loop_matches_the_plan():
    # architecture, Budgets: Icp x Kvco = 100 uA GHz/V at N = 20.4375 gives 3.3 MHz and 0.66 dB
    frequencies = np.geomspace(1e5, 1e8, 3000)
    response = closed_loop(frequencies, 20e-6, 5e9, 20.4375, 3500, 160e-12, 2e-12)
    bw, peaking = bandwidth(frequencies, response)
    assert bw == pytest.approx(3.3e6, rel=0.05)
    assert peaking == pytest.approx(0.66, abs=0.1)
    halved = closed_loop(frequencies, 10e-6, 5e9, 20.4375, 3500, 160e-12, 2e-12)
    assert bandwidth(frequencies, halved)[0] < 0.7 * bw


def test_step_to_response_round_trip():
    # a discrete one-pole loop, y_k = a y_(k-1) + (1 - a) x_k, read back from its step response
    pole = 0.9
    output = 1 - pole ** np.arange(1, 4001)
    impulse = impulse_response(3e-12 * output, 3e-12)
    assert impulse.sum() == pytest.approx(1.0, abs=1e-9)
    frequencies = np.array([1e5, 1e6, 1e7])
    response = frequency_response(impulse, F_REF, frequencies)
    z = np.exp(2j * math.pi * frequencies / F_REF)
    expected = (1 - pole) * z / (z - pole)
    assert np.allclose(response, expected, rtol=1e-6)
    # the sign of the step is kept
    assert np.allclose(frequency_response(impulse_response(-output, -1.0), F_REF, frequencies), expected)
    assert np.allclose(frequency_response(impulse_response(output, -1.0), F_REF, frequencies), -expected)


def test_response_refuses_bad_input():
    frequencies = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(MeasurementError):
        bandwidth(frequencies, np.ones(100))
    with pytest.raises(MeasurementError):
        bandwidth(frequencies, np.ones(99))
    with pytest.raises(MeasurementError):
        bandwidth(frequencies[::-1], 1 / (1 + 1j * frequencies[::-1] / 3e6))
    with pytest.raises(MeasurementError):
        impulse_response(np.ones(20), 0.0)
    with pytest.raises(MeasurementError):
        impulse_response(np.array([0.0, 1.0, np.nan] + [1.0] * 10), 1.0)
    with pytest.raises(MeasurementError):
        frequency_response(np.ones(10), F_REF, np.array([1e6, 200e6]))
    with pytest.raises(MeasurementError):
        closed_loop(frequencies, -20e-6, 5e9, 20, 3500, 160e-12, 2e-12)


# integrated jitter from the output phase

F0 = 20.4375 * F_REF
BAND = (1e6, 125e6)


def rms_phase_jitter(phase_rms):
    return phase_rms / (2 * math.pi * F0)


def test_white_phase_reads_its_variance_over_the_band():
    # white phase of 0.1 rad rms spreads evenly to F_REF / 2, so 1 to 125 MHz holds 124 / 125 of it
    phase = np.random.default_rng(5).normal(0.0, 0.1, 16384)
    expected = rms_phase_jitter(0.1 * math.sqrt(124 / 125))
    assert integrated_jitter(phase, F_REF, F0, BAND) == pytest.approx(expected, rel=0.03)


def test_white_phase_psd_is_flat_at_twice_the_variance_over_the_rate():
    phase = np.random.default_rng(6).normal(0.0, 0.05, 16384)
    frequencies, psd = phase_psd(phase, F_REF)
    assert frequencies[-1] == pytest.approx(F_REF / 2)
    assert np.mean(psd[1:-1]) == pytest.approx(2 * 0.05 ** 2 / F_REF, rel=0.03)


@pytest.mark.parametrize("frequency, inside", [(20e6, True), (0.25e6, False)])
def test_a_tone_counts_only_inside_the_band(frequency, inside):
    # a phase modulation of peak beta carries beta^2 / 2
    beta = 0.02
    index = np.arange(16384)
    phase = beta * np.sin(2 * math.pi * frequency / F_REF * index + 0.3)
    found = integrated_jitter(phase, F_REF, F0, BAND)
    if inside:
        assert found == pytest.approx(rms_phase_jitter(beta / math.sqrt(2)), rel=0.01)
    else:
        assert found < 0.01 * rms_phase_jitter(beta / math.sqrt(2))


def test_twice_the_phase_reads_twice_the_jitter():
    phase = np.random.default_rng(7).normal(0.0, 0.03, 16384)
    assert integrated_jitter(2 * phase, F_REF, F0, BAND) == pytest.approx(
        2 * integrated_jitter(phase, F_REF, F0, BAND), rel=1e-9)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_a_frequency_offset_of_either_sign_is_not_jitter(drift):
    noise = np.random.default_rng(8).normal(0.0, 0.01, 16384)
    plain = integrated_jitter(noise, F_REF, F0, BAND)
    assert integrated_jitter(noise + drift * np.arange(16384), F_REF, F0, BAND) == pytest.approx(plain, rel=1e-6)


def test_a_higher_carrier_reads_less_time_for_the_same_phase():
    phase = np.random.default_rng(9).normal(0.0, 0.03, 16384)
    assert integrated_jitter(phase, F_REF, 2 * F0, BAND) == pytest.approx(
        integrated_jitter(phase, F_REF, F0, BAND) / 2, rel=1e-9)


@pytest.mark.parametrize("phase, carrier, band", [
    (np.full(16384, np.nan), F0, BAND),
    (np.zeros(8), F0, BAND),
    (np.zeros(16384), 0.0, BAND),
    (np.zeros(16384), F0, (1e6, 200e6)),
    (np.zeros(16384), F0, (10e6, 1e6)),
    (np.zeros(16384), F0, (1e6, 1.02e6)),
])
def test_garbled_jitter_input_fails(phase, carrier, band):
    with pytest.raises(MeasurementError):
        integrated_jitter(phase, F_REF, carrier, band)
