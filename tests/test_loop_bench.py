import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "bench" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

import spicerun  # noqa: E402

OP_LOG = "Error: The operating point could not be simulated successfully."


def runner(corner, outcomes, tried):
    def run(corner_, name, deck):
        tried.append((name, deck))
        log = outcomes.pop(0)
        (corner.folder / f"{name}.log").write_text(log or "")
        if log:
            raise spicerun.SimulationError(f"{name}: ngspice failed (exit 1): {log}")
        return {}, ""
    return run


@pytest.fixture
def corner(tmp_path):
    class Corner:
        folder = tmp_path
    return Corner


def test_every_start_is_tried_with_klu_before_the_sparse_solver(corner, monkeypatch):
    tried = []
    monkeypatch.setattr(spicerun, "run", runner(corner, [OP_LOG, OP_LOG, OP_LOG, None], tried))
    _, _, ran, shift = spicerun.run_started(corner, "x_dry", lambda start: f"opts klu {start}", (0.0, 0.01, -0.01))
    assert [name for name, _ in tried] == ["x_dry", "x_dry_2", "x_dry_3", "x_dry_4"]
    assert [deck for _, deck in tried[:3]] == ["opts klu 0.0", "opts klu 0.01", "opts klu -0.01"]
    assert ran == "opts 0.0" and shift == 0.0


def test_a_sparse_deck_tries_its_starts_once(corner, monkeypatch):
    tried = []
    monkeypatch.setattr(spicerun, "run", runner(corner, [OP_LOG, None], tried))
    _, _, ran, shift = spicerun.run_started(corner, "x", lambda start: f"opts {start}", (0.0, 0.01))
    assert ran == "opts 0.01" and shift == 0.01 and len(tried) == 2


def test_only_an_operating_point_failure_is_retried(corner, monkeypatch):
    tried = []
    monkeypatch.setattr(spicerun, "run", runner(corner, ["timestep too small", None], tried))
    with pytest.raises(spicerun.SimulationError, match="timestep too small"):
        spicerun.run_started(corner, "x", lambda start: f"opts klu {start}", (0.0, 0.01))
    assert len(tried) == 1


def test_the_last_start_that_fails_stops_the_run(corner, monkeypatch):
    tried = []
    monkeypatch.setattr(spicerun, "run", runner(corner, [OP_LOG] * 4, tried))
    with pytest.raises(spicerun.SimulationError, match="operating point"):
        spicerun.run_started(corner, "x", lambda start: f"opts klu {start}", (0.0, 0.01))
    assert len(tried) == 4


def test_the_main_run_may_start_with_the_sparse_solver(corner, monkeypatch):
    tried = []
    monkeypatch.setattr(spicerun, "run", runner(corner, [None], tried))
    _, _, ran, _ = spicerun.run_started(corner, "x", lambda start: f"opts klu {start}", (0.0,), klu_first=False)
    assert ran == "opts 0.0"


def test_the_dry_run_stops_after_two_feedback_edges_and_the_main_run_does_not():
    class Corner:
        vdd = 0.7

    dry = bench.run_lines(Corner, None, 18e-9, ["v(ckfb)"])
    main = bench.run_lines(Corner, 1e-9, 60e-9, ["v(ckfb)"])
    assert "stop when v(dry_done) > 0.3500" in dry and "adry2 dry1 ckfb_d" in dry
    assert "dry" not in main and "tran 1p 6.000000e-08 0 4p" in main
