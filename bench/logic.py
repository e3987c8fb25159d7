#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run as model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
FRACTION = 1 << 20

STATUS = 3
RUN_FCW_LOW, RUN_FCW_HIGH = 6, 7
SEQ_SEARCH, SEQ_TRACK = 2, 4

# full-scale error that the gain loop must reach (design review, finding 10)
GAIN_LIMIT_PCT = 0.7
SETTLE_CYCLES = 1024
CONVERGE_CYCLES = 49152
WINDOW_CYCLES = 8192
LOCK_LIMIT = 15000
SKEW_TOLERANCE = 2.5


class CaseFailure(RuntimeError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def period_of(params, fcw):
    return 1.0 / (fcw * params["f_ref_hz"])


def full_scale(params, line_range, gain):
    table = params["dcdl"]["ranges"][int(line_range)]
    return float(np.interp(gain, table["gain"], table["full_scale_s"]))


def gain_for(params, line_range, target):
    """Gain code of line_range whose full scale is target, or None outside the table."""
    table = params["dcdl"]["ranges"][line_range]
    scale = np.asarray(table["full_scale_s"])
    if not scale.min() <= target <= scale.max():
        return None
    return int(round(float(np.interp(target, scale, table["gain"]))))


def frequency_ratio(run, start, stop):
    """VCO cycles per reference cycle over the logged cycles start to stop."""
    cycles = run.cycles
    index = np.flatnonzero((cycles["cycle"] >= start) & (cycles["cycle"] < stop))
    check(index.size > 100, f"only {index.size} cycles logged from {start} to {stop}")
    slope = np.polyfit(cycles["cycle"][index], cycles["phase"][index], 1)[0]
    return float(slope)


def status_words(run, start, stop=float("inf")):
    """STATUS words read on the cycles from start to stop, in seconds (the script watches STATUS)."""
    cycles = run.cycles
    keep = (cycles["instant"] > start) & (cycles["instant"] < stop) & (cycles["watch"] == STATUS)
    return cycles["rdata"][keep].astype(int)


def sequencer(words):
    return (words >> 5) & 7


def preset_head(params, fcw, folder, gain=None, seed=1):
    preset = model.preset_lines(params, fcw, gain=gain)
    first_edge, release, _ = model.aligned_start(params, preset, folder, 0.0, seed)
    return preset + [f"reference {first_edge:.6e}", f"release {release:.6e}"]


def run_script(params, folder, script, seed=1):
    return model.run_case(params, "script", folder, seed, script=script)["run"]


def control_writes(run):
    """Writes to CONTROL as (cycle, instant, data); a write event's level holds its address and data."""
    found = []
    for event, cycle, instant, level in run.events:
        fields = level.split()
        if event == "write" and len(fields) == 2 and int(fields[0]) == model.CONTROL:
            found.append((cycle, instant, int(fields[1])))
    return found


def commit_lines(fcw, hold=0):
    word = round(fcw * FRACTION)
    return [f"write {model.FCW_LOW} {word & 0xffff}", f"write {model.FCW_HIGH} {word >> 16}",
            f"write {model.CONTROL} {model.COMMIT | hold}"]


# calibration loops

def converged(params, run, fcw, name):
    """Gain and skew over the last window: returns (full-scale error %, mean gain, mean skew)."""
    cycles = run.cycles
    stop = int(cycles["cycle"][-1])
    window = cycles["cycle"] >= stop - WINDOW_CYCLES
    check(not cycles["cal_fail"][window].any(), f"{name}: cal_fail set")
    ranges = cycles["range"][window]
    check(ranges.min() == ranges.max(), f"{name}: range moved in the last window")
    gains = cycles["gain"][window]
    check(gains.max() - gains.min() <= 3, f"{name}: gain still moving ({gains.min():.0f} to {gains.max():.0f})")
    error = 100 * (full_scale(params, ranges[0], gains.mean()) / period_of(params, fcw) - 1)
    check(abs(error) <= GAIN_LIMIT_PCT,
          f"{name}: full scale {error:+.2f} % from one period at gain {gains.mean():.2f}, range {ranges[0]:.0f}")
    return error, float(gains.mean()), float(cycles["skew"][window].mean())


def skew_expected(params, run):
    """The skew at which the decisions split evenly at the run's own lock phase, from the bench's offset."""
    bbpd = params["bbpd"]
    errors = run.pfd["error"][-WINDOW_CYCLES:]
    return model.skew_for_threshold(bbpd, float(np.mean(errors)))


def lms_case(params, folder, fcw, start, offset_s=0.0):
    name = folder.name
    params = json.loads(json.dumps(params))
    params["bbpd"]["offset_s"] += offset_s
    trimmed_range, trimmed_gain = model.trim_line(params, period_of(params, fcw))
    if start == "mid":
        gain = model.MID_GAIN
    else:
        gain = gain_for(params, trimmed_range, 1.08 * period_of(params, fcw))
        check(gain is not None, f"{name}: no gain of range {trimmed_range} is 8 % long")
    head = preset_head(params, fcw, folder, gain=gain)
    run = run_script(params, folder, head + [f"cycles {SETTLE_CYCLES}", f"write {model.CONTROL} 0",
                                             f"cycles {CONVERGE_CYCLES}", "finish"])
    error, gain_mean, skew_mean = converged(params, run, fcw, name)
    if start == "high":
        check(gain_mean < gain - 1, f"{name}: gain did not fall from {gain} ({gain_mean:.1f})")
    expected = skew_expected(params, run)
    check(abs(skew_mean - expected) <= SKEW_TOLERANCE,
          f"{name}: skew {skew_mean:.1f}, expected {expected:.1f} from the lock phase and the offset")
    return f"gain {gain} -> {gain_mean:.1f} (trim {trimmed_gain}), full scale {error:+.2f} %, skew {skew_mean:.1f}"


# sequencer and registers

def cold_run(params, folder, fcw, tail, hold=0):
    lines = model.cold_lines(fcw, hold=hold)
    return run_script(params, folder, [lines[0], f"watch {STATUS}"] + lines[1:] + tail)


def locked_at(run, fcw, name, after=0.0):
    locked = run.first("lock", after=after)
    check(locked is not None, f"{name}: no lock")
    return locked


def check_frequency(run, fcw, start, stop, name):
    ratio = frequency_ratio(run, start, stop)
    check(abs(ratio / fcw - 1) < 2e-4, f"{name}: runs at {ratio:.5f}, not {fcw}")


def held_run(params, folder, fcw, why):
    """A cold start that must lock and then hold the gain at mid-code: the run, its lock and the cycles after."""
    name = folder.name
    run = cold_run(params, folder, fcw, [f"until lock {LOCK_LIMIT}", "cycles 24576", "finish"])
    locked = locked_at(run, fcw, name)
    cycles = run.cycles
    after = cycles["instant"] > locked[1]
    check(not cycles["cal_fail"].any(), f"{name}: cal_fail set")
    check(cycles["lock"][after][-1] == 1, f"{name}: lock lost")
    gains = cycles["gain"][after]
    check(gains.min() == gains.max() == model.MID_GAIN,
          f"{name}: gain moved ({gains.min():.0f} to {gains.max():.0f}) {why}")
    end = int(cycles["cycle"][-1])
    check_frequency(run, fcw, end - 4096, end, name)
    return run, locked, after


def hold_case(params, folder, fcw):
    run, locked, _ = held_run(params, folder, fcw, "although r' barely moves")
    return f"locked after {1e6 * (locked[1] - run.first('release')[1]):.1f} us, gain held at {model.MID_GAIN}"


def cold_whole_case(params, folder, fcw):
    """A cold start at a whole-number FCW keeps the gain at mid-code and the range the rule picked."""
    name = folder.name
    run, locked, after = held_run(params, folder, fcw, "at a whole-number FCW")
    ranges = run.cycles["range"][after]
    band = model.choose_band(params, fcw * params["f_ref_hz"])
    picked = model.range_rule(fcw, band)
    check(ranges.min() == ranges.max() == picked,
          f"{name}: range {ranges.min():.0f} to {ranges.max():.0f}, the rule picks {picked} for band {band}")
    check(not np.any((status_words(run, locked[1]) >> 13) & 1), f"{name}: STATUS reports a converged gain")
    return f"gain held at {model.MID_GAIN}, range {picked} (band {band}), lock held, no cal_fail"


def commit_locked_case(params, folder):
    name = folder.name
    first, second = 20.4375, 21.3
    run = cold_run(params, folder, first, [f"until lock {LOCK_LIMIT}", "cycles 600"] + commit_lines(second)
                   + ["cycles 16", f"until lock {LOCK_LIMIT}", "cycles 4096", "finish"])
    locked = locked_at(run, first, name)
    commits = control_writes(run)
    check(len(commits) == 2, f"{name}: {len(commits)} commits logged")
    moved = commits[1][1]
    states = sequencer(status_words(run, moved))
    check(states.size > 0 and SEQ_SEARCH in states[:8], f"{name}: band search not restarted by the commit")
    relocked = locked_at(run, second, name, after=moved)
    end = int(run.cycles["cycle"][-1])
    check_frequency(run, second, end - 3000, end, name)
    return (f"locked at {first} after cycle {locked[0]}, committed {second}, locked again "
            f"{relocked[0] - commits[1][0]} cycles later")


def commit_search_case(params, folder):
    name = folder.name
    first, second = 20.4375, 18.7
    run = cold_run(params, folder, first, ["cycles 1220"] + commit_lines(second)
                   + [f"until lock {LOCK_LIMIT}", "cycles 4096", "finish"])
    commits = control_writes(run)
    check(len(commits) == 2, f"{name}: {len(commits)} commits logged")
    moved = commits[1][1]
    period = 1 / params["f_ref_hz"]
    # the port reads the written registers during the three writes, so STATUS is taken before them
    before = sequencer(status_words(run, moved - 16 * period, moved - 7 * period))
    check(before.size > 0 and np.all(before == SEQ_SEARCH), f"{name}: the commit did not land in band search")
    cycles = run.cycles
    restarted = cycles["band"][(cycles["instant"] > moved) & (cycles["instant"] < moved + 8 * period)]
    check(np.any(restarted == 4), f"{name}: band search did not start again from band 4")
    locked = locked_at(run, second, name, after=moved)
    end = int(run.cycles["cycle"][-1])
    check_frequency(run, second, end - 3000, end, name)
    return f"committed {second} in band search, locked {locked[0] - commits[1][0]} cycles later"


def refused_case(params, folder):
    name = folder.name
    fcw = 20.4375
    run = cold_run(params, folder, fcw, [f"until lock {LOCK_LIMIT}", "cycles 600"] + commit_lines(24.5)
                   + ["cycles 2048"] + commit_lines(15.5) + ["cycles 2048", "finish"])
    locked_at(run, fcw, name)
    commits = control_writes(run)
    check(len(commits) == 3, f"{name}: {len(commits)} commits logged")
    for commit in commits[1:]:
        words = status_words(run, commit[1])[4:64]
        check(words.size > 0 and np.all(words & 0x8), f"{name}: refusal not reported after cycle {commit[0]}")
        check(np.all(sequencer(words) == SEQ_TRACK), f"{name}: the sequencer left track on a refused FCW")
    cycles = run.cycles
    after = cycles["instant"] > commits[1][1]
    check(np.all(cycles["lock"][after] == 1), f"{name}: lock lost on a refused FCW")
    end = int(cycles["cycle"][-1])
    check_frequency(run, fcw, end - 3000, end, name)
    return "24.5 and 15.5 refused, lock and FCW kept"


# fine rate changes (design review, findings 21 and 36)

RATE_FCW = 20.4375
RATE_SETTLE_CYCLES = 2000
RATE_FREQUENCY_CYCLES = 256
RATE_AFTER_CYCLES = 7168


def rate_target(change):
    """The FCW after a change of the running 20.4375: one LSB when change is None, else a fraction."""
    if change is None:
        return RATE_FCW + 1 / FRACTION
    return round(RATE_FCW * (1 + change) * FRACTION) / FRACTION


def rate_run(params, folder, target, tail):
    head = preset_head(params, RATE_FCW, folder)
    return run_script(params, folder, head[:1] + [f"watch {STATUS}"] + head[1:]
                      + ["cycles 1024", f"write {model.CONTROL} 0", f"until lock {LOCK_LIMIT}", "cycles 1024"]
                      + commit_lines(target) + tail)


def rate_commit(run, name):
    commits = [write for write in control_writes(run) if write[2] & model.COMMIT]
    check(len(commits) == 1, f"{name}: {len(commits)} commits logged")
    cycles = run.cycles
    check(cycles["lock"][cycles["cycle"] == commits[0][0] - 1].all(), f"{name}: not locked before the commit")
    return commits[0]


def rate_fine_case(params, folder, change):
    name = folder.name
    target = rate_target(change)
    run = rate_run(params, folder, target, [f"cycles {RATE_AFTER_CYCLES}", "finish"])
    cycle, instant, _ = rate_commit(run, name)
    cycles = run.cycles
    after = cycles["instant"] > instant
    check(cycles["lock"][after].all(), f"{name}: lock dropped after the commit")
    check(not cycles["mon_flag"].any(), f"{name}: the monitor flagged")
    for column in ("band", "range"):
        kept = cycles[column][cycles["cycle"] >= cycle - 1]
        check(kept.min() == kept.max(), f"{name}: {column} moved")
    states = sequencer(status_words(run, instant))
    check(states.size > 0 and np.all(states == SEQ_TRACK), f"{name}: the sequencer left track")
    stop = cycle + RATE_SETTLE_CYCLES
    check_frequency(run, target, stop - RATE_FREQUENCY_CYCLES, stop, name)
    pending = int(np.sum((status_words(run, instant) >> 4) & 1))
    errors = np.abs(run.pfd["error"][run.pfd["reference"] > instant])
    return (f"{RATE_FCW} -> {target:.6f}, lock held, peak phase error {1e12 * errors.max():.1f} ps, "
            f"pending {pending} cycles, {frequency_ratio(run, stop - RATE_FREQUENCY_CYCLES, stop):.6f} "
            f"at {RATE_SETTLE_CYCLES} cycles")


def rate_coarse_case(params, folder, change):
    name = folder.name
    target = rate_target(change)
    run = rate_run(params, folder, target, ["cycles 16", f"until lock {LOCK_LIMIT}", "cycles 4096", "finish"])
    cycle, instant, _ = rate_commit(run, name)
    states = sequencer(status_words(run, instant))
    check(states.size > 0 and SEQ_SEARCH in states[:8], f"{name}: band search not restarted by the commit")
    relocked = locked_at(run, target, name, after=instant)
    end = int(run.cycles["cycle"][-1])
    check_frequency(run, target, end - 3000, end, name)
    return f"{RATE_FCW} -> {target:.6f}, band search restarted, locked again {relocked[0] - cycle} cycles later"


# monitor and calibration failure

def monitor_case(params, folder):
    figures = model.run_case(params, "monitor_flag", folder)
    windows = figures["monitor_flag_windows"]
    check(0 < windows <= 1.0, f"monitor: flagged after {windows:.2f} windows, more than one")
    return f"0.5 % error mid-window flagged within {windows:.2f} windows"


def cal_fail_case(params, folder):
    figures = model.run_case(params, "cal_fail", folder)
    check(figures.get("cal_fail") == 1, "cal_fail: calibration did not report failure")
    return f"cal_fail after {figures['cal_fail_us']:.1f} us"


CASES = [
    ("lms_7_16_mid", lambda p, f: lms_case(p, f, 20.4375, "mid")),
    ("lms_7_16_high", lambda p, f: lms_case(p, f, 20.4375, "high")),
    ("lms_1_64_mid", lambda p, f: lms_case(p, f, 20 + 1 / 64, "mid")),
    ("lms_1_64_high", lambda p, f: lms_case(p, f, 20 + 1 / 64, "high")),
    ("whole_fcw_20", lambda p, f: hold_case(p, f, 20.0)),
    ("fcw_20_plus_lsb", lambda p, f: hold_case(p, f, 20 + 1 / FRACTION)),
    ("commit_locked", commit_locked_case),
    ("commit_in_search", commit_search_case),
    ("refused_fcw", refused_case),
    ("offset_plus_10ps", lambda p, f: lms_case(p, f, 20 + 1 / 64, "mid", offset_s=10e-12)),
    ("offset_minus_10ps", lambda p, f: lms_case(p, f, 20 + 1 / 64, "mid", offset_s=-10e-12)),
    ("monitor_mid_window", monitor_case),
    ("cal_fail", cal_fail_case),
    ("cold_whole_22", lambda p, f: cold_whole_case(p, f, 22.0)),
]
CASES += [
    ("rate_plus_lsb", lambda p, f: rate_fine_case(p, f, None)),
    ("rate_plus_0_05_pct", lambda p, f: rate_fine_case(p, f, 0.0005)),
    ("rate_plus_0_9_pct", lambda p, f: rate_fine_case(p, f, 0.009)),
    ("rate_minus_0_9_pct", lambda p, f: rate_fine_case(p, f, -0.009)),
    ("rate_plus_5_pct", lambda p, f: rate_coarse_case(p, f, 0.05)),
]


# reset test

def reset_test(folder):
    """Unknown output bits after reset in the Icarus reset test, or None when it cannot run."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        print("reset test: Icarus is not installed", file=sys.stderr)
        return None
    image = folder / "tb_reset.vvp"
    try:
        sources = [str(path) for path in model.ctrl_sources()] + [str(ROOT / "tests" / "rtl" / "tb_reset.sv")]
    except model.ModelError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return None
    compiled = subprocess.run([iverilog, "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), "-s", "tb_reset"]
                              + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        print("reset test does not compile:\n" + compiled.stderr, file=sys.stderr)
        return None
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "tb_reset.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        print("reset test printed no single unknown_outputs line", file=sys.stderr)
        return None
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    params = model.load_params(PARAMS)

    failed = []
    for name, case in CASES:
        try:
            detail = case(params, folder / name)
            print(f"{name}: pass, {detail}")
        except Exception as error:
            failed.append(name)
            reason = str(error) if isinstance(error, (CaseFailure, model.ModelError)) else traceback.format_exc()
            print(f"{name}: FAIL, {reason}")

    unknown = reset_test(folder)
    print(f"failures = {len(failed)}")
    if failed:
        print("failed cases: " + ", ".join(failed))
    if unknown is None:
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
