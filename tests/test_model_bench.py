import importlib.util
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402

TYPED = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())
CORNER = SimpleNamespace(name="ss", vdd=0.665, temp=125)


@pytest.fixture
def measured(monkeypatch):
    curves = {band: [tuple(point) for point in TYPED["vco"]["bands"][band]] for band in range(8)}
    pump = {"vctrl_v": [0.22, 0.31, 0.40], "i_up_a": [26e-6, 27e-6, 26.5e-6], "i_dn_a": [25e-6, 26e-6, 25.5e-6],
            "q_zero_c": [6e-17, 9e-17, 1.1e-16], "q_enable_c": [4e-16, 5e-16, 6e-16], "vmid_v": 0.31,
            "skew_s": [-10e-12, -7.5e-12, -7.6e-12], "points": [], "cpu_s": [41.0, 43.0, 42.0],
            "skew_cpu_s": 6.0}
    quiet = {"band": 3, "times_s": [1e-6, 1.5e-6, 2e-6, 2.5e-6], "quiet_v": [0.49, 0.57, 0.61, 0.64],
             "frequency_hz": [3.2e9, 3.9e9, 4.3e9, 4.4e9], "settled_hz": 4.5e9, "final_v": 0.66,
             "quiet_tau_s": 0.76e-6, "tau_s": 0.78e-6, "start": 0.01, "settle_cycles": 951}
    loop_filter = {"r1_ohm": 4025.0, "c1_f": 136e-12, "c2_f": 1.72e-12, "zero_hz": 2.9e5, "pole_hz": 2.3e7,
                   "fit_error": 2e-5}
    table = dict(TYPED["dcdl"], full_scale_s=196e-12, code_memory_s=0.02e-12)

    def pump_charge_in_loop(corner, line, volts):
        assert line is table
        return dict(pump, vctrl_v=list(volts))

    def bbpd_offset(corner):
        return {"offset_s": -1.5e-12, "window_late_s": 99e-12, "window_soon_s": 87e-12,
                "skew_step_low_s": 1.8e-12, "skew_step_high_s": 1.9e-12, "skew_sign": 1, "trim_delay_s": 165e-12}

    def dcdl_model_table(corner, period):
        return table

    monkeypatch.setattr(characterise, "vco_sweep", lambda corner: (curves, 3.1e8))
    monkeypatch.setattr(characterise, "quiet_supply", lambda corner, band: quiet)
    monkeypatch.setattr(characterise, "pump_charge_in_loop", pump_charge_in_loop)
    monkeypatch.setattr(characterise, "bbpd_offset", bbpd_offset)
    monkeypatch.setattr(characterise, "loop_filter", lambda corner: loop_filter)
    monkeypatch.setattr(characterise, "dcdl_model_table", dcdl_model_table)
    return {"pump": pump, "filter": loop_filter}


def test_parameters_take_the_measurements(measured):
    params, figures, _ = characterise.model_parameters(CORNER)
    bench.model.check_params(params)
    pump = measured["pump"]
    assert params["filter"] == {"r1_ohm": 4025.0, "c1_f": 136e-12, "c2_f": 1.72e-12, "vmid_v": 0.31}
    assert params["pump"]["i_up_a"] == pump["i_up_a"]
    assert params["pump"]["i_dn_a"] == pump["i_dn_a"]
    assert params["pump"]["q_zero_c"] == pump["q_zero_c"]
    assert params["pump"]["q_enable_c"] == pump["q_enable_c"]
    assert params["bbpd"]["offset_s"] == -1.5e-12
    assert params["bbpd"]["window_late_s"] == 99e-12 and params["bbpd"]["window_soon_s"] == 87e-12
    assert params["bbpd"]["skew_step_low_s"] == 1.8e-12 and params["bbpd"]["skew_step_high_s"] == 1.9e-12
    assert params["bbpd"]["skew_sign"] == 1
    assert params["vco"]["quiet_tau_s"] == 0.78e-6 and params["vco"]["quiet_start"] == 0.01
    assert params["jitter"] == characterise.NO_NOISE
    assert figures["pump_up_ua_31"] == pytest.approx(27.0) and figures["pump_dn_ua_31"] == pytest.approx(26.0)
    assert figures["pump_enable_fc"] == pytest.approx(0.6)
    assert figures["pump_skew_ps_31"] == pytest.approx(-7.5)
    assert figures["lf_r1_kohm"] == pytest.approx(4.025) and figures["lf_c1_pf"] == pytest.approx(136.0)
    assert figures["lf_c2_pf"] == pytest.approx(1.72)
    assert figures["bias_settle_cycles"] == 951
    assert figures["quiet_freq_10_pct"] == pytest.approx(100 * 3.2 / 4.5)


def test_the_run_names_what_was_measured(measured):
    params, _, _ = characterise.model_parameters(CORNER)
    assert "shunt" not in params["run"]
    assert "driven as in the loop" in params["run"]
    assert "at ss" in params["run"] and "impedance" in params["run"]


def test_the_passive_scales_are_not_applied_twice(measured, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.85")
    params, _, _ = characterise.model_parameters(CORNER)
    assert params["filter"]["r1_ohm"] == 4025.0 and params["filter"]["c1_f"] == 136e-12


def test_a_failed_filter_fit_stops_the_bench(measured, monkeypatch):
    def garbled(corner):
        raise characterise.SimulationError("the impedance departs from the filter's form")

    monkeypatch.setattr(characterise, "loop_filter", garbled)
    with pytest.raises(characterise.SimulationError):
        characterise.model_parameters(CORNER)


@pytest.mark.parametrize("status, expected", [("", "commit abc1234"),
                                              (" M spice/lf.sp", "commit abc1234 with uncommitted changes"),
                                              (None, "commit abc1234 with uncommitted changes")])
def test_the_run_names_its_commit(monkeypatch, status, expected):
    answers = {"log": "abc1234", "status": status}
    monkeypatch.setattr(characterise, "git", lambda *words: answers[words[0]])
    assert characterise.commit() == expected


def test_a_tree_without_history_is_named_so(monkeypatch):
    monkeypatch.setattr(characterise, "git", lambda *words: None)
    assert characterise.commit() == "an unknown commit"


def test_the_loop_runs_the_pump_where_the_model_reads_it(measured):
    params, _, _ = characterise.model_parameters(CORNER, pump_volts=characterise.pump_voltages(0.276),
                                                 oscillator=False)
    assert params["pump"]["vctrl_v"] == [0.22, 0.31]
    assert "vco" not in params


@pytest.mark.parametrize("vctrl, expected", [(0.276, [0.22, 0.31]), (0.342, [0.31, 0.40]), (0.31, [0.22, 0.31]),
                                             (0.20, [0.22, 0.31]), (0.45, [0.31, 0.40])])
def test_the_pump_points_bracket_the_lock_voltage(vctrl, expected):
    assert characterise.pump_voltages(vctrl) == expected
