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


def test_the_dry_run_stops_after_two_feedback_edges_and_both_decks_hold_the_same_flops():
    class Corner:
        vdd = 0.7

    dry = bench.run_lines(Corner, None, 18e-9, ["v(ckfb)"], 4e-12)
    main = bench.run_lines(Corner, 1e-9, 60e-9, ["v(ckfb)"], 4e-12)
    assert "stop when v(dry_done) > 0.3500" in dry and "adry2 dry1 ckfb_d" in dry
    assert "stop when" not in main and "tran 1p 6.000000e-08 0 4p" in main
    assert dry.split(".control")[0] == main.split(".control")[0]


CURVE = [(0.22, 4.5e9), (0.31, 5.0e9), (0.40, 5.5e9)]


def oscillator(time_axis, freq):
    """A square wave of freq that starts high at 0."""
    import numpy as np
    return 0.7 * ((time_axis * freq) % 1.0 < 0.5)


def dry_runs(monkeypatch, tmp_path, freq_of_vlock):
    """bench.dry_run against a fake deck whose ckvco runs at freq_of_vlock(vlock)."""
    import numpy as np

    class Corner:
        vdd = 0.7
        folder = tmp_path

    ran = []

    def fake_run_started(corner, name, build, shifts, klu_first=True):
        return {}, "", build(shifts[0]), shifts[0]

    def fake_read(path, probes):
        time_axis = np.linspace(0, 14e-9, 140001)
        # the divider is a square wave at a twentieth of ckvco, as in reset at ratio 20
        freq = freq_of_vlock(ran[-1])
        return time_axis, {"v(ckvco)": oscillator(time_axis, freq), "v(ckdiv)": oscillator(time_axis, freq / 20),
                           "v(xcore.xvco.quiet_vdd)": np.full_like(time_axis, 0.698)}

    def deck(corner, setup, first_edge, release, stop, probes, start):
        ran.append(setup["vlock"])
        starts.append(setup.get("quiet_start"))
        stops.append(stop)
        return "deck"

    stops = []
    Corner.stops = stops

    starts = []
    monkeypatch.setattr(bench, "run_started", fake_run_started)
    monkeypatch.setattr(bench, "read_wrdata", fake_read)
    setup = {"fcw": 20.0, "whole": True, "vlock": 0.31, "curve": CURVE, "quiet": {"offset_v": 0.002}}
    Corner.starts = starts
    return Corner, setup, deck, ran


def test_the_dry_run_refines_the_start_voltage_from_the_curve_slope(monkeypatch, tmp_path):
    # the loaded oscillator runs 0.02 % fast at the curve's voltage, with the curve's slope
    def freq(vlock):
        return 5e9 * 1.0002 + (vlock - 0.31) * 5.5e9
    corner, setup, deck, ran = dry_runs(monkeypatch, tmp_path, freq)
    _, _, _, _, refined, error = bench.dry_run(corner, setup, deck, 6e-9, ["v(ckvco)"], "top_dry")
    # a short run reads the quiet supply's operating point and the first dry run starts it settled
    assert len(ran) == 3 and ran[0] == ran[1] == 0.31
    assert corner.stops[0] == bench.OPERATING_STOP and corner.stops[1] > 6e-9
    assert corner.starts == [None, pytest.approx(0.700), pytest.approx(0.700)]
    assert ran[2] == pytest.approx(0.31 - 5e9 * 0.0002 / 5.5e9, rel=1e-4)
    assert refined["vlock"] == ran[2] and setup["vlock"] == 0.31
    assert abs(error) < bench.START_TARGET_PCT


def test_the_curve_slope_is_the_parabola_through_the_nearest_points():
    # f = 5 GHz + 20 GHz/V (v - 0.31) - 100 GHz/V^2 (v - 0.31)^2, sampled every 30 mV
    def freq(volt):
        return 5e9 + 20e9 * (volt - 0.31) - 100e9 * (volt - 0.31) ** 2
    curve = [(volt, freq(volt)) for volt in (0.22, 0.25, 0.28, 0.31, 0.34, 0.37, 0.40)]
    for volt in (0.27, 0.2759, 0.31, 0.3512, 0.36):
        assert bench.curve_slope(curve, volt) == pytest.approx(20e9 - 200e9 * (volt - 0.31), rel=1e-9)


def test_the_dry_run_fails_when_no_refinement_reaches_the_target(monkeypatch, tmp_path):
    corner, setup, deck, ran = dry_runs(monkeypatch, tmp_path, lambda vlock: 5e9 * 0.999)
    with pytest.raises(bench.SimulationError, match="refinements"):
        bench.dry_run(corner, setup, deck, 6e-9, ["v(ckvco)"], "top_dry")
    assert len(ran) == bench.START_REFINEMENTS + 2


def test_the_split_loop_takes_its_dry_run_as_it_is(monkeypatch, tmp_path):
    corner, setup, deck, ran = dry_runs(monkeypatch, tmp_path, lambda vlock: 5e9 * 1.001)
    setup["whole"] = False
    _, _, _, _, _, error = bench.dry_run(corner, setup, deck, 6e-9, ["v(ckvco)"], "loop_dry")
    assert len(ran) == 1 and error == pytest.approx(0.1, abs=1e-3)


def test_a_run_that_misses_its_dry_run_start_is_repeated(monkeypatch, tmp_path):
    import numpy as np

    class Corner:
        vdd = 0.7
        folder = tmp_path

    dry_edges = [6.5e-9, 10.5e-9]
    runs = {"count": 0}

    def fake_run_started(corner, name, build, shifts, klu_first=True):
        runs["count"] += 1
        deck = build(shifts[0])
        runs.setdefault("names", []).append(name)
        return {}, "", deck, shifts[0]

    def waves_with(edges_at):
        time_axis = np.linspace(0, 20e-9, 200001)
        wave = np.zeros_like(time_axis)
        for edge in edges_at:
            wave[(time_axis >= edge) & (time_axis < edge + 1e-9)] = 0.7
        return time_axis, wave

    outcomes = [[6.5e-9, 10.5e-9], [2.3e-9, 6.7e-9, 10.7e-9], [6.5e-9, 10.5e-9]]

    def fake_read(path, probes):
        if runs["count"] == 0:
            edges_at = dry_edges
        else:
            edges_at = outcomes[runs["count"]]
        time_axis, wave = waves_with(edges_at)
        waves = {probe: np.zeros_like(time_axis) for probe in probes}
        waves["v(ckfb)"] = wave
        if runs["count"] == 0:
            waves["v(ref_src)"], waves["v(ckref)"] = waves_with([1e-9])[1], waves_with([1.02e-9])[1]
            waves["v(ckvco)"] = oscillator(time_axis, 5e9)
            waves["v(ckdiv)"] = oscillator(time_axis, 5e9 / 20)
        return time_axis, waves

    def fake_dry(corner, name, build, shifts, klu_first=True):
        return {}, "", build(shifts[0]), shifts[0]

    calls = {"dry": True}

    def dispatch(corner, name, build, shifts, klu_first=True):
        if calls["dry"]:
            calls["dry"] = False
            return fake_dry(corner, name, build, shifts, klu_first)
        return fake_run_started(corner, name, build, shifts, klu_first)

    monkeypatch.setattr(bench, "run_started", dispatch)
    monkeypatch.setattr(bench, "read_wrdata", fake_read)
    monkeypatch.setattr(bench, "whole_deck", lambda *args: "deck klu")
    # the quiet supply's start is already known, so the one dry run that meets its target is the last
    setup = {"release": 6e-9, "fcw": 20.0, "whole": True, "vlock": 0.3, "curve": CURVE, "quiet_start": 0.7}
    result = bench.settle(Corner, setup, True, 10e-12, 2, "top")
    assert runs["names"] == ["top", "top_again1"]
    assert result["start"] == pytest.approx(10.5e-9 - 10e-12, abs=1e-13)


def test_the_behavioural_oscillator_follows_vctrl_through_the_measured_pole():
    class Corner:
        name = "tt"
        vdd = 0.7

        def preamble(self, title):
            return title + "\n"

    setup = {"fcw": 20.4375, "band": 4, "range": 1, "gain": 19, "code": 0, "vlock": 0.276, "curve": CURVE,
             "pole_hz": 300e6}
    deck = bench.split_deck(Corner(), setup, 1e-9, 6e-9, 60e-9, ["v(ckfb)"])
    lines = deck.splitlines()
    assert "aosc vctrl_ring ckvco_d vco_fit" in lines
    assert "epole vctrl_copy 0 vctrl 0 1" in lines and "rpole vctrl_copy vctrl_ring 1k" in lines
    capacitor = next(line for line in lines if line.startswith("cpole "))
    assert capacitor.split()[1:3] == ["vctrl_ring", "0"]
    assert 1e3 * float(capacitor.split()[3]) == pytest.approx(1 / (2 * 3.141592653589793 * 300e6), rel=1e-6)
    start = next(line for line in lines if line.startswith(".ic v(vctrl)="))
    assert "v(vctrl)=0.27600" in start and "v(vctrl_ring)=0.27600" in start
    # vctrl feeds only the pole's controlled source and the analog cell
    assert [line.split()[0] for line in lines if " vctrl " in f" {line} " and not line.startswith("*")] == ["xanalog", "epole"]


def test_the_compared_model_takes_the_settling_run_pole(capsys):
    setup = {"band": 4, "vlock": 0.276, "curve": CURVE, "pole_hz": 300e6}
    params = bench.comparison_params({"jitter": {}}, setup)
    assert params["vco"]["pole_hz"] == 300e6 and params["vco"]["quiet_start"] == 1.0
    assert "control pole is the settling run's, 300.0 MHz in band 4" in capsys.readouterr().out
