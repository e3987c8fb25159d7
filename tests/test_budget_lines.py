import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasurementError  # noqa: E402
from measure import budget, noise  # noqa: E402

F_REF = 250e6
SWEEP = np.logspace(6, 9, 31)
PARAMETERS = {"icp_a": 24e-6, "kvco_hz_per_v": 4e9, "ratio": 20.4375, "r1_ohm": 4e3, "c1_f": 184e-12,
              "c2_f": 2.3e-12, "f_ref_hz": F_REF, "kelvin": 398.15}


def sources(white=8e-22, flicker=1e-16, gamma_scale=1.0):
    phases = (np.arange(20) + 0.5) / 20
    gamma = gamma_scale * (0.3 + np.cos(2 * math.pi * phases))
    ring = [{"phase_cycles": index / 12, "frequency_hz": list(SWEEP),
             "total_a2_hz": list(white + flicker / SWEEP), "pmos_a2_hz": list(np.full(31, white / 2))}
            for index in range(12)]
    return {
        "isf": {"phase_cycles": list(phases), "gamma": list(gamma), "q_max_c": 150e-15},
        "ring_noise": ring,
        "bias": {"frequency_hz": list(SWEEP), "tail_psd_a2_hz": list(np.full(31, 2e-20)), "dfdi_hz_per_a": 1e12},
        "pump": {"frequency_hz": list(SWEEP), "psd_a2_hz": {"overlap": list(np.full(31, 2e-23))},
                 "on_time_s": 58e-12, "reference_period_s": 1 / F_REF},
        "edges": {"sigma_s": 1e-12},
        "quantisation_scale": 1.0,
    }


def test_white_and_flicker_fit_recovers_its_parts():
    white, flicker = budget.white_and_flicker(SWEEP, 6e-22 + 2e-16 / SWEEP)
    assert white == pytest.approx(6e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


def test_white_and_flicker_refuses_a_rising_psd():
    with pytest.raises(MeasurementError):
        budget.white_and_flicker(SWEEP, 1e-22 * SWEEP / 1e6)


def test_ring_psd_of_white_noise_is_three_stages_of_the_closed_form():
    offsets = budget.grid()
    source = sources(flicker=0.0)
    psd = budget.ring_psd(offsets, source["isf"], source["ring_noise"])
    gamma = np.asarray(source["isf"]["gamma"])
    # L = Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2) a node, S_phi = 2 L
    expected = 3 * np.mean(gamma ** 2) * 8e-22 / (150e-15 ** 2 * (2 * math.pi * offsets) ** 2)
    assert np.allclose(psd, expected, rtol=2e-3)


def test_ring_flicker_reaches_the_carrier_through_the_isf_mean():
    offsets = np.array([1e6])
    even = sources(white=1e-30, flicker=1e-16)
    psd = budget.ring_psd(offsets, even["isf"], even["ring_noise"])
    mean = np.mean(np.asarray(even["isf"]["gamma"]))
    expected = 3 * mean ** 2 * 1e-16 / 1e6 / (150e-15 ** 2 * (2 * math.pi * 1e6) ** 2)
    assert psd[0] == pytest.approx(expected, rel=2e-3)


def test_current_into_the_rail_is_frequency_noise():
    offsets = np.array([1e6, 1e7])
    psd = budget.current_psd(offsets, SWEEP, np.full(31, 4e-20), 1e12)
    # one-sided frequency PSD (df/dI)^2 S_I over f^2
    assert np.allclose(psd, 4e-20 * 1e24 / offsets ** 2)


def test_quantisation_difference_holds_twice_the_step_variance():
    offsets = np.linspace(1e3, F_REF / 2, 20001)
    period = 1 / (20.4375 * F_REF)
    psd = budget.quantisation_psd(offsets, period, F_REF, scale=1.5)
    variance = (1.5 * period / 64) ** 2 / 12
    assert np.trapezoid(psd, offsets) == pytest.approx(2 * variance, rel=1e-3)


def test_pump_noise_is_weighted_by_its_duty():
    psd = budget.pump_psd(np.array([1e6]), sources()["pump"])
    assert psd[0] == pytest.approx(2e-23 * 58e-12 * F_REF)
    late = sources()["pump"] | {"on_time_s": 5e-9}
    with pytest.raises(MeasurementError):
        budget.pump_psd(np.array([1e6]), late)


def test_edge_line_matches_its_transfer():
    offsets, lines = budget.output_lines(sources(), PARAMETERS, -150)
    loop = budget.loop_from(PARAMETERS)
    expected = 2 * 1e-24 / F_REF * np.abs(noise.time_transfer(offsets, loop, F_REF)) ** 2
    assert np.allclose(lines["edges"], expected)


def test_budget_total_is_the_root_sum_of_its_lines():
    offsets, lines = budget.output_lines(sources(), PARAMETERS, -150)
    table, total = budget.jitter(offsets, lines, 20.4375 * F_REF)
    assert set(table) == {"ring", "ring_rail", "oscillator_bias", "pump", "r1", "reference", "edges", "quantisation"}
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in table.values())))
    # doubling the bias noise's current gain doubles its jitter
    louder = sources()
    louder["bias"]["dfdi_hz_per_a"] = 2e12
    _, again = budget.output_lines(louder, PARAMETERS, -150)
    doubled, _ = budget.jitter(offsets, again, 20.4375 * F_REF)
    assert doubled["oscillator_bias"] == pytest.approx(2 * table["oscillator_bias"], rel=1e-9)


def test_reference_floor_inside_the_bandwidth_is_multiplied_by_the_ratio():
    offsets, lines = budget.output_lines(sources(), PARAMETERS, -150)
    assert lines["reference"][0] == pytest.approx(20.4375 ** 2 * 2e-15, rel=0.05)


@pytest.mark.parametrize("broken", ["isf", "edges", "quantisation_scale"])
def test_a_missing_source_fails(broken):
    source = sources()
    del source[broken]
    with pytest.raises(MeasurementError):
        budget.output_lines(source, PARAMETERS, -150)


def test_a_missing_parameter_or_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        budget.output_lines(sources(), {key: value for key, value in PARAMETERS.items() if key != "kelvin"}, -150)
    garbled = sources()
    garbled["bias"]["tail_psd_a2_hz"][4] = -1e-20
    with pytest.raises(MeasurementError):
        budget.output_lines(garbled, PARAMETERS, -150)
    short = sources()
    short["bias"]["frequency_hz"] = list(np.logspace(7, 9, 31))
    with pytest.raises(MeasurementError):
        budget.output_lines(short, PARAMETERS, -150)


def split_sources():
    source = sources()
    groups = {"tail": 2e-21 + 1e-15 / SWEEP, "replica_branch": np.full(31, 5e-21), "bias_block": 1e-22 * 1e9 / SWEEP}
    source["bias"]["groups_psd_a2_hz"] = {group: list(psd) for group, psd in groups.items()}
    source["bias"]["tail_psd_a2_hz"] = list(sum(groups.values()))
    return source


def test_bias_groups_add_in_power_to_the_whole_line():
    source = split_sources()
    line, table = budget.bias_jitter(source["bias"], PARAMETERS, 20.4375 * F_REF)
    # each PSD is interpolated log-log onto the offsets on its own, which is not linear in the PSD
    assert math.sqrt(sum(value ** 2 for value in table.values())) == pytest.approx(line, rel=1e-3)
    assert table["other"] < 1e-5 * line
    offsets, lines = budget.output_lines(source, PARAMETERS, -150)
    whole, _ = budget.jitter(offsets, lines, 20.4375 * F_REF)
    assert line == pytest.approx(whole["oscillator_bias"], rel=1e-12)


def test_twice_a_group_psd_gives_root_two_times_its_line():
    source = split_sources()
    _, table = budget.bias_jitter(source["bias"], PARAMETERS, 20.4375 * F_REF)
    source["bias"]["groups_psd_a2_hz"]["replica_branch"] = list(np.full(31, 1e-20))
    source["bias"]["tail_psd_a2_hz"] = list(np.asarray(source["bias"]["tail_psd_a2_hz"]) + 5e-21)
    _, doubled = budget.bias_jitter(source["bias"], PARAMETERS, 20.4375 * F_REF)
    assert doubled["replica_branch"] == pytest.approx(math.sqrt(2) * table["replica_branch"], rel=1e-9)
    assert doubled["tail"] == pytest.approx(table["tail"], rel=1e-12)


def test_devices_the_groups_leave_out_are_the_remainder():
    source = split_sources()
    source["bias"]["tail_psd_a2_hz"] = list(np.asarray(source["bias"]["tail_psd_a2_hz"]) + 3e-21)
    line, table = budget.bias_jitter(source["bias"], PARAMETERS, 20.4375 * F_REF)
    alone = {"frequency_hz": list(SWEEP), "tail_psd_a2_hz": list(np.full(31, 3e-21)), "groups_psd_a2_hz": {},
             "dfdi_hz_per_a": 1e12}
    expected, _ = budget.bias_jitter(alone, PARAMETERS, 20.4375 * F_REF)
    assert table["other"] == pytest.approx(expected, rel=1e-6)
    assert math.sqrt(sum(value ** 2 for value in table.values())) == pytest.approx(line, rel=1e-3)
