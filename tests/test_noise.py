import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.response import closed_loop
from measure.noise import (
    Loop,
    NodeNoise,
    budget_total,
    edge_jitter,
    edge_phase_psd,
    edge_psd,
    integrate_psd,
    isf_from_kicks,
    isf_moments,
    level_jitter,
    oscillator_transfer,
    output_psd,
    phase_level,
    phase_psd,
    psd_jitter,
    pump_transfer,
    reference_transfer,
    resistor_psd,
    resistor_transfer,
    ring_phase_noise,
    time_transfer,
)

F0 = 5.109375e9
F_REF = 250e6
PS = 1e-12
LOOP = Loop(icp=20e-6, kvco=5e9, ratio=20, r1=3.5e3, c1=160e-12, c2=2e-12)
PHASES = 2 * math.pi * np.arange(64) / 64


# integration

def test_flat_phase_noise_gives_its_closed_form():
    # sqrt(2 x 1e-10 x 124e6) / (2 pi x 5.109375e9) = 4.9054 ps
    frequencies = np.geomspace(1e5, 1e9, 9)
    jitter = level_jitter(frequencies, np.full(9, -100.0), F0)
    assert jitter == pytest.approx(math.sqrt(2e-10 * 124e6) / (2 * math.pi * F0), rel=1e-9, abs=0)
    assert jitter == pytest.approx(4.9054 * PS, rel=1e-4, abs=0)


def test_power_laws_integrate_exactly_between_coarse_points():
    # -80 dBc/Hz at 1 MHz falling 20 dB a decade:
    # sqrt(2e-8 x 1e12 x (1 / 1e6 - 1 / 125e6)) / (2 pi f0) = 4.3876 ps
    frequencies = np.array([1e5, 1e7, 1e9])
    level = -80 - 20 * np.log10(frequencies / 1e6)
    jitter = level_jitter(frequencies, level, F0)
    assert jitter == pytest.approx(4.3876 * PS, rel=1e-4, abs=0)
    assert jitter == pytest.approx(math.sqrt(2e4 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * F0), rel=1e-9, abs=0)

    # 1/f: 2e-8 x 1e6 x ln(125) rad^2
    level = -80 - 10 * np.log10(frequencies / 1e6)
    assert integrate_psd(frequencies, phase_psd(level)) == pytest.approx(2e-2 * math.log(125), rel=1e-9, abs=0)

    # a band inside one segment
    within = integrate_psd(frequencies, phase_psd(level), (2e6, 4e6))
    assert within == pytest.approx(2e-2 * math.log(2), rel=1e-9, abs=0)


def test_level_and_psd_agree():
    psd = phase_psd(np.array([-100.0, -80.0]))
    assert psd == pytest.approx([2e-10, 2e-8], rel=1e-12, abs=0)
    assert phase_level(psd) == pytest.approx([-100.0, -80.0], abs=1e-12)
    frequencies = np.geomspace(1e6, 125e6, 5)
    by_level = level_jitter(frequencies, np.full(5, -100.0), F0)
    assert psd_jitter(frequencies, np.full(5, 2e-10), F0) == pytest.approx(by_level, rel=1e-12, abs=0)


def test_zero_psd_integrates_to_zero():
    frequencies = np.geomspace(1e6, 125e6, 5)
    assert integrate_psd(frequencies, np.zeros(5)) == 0.0
    # a straight line where one end is zero
    assert integrate_psd(np.array([1e6, 3e6]), np.array([0.0, 2.0]), (1e6, 3e6)) == pytest.approx(2e6, rel=1e-12, abs=0)


def test_integration_refuses_a_band_outside_the_grid():
    level = np.full(5, -100.0)
    with pytest.raises(MeasurementError, match="outside the grid"):
        level_jitter(np.geomspace(2e6, 1e9, 5), level, F0)
    with pytest.raises(MeasurementError, match="outside the grid"):
        level_jitter(np.geomspace(1e5, 1e8, 5), level, F0)
    with pytest.raises(MeasurementError, match="not an interval"):
        level_jitter(np.geomspace(1e5, 1e9, 5), level, F0, band=(125e6, 1e6))


# ring phase noise from the ISF

def node(isf, **options):
    return NodeNoise(phases=PHASES, isf=isf, q_max=1e-14, white=1e-22, **options)


def test_sinusoidal_isf_gives_the_textbook_level():
    # Gamma = cos x, Gamma_rms^2 = 1/2, 1e-22 A^2/Hz into q_max = 10 fC, 1 MHz away:
    # 10 log10(0.5 x 1e-22 / (2 x 1e-28 x (2 pi 1e6)^2)) = -81.984 dBc/Hz
    cosine = np.cos(PHASES)
    rms, mean = isf_moments(PHASES, cosine)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-12, abs=0)
    assert mean == pytest.approx(0.0, abs=1e-12)

    level = ring_phase_noise(np.array([1e6, 10e6]), [node(cosine)])
    assert level[0] == pytest.approx(-81.984, abs=0.001)
    assert level[0] - level[1] == pytest.approx(20.0, abs=1e-9)

    # no mean, so 1/f noise does not reach the carrier
    with_flicker = ring_phase_noise(np.array([1e6, 10e6]), [node(cosine, corner=100e6)])
    assert with_flicker == pytest.approx(level, abs=1e-9)


def test_isf_mean_gives_the_flicker_region():
    # Gamma = 0.3 + cos x, so Gamma_rms^2 = 0.59 and Gamma_dc = 0.3 (c0 = 0.6), corner 100 MHz:
    # 10 log10((0.59 + 0.09 x 100) x 1e-22 / (2 x 1e-28 x (2 pi 1e6)^2)) = -69.156 dBc/Hz
    shifted = 0.3 + np.cos(PHASES)
    assert isf_moments(PHASES, shifted)[1] == pytest.approx(0.3, rel=1e-12, abs=0)
    level = ring_phase_noise(np.array([1e4, 1e5, 1e6]), [node(shifted, corner=100e6)])
    assert level[2] == pytest.approx(-69.156, abs=0.001)
    # far below the 1/f^3 corner of 100 MHz x 0.09 / 0.59 = 15 MHz, 30 dB a decade
    assert level[0] - level[1] == pytest.approx(30.0, abs=0.05)

    by_coefficient = ring_phase_noise(np.array([1e4, 1e5, 1e6]), [node(shifted, flicker=1e-22 * 100e6)])
    assert by_coefficient == pytest.approx(level, abs=1e-9)


def test_nodes_add_in_power_and_noise_follows_the_cycle():
    offsets = np.array([1e6])
    single = ring_phase_noise(offsets, [node(np.cos(PHASES))])
    stages = [node(np.cos(PHASES - 2 * math.pi * stage / 3)) for stage in range(3)]
    assert ring_phase_noise(offsets, stages) - single == pytest.approx(10 * math.log10(3), abs=1e-9)

    # white PSD S (1 + cos 2x) against cos^2 x averages to 0.75 S, not 0.5 S
    cyclic = NodeNoise(phases=PHASES, isf=np.cos(PHASES), q_max=1e-14, white=1e-22 * (1 + np.cos(2 * PHASES)))
    assert ring_phase_noise(offsets, [cyclic]) - single == pytest.approx(10 * math.log10(1.5), abs=1e-9)


def test_charge_kicks_give_the_isf_of_a_harmonic_oscillator():
    # v = A cos x on a node of C, so q_max = C A and Gamma = -sin x. A kick dq moves v by dq / C
    # and leaves the quadrature A sin x, which advances the phase by the angle change.
    amplitude, capacitance = 0.35, 2e-15
    q_max = amplitude * capacitance
    kick = 1e-4 * q_max
    phases = 2 * math.pi * np.arange(36) / 36
    moved = np.arctan2(amplitude * np.sin(phases), amplitude * np.cos(phases) + kick / capacitance)
    advance = np.angle(np.exp(1j * (moved - phases)))
    shifts = -advance / (2 * math.pi * F0)

    isf = isf_from_kicks(shifts, kick, q_max, F0)
    assert np.abs(isf + np.sin(phases)).max() < 1e-3
    # charge into a falling crossing delays the edge, into a rising one advances it
    falling, rising = 9, 27
    assert shifts[falling] > 0 and isf[falling] == pytest.approx(-1, abs=1e-3)
    assert shifts[rising] < 0 and isf[rising] == pytest.approx(1, abs=1e-3)
    rms, mean = isf_moments(phases, isf)
    assert rms == pytest.approx(1 / math.sqrt(2), abs=1e-3)
    assert mean == pytest.approx(0, abs=1e-3)


def test_charge_kicks_on_a_linear_edge():
    # a rising edge of 70 mV/ps on 1 fF that swings 0.7 V, held at its rails elsewhere:
    # the crossing moves by -dq / (C slope), so Gamma = 2 pi f0 x 0.7 fC / (1 fF x 7e10 V/s) = 0.32103
    capacitance, slope, q_max, kick = 1e-15, 7e10, 0.7e-15, 1e-19
    shifts = np.array([0.0, -kick / (capacitance * slope), 0.0])
    isf = isf_from_kicks(shifts, kick, q_max, F0)
    assert isf == pytest.approx([0.0, 0.32103, 0.0], abs=1e-5)
    assert isf_from_kicks(-shifts, -kick, q_max, F0) == pytest.approx(isf)


# loop transfers

def test_reference_and_oscillator_transfers_are_complements():
    frequencies = np.geomspace(1e3, 1e9, 400)
    for loop in (LOOP, Loop(20e-6, 5e9, 20, 3.5e3, 160e-12, 2e-12, pole_hz=50e6)):
        reference = reference_transfer(frequencies, loop)
        assert abs(reference[0] - 20) < 1e-3
        assert np.abs(reference / 20 + oscillator_transfer(frequencies, loop) - 1).max() < 1e-12
        plain = closed_loop(frequencies, 20e-6, 5e9, 20, 3.5e3, 160e-12, 2e-12, loop.pole_hz)
        assert np.allclose(reference / 20, plain, rtol=1e-12, atol=0)
    assert abs(oscillator_transfer(np.array([1e9, 2e9]), LOOP)[0] - 1) < 1e-3


def test_pump_and_reference_time_transfers_at_low_frequency():
    low = np.array([1e3, 2e3])
    assert pump_transfer(low, LOOP)[0] == pytest.approx(2 * math.pi * 20 / 20e-6, rel=1e-4, abs=0)
    assert time_transfer(low, LOOP, F_REF)[0] == pytest.approx(-2 * math.pi * F_REF * 20, rel=1e-4, abs=0)


def test_resistor_transfer_matches_its_closed_form():
    # with tau2 = R1 C1 C2 / (C1 + C2), inside the loop
    # T(s) = 2 pi Kvco C1 N s / (N (C1 + C2) s^2 (1 + s tau2) + Icp Kvco (1 + s R1 C1)),
    # which at 1 MHz is 1812.2 - 146.1j rad/V, |T| = 1818.1 rad/V
    icp, kvco, ratio, r1, c1, c2 = 20e-6, 5e9, 20, 3.5e3, 160e-12, 2e-12
    s = 2j * math.pi * 1e6
    tau2 = r1 * c1 * c2 / (c1 + c2)
    expected = 2 * math.pi * kvco * c1 * ratio * s / (ratio * (c1 + c2) * s ** 2 * (1 + s * tau2)
                                                       + icp * kvco * (1 + s * r1 * c1))
    found = resistor_transfer(np.array([1e6, 2e6]), LOOP)[0]
    assert found == pytest.approx(expected, rel=1e-12, abs=0)
    assert abs(found) == pytest.approx(1818.1, rel=1e-4, abs=0)

    # the replica-bias pole sits on the oscillator's gain
    pole = 50e6
    wp = 2 * math.pi * pole
    expected = 2 * math.pi * kvco * c1 * ratio * s / (ratio * (c1 + c2) * s ** 2 * (1 + s * tau2) * (1 + s / wp)
                                                       + icp * kvco * (1 + s * r1 * c1))
    with_pole = Loop(icp, kvco, ratio, r1, c1, c2, pole_hz=pole)
    assert resistor_transfer(np.array([1e6, 2e6]), with_pole)[0] == pytest.approx(expected, rel=1e-12, abs=0)


def test_resistor_noise_and_output_psd():
    # 4 x 1.380649e-23 x 398.15 K x 3.5 kOhm = 7.696e-17 V^2/Hz
    assert resistor_psd(3.5e3, 398.15) == pytest.approx(7.696e-17, rel=1e-4, abs=0)
    frequencies = np.array([1e6, 2e6])
    transfer = resistor_transfer(frequencies, LOOP)
    assert output_psd(np.full(2, 1e-16), transfer) == pytest.approx(np.abs(transfer) ** 2 * 1e-16, rel=1e-12, abs=0)


# edge jitter

def test_edge_jitter_and_its_reference_psd():
    # 1 mV rms on an edge of 10 mV/ps
    assert edge_jitter(1e-3, 1e10) == pytest.approx(0.1 * PS, rel=1e-12, abs=0)

    # 1 ps once a reference cycle, 2 x 1e-24 / 250 MHz one-sided, integrates back to 1 ps^2
    frequencies = np.geomspace(1.0, F_REF / 2, 50)
    psd = edge_psd(frequencies, 1 * PS, F_REF)
    assert psd == pytest.approx(np.full(50, 8e-33), rel=1e-12, abs=0)
    assert integrate_psd(frequencies, psd, (1.0, F_REF / 2)) == pytest.approx(1e-24, rel=1e-6, abs=0)

    with pytest.raises(MeasurementError, match="half the edge rate"):
        edge_psd(np.geomspace(1e6, 200e6, 5), 1 * PS, F_REF)

    # well inside the loop the output follows the edge, (2 pi N f_ref)^2 x 8e-33 rad^2/Hz
    low = np.array([1e3, 2e3])
    expected = (2 * math.pi * 20 * F_REF) ** 2 * 8e-33
    assert edge_phase_psd(low, 1 * PS, LOOP, F_REF)[0] == pytest.approx(expected, rel=1e-4, abs=0)


# budget

def test_budget_is_a_root_sum_of_squares():
    assert budget_total({"ring": 3 * PS, "pump and R1": 4 * PS}) == pytest.approx(5 * PS, rel=1e-12, abs=0)
    for bad in ({}, {"ring": -1 * PS}, {"ring": float("nan")}, [3 * PS]):
        with pytest.raises(MeasurementError):
            budget_total(bad)


# bad input

GRID = np.geomspace(1e5, 1e9, 5)
BAD_CALLS = [
    lambda: level_jitter(GRID, [-100.0, np.nan, -100.0, -100.0, -100.0], F0),
    lambda: level_jitter(GRID, np.full(4, -100.0), F0),
    lambda: level_jitter(np.array([]), np.array([]), F0),
    lambda: level_jitter(GRID[::-1], np.full(5, -100.0), F0),
    lambda: level_jitter(GRID, np.full(5, -100.0), -F0),
    lambda: level_jitter(GRID, np.full(5, -100.0), F0, band=None),
    lambda: integrate_psd(GRID, [1.0, 1.0, -1.0, 1.0, 1.0]),
    lambda: integrate_psd(GRID, np.ones((5, 1))),
    lambda: phase_level([0.0]),
    lambda: isf_from_kicks([], 1e-18, 1e-14, F0),
    lambda: isf_from_kicks([1e-15, np.inf], 1e-18, 1e-14, F0),
    lambda: isf_from_kicks([1e-15], 0.0, 1e-14, F0),
    lambda: isf_from_kicks([1e-15], 1e-18, -1e-14, F0),
    lambda: isf_moments(PHASES, np.ones(63)),
    lambda: isf_moments(PHASES + 1, np.ones(64)),
    lambda: ring_phase_noise([1e6], []),
    lambda: ring_phase_noise([1e6], None),
    lambda: ring_phase_noise([1e6], [node(np.cos(PHASES[:-1]))]),
    lambda: ring_phase_noise([1e6], [NodeNoise(PHASES, np.cos(PHASES), 1e-14, -1e-22)]),
    lambda: ring_phase_noise([1e6], [NodeNoise(PHASES, np.cos(PHASES), 1e-14, np.full(63, 1e-22))]),
    lambda: ring_phase_noise([1e6], [node(np.cos(PHASES), corner=1e6, flicker=1e-16)]),
    lambda: ring_phase_noise([1e6], [node(np.cos(PHASES), corner=-1e6)]),
    lambda: ring_phase_noise([0.0], [node(np.cos(PHASES))]),
    lambda: ring_phase_noise([1e6], [{"isf": np.cos(PHASES)}]),
    lambda: Loop(0.0, 5e9, 20, 3.5e3, 160e-12, 2e-12),
    lambda: Loop(20e-6, 5e9, 20, 3.5e3, 160e-12, np.nan),
    lambda: Loop(20e-6, 5e9, 20, 3.5e3, 160e-12, 2e-12, pole_hz=-1.0),
    lambda: reference_transfer(np.array([1e6, np.nan]), LOOP),
    lambda: resistor_transfer(np.array([]), LOOP),
    lambda: resistor_psd(3.5e3, -1.0),
    lambda: output_psd(np.ones(3), np.ones(2)),
    lambda: output_psd(-np.ones(2), np.ones(2)),
    lambda: output_psd(np.ones(2), np.array([1.0, np.nan])),
    lambda: edge_jitter(-1e-3, 1e10),
    lambda: edge_jitter(1e-3, -1e10),
    lambda: edge_psd(GRID[:2], -1 * PS, F_REF),
    lambda: edge_psd(GRID[:2], 1 * PS, 0.0),
    lambda: edge_phase_psd(np.geomspace(1e6, 200e6, 5), 1 * PS, LOOP, F_REF),
]


@pytest.mark.parametrize("call", BAD_CALLS, ids=range(len(BAD_CALLS)))
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()
