import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.response import bandwidth  # noqa: E402
from measure.spectrum import spur_dbc  # noqa: E402
from model import run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"


@pytest.fixture(scope="module")
def params():
    return run.load_params(CASE)


def straight_bands(params):
    """The same parameters with two-point band curves, so that Kvco is one number in each band."""
    changed = copy.deepcopy(params)
    changed["vco"]["bands"] = [[curve[0], curve[-1]] for curve in params["vco"]["bands"]]
    return changed


def settled_phase(params, folder, fcw=20.4375, cycles=600):
    figures = run.run_case(params, "settle", folder, fcw=fcw, cycles=cycles, noise=0.0)
    return figures


# parameters

@pytest.mark.parametrize("path, value", [
    (("pump", "i_up_a"), None),
    (("pump", "q_enable_c"), None),
    (("pump", "q_enable_c"), [1e-16]),
    (("filter", "c1_f"), float("nan")),
    (("vco", "pole_hz"), "337e6"),
    (("dcdl", "inl_lsb"), [0.0] * 63),
    (("jitter", "ref_edge_s"), None),
    (("bbpd", "offset_s"), float("inf")),
    (("bbpd", "skew_step_low_s"), None),
    (("bbpd", "skew_step_high_s"), -1.9e-12),
    (("bbpd", "skew_sign"), 0),
])
def test_bad_parameters_fail_loudly(params, path, value):
    broken = copy.deepcopy(params)
    table = broken
    for key in path[:-1]:
        table = table[key]
    if value is None:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    with pytest.raises(run.ModelError):
        run.check_params(broken)


def test_band_curves_must_rise(params):
    broken = copy.deepcopy(params)
    broken["vco"]["bands"][3] = broken["vco"]["bands"][3][::-1]
    with pytest.raises(run.ModelError):
        run.check_params(broken)


def test_parameter_rows_hold_every_value(params):
    rows = {line.split()[0]: line.split()[1:] for line in run.parameter_text(params).splitlines()}
    assert int(rows["dcdl_inl_lsb"][0]) == 64
    assert int(rows["vco_band_7"][0]) == 2 * len(params["vco"]["bands"][7])
    assert float(rows["filter_c1_f"][1]) == pytest.approx(params["filter"]["c1_f"])
    assert float(rows["bbpd_skew_step_high_s"][1]) == pytest.approx(params["bbpd"]["skew_step_high_s"])
    assert float(rows["bbpd_skew_sign"][1]) == params["bbpd"]["skew_sign"]
    full_scale, _ = run.line_tables(params)
    entry = params["dcdl"]["ranges"][2]
    assert full_scale[2][entry["gain"][-1]] == pytest.approx(entry["full_scale_s"][-1])
    assert float(rows["jitter_ref_edge_s"][1]) == pytest.approx(params["jitter"]["ref_edge_s"])
    assert float(run.parameter_text(params, noise=0.0).split("jitter_ref_edge_s 1 ")[1].split()[0]) == 0.0


def test_ring_jitter_from_phase_noise():
    # -85 dBc/Hz at 1 MHz from 5 GHz is sqrt(L df^2 / f0^3) = 0.16 ps a cycle
    assert run.cycle_jitter(-85.0, 1e6, 5e9) == pytest.approx(0.159e-12, rel=0.01)


# noise sized from the budget

BUDGET = {"lines_s": {"ring": 0.69e-12, "ring_rail": 0.64e-12, "oscillator_bias": 3.43e-12, "r1": 0.88e-12,
                      "pump": 0.18e-12, "reference": 0.11e-12, "edges": 1.46e-12, "quantisation": 0.05e-12},
          "edge_sigma_s": 7.45e-12, "reference_floor_dbc_hz": -145.0, "pump_psd_a2_hz": 1.9e-23,
          "pump_on_time_s": 42.3e-12}


def test_reference_floor_as_edge_jitter():
    # -145 dBc/Hz up to 125 MHz is 2 x 10^-14.5 x 125e6 = 7.9e-7 rad^2, so 0.566 ps at 250 MHz
    assert run.reference_edge_jitter(-145.0, 250e6) == pytest.approx(0.566e-12, rel=1e-3)
    assert run.reference_edge_jitter(-139.0, 250e6) / run.reference_edge_jitter(-145.0, 250e6) == \
        pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_pump_noise_as_charge():
    # 1.9e-23 A^2/Hz over 42.3 ps holds 1.9e-23 / 2 x 42.3e-12 C^2, 0.020 fC rms
    assert run.pump_charge_noise(1.9e-23, 42.3e-12) == pytest.approx(20.05e-18, rel=1e-3)
    with pytest.raises(run.ModelError):
        run.pump_charge_noise(1.9e-23, 0.0)


def test_period_jitter_far_above_a_slow_loop_is_a_random_walk(params):
    # with the pump a thousandth as strong the loop's bandwidth falls near 100 kHz, so from 1 MHz up the
    # output carries the free-running f0 / (2 pi^2 f^2) per s^2 of period jitter
    slow = copy.deepcopy(params)
    slow["pump"]["i_up_a"] = [value / 1000 for value in slow["pump"]["i_up_a"]]
    slow["pump"]["i_dn_a"] = [value / 1000 for value in slow["pump"]["i_dn_a"]]
    f0 = 20.4375 * 250e6
    free = math.sqrt(f0 / (2 * math.pi ** 2) * (1 / 1e6 - 1 / 125e6))
    assert run.oscillator_share(slow) == pytest.approx(free, rel=0.01)
    # the real loop takes away what lies inside its bandwidth
    assert run.oscillator_share(params) < 0.9 * free


def test_noise_sizes_take_the_budget(params):
    sizes = run.noise_sizes(params, BUDGET)
    oscillator = math.sqrt(0.69 ** 2 + 0.64 ** 2 + 3.43 ** 2 + 0.88 ** 2) * 1e-12
    assert sizes["vco_cycle_s"] * run.oscillator_share(params) == pytest.approx(oscillator, rel=1e-9)
    assert sizes["feedback_edge_s"] == 7.45e-12
    assert sizes["ref_edge_s"] == pytest.approx(0.566e-12, rel=1e-3)
    assert sizes["pump_q_c"] == pytest.approx(20.05e-18, rel=1e-3)

    # twice the oscillator's lines give twice its period jitter, and the pump's line plays no part there
    doubled = copy.deepcopy(BUDGET)
    doubled["lines_s"] = {name: value * (2 if name in run.OSCILLATOR_LINES else 1)
                          for name, value in BUDGET["lines_s"].items()}
    doubled["lines_s"]["pump"] = 5e-12
    assert run.noise_sizes(params, doubled)["vco_cycle_s"] == pytest.approx(2 * sizes["vco_cycle_s"], rel=1e-9)


@pytest.mark.parametrize("change", ["no_bias_line", "no_edges", "garbled_floor"])
def test_a_budget_short_of_a_source_fails(params, change):
    broken = copy.deepcopy(BUDGET)
    if change == "no_bias_line":
        del broken["lines_s"]["oscillator_bias"]
    elif change == "no_edges":
        del broken["edge_sigma_s"]
    else:
        broken["reference_floor_dbc_hz"] = "-145"
    with pytest.raises(run.ModelError):
        run.noise_sizes(params, broken)


# loop against its closed form and its known offsets

def test_bandwidth_matches_the_closed_form(params, tmp_path):
    # the closed form includes the replica-bias pole; leaving it out moves the bandwidth by about 1 %,
    # since the pole sits 100 times above it
    linear = straight_bands(params)
    figures = run.run_case(linear, "bandwidth", tmp_path, spread=())
    frequencies = np.geomspace(0.1e6, 60e6, 600)
    bw, peaking = bandwidth(frequencies, run.closed_form(linear, 20.0, frequencies))
    bare, _ = bandwidth(frequencies, run.closed_form(linear, 20.0, frequencies, pole=False))
    assert abs(bare / bw - 1) < 0.02
    assert figures["bw_mhz"] * 1e6 == pytest.approx(bw, rel=0.03)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=0.2)


def test_bandwidth_follows_the_pump_current(params, tmp_path):
    linear = straight_bands(params)
    weak = copy.deepcopy(linear)
    for key in ("i_up_a", "i_dn_a"):
        weak["pump"][key] = [current / 2 for current in weak["pump"][key]]
    strong = run.run_case(linear, "bandwidth", tmp_path / "strong", spread=())["bw_mhz"]
    halved = run.run_case(weak, "bandwidth", tmp_path / "weak", spread=())["bw_mhz"]
    assert 0.45 < halved / strong < 0.75


def pump_offset(params, fcw=20.4375):
    """ckfb - ckref at which the pump's net charge at the lock voltage is cancelled."""
    target = fcw * params["f_ref_hz"]
    band = run.choose_band(params, target)
    volt = run.lock_voltage(params, band, target)
    pump = params["pump"]
    charge = np.interp(volt, pump["vctrl_v"], pump["q_zero_c"])
    # a net up charge is cancelled by ckfb leading, where the down current flows
    current = np.interp(volt, pump["vctrl_v"], pump["i_dn_a"] if charge > 0 else pump["i_up_a"])
    return -charge / current


def test_lock_phase_is_the_pump_offset(params, tmp_path):
    figures = settled_phase(params, tmp_path / "up")
    expected = pump_offset(params)
    assert figures["first_error_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["settled_error_ps"] * 1e-12 == pytest.approx(expected, abs=0.1e-12)

    flipped = copy.deepcopy(params)
    flipped["pump"]["q_zero_c"] = [-charge for charge in params["pump"]["q_zero_c"]]
    figures = settled_phase(flipped, tmp_path / "down")
    assert np.sign(pump_offset(flipped)) == -np.sign(expected)
    assert figures["settled_error_ps"] * 1e-12 == pytest.approx(pump_offset(flipped), abs=0.1e-12)


def test_enable_charge_moves_the_first_comparison(params, tmp_path):
    """An up charge on the comparison that turns the pump on speeds the oscillator, so ckfb comes
    earlier in the cycles after it; the settled phase does not move."""
    runs = {}
    for name, charge in (("none", 0.0), ("up", 1.5e-15), ("down", -1.5e-15)):
        changed = copy.deepcopy(params)
        changed["pump"]["q_enable_c"] = [charge] * len(params["pump"]["vctrl_v"])
        runs[name] = run.run_case(changed, "settle", tmp_path / name, fcw=20.4375, cycles=300, noise=0.0)
    first = {name: np.asarray(figures["pfd_error_s"]) for name, figures in runs.items()}
    assert first["none"][0] == pytest.approx(first["up"][0], abs=1e-15)
    assert first["up"][4] < first["none"][4] - 1e-12 < first["down"][4] - 2e-12
    for name in ("up", "down"):
        assert runs[name]["settled_error_ps"] == pytest.approx(runs["none"]["settled_error_ps"], abs=0.05)


def line_spur(params, folder, scale):
    """Spur at 20.4375 with the calibration loops held at the trimmed gain and the line scaled."""
    fcw = 20.4375
    changed = copy.deepcopy(params)
    changed["dcdl"]["inl_lsb"] = [0.0] * 64
    period = 1 / (fcw * params["f_ref_hz"])
    trim_range, gain = run.trim_line(params, period)
    full_scale, _ = run.line_tables(params)
    factor = scale * period / full_scale[trim_range][gain]
    for entry in changed["dcdl"]["ranges"]:
        entry["full_scale_s"] = [value * factor for value in entry["full_scale_s"]]
    preset = run.preset_lines(changed, fcw, gain=gain, trim_range=trim_range)
    first, release, _ = run.aligned_start(changed, preset, folder, 0.0, noise=0.0)
    result = run.run_case(changed, "script", folder, noise=0.0, script=preset + [
        f"reference {first:.6e}", f"release {release:.6e}", "cycles 4096", "finish"])["run"]
    phase = run.output_phase(result, fcw, 4096 - 2048, 4096)
    return spur_dbc(phase, params["f_ref_hz"], params["f_ref_hz"] / 16)


def test_delay_line_cancels_the_divider(params, tmp_path):
    exact = line_spur(params, tmp_path / "exact", 1.0)
    long = line_spur(params, tmp_path / "long", 1.05)
    assert exact < -70
    assert long > exact + 20


def mean_step(params):
    return (params["bbpd"]["skew_step_low_s"] + params["bbpd"]["skew_step_high_s"]) / 2


def test_offset_loop_follows_the_bbpd_offset(params, tmp_path):
    def skew(offset):
        changed = copy.deepcopy(params)
        changed["bbpd"]["offset_s"] = offset
        preset = run.preset_lines(changed, 20.4375, gain=None)
        first, release, _ = run.aligned_start(changed, preset, tmp_path / f"{offset:.3g}", 0.0)
        result = run.run_case(changed, "script", tmp_path / f"{offset:.3g}", script=preset + [
            f"reference {first:.6e}", f"release {release:.6e}", "cycles 1024", "write 2 4",
            "cycles 20000", "finish"])["run"]
        return result.cycles["skew"][-4000:].mean()

    # the threshold is offset - (skew - 32) x step, so 10 ps less offset needs 10 ps / step less skew
    centre = skew(params["bbpd"]["offset_s"])
    lower = skew(params["bbpd"]["offset_s"] - 10e-12)
    assert centre - lower == pytest.approx(10e-12 / mean_step(params), abs=1.5)


def locks_with_window(params, folder, late, soon):
    changed = copy.deepcopy(params)
    changed["bbpd"]["window_late_s"] = late
    changed["bbpd"]["window_soon_s"] = soon
    preset = run.preset_lines(changed, 20.4375)
    first_edge, release, _ = run.aligned_start(changed, preset, folder, 0.0, noise=0.0)
    result = run.run_case(changed, "script", folder, noise=0.0, script=preset + [
        f"reference {first_edge:.6e}", f"release {release:.6e}", "cycles 1500", "finish"])["run"]
    return bool(result.cycles["lock"][-1]), float(np.mean(result.pfd["error"][-64:]))


def test_window_edges_are_taken_each_on_its_side(params, tmp_path):
    # the preset loop settles with ckfb a few ps early, so a 1 ps early edge keeps it out of the window
    locked, settled = locks_with_window(params, tmp_path / "wide_early", 1e-12, 100e-12)
    assert settled < -1e-12 and locked
    locked, _ = locks_with_window(params, tmp_path / "narrow_early", 100e-12, 1e-12)
    assert not locked


def test_a_cold_start_converges_to_the_trim(params, tmp_path):
    figures = run.run_case(params, "cold_converge", tmp_path, fcws=(20.4375,))
    assert figures["cold_converge_failures"] == 0
    assert abs(figures["cold_converge_gain_20p4375"] - figures["cold_converge_trim_20p4375"]) < 2


def test_offset_reach_moves_the_skew_both_ways(params, tmp_path):
    figures = run.run_case(params, "offset_reach", tmp_path)
    assert figures["offset_reach_failures"] == 0
    moved = figures["offset_reach_skew_plus20"] - figures["offset_reach_skew_minus20"]
    assert moved == pytest.approx(40e-12 / mean_step(params), abs=2)


def test_offset_beyond_reach_counts_a_failure(params, tmp_path):
    # 60 ps is 40 codes of 1.5 ps, past the top rail, and the spur alone can still pass
    figures = run.run_case(params, "offset_reach", tmp_path, moves=(("plus60", 60e-12),))
    assert figures["offset_reach_failures"] == 1
    assert figures["offset_reach_skew_plus60"] == run.SKEW_CODES - 1


# cases of the rows

def test_cold_start_locks(params, tmp_path):
    figures = run.run_case(params, "cold_start", tmp_path, fcws=[19.0])
    assert 3 < figures["cold_start_us"] < 15


def test_monitor_reads_the_oscillator(params, tmp_path):
    figures = run.run_case(params, "monitor", tmp_path, fcws=(20.4375,))
    assert figures["monitor_error_pct"] < 0.05


def test_short_line_reports_cal_fail(params, tmp_path):
    assert run.run_case(params, "cal_fail", tmp_path)["cal_fail"] == 1


def test_unlocked_case_fails(params, tmp_path):
    # the band curves far above every FCW leave band search nothing to lock to
    fast = copy.deepcopy(params)
    fast["vco"]["bands"] = [[[volt, 3 * freq] for volt, freq in curve] for curve in params["vco"]["bands"]]
    with pytest.raises(run.ModelError):
        run.run_case(fast, "cold_start", tmp_path, fcws=[20.0], limit_cycles=4000)


def test_command_line(tmp_path):
    command = [sys.executable, str(ROOT / "model" / "run.py"), "--params", str(CASE), "--out", str(tmp_path)]
    result = subprocess.run(command + ["--test", "cold_start"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cold_start_us = " in result.stdout

    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:-40])
    result = subprocess.run(command[:3] + [str(garbled), "--test", "cold_start"], capture_output=True, text=True)
    assert result.returncode != 0
    missing = tmp_path / "missing.json"
    broken = json.loads(CASE.read_text())
    del broken["vco"]["quiet_tau_s"]
    missing.write_text(json.dumps(broken))
    result = subprocess.run(command[:3] + [str(missing), "--test", "cold_start"], capture_output=True, text=True)
    assert result.returncode != 0 and "quiet_tau_s" in result.stderr
    result = subprocess.run(command + ["--test", "no_such_case"], capture_output=True, text=True)
    assert result.returncode != 0
