import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FREQUENCIES = np.geomspace(10e3, 1e9, 101)
NOMINAL = {"r1_ohm": 3.5e3, "c1_f": 160e-12, "c2_f": 2e-12}


def impedance(frequencies=FREQUENCIES, r1_ohm=3.5e3, c1_f=160e-12, c2_f=2e-12):
    s = 2j * np.pi * np.asarray(frequencies)
    return 1 / (s * c2_f + 1 / (r1_ohm + 1 / (s * c1_f)))


def test_known_values_come_back():
    found = characterise.fit_filter(FREQUENCIES, impedance())
    for name, value in NOMINAL.items():
        assert found[name] == pytest.approx(value, rel=1e-3)
    assert found["zero_hz"] == pytest.approx(1 / (2 * np.pi * 3.5e3 * 160e-12), rel=1e-3)
    assert found["pole_hz"] == pytest.approx(162e-12 / (2 * np.pi * 3.5e3 * 160e-12 * 2e-12), rel=1e-3)
    assert found["fit_error"] < 1e-6


def test_corner_values_come_back():
    found = characterise.fit_filter(FREQUENCIES, impedance(r1_ohm=4025.0, c1_f=136e-12, c2_f=1.7e-12))
    assert found["r1_ohm"] == pytest.approx(4025.0, rel=1e-3)
    assert found["c1_f"] == pytest.approx(136e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(1.7e-12, rel=1e-3)


@pytest.mark.parametrize("name", sorted(NOMINAL))
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_one_value_off_by_two_is_read_as_such(name, factor):
    values = dict(NOMINAL, **{name: NOMINAL[name] * factor})
    found = characterise.fit_filter(FREQUENCIES, impedance(**values))
    for other, value in values.items():
        assert found[other] == pytest.approx(value, rel=1e-3)


def test_small_measurement_noise_moves_the_values_little():
    generator = np.random.default_rng(7)
    noisy = impedance() * (1 + 1e-3 * (generator.standard_normal(FREQUENCIES.size)
                                       + 1j * generator.standard_normal(FREQUENCIES.size)))
    found = characterise.fit_filter(FREQUENCIES, noisy)
    for name, value in NOMINAL.items():
        assert found[name] == pytest.approx(value, rel=5e-3)


def test_a_garbled_value_fails():
    garbled = impedance()
    garbled[40] = np.nan
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES, garbled)


def test_lengths_that_differ_fail():
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES[:-1], impedance())


def test_falling_frequencies_fail():
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES[::-1], impedance()[::-1])


def test_text_fails():
    with pytest.raises(SimulationError):
        characterise.fit_filter(["a"] * 10, ["b"] * 10)


def test_a_plain_capacitor_fails():
    s = 2j * np.pi * FREQUENCIES
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES, 1 / (s * 162e-12))


def test_a_conjugated_impedance_fails():
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES, np.conj(impedance()))


def test_a_different_network_fails():
    # R1 with C2 alone in series, C1 across both: no integrator at low frequency
    s = 2j * np.pi * FREQUENCIES
    with pytest.raises(SimulationError):
        characterise.fit_filter(FREQUENCIES, 1 / (s * 160e-12 + 1 / (3.5e3 + 1 / (s * 2e-12))) + 1e3)


def test_a_sweep_that_misses_the_pole_fails():
    narrow = np.geomspace(10e3, 30e6, 60)
    with pytest.raises(SimulationError):
        characterise.fit_filter(narrow, impedance(narrow))


def test_a_sweep_that_misses_the_integrator_fails():
    narrow = np.geomspace(300e3, 1e9, 60)
    with pytest.raises(SimulationError):
        characterise.fit_filter(narrow, impedance(narrow))
