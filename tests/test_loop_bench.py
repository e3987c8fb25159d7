import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OP_ERROR = "x_dry: ngspice failed (exit 1): Error: The operating point could not be simulated successfully."


def runner(outcomes, tried):
    def run_converged(corner, name, deck):
        tried.append((name, deck))
        outcome = outcomes.pop(0)
        if outcome:
            raise bench.SimulationError(outcome)
        return {}, "", deck
    return run_converged


def test_a_failed_operating_point_is_started_again_elsewhere(monkeypatch):
    tried = []
    monkeypatch.setattr(bench, "run_converged", runner([OP_ERROR, OP_ERROR, None], tried))
    ran, shift = bench.run_started(None, "x_dry", lambda start: f"deck {start}")
    assert shift == -0.01 and ran == "deck -0.01"
    assert [name for name, _ in tried] == ["x_dry", "x_dry_start1", "x_dry_start2"]


def test_only_an_operating_point_failure_is_retried(monkeypatch):
    tried = []
    monkeypatch.setattr(bench, "run_converged", runner(["x: ngspice failed: timestep too small", None], tried))
    with pytest.raises(bench.SimulationError, match="timestep too small"):
        bench.run_started(None, "x", lambda start: f"deck {start}")
    assert len(tried) == 1


def test_the_last_start_that_fails_stops_the_run(monkeypatch):
    tried = []
    monkeypatch.setattr(bench, "run_converged", runner([OP_ERROR] * 3, tried))
    with pytest.raises(bench.SimulationError, match="operating point"):
        bench.run_started(None, "x_dry", lambda start: f"deck {start}")
    assert len(tried) == 3


def test_the_dry_run_stops_after_two_feedback_edges_and_the_main_run_does_not():
    class Corner:
        vdd = 0.7

    dry = bench.run_lines(Corner, None, 18e-9, ["v(ckfb)"])
    main = bench.run_lines(Corner, 1e-9, 60e-9, ["v(ckfb)"])
    assert "stop when v(dry_done) > 0.3500" in dry and "adry2 dry1 ckfb_d" in dry
    assert "dry" not in main and "tran 1p 6.000000e-08 0 4p" in main
