#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import run as model  # noqa: E402
from spicerun import ROOT, Corner, SimulationError  # noqa: E402

F_REF = characterise.F_REF
# the delay line is trimmed where both spur rows run, near 5.1 GHz
TRIM_FCW = 20.4375
# band search's hardest targets lie between band centres at FCW 19.0 to 19.3
QUIET_FCW = 19.2
# the plan's jitter budget, as the model's typed parameters size it, until the noise budget exists
JITTER_SOURCE = ROOT / "tests" / "cases" / "model_tt.json"
SKEW_STEP = 1e-12
WINDOW = 100e-12
# The 0.1 fF shunt slows the kit cells' extracted nets, so the oscillator, pump and BBPD are measured
# without it. The delay line is measured as the closed-loop decks run it, with their shunt setting,
# because without the shunt its decks stop at ff and fail their settling check at ss.
SHUNT = False

ROWS = {
    "bandwidth": ("bw_mhz", "peaking_db"),
    "spur_1_64": ("spur_1_64_dbc", "gain_code_1_64", "skew_code_1_64"),
    "spur_7_16": ("spur_7_16_dbc", "gain_code_7_16", "skew_code_7_16"),
    "monitor": ("monitor_error_pct",),
    "monitor_flag": ("monitor_flag_windows",),
    "cold_start": ("cold_start_us",),
}


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def commit():
    head = git("log", "-1", "--format=%h")
    if not head:
        return "an unknown commit"
    changes = git("status", "--porcelain")
    return f"commit {head}" + ("" if changes == "" else " with uncommitted changes")


def characterise_corner(corner):
    """The model's parameters at this corner, and the figures worth printing beside the rows."""
    spent = {}

    def timed(name, measure, *args):
        started = cpu_seconds()
        result = measure(*args)
        spent[name] = cpu_seconds() - started
        return result

    curves, pole = timed("vco", characterise.vco_sweep, corner)
    quiet = timed("quiet", characterise.quiet_supply, corner, characterise.choose_band(curves, QUIET_FCW * F_REF))
    pump = timed("pump", characterise.pump_charge, corner, SHUNT)
    offset = timed("bbpd", characterise.bbpd_offset, corner, SHUNT)
    loop_filter = timed("filter", characterise.loop_filter, corner)
    table = timed("dcdl", characterise.dcdl_model_table, corner, 1 / (TRIM_FCW * F_REF), characterise.DCDL_SHUNT)
    line = {key: table[key] for key in ("ranges", "inl_lsb", "trim_range", "trim_gain")}
    try:
        jitter = json.loads(JITTER_SOURCE.read_text())["jitter"]
    except (OSError, ValueError, KeyError) as error:
        raise SimulationError(f"no jitter budget in {JITTER_SOURCE.relative_to(ROOT)}: {error}") from None

    start, stop, points = characterise.FILTER_SWEEP
    params = {
        "run": f"bench model at {corner.name}, {commit()}; every deck on the cells' transistors, "
               f"{'with' if SHUNT else 'without'} the 0.1 fF shunt except the delay line's "
               f"({'with' if characterise.DCDL_SHUNT else 'without'} it): oscillator curves and control pole from "
               f"bench vco's sweep, quiet supply settling in band {quiet['band']}, pump currents, zero-error "
               f"charge and enable charge from PFD, pump and bias with vctrl held, BBPD offset from bench bbpd's search, R1, C1 and C2 "
               f"fitted to the lf cell's impedance from {start:.0e} to {stop:.0e} Hz (fit error "
               f"{100 * loop_filter['fit_error']:.3f} %), vmid from the bias cell in the pump deck, delay-line "
               f"tables and INL driven as in the loop at the trim for FCW {TRIM_FCW}; jitter copied from the "
               f"typed parameters' budget sizes, as no noise budget exists yet",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "f_ref_hz": F_REF,
        "pump": {key: pump[key] for key in ("vctrl_v", "i_up_a", "i_dn_a", "q_zero_c", "q_enable_c")},
        "filter": {"r1_ohm": loop_filter["r1_ohm"], "c1_f": loop_filter["c1_f"], "c2_f": loop_filter["c2_f"],
                   "vmid_v": pump["vmid_v"]},
        "vco": {"bands": [[list(point) for point in curves[band]] for band in range(8)], "pole_hz": pole,
                "quiet_tau_s": quiet["tau_s"], "quiet_start": quiet["start"]},
        "dcdl": line,
        "bbpd": {"offset_s": offset, "skew_step_s": SKEW_STEP, "window_s": WINDOW},
        "jitter": jitter,
    }
    middle = pump["vctrl_v"].index(characterise.VMID)
    figures = {
        "pump_up_ua": pump["i_up_a"][middle] * 1e6,
        "pump_dn_ua": pump["i_dn_a"][middle] * 1e6,
        "pump_q_zero_fc": pump["q_zero_c"][middle] * 1e15,
        "pump_q_enable_fc": pump["q_enable_c"][middle] * 1e15,
        "vmid_v": pump["vmid_v"],
        "ctrl_pole_mhz": pole / 1e6,
        "quiet_supply_tau_us": quiet["quiet_tau_s"] * 1e6,
        "ring_settle_tau_us": quiet["tau_s"] * 1e6,
        "ring_settle_start": quiet["start"],
        "bias_settle_cycles": quiet["settle_cycles"],
        "bbpd_flip_ps": offset * 1e12,
        "lf_r1_kohm": loop_filter["r1_ohm"] / 1e3,
        "lf_c1_pf": loop_filter["c1_f"] * 1e12,
        "lf_c2_pf": loop_filter["c2_f"] * 1e12,
        "lf_fit_error_pct": 100 * loop_filter["fit_error"],
        "trim_range": line["trim_range"],
        "trim_gain": line["trim_gain"],
    }
    for instant, freq in zip(quiet["times_s"], quiet["frequency_hz"]):
        figures[f"quiet_freq_{instant * 1e7:.0f}_pct"] = 100 * freq / quiet["settled_hz"]
    for name, seconds in spent.items():
        figures[f"cpu_{name}_s"] = seconds
    return params, figures, {"quiet": quiet, "pump": pump, "filter": loop_filter, "cpu_s": spent}


def main():
    corner = Corner()
    started = cpu_seconds()
    params, figures, details = characterise_corner(corner)
    (corner.folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    (corner.folder / "characterisation.json").write_text(json.dumps(details, indent=1) + "\n")
    model.check_params(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"char_cpu_min = {(cpu_seconds() - started) / 60:.3f}", flush=True)

    # each case's rows are printed as they come, so a case that fails later leaves them standing
    started = cpu_seconds()
    for test, names in ROWS.items():
        outcome = model.run_case(params, test, corner.folder / "model" / test, seed=1)
        missing = [name for name in names if name not in outcome]
        if missing:
            raise model.ModelError(f"case {test} gave no " + ", ".join(missing))
        for name in names:
            print(f"{name} = {float(outcome[name]):.6g}", flush=True)
    print(f"model_cpu_min = {(cpu_seconds() - started) / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, model.ModelError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
