import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import edges  # noqa: E402
from measure import MeasurementError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FAILURES = (SimulationError, MeasurementError)


def sweep():
    start, stop, per_decade = edges.NOISE_SWEEP
    return np.logspace(math.log10(start), math.log10(stop), edges.NOISE_POINTS)


def write_noise(path, frequency, density):
    lines = ["frequency onoise_spectrum"]
    lines += [f"{f:.8e} {math.sqrt(s) if s >= 0 else -math.sqrt(-s):.8e}" for f, s in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


# arithmetic

def test_noise_over_slope():
    # 10 mV of noise on a 50 V/ns edge is 0.2 ps
    assert edges.edge_jitter(10e-3, 50e9) == pytest.approx(0.2e-12, rel=1e-12)


def test_stage_jitter_is_charge_over_current():
    # 0.1 aC on a node slewed by 40 uA at 40 V/ns: C = 1 fF, 0.1 mV, 2.5 fs
    sigma = edges.stage_jitter(1e-19, 40e-6, 40e9)
    assert sigma == pytest.approx(2.5e-15, rel=1e-12)


def test_ramp_formula_by_hand():
    # S_I = 6e-23 A^2/Hz, t = 400 ps, I = 20 uA: 6e-23 x 4e-10 / (2 x 4e-10) = 3e-23 s^2, 5.477 ps
    assert edges.ramp_jitter(6e-23, 400e-12, 20e-6) == pytest.approx(5.4772e-12, rel=1e-4)
    # a factor of 2 in S_I moves sigma by sqrt(2)
    assert edges.ramp_jitter(12e-23, 400e-12, 20e-6) / edges.ramp_jitter(6e-23, 400e-12, 20e-6) == \
        pytest.approx(math.sqrt(2), rel=1e-12)


def test_noise_charge_of_white_noise_matches_the_ramp_formula():
    # q^2 = t^2 S_I (1 / (2 t) - f_low) = S_I t / 2 x (1 - 2 t f_low)
    frequency = sweep()
    density = np.full(frequency.size, 6e-23)
    ramp_time = 400e-12
    charge = edges.noise_charge(frequency, density, ramp_time)
    expected = math.sqrt(6e-23 * ramp_time / 2 * (1 - 2 * ramp_time * edges.BAND_LOW))
    assert charge == pytest.approx(expected, rel=1e-9)
    sigma = edges.stage_jitter(charge, 20e-6, 0.5e9)
    assert sigma == pytest.approx(edges.ramp_jitter(6e-23, ramp_time, 20e-6), rel=2e-3)


def test_noise_charge_of_flicker_by_hand():
    # S_I = K / f from 1 MHz to 1 / (2 t) = 1 GHz: q^2 = t^2 K ln(1000)
    frequency = sweep()
    density = 1e-14 / frequency
    charge = edges.noise_charge(frequency, density, 0.5e-9)
    assert charge == pytest.approx(0.5e-9 * math.sqrt(1e-14 * math.log(1000)), rel=1e-9)


def test_series_is_root_sum_of_squares():
    assert edges.series([3e-15, 4e-15]) == pytest.approx(5e-15, rel=1e-12)
    assert edges.series([1e-15, 1e-15, 1e-15, 1e-15]) == pytest.approx(2e-15, rel=1e-12)


@pytest.mark.parametrize("arguments", [(-1e-23, 1e-10, 1e-5), (1e-23, 1e-10, 0.0), (float("nan"), 1e-10, 1e-5)])
def test_ramp_refuses_bad_inputs(arguments):
    with pytest.raises(FAILURES):
        edges.ramp_jitter(*arguments)


def test_stage_refuses_no_current_or_slope():
    with pytest.raises(FAILURES):
        edges.stage_jitter(1e-19, 0.0, 40e9)
    with pytest.raises(FAILURES):
        edges.stage_jitter(1e-19, 40e-6, 0.0)


def test_series_refuses_negative_or_empty():
    with pytest.raises(FAILURES):
        edges.series([1e-15, -1e-15])
    with pytest.raises(FAILURES):
        edges.series([])


# noise tables

def test_noise_table_reads_a_good_run(tmp_path):
    frequency = sweep()
    write_noise(tmp_path / "noise", frequency, np.full(frequency.size, 4e-24))
    found, density = edges.noise_table(tmp_path / "noise")
    assert found.size == edges.NOISE_POINTS
    assert density == pytest.approx(np.full(frequency.size, 4e-24), rel=1e-6)


def test_noise_table_refuses_a_wrong_point_count(tmp_path):
    frequency = sweep()[:-1]
    write_noise(tmp_path / "noise", frequency, np.full(frequency.size, 4e-24))
    with pytest.raises(FAILURES):
        edges.noise_table(tmp_path / "noise")


def test_noise_table_refuses_a_negative_density(tmp_path):
    frequency = sweep()
    density = np.full(frequency.size, 4e-24)
    density[7] = -4e-24
    write_noise(tmp_path / "noise", frequency, density)
    with pytest.raises(FAILURES):
        edges.noise_table(tmp_path / "noise")


def test_noise_table_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FAILURES):
        edges.noise_table(tmp_path / "absent")
    (tmp_path / "noise").write_text("frequency onoise_spectrum\n1e6 x\n")
    with pytest.raises(FAILURES):
        edges.noise_table(tmp_path / "noise")


# edges

def test_crossing_and_slope_of_a_ramp():
    time_axis = np.linspace(0, 100e-12, 101)
    wave = np.clip((time_axis - 40e-12) * 35e9, 0, 0.7)
    instant, slope = edges.crossing_after(time_axis, wave, 0.35, "rise", 0.0)
    assert instant == pytest.approx(50e-12, rel=1e-9)
    assert slope == pytest.approx(35e9, rel=1e-9)


def test_no_edge_found():
    time_axis = np.linspace(0, 100e-12, 101)
    with pytest.raises(FAILURES):
        edges.crossing_after(time_axis, np.zeros(101), 0.35, "rise", 0.0)
    wave = np.clip((time_axis - 40e-12) * 35e9, 0, 0.7)
    with pytest.raises(FAILURES):
        edges.crossing_after(time_axis, wave, 0.35, "rise", 60e-12)


def test_stage_figures_of_a_logic_edge():
    frequency = sweep()
    density = np.full(frequency.size, 5e-24)
    edge = {"node": "up", "instant_s": 1e-9, "slope_v_per_s": 35e9, "ramp_time_s": 0.35 / 35e9, "level_v": 0.35}
    entry = edges.stage_figures(edge, 35e-6, frequency, density, "up_start")
    # C = 1 fF, sigma^2 = S_I t / (2 I^2) = 5e-24 x 1e-11 / (2 x 1.225e-9)
    assert entry["capacitance_f"] == pytest.approx(1e-15, rel=1e-9)
    assert entry["sigma_s"] == pytest.approx(math.sqrt(5e-24 * 1e-11 / (2 * 35e-6 ** 2)), rel=1e-3)
    with pytest.raises(SimulationError):
        edges.stage_figures(edge, 0.0, frequency, density, "up_start")


def test_every_chain_has_its_block_and_forced_output():
    for chain, stages in edges.CHAINS.items():
        block = edges.BLOCK_OF_CHAIN[chain]
        for _, node, edge in stages[1:]:
            assert edge in ("rise", "fall")
            assert node in edges.FORCED[block]
    assert "xdcdl.ramp" in edges.FORCED["dcdl"]
    assert {chain for chains in edges.PATHS.values() for chain in chains} == set(edges.CHAINS)


def test_noise_deck_forces_each_point_with_the_sparse_solver(tmp_path):
    class Corner:
        name = "ss"
        vdd = 0.63
        folder = tmp_path

        @staticmethod
        def preamble(title):
            return f"{title}\n.include header\n"

    levels = {node: 0.3 for node in edges.FORCED["dcdl"]}
    points = [("line", "ramp", "xdcdl.ramp", levels), ("line", "sense", "xdcdl.sense", dict(levels))]
    deck = edges.noise_deck(Corner, "dcdl", points)
    assert "klu" not in deck.lower()
    assert deck.count("\nnoise v(sense_vforce_") == 2
    assert deck.count("alter vforce_") == 2 * len(edges.FORCED["dcdl"])
    assert "echo current_line_ramp = $&current" in deck
    assert "vnoise_input noise_input 0 dc 0 ac 1" in deck
