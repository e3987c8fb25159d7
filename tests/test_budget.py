import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("budget_bench", ROOT / "bench" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

from spicerun import SimulationError  # noqa: E402

SETUP = {"band": 4, "vlock": 0.276, "fcw": 20.4375}
POINTS = [{"ring1": 0.1 + 0.01 * index, "ring2": 0.3, "ring3": 0.2, "rail": 0.36, "phase_cycles": index / 12}
          for index in range(12)]


@pytest.fixture
def corner(tmp_path):
    class Corner:
        name = "tt"
        vdd = 0.7
        temp = 25.0
        folder = tmp_path

        @staticmethod
        def preamble(title):
            return f"{title}\n.include header\n"
    return Corner


def noise_file(path, frequency, columns, names):
    lines = [" ".join(f"frequency {name}" for name in names)]
    for row in range(len(frequency)):
        lines.append(" ".join(f"{frequency[row]:.8e} {columns[column][row]:.8e}" for column in range(len(names))))
    path.write_text("\n".join(lines) + "\n")


def sweep():
    start, stop, per_decade = budget.NOISE_SWEEP
    return np.logspace(np.log10(start), np.log10(stop), budget.NOISE_POINTS)


def test_noise_decks_use_the_sparse_solver(corner):
    ring, _ = budget.ring_noise_deck(corner, SETUP, POINTS)
    bias, _ = budget.bias_noise_deck(corner, SETUP, 0.36)
    pump = budget.pump_noise_deck(corner, SETUP)
    for deck in (ring, bias, pump):
        assert "klu" not in deck.lower()
        assert re.search(r"^noise v\(sense\) ", deck, re.MULTILINE)
        assert re.search(r"\bac 1$", deck, re.MULTILINE)
        assert "hsense sense 0 vforce_" in deck


def test_ring_noise_deck_forces_each_bias_point(corner):
    deck, vectors = budget.ring_noise_deck(corner, SETUP, POINTS)
    assert deck.count("\nnoise v(sense)") == len(POINTS)
    assert deck.count("wrdata ring_noise") == len(POINTS)
    assert "alter vforce_ring1 dc=0.210000" in deck
    assert vectors[0] == "onoise_spectrum"
    assert "onoise_n.xvco.nring_p3_1overf" in vectors


def test_bias_noise_deck_holds_the_ring_off_and_reads_the_tail(corner):
    deck, vectors = budget.bias_noise_deck(corner, SETUP, 0.3612)
    for node in ("ring1", "ring2", "ring3"):
        assert f"vforce_{node} xvco.{node} 0 dc 0.7000" in deck
    assert "vforce_rail xvco.rail 0 dc 0.361200" in deck
    assert "echo tail_current = $&tail_current" in deck
    assert "onoise_n.xvco.ntail" in vectors


def test_pump_noise_deck_sets_each_switch_state(corner):
    deck = budget.pump_noise_deck(corner, SETUP)
    for state in budget.PUMP_STATES:
        assert f"wrdata pump_noise_{state} onoise_spectrum" in deck
    assert "alter vdn dc=0.0000" in deck and "alter vup dc=0.7000" in deck
    assert "xcp up upb dn dnb vctrl ib_cp" in deck and "Ncp_load" not in deck


def test_noise_table_reads_a_sweep(tmp_path):
    frequency = sweep()
    noise_file(tmp_path / "n", frequency, [np.full(len(frequency), 2e-11)], ["onoise_spectrum"])
    read, waves = budget.noise_table(tmp_path / "n", ["onoise_spectrum"])
    assert np.allclose(read, frequency)
    assert budget.at(read, waves["onoise_spectrum"] ** 2, 1e6) == pytest.approx(4e-22)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        budget.noise_table(tmp_path / "absent", ["onoise_spectrum"])


@pytest.mark.parametrize("damage", ["token", "ragged", "short", "empty", "negative", "zero"])
def test_garbled_noise_output_fails(tmp_path, damage):
    frequency = sweep()
    values = np.full(len(frequency), 2e-11)
    if damage == "negative":
        values[3] = -1e-12
    if damage == "zero":
        values[5] = 0
    if damage == "short":
        frequency, values = frequency[:-4], values[:-4]
    noise_file(tmp_path / "n", frequency, [values], ["onoise_spectrum"])
    text = (tmp_path / "n").read_text().splitlines()
    if damage == "token":
        text[4] = text[4].replace("e-11", "e-1x")
    if damage == "ragged":
        text[6] += " 1.0"
    if damage == "empty":
        text = text[:1]
    (tmp_path / "n").write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        budget.noise_table(tmp_path / "n", ["onoise_spectrum"])


def pwl_points(wave):
    numbers = [float(value) for value in wave[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_each_kick_holds_its_charge():
    starts = [1e-9, 2e-9, 3e-9]
    times, values = pwl_points(budget.kick_wave(starts, 1e-15))
    assert np.trapezoid(values, times) == pytest.approx(3e-15, rel=1e-4)


def test_reference_and_kicked_decks_share_their_breakpoints(corner):
    starts = [1e-9, 2e-9]
    kicked = budget.oscillator_deck(corner, SETUP, 3e-9, 1e-12, kicks=starts, charge=1e-15)
    reference = budget.oscillator_deck(corner, SETUP, 3e-9, 1e-12, kicks=starts, charge=0.0)
    kick_line = re.compile(r"^ikick .*$", re.MULTILINE)
    times_kicked, levels = pwl_points(kick_line.search(kicked).group(0).split(" ", 3)[3])
    times_reference, zeros = pwl_points(kick_line.search(reference).group(0).split(" ", 3)[3])
    assert np.array_equal(times_kicked, times_reference)
    assert levels.max() > 0 and not np.any(zeros)
    assert "klu" in kicked and "tran 1.0000e-12" in kicked


def test_kicked_runs_share_every_breakpoint_and_split_the_charge(corner):
    starts = budget.kick_times(1e-9, 200e-12, 2)
    assert np.all(np.diff(starts) > 2 * budget.KICK_EDGE + budget.KICK_FLAT)
    owners = np.sum(budget.kick_runs(), axis=0)
    assert np.all(owners == 1)
    waves = [pwl_points(budget.kick_wave(starts, 1e-15 * own)) for own in budget.kick_runs()]
    assert all(np.array_equal(times, waves[0][0]) for times, _ in waves)
    total = sum(np.trapezoid(values, times) for times, values in waves)
    assert total == pytest.approx(budget.KICKS * 1e-15, rel=1e-4)


def test_overlapping_kicks_fail():
    with pytest.raises(SimulationError):
        budget.kick_wave([1e-9, 1e-9 + 1e-12], 1e-15)


def test_each_kick_gives_its_own_shift_of_the_accumulated_ones():
    period = 200e-12
    starts = budget.kick_times(0.0, period, 2)[budget.kick_runs()[0]]
    edges = np.arange(0, starts[-1] + 6 * period, period) + 30e-12
    own = np.linspace(-0.3e-12, 0.2e-12, len(starts))
    shifts = np.array([own[starts < edge - 30e-12].sum() for edge in edges])
    found, spread, before = budget.kick_shifts(edges, shifts, starts, period)
    assert np.allclose(found, own, atol=1e-18)
    assert np.allclose(spread, 0)
    assert before[0] == 0 and before[-1] == pytest.approx(own[:-1].sum())


def test_a_kick_without_settled_edges_fails():
    period = 200e-12
    starts = budget.kick_times(0.0, period, 2)[budget.kick_runs()[1]]
    edges = np.arange(0, starts[5], period)
    with pytest.raises(SimulationError):
        budget.kick_shifts(edges, np.zeros_like(edges), starts, period)


def test_edges_that_do_not_pair_fail():
    reference = np.arange(10) * 200e-12
    with pytest.raises(SimulationError):
        budget.edge_shifts(reference, reference[3:], 200e-12)
    with pytest.raises(SimulationError):
        budget.edge_shifts(reference, reference + 80e-12, 200e-12)


def test_isf_figures_follow_the_fourier_convention():
    phase = np.arange(40) / 40
    gamma = 0.25 + np.cos(2 * np.pi * phase)
    rms, c0 = budget.isf_figures(gamma)
    assert rms == pytest.approx(np.sqrt(0.25 ** 2 + 0.5))
    assert c0 == pytest.approx(0.5)
    with pytest.raises(SimulationError):
        budget.isf_figures(gamma[:5])
    with pytest.raises(SimulationError):
        budget.isf_figures(np.append(gamma, np.nan))


def test_phases_count_from_the_last_ring_edge():
    rises = np.arange(5) * 200e-12
    assert np.allclose(budget.phases([250e-12, 790e-12], rises, 200e-12), [0.25, 0.95])
    with pytest.raises(SimulationError):
        budget.phases([-10e-12], rises, 200e-12)


def test_node_capacitance_reads_the_jump_across_a_kick():
    time_axis = np.linspace(0, 1e-9, 10001)
    reference = 0.1 + 0.2 * time_axis / 1e-9
    start = 0.4e-9
    end = start + 2 * budget.KICK_EDGE + budget.KICK_FLAT
    kicked = reference + 5e-3 * np.clip((time_axis - start) / (end - start), 0, 1)
    found = budget.node_capacitance(time_axis, reference, kicked, [start], 1e-15, [0.0])
    assert found[0] == pytest.approx(0.2e-12, rel=1e-3)


def test_pump_noise_deck_reads_each_state_current(corner):
    deck = budget.pump_noise_deck(corner, SETUP)
    for state in budget.PUMP_STATES:
        assert f"echo pump_{state} = $&pump_{state}" in deck


def test_kvco_is_the_curve_slope_at_the_lock_voltage():
    curve = [(0.22 + 0.03 * index, 4e9 + 3e9 * (0.03 * index) + 2e9 * (0.03 * index) ** 2) for index in range(7)]
    # the central differences of a parabola are exact at its points, and linear between them
    assert budget.kvco_at(curve, 0.31) == pytest.approx(3e9 + 4e9 * 0.09, rel=1e-9)
    with pytest.raises(SimulationError):
        budget.kvco_at(curve, 0.45)
    with pytest.raises(SimulationError):
        budget.kvco_at([(volt, -freq) for volt, freq in curve], 0.31)


def test_bias_groups_name_the_oscillator_devices():
    drawn = {line.split()[0].lower() for line in (ROOT / "spice" / "vco.sp").read_text().splitlines()
             if line.startswith(("N", "n"))}
    named = [device for group in budget.BIAS_GROUPS.values() for device in group]
    assert set(named) <= drawn
    assert len(named) == len(set(named))


def test_an_unknown_only_step_fails(monkeypatch):
    monkeypatch.setenv("BUDGET_ONLY", "ring")
    monkeypatch.setattr(budget, "Corner", lambda: None)
    with pytest.raises(SimulationError):
        budget.main()


def test_figure_of_merit():
    assert budget.figure_of_merit(-100.0, 1e6, 5e9, 1e-3) == pytest.approx(-100 - 20 * np.log10(5000), abs=1e-9)
    assert budget.figure_of_merit(-100.0, 1e6, 5e9, 10e-3) == pytest.approx(-163.979, abs=1e-3)
    for level, power in ((-100.0, 0.0), (float("nan"), 1e-3)):
        with pytest.raises(SimulationError):
            budget.figure_of_merit(level, 1e6, 5e9, power)
