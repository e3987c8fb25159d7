import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.response import bandwidth, closed_loop, frequency_response, impulse_response
from measure.spectrum import fractional_spurs, spur_dbc, tone_amplitude, worst_spur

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
