#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import run as model  # noqa: E402
from spicerun import Corner, SimulationError, cpu_seconds  # noqa: E402

ROWS = {
    "bandwidth": ("bw_mhz", "peaking_db"),
    "spur_1_64": ("spur_1_64_dbc", "gain_code_1_64", "skew_code_1_64"),
    "spur_7_16": ("spur_7_16_dbc", "gain_code_7_16", "skew_code_7_16"),
    "monitor": ("monitor_error_pct",),
    "monitor_flag": ("monitor_flag_windows",),
    "cold_start": ("cold_start_us",),
}


def main():
    corner = Corner()
    started = cpu_seconds()
    params, figures, details = characterise.model_parameters(corner)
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
    print(f"bench_cpu_min = {cpu_seconds() / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, model.ModelError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
