#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import budget as noise_budget  # noqa: E402
import characterise  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import run as model  # noqa: E402
from spicerun import Corner, SimulationError, cpu_seconds  # noqa: E402

ROWS = {
    "bandwidth": ("bw_mhz", "peaking_db"),
    "spur_1_64": ("spur_1_64_dbc", "gain_code_1_64", "skew_code_1_64", "spur_1_64_jitter_ps"),
    "spur_7_16": ("spur_7_16_dbc", "gain_code_7_16", "skew_code_7_16", "spur_7_16_jitter_ps"),
    "monitor": ("monitor_error_pct",),
    "monitor_flag": ("monitor_flag_windows",),
    "cold_start": ("cold_start_us",),
    "rate_change": ("rate_window_late_ps", "rate_window_soon_ps", "rate_peak_error_ps_before",
                    "rate_margin_ps_before", "rate_peak_error_ps_plus_lsb", "rate_margin_ps_plus_lsb",
                    "rate_peak_error_ps_plus_0_05_pct", "rate_margin_ps_plus_0_05_pct",
                    "rate_peak_error_ps_plus_0_9_pct", "rate_margin_ps_plus_0_9_pct",
                    "rate_peak_error_ps_minus_0_9_pct", "rate_margin_ps_minus_0_9_pct", "rate_lock_drops"),
    "offset_reach": ("offset_reach_failures", "offset_reach_skew_plus20", "offset_reach_spur_plus20_dbc",
                     "offset_reach_skew_minus20", "offset_reach_spur_minus20_dbc"),
}

# cold starts through LMS convergence, and spurs near a whole-number FCW (design review, findings 22 and 24)
ROWS["cold_converge"] = ("cold_converge_failures",) + tuple(
    f"cold_converge_{figure}_{model.fcw_tag(fcw)}" for fcw in (16.3, 18.2, 20.4375, 22.3, 23.7)
    for figure in ("range", "gain", "trim", "error_pct"))
ROWS["spur_whole"] = ("spur_near_whole_dbc",) + tuple(
    f"{figure}_{tag}" for _, tag in model.NEAR_WHOLE_FCWS
    for figure in ("spur_near_whole_dbc", "near_whole_floor_dbc", "near_whole_gain", "near_whole_trim",
                   "near_whole_range"))


def budget_noise(corner, params):
    """The noise budget at the corner, and the model's seeded noise sized from it."""
    found = noise_budget.measure(corner)
    noise_budget.write_sources(corner.folder / "budget_sources.json", found)
    pump = found["pump"]
    sizes = model.noise_sizes(params, {
        "lines_s": found["jitter_s"], "edge_sigma_s": found["edges"]["sigma_s"],
        "reference_floor_dbc_hz": found["reference_floor_dbc_hz"],
        "pump_psd_a2_hz": found["pump_overlap_band_a2_hz"], "pump_on_time_s": pump["on_time_s"]})
    return found, sizes


def main():
    corner = Corner()
    started = cpu_seconds()
    params, figures, details = characterise.model_parameters(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"char_cpu_min = {(cpu_seconds() - started) / 60:.3f}", flush=True)

    started = cpu_seconds()
    found, sizes = budget_noise(corner, params)
    params["jitter"] = sizes
    params["run"] = params["run"].replace("; no noise", f"; noise sized from the noise budget ({found['run']})")
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    (corner.folder / "characterisation.json").write_text(json.dumps(details, indent=1) + "\n")
    model.check_params(params)
    for name, value in found["jitter_s"].items():
        print(f"budget_{name}_ps = {value * 1e12:.4f}")
    print(f"budget_jitter_ps = {found['total_s'] * 1e12:.4f}")
    print(f"noise_vco_cycle_fs = {sizes['vco_cycle_s'] * 1e15:.3f}")
    print(f"noise_ref_edge_fs = {sizes['ref_edge_s'] * 1e15:.4f}")
    print(f"noise_feedback_edge_fs = {sizes['feedback_edge_s'] * 1e15:.1f}")
    print(f"noise_pump_q_afc = {sizes['pump_q_c'] * 1e18:.3f}")
    print(f"budget_cpu_min = {(cpu_seconds() - started) / 60:.3f}", flush=True)

    # each case's rows are printed as they come, so a case that fails later leaves them standing
    started = cpu_seconds()
    for test, names in ROWS.items():
        outcome = model.run_case(params, test, corner.folder / "model" / test, seed=1)
        missing = [name for name in names if name not in outcome]
        if missing:
            raise model.ModelError(f"case {test} gave no " + ", ".join(missing))
        for name in names:
            print(f"{name} = {float(outcome[name]):.6g}", flush=True)
        if test in ("cold_converge", "spur_whole"):
            print(f"{test}_cpu_s = {outcome['cpu_s']:.2f}", flush=True)
        if test == "spur_7_16":
            # the budget's own FCW, with both calibration loops converged
            jitter = outcome["spur_7_16_jitter_ps"]
            print(f"jitter_ps = {jitter:.4f}")
            print(f"jitter_error_pct = {100 * abs(jitter / (found['total_s'] * 1e12) - 1):.3f}", flush=True)
    print(f"model_cpu_min = {(cpu_seconds() - started) / 60:.3f}")
    print(f"bench_cpu_min = {cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, model.ModelError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
