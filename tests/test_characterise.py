import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import characterise  # noqa: E402


def curves_from(vmid_frequencies, gain=1.0):
    """Straight tuning curves through the given frequencies at vmid, Kvco / f = gain."""
    volts = np.linspace(*characterise.WINDOW, characterise.CURVE_POINTS)
    return {band: [(volt, f * (1 + gain * (volt - characterise.VMID))) for volt in volts]
            for band, f in enumerate(vmid_frequencies)}


BANDS = [3.7e9, 4.0e9, 4.35e9, 4.7e9, 5.1e9, 5.6e9, 6.2e9, 6.9e9]


@pytest.mark.parametrize("target, band", [(5.109e9, 4), (5.3e9, 4), (5.4e9, 5), (4.0e9, 1),
                                          (3.5e9, 0), (7.5e9, 7), (6.0e9, 6)])
def test_band_search_picks_the_nearest_band_at_vmid(target, band):
    assert characterise.choose_band(curves_from(BANDS), target) == band


def test_band_search_follows_the_binary_steps():
    # band 4 lies above the target, so the search ends between bands 3 and 4 and never looks at
    # band 6, which would match exactly
    odd = [3.7e9, 4.0e9, 4.35e9, 4.7e9, 5.5e9, 5.6e9, 5.05e9, 5.06e9]
    assert characterise.choose_band(curves_from(odd), 5.05e9) == 3


def test_lock_voltage_inverts_the_curve():
    curve = curves_from(BANDS)[4]
    target = 5.1e9 * (1 + 0.9 * 0.05)
    assert characterise.lock_voltage(curve, target) == pytest.approx(characterise.VMID + 0.045, abs=1e-9)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.lock_voltage(curves_from(BANDS)[4], 7e9)


def test_bench_lines_are_read_and_failed_points_are_not():
    log = ("band 3 vctrl 0.22: 4.30574 GHz\nband 3 vctrl 0.25: 4.5E+00 GHz\n"
           "band 3 vctrl 0.28: no valid run\nband3  0\n")
    assert characterise.POINT.findall(log) == [("3", "0.22", "4.30574"), ("3", "0.25", "4.5E+00")]


def test_band_search_counts_only_the_bands_it_visits():
    asked = []

    def frequency(band):
        asked.append(band)
        return BANDS[band]

    assert characterise.search_band(frequency, 5.3e9) == 4
    assert set(asked) <= {4, 6, 5} and 4 in asked and 5 in asked
    assert len(set(asked)) <= 4


ERRORS = np.array([0.0, 20e-12, -20e-12, 10e-12, -10e-12])


@pytest.mark.parametrize("up, down", [(25e-6, 15e-6), (15e-6, 25e-6)])
def test_pump_fit_keeps_up_and_down_apart(up, down):
    charges = 7e-17 + up * np.maximum(ERRORS, 0) + down * np.minimum(ERRORS, 0)
    fitted_up, fitted_down, zero = characterise.fit_pump(ERRORS, charges)
    assert fitted_up == pytest.approx(up, rel=1e-9)
    assert fitted_down == pytest.approx(down, rel=1e-9)
    assert zero == pytest.approx(7e-17, rel=1e-9)


def test_pump_fit_reads_a_net_down_charge_with_its_sign():
    charges = -5e-17 + 20e-6 * ERRORS
    assert characterise.fit_pump(ERRORS, charges)[2] == pytest.approx(-5e-17, rel=1e-9)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 10e-12, 20e-12, 5e-12], [0.0, 2e-16, 4e-16, 1e-16]),
    ([0.0, 10e-12, -10e-12, 20e-12], [0.0, 2e-16, float("nan"), 4e-16]),
    ([0.0, 10e-12, -10e-12], [0.0, 2e-16, -2e-16]),
    ([0.0, 10e-12, -10e-12, 20e-12], [0.0, 2e-16, -2e-16]),
    ([0.0, 10e-12, -10e-12, 20e-12], [0.0, -2e-16, 2e-16, -4e-16]),
])
def test_pump_fit_fails_on_what_it_cannot_fit(errors, charges):
    with pytest.raises(characterise.SimulationError):
        characterise.fit_pump(errors, charges)


def test_enable_charge_is_what_the_fit_leaves():
    assert characterise.enable_charge(20e-12, 9e-16, 20e-6, 21e-6, -1e-16) == pytest.approx(6e-16, rel=1e-9)
    assert characterise.enable_charge(-10e-12, -1e-16, 20e-6, 21e-6, -1e-16) == pytest.approx(2.1e-16, rel=1e-9)


def clock_wave(time_axis, edges, width=1e-9, rise=20e-12):
    wave = np.zeros_like(time_axis)
    for edge in edges:
        wave = np.maximum(wave, np.clip((time_axis - edge) / rise + 0.5, 0, 1)
                          * np.clip((edge + width - time_axis) / rise + 0.5, 0, 1))
    return wave


def test_comparison_charges_reads_errors_and_charges():
    period = 2e-9
    time_axis = np.arange(0, 7e-9, 0.5e-12)
    reference = [1e-9, 3e-9, 5e-9]
    feedback = [1e-9 + 15e-12, 3e-9 - 8e-12, 5e-9]
    current = np.zeros_like(time_axis)
    current[(time_axis >= 1.0e-9) & (time_axis < 1.1e-9)] = 20e-6
    current[(time_axis >= 3.0e-9) & (time_axis < 3.05e-9)] = -10e-6
    errors, charges = characterise.comparison_charges(
        time_axis, clock_wave(time_axis, reference), clock_wave(time_axis, feedback), current, 0.5,
        [0.5e-9, 2.5e-9, 4.5e-9], period)
    assert errors == pytest.approx([15e-12, -8e-12, 0.0], abs=0.05e-12)
    assert charges == pytest.approx([2e-15, -0.5e-15, 0.0], abs=2e-18)


def test_comparison_charges_fails_on_a_missing_edge():
    time_axis = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(characterise.SimulationError):
        characterise.comparison_charges(time_axis, clock_wave(time_axis, [1e-9, 3e-9]),
                                        clock_wave(time_axis, [1e-9]), np.zeros_like(time_axis), 0.5,
                                        [0.5e-9, 2.5e-9], 2e-9)


def test_comparison_charges_fails_when_the_waves_stop_early():
    time_axis = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(characterise.SimulationError):
        characterise.comparison_charges(time_axis, clock_wave(time_axis, [1e-9]), clock_wave(time_axis, [1e-9]),
                                        np.zeros_like(time_axis), 0.5, [0.5e-9, 2.5e-9], 2e-9)


def test_settling_fit_recovers_a_known_exponential():
    times = np.linspace(1e-6, 3e-6, 50)
    final, step, tau = characterise.fit_settling(times, 0.66 - 0.5 * np.exp(-times / 0.7e-6))
    assert (final, step, tau) == pytest.approx((0.66, 0.5, 0.7e-6), rel=1e-4)


def test_settling_fit_needs_points():
    with pytest.raises(characterise.SimulationError):
        characterise.fit_settling([1e-6, 2e-6, 3e-6], [0.5, 0.6, 0.65])
    with pytest.raises(characterise.SimulationError):
        characterise.fit_settling([1e-6, 2e-6, 3e-6, 4e-6], [0.5, 0.6, float("nan"), 0.65])


def test_start_fit_recovers_a_known_start():
    times = np.array([1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6])
    tau, start = characterise.fit_start(times, 1 - 0.4 * np.exp(-times / 0.5e-6))
    assert tau == pytest.approx(0.5e-6, rel=0.01)
    assert start == pytest.approx(0.6, abs=0.01)


def test_start_fit_clips_a_start_below_zero():
    times = np.array([1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6])
    tau, start = characterise.fit_start(times, 1 - 1.5 * np.exp(-times / 0.6e-6))
    assert start == pytest.approx(characterise.QUIET_LEAST_START)
    assert tau > 0.6e-6


@pytest.mark.parametrize("bench", ["vco", "bbpd"])
def test_bench_circuits_lose_their_control_section(bench):
    circuit = characterise.bench_circuit(bench)
    assert ".control" not in circuit and ".endc" not in circuit
    assert "xdut" in circuit or "xbbpd" in circuit
