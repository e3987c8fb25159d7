#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasurementError, enable_release  # noqa: E402
from measure.response import bandwidth, closed_loop, frequency_response, impulse_response  # noqa: E402
from measure.spectrum import fractional_spurs, integrated_jitter, spur_dbc, worst_spur  # noqa: E402

BUILD = ROOT / "build" / "model"
SOURCES = ["model/model_pkg.sv", "model/model_reference.sv", "model/model_pump.sv", "model/model_filter.sv",
           "model/model_oscillator.sv", "model/divider_cosim.sv", "model/model_dcdl.sv", "model/model_bbpd.sv"]
TOP = "model/model_top.sv"
CTRL_LIST = ROOT / "rtl" / "pll_ctrl.f"
SIGNS = ROOT / "rtl" / "pll_signs.svh"

FRACTION_BITS = 20
BANDS = 8
RANGES = 4
CODES = 64
RELEASE = 6e-9
CHECK_CYCLES = 256
MID_GAIN = 32
MID_SKEW = 32
SKEW_CODES = 64
# the specification's limit on a fractional spur
SPUR_LIMIT_DBC = -35.0
VMID_SEARCH = None

# register map
FCW_LOW, FCW_HIGH, CONTROL, STATUS, CAL, MONITOR = 0, 1, 2, 3, 4, 5
COMMIT = 1 << 3
HOLD_OFFSET = 1 << 1
HOLD_GAIN = 1 << 2

CYCLE_COLUMNS = ["cycle", "instant", "phase", "vctrl", "band", "range", "gain", "skew", "code", "ratio",
                 "cp_en", "lf_preset", "bias_pd", "lock", "cal_fail", "mon_flag", "watch", "rdata"]

# the model's noise is sized from the noise budget's lines, integrated from 1 to 125 MHz at the output
JITTER_BAND = (1e6, 125e6)
JITTER_FCW = 20.4375
# lines that reach the output through the oscillator, which its period jitter carries
OSCILLATOR_LINES = ("ring", "ring_rail", "oscillator_bias", "r1")


class ModelError(RuntimeError):
    pass


# parameters

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {where} is not a finite number: {value!r}")
    return float(value)


def _numbers(value, where, length=None, least=1):
    if not isinstance(value, list):
        raise ModelError(f"parameter {where} is not a list")
    numbers = [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"parameter {where} holds {len(numbers)} values, not {length}")
    if len(numbers) < least:
        raise ModelError(f"parameter {where} holds {len(numbers)} values, at least {least} are needed")
    return numbers


def _key(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"parameter {where}{key} is missing")
    return table[key]


def _increasing(values, where):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"parameter {where} does not increase: {values}")


def check_params(params):
    """Raise ModelError unless every key the model reads is there and finite."""
    for key in ("vdd", "f_ref_hz"):
        if _number(_key(params, key, ""), key) <= 0:
            raise ModelError(f"parameter {key} must be positive")
    pump = _key(params, "pump", "")
    volts = _numbers(_key(pump, "vctrl_v", "pump."), "pump.vctrl_v")
    _increasing(volts, "pump.vctrl_v")
    for key in ("i_up_a", "i_dn_a", "q_zero_c", "q_enable_c"):
        _numbers(_key(pump, key, "pump."), f"pump.{key}", len(volts))
    for key in ("i_up_a", "i_dn_a"):
        if min(pump[key]) <= 0:
            raise ModelError(f"parameter pump.{key} must be positive")
    loop_filter = _key(params, "filter", "")
    for key in ("r1_ohm", "c1_f", "c2_f", "vmid_v"):
        if _number(_key(loop_filter, key, "filter."), f"filter.{key}") <= 0:
            raise ModelError(f"parameter filter.{key} must be positive")
    vco = _key(params, "vco", "")
    bands = _key(vco, "bands", "vco.")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ModelError(f"parameter vco.bands must hold {BANDS} curves")
    for band, curve in enumerate(bands):
        if not isinstance(curve, list) or len(curve) < 2 or len(curve) > 32:
            raise ModelError(f"parameter vco.bands[{band}] must hold 2 to 32 points")
        points = np.array([_numbers(point, f"vco.bands[{band}][{index}]", 2) for index, point in enumerate(curve)])
        _increasing(points[:, 0], f"vco.bands[{band}] vctrl")
        _increasing(points[:, 1], f"vco.bands[{band}] frequency")
    for key in ("pole_hz", "quiet_tau_s"):
        if _number(_key(vco, key, "vco."), f"vco.{key}") <= 0:
            raise ModelError(f"parameter vco.{key} must be positive")
    quiet = _number(_key(vco, "quiet_start", "vco."), "vco.quiet_start")
    if not 0 < quiet <= 1:
        raise ModelError(f"parameter vco.quiet_start must lie in (0, 1], not {quiet}")
    dcdl = _key(params, "dcdl", "")
    ranges = _key(dcdl, "ranges", "dcdl.")
    if not isinstance(ranges, list) or len(ranges) != RANGES:
        raise ModelError(f"parameter dcdl.ranges must hold {RANGES} ranges")
    for index, entry in enumerate(ranges):
        gains = _numbers(_key(entry, "gain", f"dcdl.ranges[{index}]."), f"dcdl.ranges[{index}].gain")
        _increasing(gains, f"dcdl.ranges[{index}].gain")
        for key in ("full_scale_s", "delay0_s"):
            values = _numbers(_key(entry, key, f"dcdl.ranges[{index}]."), f"dcdl.ranges[{index}].{key}", len(gains))
            if min(values) <= 0:
                raise ModelError(f"parameter dcdl.ranges[{index}].{key} must be positive")
    _numbers(_key(dcdl, "inl_lsb", "dcdl."), "dcdl.inl_lsb", CODES)
    for key in ("trim_range", "trim_gain"):
        _number(_key(dcdl, key, "dcdl."), f"dcdl.{key}")
    bbpd = _key(params, "bbpd", "")
    for key in ("offset_s", "skew_step_low_s", "skew_step_high_s", "skew_sign", "window_late_s", "window_soon_s"):
        _number(_key(bbpd, key, "bbpd."), f"bbpd.{key}")
    for key in ("skew_step_low_s", "skew_step_high_s", "window_late_s", "window_soon_s"):
        if bbpd[key] <= 0:
            raise ModelError(f"parameter bbpd.{key} must be positive")
    if bbpd["skew_sign"] not in (1, -1):
        raise ModelError("parameter bbpd.skew_sign must be 1 or -1")
    jitter = _key(params, "jitter", "")
    for key in ("vco_cycle_s", "ref_edge_s", "feedback_edge_s", "pump_q_c"):
        if _number(_key(jitter, key, "jitter."), f"jitter.{key}") < 0:
            raise ModelError(f"parameter jitter.{key} must not be negative")
    return params


def skew_for_threshold(bbpd, threshold):
    """The skew code that puts the BBPD's flip point at threshold, on the measured step either side of mid."""
    move = bbpd["skew_sign"] * (bbpd["offset_s"] - threshold)
    return MID_SKEW + move / (bbpd["skew_step_high_s"] if move >= 0 else bbpd["skew_step_low_s"])


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read parameter file ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check_params(params)


def line_tables(params):
    """Full scale and code-0 delay of every range at every gain code, interpolated in gain."""
    codes = np.arange(CODES)
    full_scale = np.zeros((RANGES, CODES))
    delay0 = np.zeros((RANGES, CODES))
    for index, entry in enumerate(params["dcdl"]["ranges"]):
        full_scale[index] = np.interp(codes, entry["gain"], entry["full_scale_s"])
        delay0[index] = np.interp(codes, entry["gain"], entry["delay0_s"])
    return full_scale, delay0


def parameter_text(params, noise=1.0):
    """The plain-text rows that model_pkg::load reads, in its order."""
    def row(name, values):
        values = [float(value) for value in np.atleast_1d(values)]
        return f"{name} {len(values)} " + " ".join(f"{value:.12e}" for value in values)

    pump, loop_filter, vco, bbpd, jitter = (params[key] for key in ("pump", "filter", "vco", "bbpd", "jitter"))
    rows = [row("vdd_v", params["vdd"]), row("f_ref_hz", params["f_ref_hz"]),
            row("pump_vctrl_v", pump["vctrl_v"]), row("pump_i_up_a", pump["i_up_a"]),
            row("pump_i_dn_a", pump["i_dn_a"]), row("pump_q_zero_c", pump["q_zero_c"]),
            row("pump_q_enable_c", pump["q_enable_c"]),
            row("filter_r1_ohm", loop_filter["r1_ohm"]), row("filter_c1_f", loop_filter["c1_f"]),
            row("filter_c2_f", loop_filter["c2_f"]), row("filter_vmid_v", loop_filter["vmid_v"])]
    for band, curve in enumerate(vco["bands"]):
        rows.append(row(f"vco_band_{band}", np.ravel(curve)))
    rows += [row("vco_pole_hz", vco["pole_hz"]), row("vco_quiet_tau_s", vco["quiet_tau_s"]),
             row("vco_quiet_start", vco["quiet_start"])]
    full_scale, delay0 = line_tables(params)
    for index in range(RANGES):
        rows += [row(f"dcdl_full_scale_{index}", full_scale[index]), row(f"dcdl_delay0_{index}", delay0[index])]
    rows += [row("dcdl_inl_lsb", params["dcdl"]["inl_lsb"]),
             row("bbpd_offset_s", bbpd["offset_s"]), row("bbpd_skew_step_low_s", bbpd["skew_step_low_s"]),
             row("bbpd_skew_step_high_s", bbpd["skew_step_high_s"]), row("bbpd_skew_sign", bbpd["skew_sign"]),
             row("bbpd_window_late_s", bbpd["window_late_s"]), row("bbpd_window_soon_s", bbpd["window_soon_s"])]
    rows += [row(f"jitter_{key}", noise * jitter[key])
             for key in ("vco_cycle_s", "ref_edge_s", "feedback_edge_s", "pump_q_c")]
    rows.append(row("end", 0))
    return "\n".join(rows) + "\n"


# loop arithmetic

def t_ref(params):
    return 1.0 / params["f_ref_hz"]


def fcw_word(fcw):
    word = round(fcw * (1 << FRACTION_BITS))
    if not 16 << FRACTION_BITS <= word <= 24 << FRACTION_BITS:
        raise ModelError(f"FCW {fcw} lies outside 16.0 to 24.0")
    return word


def band_frequency(params, band, volt):
    curve = np.array(params["vco"]["bands"][band])
    return float(np.interp(volt, curve[:, 0], curve[:, 1]))


def choose_band(params, target):
    """The band that band search keeps: three binary steps, then the nearer of b and b + 1 at vmid."""
    vmid = params["filter"]["vmid_v"]
    low = 0
    for step in (4, 2, 1):
        if low + step < BANDS and band_frequency(params, low + step, vmid) <= target:
            low += step
    candidates = [band for band in (low, low + 1) if band < BANDS]
    return min(candidates, key=lambda band: abs(band_frequency(params, band, vmid) - target))


def lock_voltage(params, band, target):
    curve = np.array(params["vco"]["bands"][band])
    if not curve[0, 1] <= target <= curve[-1, 1]:
        raise ModelError(f"{target / 1e9:.4f} GHz lies outside band {band} "
                         f"({curve[0, 1] / 1e9:.4f} to {curve[-1, 1] / 1e9:.4f} GHz)")
    return float(np.interp(target, curve[:, 1], curve[:, 0]))


def kvco(params, band, volt):
    """Slope of the band's piecewise-linear curve at volt, as the model's interpolation sees it (Hz/V)."""
    curve = np.array(params["vco"]["bands"][band])
    index = int(np.clip(np.searchsorted(curve[:, 0], volt) - 1, 0, len(curve) - 2))
    return float((curve[index + 1, 1] - curve[index, 1]) / (curve[index + 1, 0] - curve[index, 0]))


def pump_current(params, volt):
    pump = params["pump"]
    up = np.interp(volt, pump["vctrl_v"], pump["i_up_a"])
    down = np.interp(volt, pump["vctrl_v"], pump["i_dn_a"])
    return float((up + down) / 2)


def trim_line(params, period):
    """Range and gain whose full scale is nearest period, preferring the range that leaves gain near mid-code."""
    full_scale, _ = line_tables(params)
    candidates = []
    for index in range(RANGES):
        span = full_scale[index]
        if span.min() <= period <= span.max():
            gain = int(np.argmin(np.abs(span - period)))
            candidates.append((abs(gain - 31.5), index, gain))
    if not candidates:
        raise ModelError(f"no delay-line range spans {period * 1e12:.1f} ps")
    _, index, gain = min(candidates)
    return index, gain


def loop_constants(params, fcw):
    target = fcw * params["f_ref_hz"]
    band = choose_band(params, target)
    volt = lock_voltage(params, band, target)
    return {"band": band, "vlock": volt, "icp": pump_current(params, volt), "kvco": kvco(params, band, volt),
            "ratio": fcw}


def closed_form(params, fcw, frequencies, pole=True):
    """Closed-loop response from Icp, Kvco at the lock voltage, N and the filter."""
    loop = loop_constants(params, fcw)
    loop_filter = params["filter"]
    return closed_loop(frequencies, loop["icp"], loop["kvco"], loop["ratio"], loop_filter["r1_ohm"],
                       loop_filter["c1_f"], loop_filter["c2_f"], params["vco"]["pole_hz"] if pole else None)


def cycle_jitter(level_dbc, offset_hz, f0_hz):
    """Per-cycle jitter (s) of a free-running oscillator from its phase noise in the 1/f^2 region."""
    return math.sqrt(10 ** (level_dbc / 10) * offset_hz ** 2 / f0_hz ** 3)


def reference_edge_jitter(level_dbc, f_ref):
    """Edge jitter (s) of a reference whose phase noise is a floor of level_dbc up to half its rate."""
    return math.sqrt(2 * 10 ** (level_dbc / 10) * f_ref / 2) / (2 * math.pi * f_ref)


def pump_charge_noise(psd_a2_hz, on_time_s):
    """Rms charge (C) of one comparison from a white current noise (one-sided) over the on-time."""
    if not (psd_a2_hz >= 0 and on_time_s > 0):
        raise ModelError(f"the pump's noise {psd_a2_hz} A^2/Hz over {on_time_s} s is not a source")
    return math.sqrt(psd_a2_hz / 2 * on_time_s)


def oscillator_share(params, fcw=JITTER_FCW):
    """Output jitter (s) from 1 to 125 MHz that 1 s of white period jitter gives, through the closed loop.

    White period jitter sigma is a random walk of phase with one-sided PSD sigma^2 f0 / (2 pi^2 f^2)
    (s^2/Hz), which the loop high-passes.
    """
    frequencies = np.geomspace(*JITTER_BAND, 4000)
    response = closed_form(params, fcw, frequencies)
    f0 = fcw * params["f_ref_hz"]
    return math.sqrt(np.trapezoid(f0 / (2 * math.pi ** 2 * frequencies ** 2) * np.abs(1 - response) ** 2,
                                  frequencies))


def noise_sizes(params, budget, fcw=JITTER_FCW):
    """The model's seeded noise from the noise budget at its corner.

    The edges, the reference and the pump are white once a reference cycle in the budget as in the
    model, so their sizes are the budget's own: the edges' jitter at the PFD on the feedback edge, the
    reference floor as edge jitter, and the pump's current noise with both switches on, over its
    on-time, as charge. The oscillator's lines and R1 reach the output through the oscillator with
    shapes (flicker, the filter's C2 pole) that a white period jitter cannot carry, so the period
    jitter is sized to give their root sum of squares at the output.
    """
    for key in ("lines_s", "edge_sigma_s", "reference_floor_dbc_hz", "pump_psd_a2_hz", "pump_on_time_s"):
        if key not in budget:
            raise ModelError(f"the noise budget gives no {key}")
    missing = [name for name in OSCILLATOR_LINES if name not in budget["lines_s"]]
    if missing:
        raise ModelError(f"the noise budget has no line {', '.join(missing)}")
    oscillator = math.sqrt(sum(_number(budget["lines_s"][name], f"lines_s.{name}") ** 2
                               for name in OSCILLATOR_LINES))
    return {"vco_cycle_s": oscillator / oscillator_share(params, fcw),
            "ref_edge_s": reference_edge_jitter(_number(budget["reference_floor_dbc_hz"], "reference floor"),
                                                params["f_ref_hz"]),
            "feedback_edge_s": _number(budget["edge_sigma_s"], "edge_sigma_s"),
            "pump_q_c": pump_charge_noise(_number(budget["pump_psd_a2_hz"], "pump_psd_a2_hz"),
                                          _number(budget["pump_on_time_s"], "pump_on_time_s"))}


# simulation

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed, so the model cannot run")
    return path


def ctrl_sources():
    """The sources of pll_ctrl in compile order, as rtl/pll_ctrl.f lists them."""
    if not CTRL_LIST.is_file():
        raise ModelError(f"missing {CTRL_LIST.relative_to(ROOT)}, which lists the logic's sources")
    return [ROOT / "rtl" / name for name in CTRL_LIST.read_text().split()]


def build():
    """Compile the model and the real pll_ctrl with Verilator, once for each set of sources.

    Verilator runs the model about 30 times faster than Icarus, which keeps the rows at one corner
    within a few CPU minutes. The sources also compile in Icarus (iverilog -g2012).
    """
    sources = [ROOT / name for name in SOURCES] + ctrl_sources() + [ROOT / TOP]
    digest = hashlib.sha256()
    if not SIGNS.is_file():
        raise ModelError(f"missing {SIGNS.relative_to(ROOT)}, which holds the loop's signs")
    for path in sources + [SIGNS, ROOT / "model" / "model_time.svh"]:
        if not path.is_file():
            raise ModelError(f"missing model source {path.relative_to(ROOT)}")
        digest.update(path.read_bytes())
    folder = BUILD / f"model_{digest.hexdigest()[:16]}"
    binary = folder / "model_top"
    if binary.is_file():
        return binary
    BUILD.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(dir=BUILD, prefix="building_"))
    command = [_tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               f"-I{ROOT / 'rtl'}", f"-I{ROOT / 'model'}", "--top-module", "model_top", "--Mdir", str(scratch),
               "-o", "model_top"] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (scratch / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (scratch / "model_top").is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        shutil.rmtree(scratch, ignore_errors=True)
        raise ModelError("the model does not compile:\n" + tail)
    try:
        scratch.rename(folder)
    except OSError:
        # another worker built the same sources first
        shutil.rmtree(scratch, ignore_errors=True)
    return binary


class Run:
    """The logs of one model run."""

    def __init__(self, folder, stdout, cpu_s):
        self.folder = Path(folder)
        self.stdout = stdout
        self.cpu_s = cpu_s
        self.cycles = self._table("cycles.txt", CYCLE_COLUMNS)
        pfd = self._rows("pfd.txt", 5)
        self.pfd = {"reference": pfd[:, 0], "error": pfd[:, 1], "charge": pfd[:, 2], "active": pfd[:, 3],
                    "vctrl": pfd[:, 4]}
        feedback = self._rows("feedback.txt", 4)
        self.feedback = {"time": feedback[:, 0], "code": feedback[:, 1], "gain": feedback[:, 2],
                         "range": feedback[:, 3]}
        self.events = []
        for line in (self.folder / "events.txt").read_text().splitlines():
            fields = line.split()
            try:
                self.events.append((fields[0], int(fields[1]), float(fields[2]), " ".join(fields[3:])))
            except (IndexError, ValueError):
                raise ModelError(f"garbled event line: {line!r}") from None
        if not any(name == "finish" for name, *_ in self.events):
            raise ModelError("the model run did not reach its finish command")

    def _rows(self, name, width):
        path = self.folder / name
        if not path.is_file():
            raise ModelError(f"the model wrote no {name}")
        text = path.read_text().strip()
        if not text:
            return np.zeros((0, width))
        try:
            rows = np.array([[float(field) for field in line.split()] for line in text.splitlines()])
        except ValueError as error:
            raise ModelError(f"garbled line in {name}: {error}") from None
        if rows.ndim != 2 or rows.shape[1] != width or not np.all(np.isfinite(rows)):
            raise ModelError(f"{name} does not hold {width} finite columns")
        return rows

    def _table(self, name, columns):
        rows = self._rows(name, len(columns))
        return {column: rows[:, index] for index, column in enumerate(columns)}

    def first(self, name, value="1", after=-1.0):
        """(cycle, time) of the first event name with value (any where None) after a time, or None."""
        for event, cycle, instant, level in self.events:
            if event == name and (value is None or level == value) and instant > after:
                return cycle, instant
        return None

    def timed_out(self):
        return [level for event, _, _, level in self.events if event == "timeout"]


def simulate(params, script, folder, seed=1, noise=1.0):
    """Run one script of the model in folder and return its logs."""
    check_params(params)
    # the model runs in its own folder, so every path it is given must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build()
    (folder / "params.txt").write_text(parameter_text(params, noise))
    (folder / "script.txt").write_text("\n".join(script) + "\n")
    command = [str(binary), f"+params={folder / 'params.txt'}",
               f"+script={folder / 'script.txt'}", f"+out={folder}", f"+seed={int(seed)}"]
    before = os.times()
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    after = os.times()
    cpu_s = after.children_user - before.children_user + after.children_system - before.children_system
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model error" in result.stdout or "model finished" not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelError(f"model run in {folder} failed:\n{tail}")
    return Run(folder, result.stdout, cpu_s)


# script pieces

def preset_lines(params, fcw, gain=None, code=0, skew=MID_SKEW, trim_range=None, band=None):
    target = fcw * params["f_ref_hz"]
    band = choose_band(params, target) if band is None else band
    volt = lock_voltage(params, band, target)
    if trim_range is None or gain is None:
        line_range, line_gain = trim_line(params, 1 / target)
        trim_range = line_range if trim_range is None else trim_range
        gain = line_gain if gain is None else gain
    return [f"preset {fcw_word(fcw)} {band} {trim_range} {gain} {code} {skew} {volt:.6f}", "quiet 1"]


def aligned_start(params, preset, folder, phase_error, seed=1, noise=1.0):
    """Reference start and reset release that put ckref phase_error ahead of ckfb, as bench loop does.

    A dry run without the reference finds the feedback edges after release. The reference grid is
    placed phase_error ahead of the second, and reset is released just before the grid edge before
    it, so that the logic raises the pump's enable there and the PFD passes the comparison with the
    second edge first. The first edge's cycle began in reset and is never pumped.
    """
    period = t_ref(params)
    dry = simulate(params, preset + [f"release {RELEASE:.6e}", f"at {RELEASE + 3 * period:.6e}", "finish"],
                   Path(folder) / "dry", seed, noise)
    edges = dry.feedback["time"]
    after = edges[edges > RELEASE]
    if after.size < 2:
        raise ModelError(f"ckfb did not run after reset ({after.size} edges)")
    first_edge = after[1] - phase_error
    while first_edge - period > 0.5e-9:
        first_edge -= period
    try:
        release = enable_release(after, edges[edges <= RELEASE], after[1] - phase_error - period, period)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return first_edge, release, after[1]


def cold_lines(fcw, release=RELEASE, first_edge=1e-9, hold=0):
    word = fcw_word(fcw)
    return ["quiet 0", f"reference {first_edge:.6e}", f"release {release:.6e}",
            f"write {FCW_LOW} {word & 0xffff}", f"write {FCW_HIGH} {word >> 16}",
            f"write {CONTROL} {COMMIT | hold}"]


def output_phase(run, fcw, start, stop):
    """Output phase deviation in radians on the reference grid, cycles start to stop."""
    cycles = run.cycles
    index = np.flatnonzero((cycles["cycle"] >= start) & (cycles["cycle"] < stop))
    if index.size != stop - start:
        raise ModelError(f"the run logged {index.size} of the cycles {start} to {stop}")
    phase = cycles["phase"][index]
    return 2 * math.pi * (phase - fcw * cycles["cycle"][index])


# cases

def step_bandwidth(params, folder, seed, fcw, step, settle_cycles, cycles, noise):
    """Bandwidth and peaking from the output's response to a reference phase step.

    Two runs from the same start, with and without the step, are subtracted, so that the start's
    own settling and any seeded jitter cancel.
    """
    if fcw != round(fcw):
        raise ModelError("the bandwidth case needs a whole-number FCW, so that quantization does not swamp it")
    folder = Path(folder)
    preset = preset_lines(params, fcw)
    first_edge, release, _ = aligned_start(params, preset, folder, 0.0, seed, noise)
    head = preset + [f"reference {first_edge:.6e}", f"release {release:.6e}", f"cycles {settle_cycles}"]
    plain = simulate(params, head + [f"cycles {cycles}", "finish"], folder / "plain", seed, noise)
    stepped = simulate(params, head + [f"step {step:.6e}", f"cycles {cycles}", "finish"], folder / "step", seed, noise)
    step_cycle = stepped.first("step", value=f"{step:.6e}")
    if step_cycle is None:
        raise ModelError("the step was not applied")
    start = step_cycle[0] + 1
    stop = start + cycles - 4
    # output delay follows the reference delay, so a later reference means fewer output cycles
    delay = -(output_phase(stepped, fcw, start, stop) - output_phase(plain, fcw, start, stop)) / (
        2 * math.pi * fcw * params["f_ref_hz"])
    frequencies = np.geomspace(0.1e6, 60e6, 600)
    response = frequency_response(impulse_response(delay, step), params["f_ref_hz"], frequencies)
    bw, peaking = bandwidth(frequencies, response)
    return bw, peaking, frequencies, response, delay, plain.cpu_s + stepped.cpu_s


def case_bandwidth(params, folder, seed, fcw=20.0, spread=(16.0, 24.0), step=10e-12, settle_cycles=1500,
                   cycles=2048, noise=0.0, **_):
    """The row at FCW 20, and the spread of bandwidth and peaking over the whole-number FCW given."""
    bw, peaking, frequencies, response, delay, cpu = step_bandwidth(
        params, Path(folder) / f"bandwidth_{fcw:g}", seed, fcw, step, settle_cycles, cycles, noise)
    bws, peaks = [bw], [peaking]
    for other in spread:
        other_bw, other_peaking, *_, other_cpu = step_bandwidth(
            params, Path(folder) / f"bandwidth_{other:g}", seed, other, step, settle_cycles, cycles, noise)
        bws.append(other_bw)
        peaks.append(other_peaking)
        cpu += other_cpu
    return {"bw_mhz": bw / 1e6, "peaking_db": peaking, "bw_min_mhz": min(bws) / 1e6, "bw_max_mhz": max(bws) / 1e6,
            "peaking_max_db": max(peaks), "frequencies_hz": frequencies, "response": response,
            "step_delay_s": delay, "cpu_s": cpu}


def case_spur(params, folder, seed, fcw, denominator, name, gain=MID_GAIN, settle_cycles=1024,
              converge_cycles=81920, window_cycles=16384, noise=1.0, rail_fails=True, **_):
    folder = Path(folder) / name
    preset = preset_lines(params, fcw, gain=gain)
    first_edge, release, _ = aligned_start(params, preset, folder, 0.0, seed, noise)
    script = preset + [f"reference {first_edge:.6e}", f"release {release:.6e}", f"cycles {settle_cycles}",
                       f"write {CONTROL} 0", f"cycles {converge_cycles + window_cycles}", "finish"]
    run = simulate(params, script, folder, seed, noise)
    written = run.first("write", value=f"{CONTROL} 0")
    if written is None:
        raise ModelError("the calibration loops were not released")
    stop = int(run.cycles["cycle"][-1])
    start = stop - window_cycles
    window = (run.cycles["cycle"] >= start) & (run.cycles["cycle"] < stop)
    before = (run.cycles["cycle"] >= start - window_cycles) & (run.cycles["cycle"] < start)
    gains = run.cycles["gain"][window]
    skews = run.cycles["skew"][window]
    halves = np.array_split(gains, 2)
    # the sign-sign LMS dithers by about a code under the budget's jitter, so convergence is judged
    # on the means of the window's halves and of the window before it
    drift = max(abs(halves[0].mean() - halves[1].mean()), abs(gains.mean() - run.cycles["gain"][before].mean()))
    railed = skews.min() <= 0 or skews.max() >= SKEW_CODES - 1
    # a run that counts a railed skew as its failure gives its figures even when the rail keeps the
    # gain from settling
    if (gains.max() - gains.min() > 3 or drift > 1.0) and (rail_fails or not railed):
        raise ModelError(f"{name}: the gain did not converge (codes {gains.min():.0f} to {gains.max():.0f} "
                         f"over the last {window_cycles} cycles, drift {drift:.2f} codes)")
    if rail_fails and railed:
        raise ModelError(f"{name}: the skew trim sits at its rail ({skews.min():.0f} to {skews.max():.0f})")
    if run.cycles["cal_fail"][window].any():
        raise ModelError(f"{name}: cal_fail was set")
    phase = output_phase(run, fcw, start, stop)
    levels = fractional_spurs(phase, params["f_ref_hz"], denominator)
    frequency, level = worst_spur(levels)

    # noise read the same way halfway between the spurs, to show what the reading stands on
    between = [(multiple + 0.5) * params["f_ref_hz"] / denominator for multiple in range(denominator // 2)]
    floor = float(np.median([spur_dbc(phase, params["f_ref_hz"], frequency) for frequency in between]))
    # the output's jitter over the same window, spurs and noise together
    jitter = integrated_jitter(phase, params["f_ref_hz"], fcw * params["f_ref_hz"], JITTER_BAND)
    return {f"{name}_dbc": level, f"{name}_hz": frequency, f"{name}_floor_dbc": floor,
            f"{name}_jitter_ps": jitter * 1e12,
            f"gain_code_{name[5:]}": float(np.round(gains.mean())),
            f"skew_code_{name[5:]}": float(np.round(skews.mean())), "levels": levels, "cpu_s": run.cpu_s,
            f"skew_low_{name[5:]}": float(skews.min()), f"skew_high_{name[5:]}": float(skews.max())}


def case_spur_1_64(params, folder, seed, **options):
    return case_spur(params, folder, seed, 20 + 1 / 64, 64, "spur_1_64", **options)


def case_spur_7_16(params, folder, seed, **options):
    return case_spur(params, folder, seed, 20.4375, 16, "spur_7_16", **options)


def case_offset_reach(params, folder, seed, moves=(("plus20", 20e-12), ("minus20", -20e-12)), **options):
    """The spur at 20.4375 with the BBPD's flip point moved both ways, counting runs that rail the skew."""
    figures = {"offset_reach_failures": 0, "cpu_s": 0.0}
    for tag, move in moves:
        moved = json.loads(json.dumps(params))
        moved["bbpd"]["offset_s"] += move
        found = case_spur(moved, Path(folder) / tag, seed, 20.4375, 16, "spur_7_16", rail_fails=False, **options)
        railed = found["skew_low_7_16"] <= 0 or found["skew_high_7_16"] >= SKEW_CODES - 1
        if railed or found["spur_7_16_dbc"] > SPUR_LIMIT_DBC:
            figures["offset_reach_failures"] += 1
        figures[f"offset_reach_skew_{tag}"] = found["skew_code_7_16"]
        figures[f"offset_reach_spur_{tag}_dbc"] = found["spur_7_16_dbc"]
        figures["cpu_s"] += found["cpu_s"]
    return figures


def case_monitor(params, folder, seed, fcws=(16.3, 20.4375, 23.7), cycles=10240, noise=1.0, **_):
    """MONITOR against the oscillator's own cycles over 4096 reference cycles.

    The sub-window boundary is not visible from outside the logic, so the reading is compared with
    the true count of every 4096-cycle window ending in the last 600 logged cycles, and the worst
    is kept. In lock these differ by the phase wander alone.
    """
    window = 4096
    worst = 0.0
    readings = {}
    cpu = 0.0
    for fcw in fcws:
        place = Path(folder) / f"monitor_{fcw:g}"
        preset = preset_lines(params, fcw)
        first_edge, release, _ = aligned_start(params, preset, place, 0.0, seed, noise)
        script = preset + [f"reference {first_edge:.6e}", f"release {release:.6e}", f"watch {MONITOR}",
                           f"cycles {cycles}", "finish"]
        run = simulate(params, script, place, seed, noise)
        cpu += run.cpu_s
        log = run.cycles
        last = log["cycle"].size - 1
        if log["watch"][last] != MONITOR or not log["lock"][last]:
            raise ModelError(f"monitor at FCW {fcw}: the loop is not locked at the end of the run")
        reading = log["rdata"][last]
        if reading <= 0:
            raise ModelError(f"monitor at FCW {fcw}: MONITOR reads {reading:.0f}")
        ends = np.arange(last - 600, last + 1)
        if ends[0] - window < 0:
            raise ModelError(f"monitor at FCW {fcw}: the run is shorter than a window")
        true_counts = (log["phase"][ends] - log["phase"][ends - window]) / 8
        errors = 100 * (reading / true_counts - 1)
        error = float(errors[np.argmax(np.abs(errors))])
        readings[fcw] = (float(reading), float(true_counts.mean()), error)
        worst = max(worst, abs(error))
    return {"monitor_error_pct": worst, "readings": readings, "cpu_s": cpu}


def case_monitor_flag(params, folder, seed, fcw=20.4375, error=0.005, lock_cycles=5120, offsets=(0, 256),
                      limit_cycles=8192, noise=1.0, **_):
    worst = 0.0
    cpu = 0.0
    for offset in offsets:
        place = Path(folder) / f"monitor_flag_{offset}"
        preset = preset_lines(params, fcw)
        first_edge, release, _ = aligned_start(params, preset, place, 0.0, seed, noise)
        script = preset + [f"reference {first_edge:.6e}", f"release {release:.6e}", f"watch {MONITOR}",
                           f"cycles {lock_cycles + offset}", "pump 0", f"push {error:.6e}",
                           f"until mon_flag {limit_cycles}", "cycles 4", "finish"]
        run = simulate(params, script, place, seed, noise)
        cpu += run.cpu_s
        pushed = run.first("push", value=f"{error:.6e}")
        if pushed is None:
            raise ModelError("the frequency error was not applied")
        early = run.first("mon_flag", after=0.0)
        if early is not None and early[1] < pushed[1]:
            raise ModelError(f"monitor_flag: mon_flag was raised in lock at cycle {early[0]}")
        if not run.cycles["lock"][run.cycles["cycle"] == pushed[0] - 1].any():
            raise ModelError("monitor_flag: the loop was not locked when the error was applied")
        flagged = run.first("mon_flag", after=pushed[1])
        if flagged is None:
            raise ModelError(f"monitor_flag: a {100 * error:g} % error was not flagged within {limit_cycles} cycles")
        worst = max(worst, (flagged[1] - pushed[1]) / (4096 * t_ref(params)))
    return {"monitor_flag_windows": worst, "cpu_s": cpu}


def frequency_locked(run, fcw, cycles=CHECK_CYCLES, tolerance=1e-4):
    """True when the oscillator ran at FCW times the reference over the last cycles, and lock held."""
    log = run.cycles
    if log["cycle"].size <= cycles or not log["lock"][-cycles:].all():
        return False
    measured = (log["phase"][-1] - log["phase"][-1 - cycles]) / cycles
    return abs(measured / fcw - 1) < tolerance


def band_edges_fcw(params):
    """FCW values midway between the vmid frequencies of adjacent bands, inside 16 to 24."""
    vmid = params["filter"]["vmid_v"]
    centres = [band_frequency(params, band, vmid) for band in range(BANDS)]
    values = [(low + high) / 2 / params["f_ref_hz"] for low, high in zip(centres, centres[1:])]
    return [round(value, 4) for value in values if 16 <= value <= 24]


def case_cold_start(params, folder, seed, fcws=None, limit_cycles=15000, noise=1.0, **_):
    if fcws is None:
        fcws = band_edges_fcw(params) + [19.0, 19.1, 19.2, 19.3, 16.0, 24.0]
    times = {}
    cpu = 0.0
    failed = []
    for fcw in fcws:
        place = Path(folder) / f"cold_{fcw:g}"
        # the row logged on the cycle that sets lock still reads it low, so one more cycle is run
        run = simulate(params, cold_lines(fcw) + [f"until lock {limit_cycles}", f"cycles {CHECK_CYCLES + 1}",
                                                  "finish"], place, seed, noise)
        cpu += run.cpu_s
        locked = run.first("lock")
        released = run.first("release")
        if locked is None or released is None or not frequency_locked(run, fcw):
            failed.append(fcw)
            continue
        times[fcw] = (locked[1] - released[1]) * 1e6
    if failed:
        raise ModelError("cold start did not lock at FCW " + ", ".join(f"{fcw:g}" for fcw in failed))
    worst = max(times, key=times.get)
    return {"cold_start_us": times[worst], "cold_start_fcw": worst, "times_us": times, "cpu_s": cpu}


def case_settle(params, folder, seed, fcw=20.4375, phase_error=20e-12, cycles=64, gain=None, code=0,
                skew=MID_SKEW, trim_range=None, band=None, noise=1.0, **_):
    folder = Path(folder) / "settle"
    preset = preset_lines(params, fcw, gain=gain, code=code, skew=skew, trim_range=trim_range, band=band)
    first_edge, release, feedback = aligned_start(params, preset, folder, phase_error, seed, noise)
    run = simulate(params, preset + [f"reference {first_edge:.6e}", f"release {release:.6e}",
                                     f"at {feedback + (cycles + 0.5) * t_ref(params):.6e}", "finish"],
                   folder, seed, noise)
    start = feedback - phase_error
    keep = run.pfd["reference"] >= start - 0.5 * t_ref(params)
    errors = run.pfd["error"][keep]
    if errors.size < cycles:
        raise ModelError(f"settle: {errors.size} comparisons, {cycles} expected")
    errors = errors[:cycles]
    return {"settled_error_ps": float(errors[-32:].mean() * 1e12) if cycles >= 32 else float(errors[-1] * 1e12),
            "first_error_ps": float(errors[0] * 1e12), "pfd_error_s": errors,
            "reference_time_s": run.pfd["reference"][keep][:cycles], "cpu_s": run.cpu_s}


def short_line(params, period):
    """A copy of params whose delay line tops out at 80 % of period in every range."""
    shrunk = json.loads(json.dumps(params))
    longest = max(max(entry["full_scale_s"]) for entry in shrunk["dcdl"]["ranges"])
    scale = 0.8 * period / longest
    for entry in shrunk["dcdl"]["ranges"]:
        entry["full_scale_s"] = [value * scale for value in entry["full_scale_s"]]
    shrunk["run"] = params.get("run", "") + "; delay line scaled so that it cannot span one period"
    return shrunk


def case_cal_fail(params, folder, seed, fcw=20.4375, limit_cycles=60000, noise=1.0, **_):
    shrunk = short_line(params, 1 / (fcw * params["f_ref_hz"]))
    run = simulate(shrunk, cold_lines(fcw) + [f"until cal_fail {limit_cycles}", "cycles 4", "finish"],
                   Path(folder) / "cal_fail", seed, noise)
    flagged = run.first("cal_fail")
    if flagged is None:
        raise ModelError(f"cal_fail: calibration did not report failure within {limit_cycles} cycles "
                         f"with a line that cannot span one period")
    released = run.first("release")
    return {"cal_fail": 1, "cal_fail_us": (flagged[1] - released[1]) * 1e6, "cpu_s": run.cpu_s}


def case_script(params, folder, seed, script=None, noise=1.0, **_):
    """Any script of model commands, for the logic bench: returns the Run itself."""
    if not script:
        raise ModelError("the script case needs script=[...] lines")
    run = simulate(params, list(script), Path(folder) / "script", seed, noise)
    return {"run": run, "cpu_s": run.cpu_s}


def range_rule(fcw, band):
    """The delay-line range that band search picks for FCW and the band kept, as pll_band_search does."""
    ratio = min(max(math.floor(fcw + 0.5), 16), 24)
    if ratio == 16:
        return 2
    if ratio in (17, 18):
        return 1 if band == 2 or (ratio == 18 and band == 3) else 2
    if ratio <= 21:
        return 1
    if ratio == 22:
        return 0 if band == 5 else 1
    if ratio == 23:
        return 0 if band in (5, 7) else 1
    return 0


def fcw_tag(fcw):
    return f"{fcw:g}".replace(".", "p")


def line_gain(params, line_range, period):
    """Gain code (fractional) of line_range whose full scale is period, or None outside the range."""
    full_scale, _ = line_tables(params)
    span = full_scale[int(line_range)]
    if not span.min() <= period <= span.max():
        return None
    return float(np.interp(period, span, np.arange(CODES)))


def case_cold_converge(params, folder, seed, fcws=(16.3, 18.2, 20.4375, 22.3, 23.7), limit_cycles=15000,
                       converge_cycles=57344, window_cycles=8192, noise=1.0, **_):
    """Cold starts through band search, the range rule and LMS convergence, judged on the last window.

    A start fails on cal_fail, on a gain at a rail, on a gain or range still moving in the window
    (judged as case_spur does), or on a full scale more than 2 % from one period.
    """
    figures = {}
    failures = 0
    cpu = 0.0
    for fcw in fcws:
        tag = fcw_tag(fcw)
        lines = cold_lines(fcw)
        run = simulate(params, [lines[0], f"watch {STATUS}"] + lines[1:]
                       + [f"until lock {limit_cycles}", f"cycles {converge_cycles + window_cycles}", "finish"],
                       Path(folder) / f"cold_converge_{tag}", seed, noise)
        cpu += run.cpu_s
        log = run.cycles
        stop = int(log["cycle"][-1])
        start = stop - window_cycles
        window = (log["cycle"] >= start) & (log["cycle"] < stop)
        before = (log["cycle"] >= start - window_cycles) & (log["cycle"] < start)
        gains, ranges = log["gain"][window], log["range"][window]
        halves = np.array_split(gains, 2)
        drift = max(abs(halves[0].mean() - halves[1].mean()), abs(gains.mean() - log["gain"][before].mean()))
        line_range = int(ranges[-1])
        period = 1 / (fcw * params["f_ref_hz"])
        full_scale, _ = line_tables(params)
        error = 100 * (float(np.interp(gains.mean(), np.arange(CODES), full_scale[line_range])) / period - 1)
        trim = line_gain(params, line_range, period)
        failed = (run.first("lock") is None or log["cal_fail"].any() or gains.min() <= 0
                  or gains.max() >= CODES - 1 or ranges.min() != ranges.max() or gains.max() - gains.min() > 3
                  or drift > 1.0 or abs(error) > 2.0)
        failures += int(failed)
        figures[f"cold_converge_range_{tag}"] = line_range
        figures[f"cold_converge_gain_{tag}"] = float(gains.mean())
        figures[f"cold_converge_trim_{tag}"] = float("nan") if trim is None else trim
        figures[f"cold_converge_error_pct_{tag}"] = error
        figures[f"cold_converge_converged_{tag}"] = int((int(log["rdata"][window][-1]) >> 13) & 1)
    figures["cold_converge_failures"] = failures
    figures["cpu_s"] = cpu
    return figures


NEAR_WHOLE_FCWS = ((20 + 2 ** -10, "1_1024"), (20.001, "20p001"), (22 - 2 ** -9, "22m1_512"),
                   (20 + 1 / 128, "1_128"))


def case_spur_whole(params, folder, seed, fcws=NEAR_WHOLE_FCWS, gain=MID_GAIN, settle_cycles=1024,
                    converge_cycles=81920, window_cycles=65536, spare_cycles=24576, noise=1.0, **_):
    """Largest spur over FCWs near a whole number, after the gain loop reports convergence.

    The window opens at the first cycle after converge_cycles at which STATUS reports a converged
    gain, and the run holds spare_cycles more for it. The spurs lie at multiples of the FCW's
    distance from the nearest whole number times the reference, read through the window at their
    own frequencies, since 20.001 is not a whole number of cycles in any window. The window is 64
    periods of the slowest tone, because near 1 MHz the oscillator's noise is barely suppressed by
    the loop and a 16,384-cycle window read it as a tone of -34 dBc. The noise is read the same way
    half a tone's spacing either side of the largest tone.
    """
    figures = {}
    worst = -math.inf
    cpu = 0.0
    for fcw, tag in fcws:
        place = Path(folder) / f"spur_whole_{tag}"
        preset = preset_lines(params, fcw, gain=gain)
        first_edge, release, _ = aligned_start(params, preset, place, 0.0, seed, noise)
        script = preset + [f"watch {STATUS}", f"reference {first_edge:.6e}", f"release {release:.6e}",
                           f"cycles {settle_cycles}", f"write {CONTROL} 0",
                           f"cycles {converge_cycles + window_cycles + spare_cycles}", "finish"]
        run = simulate(params, script, place, seed, noise)
        cpu += run.cpu_s
        log = run.cycles
        written = run.first("write", value=f"{CONTROL} 0")
        if written is None:
            raise ModelError("the calibration loops were not released")
        last = int(log["cycle"][-1])
        watched = (log["watch"] == STATUS) & (log["cycle"] >= written[0] + converge_cycles) & (
            log["cycle"] < last - window_cycles)
        reported = np.flatnonzero(watched & ((log["rdata"].astype(int) >> 13) & 1 == 1))
        if reported.size == 0:
            raise ModelError(f"spur_whole at FCW {fcw:.6f}: the gain loop did not report convergence within "
                             f"{converge_cycles + spare_cycles} cycles of release")
        start = int(log["cycle"][reported[0]]) + 1
        stop = start + window_cycles
        window = (log["cycle"] >= start) & (log["cycle"] < stop)
        if log["cal_fail"][window].any():
            raise ModelError(f"spur_whole at FCW {fcw:.6f}: cal_fail was set")
        ranges = log["range"][window]
        if ranges.min() != ranges.max():
            raise ModelError(f"spur_whole at FCW {fcw:.6f}: the range moved in the window")
        phase = output_phase(run, fcw, start, stop)
        word = fcw_word(fcw)
        offset = abs(word - round(word / (1 << FRACTION_BITS)) * (1 << FRACTION_BITS)) / (1 << FRACTION_BITS)
        tone = offset * params["f_ref_hz"]
        multiples = [multiple for multiple in range(1, int(0.5 / offset) + 1)
                     if (multiple + 0.5) * tone < params["f_ref_hz"] / 2]
        levels = {multiple: spur_dbc(phase, params["f_ref_hz"], multiple * tone) for multiple in multiples}
        largest = max(levels, key=levels.get)
        level = levels[largest]
        floor = max(spur_dbc(phase, params["f_ref_hz"], (largest + side) * tone) for side in (-0.5, 0.5))
        worst = max(worst, level)
        _, trim = trim_line(params, 1 / (fcw * params["f_ref_hz"]))
        figures[f"spur_near_whole_dbc_{tag}"] = level
        figures[f"near_whole_floor_dbc_{tag}"] = floor
        figures[f"near_whole_gain_{tag}"] = float(log["gain"][window].mean())
        figures[f"near_whole_trim_{tag}"] = trim
        figures[f"near_whole_range_{tag}"] = int(ranges[0])
        figures[f"near_whole_converged_cycle_{tag}"] = start - 1 - written[0]
    figures["spur_near_whole_dbc"] = worst
    figures["cpu_s"] = cpu
    return figures


CASES = {"bandwidth": case_bandwidth, "spur_1_64": case_spur_1_64, "spur_7_16": case_spur_7_16,
         "monitor": case_monitor, "monitor_flag": case_monitor_flag, "cold_start": case_cold_start,
         "settle": case_settle, "cal_fail": case_cal_fail, "script": case_script}
ROWS = ["bandwidth", "spur_1_64", "spur_7_16", "monitor", "monitor_flag", "cold_start", "cal_fail"]
CASES["offset_reach"] = case_offset_reach
ROWS.append("offset_reach")


# fine rate changes: each commit is taken from the FCW that the one before left running
RATE_CHANGES = (("plus_lsb", None), ("plus_0_05_pct", 0.0005), ("plus_0_9_pct", 0.009),
                ("minus_0_9_pct", -0.009))


def case_rate_change(params, folder, seed, fcw=20.4375, changes=RATE_CHANGES, settle_cycles=1024,
                     converge_cycles=49152, gap_cycles=8192, noise=1.0, **_):
    """Peak phase error at the PFD after fine commits in lock, against the BBPD's window.

    One run presets lock at fcw, releases both calibration loops, and commits each change in turn,
    gap_cycles apart, so that the monitor has refilled its windows before the next. A commit's lock
    drops when lock falls or mon_flag rises before the next commit.
    """
    folder = Path(folder) / "rate_change"
    preset = preset_lines(params, fcw, gain=MID_GAIN)
    first_edge, release, _ = aligned_start(params, preset, folder, 0.0, seed, noise)
    script = preset + [f"reference {first_edge:.6e}", f"release {release:.6e}", f"cycles {settle_cycles}",
                       f"write {CONTROL} 0", f"cycles {converge_cycles}"]
    targets = []
    running = fcw
    for _, change in changes:
        running = running + 2.0 ** -FRACTION_BITS if change is None else running * (1 + change)
        word = fcw_word(running)
        running = word / (1 << FRACTION_BITS)
        targets.append(running)
        script += [f"write {FCW_LOW} {word & 0xffff}", f"write {FCW_HIGH} {word >> 16}",
                   f"write {CONTROL} {COMMIT}", f"cycles {gap_cycles}"]
    run = simulate(params, script + ["finish"], folder, seed, noise)

    commits = [(cycle, instant) for event, cycle, instant, level in run.events
               if event == "write" and level == f"{CONTROL} {COMMIT}"]
    if len(commits) != len(changes):
        raise ModelError(f"rate_change: {len(commits)} of {len(changes)} commits were made")
    log = run.cycles
    if not log["lock"][log["cycle"] == commits[0][0] - 1].all():
        raise ModelError("rate_change: the loop was not locked before the first commit")
    period = t_ref(params)
    ends = [instant for _, instant in commits[1:]] + [commits[-1][1] + gap_cycles * period]
    references, signed = run.pfd["reference"], run.pfd["error"]
    errors = np.abs(signed)
    late, soon = params["bbpd"]["window_late_s"], params["bbpd"]["window_soon_s"]
    # the nearer window edge, ckfb late against the late edge and early against the soon edge
    margins = np.minimum(late - signed, soon + signed)
    before = (references > commits[0][1] - gap_cycles * period) & (references < commits[0][1])
    figures = {"rate_window_late_ps": late * 1e12, "rate_window_soon_ps": soon * 1e12,
               "rate_peak_error_ps_before": float(errors[before].max() * 1e12),
               "rate_margin_ps_before": float(margins[before].min() * 1e12)}
    drops = 0
    for (name, _), (cycle, instant), end, target in zip(changes, commits, ends, targets):
        after = (references > instant) & (references < end)
        logged = (log["instant"] > instant) & (log["instant"] < end)
        if not after.any() or not logged.any():
            raise ModelError(f"rate_change: nothing logged after the commit of {name}")
        figures[f"rate_peak_error_ps_{name}"] = float(errors[after].max() * 1e12)
        figures[f"rate_margin_ps_{name}"] = float(margins[after].min() * 1e12)
        if not log["lock"][logged].all() or log["mon_flag"][logged].any():
            drops += 1
    figures["rate_lock_drops"] = drops
    figures["targets"] = targets
    figures["cpu_s"] = run.cpu_s
    return figures


CASES["rate_change"] = case_rate_change
ROWS.append("rate_change")

CASES["cold_converge"] = case_cold_converge
CASES["spur_whole"] = case_spur_whole
ROWS += ["cold_converge", "spur_whole"]


def run_case(params, test, folder, seed=1, **options):
    """Run one case and return its figures, and its arrays where it has them."""
    if test not in CASES:
        raise ModelError(f"unknown test {test!r}; known: {', '.join(CASES)}")
    check_params(params)
    try:
        return CASES[test](params, Path(folder), seed, **options)
    except MeasurementError as error:
        raise ModelError(f"{test}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the loop around pll_ctrl")
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--test", required=True, help="one case, or 'all' for every row")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "runs")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    params = load_params(args.params)
    tests = ROWS if args.test == "all" else [args.test]
    started = time.process_time()
    total_cpu = 0.0
    for test in tests:
        figures = run_case(params, test, args.out / test, args.seed)
        total_cpu += figures.get("cpu_s", 0.0)
        for name, value in figures.items():
            if name == "cpu_s" or isinstance(value, (dict, list, np.ndarray, Run)):
                continue
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_cpu_min = {(total_cpu + time.process_time() - started) / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
