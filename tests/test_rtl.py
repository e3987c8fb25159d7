import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
BENCHES = ROOT / "tests" / "rtl"
CTRL = [RTL / name for name in (RTL / "pll_ctrl.f").read_text().split()]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic checks cannot run")
    return path


def run_icarus(tmp_path, top, sources, parameters):
    image = tmp_path / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(RTL), "-o", str(image), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def assert_passed(output, top):
    summary = re.search(rf"^{top}\b.*: (\d+) checks, (\d+) failures$", output, re.MULTILINE)
    assert summary, f"{top} printed no summary:\n{output}"
    assert int(summary.group(1)) > 0, output
    assert int(summary.group(2)) == 0, output
    assert re.search(r"^PASS$", output, re.MULTILINE), output
    assert not re.search(r"^FAIL", output, re.MULTILINE), output


@pytest.mark.parametrize("ratio_ahead", [1, 0])
def test_pll_ctrl_bench(tmp_path, ratio_ahead):
    output = run_icarus(
        tmp_path,
        "tb_pll_ctrl",
        CTRL + [BENCHES / "tb_pll_ctrl.sv"],
        {"RATIO_AHEAD": ratio_ahead},
    )
    assert_passed(output, "tb_pll_ctrl")
    for case in ("fcw 20.4375 dither off", "fcw 20.4375 dither on",
                 "fcw 20+1/64 dither off", "fcw 20+1/64 dither on"):
        assert f"{case}: mean ratio" in output, f"case {case} did not run:\n{output}"


def unknown_outputs(output):
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"expected one unknown_outputs line:\n{output}"
    return int(found[0])


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_icarus(tmp_path, "tb_reset", CTRL + [BENCHES / "tb_reset.sv"], {"APPLY_RESET": 1})
    assert unknown_outputs(output) == 0, output


# without a reset every output bit must be counted, or the check sees nothing
def test_reset_bench_counts_unknown_outputs(tmp_path):
    output = run_icarus(tmp_path, "tb_reset", CTRL + [BENCHES / "tb_reset.sv"], {"APPLY_RESET": 0})
    assert unknown_outputs(output) == 50, output


@pytest.mark.parametrize("text", ["", "unknown_outputs = 3\nunknown_outputs = 0\n", "unknown_outputs = x\n"])
def test_unknown_outputs_rejects_garbled_reports(text):
    with pytest.raises(AssertionError):
        unknown_outputs(text)


@pytest.mark.parametrize("part, cases", [
    (1, ["search 20.4375", "search 24.0, fast part", "search 16.0, every band fast"]),
    (2, ["monitor: reads"]),
    (3, []),
    (4, ["lms 20+1/64 from mid-code", "offset -10 ps", "hold at fcw 20+2^-20", "range step up", "cal_fail"]),
])
def test_ctrl_features(tmp_path, part, cases):
    output = run_icarus(tmp_path, "tb_ctrl_features", CTRL + [BENCHES / "tb_ctrl_features.sv"],
                        {"PART": part})
    assert_passed(output, "tb_ctrl_features")
    for case in cases:
        assert f"{case}" in output, f"case {case} did not run:\n{output}"


# with the gain and skew signs swapped the loops must run away, and the bench must say so
def test_ctrl_features_catch_swapped_signs(tmp_path):
    signs = (RTL / "pll_signs.svh").read_text()
    for name in ("SIGN_GAIN_LENGTHENS", "SIGN_SKEW_RAISES_EARLY"):
        signs, count = re.subn(rf"({name}\s*=\s*)1'b1", r"\g<1>1'b0", signs)
        assert count == 1, name
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    (swapped / "pll_signs.svh").write_text(signs)
    for source in CTRL:
        (swapped / source.name).write_text(source.read_text())
    image = tmp_path / "swapped.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(swapped), "-o", str(image), "-s", "tb_ctrl_features",
               "-Ptb_ctrl_features.PART=4"]
    command += [str(swapped / source.name) for source in CTRL] + [str(BENCHES / "tb_ctrl_features.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    summary = re.search(r"^tb_ctrl_features PART=4: (\d+) checks, (\d+) failures$", result.stdout, re.MULTILINE)
    assert summary, result.stdout
    assert int(summary.group(2)) >= 5, result.stdout


def test_rate_change(tmp_path):
    output = run_icarus(tmp_path, "tb_rate_change", CTRL + [BENCHES / "tb_rate_change.sv"], {})
    assert_passed(output, "tb_rate_change")
    for case in ("step +2^-20", "step at 0.1 %", "ramp just above 0.1 %", "ramp +0.9 %", "ramp -0.9 %",
                 "ramp at 1 %", "restart just above 1 %", "search count"):
        assert f"{case}: " in output, f"case {case} did not run:\n{output}"


@pytest.mark.parametrize("sample_edge", [0, 1, 5, 13])
def test_divider_bench(tmp_path, sample_edge):
    output = run_icarus(
        tmp_path,
        "tb_divider_cosim",
        [MODEL / "divider_cosim.sv", BENCHES / "tb_divider_cosim.sv"],
        {"SAMPLE_EDGE": sample_edge},
    )
    assert_passed(output, "tb_divider_cosim")


# ratio and code stay paired only where the sample edge suits RATIO_AHEAD,
# and the last two cases show that the bench sees a broken pairing
@pytest.mark.parametrize(
    "ratio_ahead, sample_edge, paired",
    [(1, 0, 1), (1, 1, 1), (0, 3, 1), (0, 8, 1), (1, 8, 0), (0, 0, 0)],
)
def test_loop_timing(tmp_path, ratio_ahead, sample_edge, paired):
    output = run_icarus(
        tmp_path,
        "tb_loop_timing",
        CTRL + [MODEL / "divider_cosim.sv", BENCHES / "tb_loop_timing.sv"],
        {"RATIO_AHEAD": ratio_ahead, "SAMPLE_EDGE": sample_edge, "EXPECT_PAIRED": paired},
    )
    assert_passed(output, "tb_loop_timing")


@pytest.mark.parametrize(
    "top, sources",
    [
        ("pll_ctrl", CTRL),
        ("pll_ctrl_cosim", [RTL / "pll_ctrl_cosim.sv"] + CTRL),
        ("divider_cosim", [MODEL / "divider_cosim.sv"]),
    ],
)
def test_verilator_lint(top, sources):
    command = [tool("verilator"), "--lint-only", "-Wall", f"-I{RTL}", "--top-module", top]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def ports_in_header(tmp_path, top, sources):
    # vlnggen reads the ports from this header, in this order
    folder = tmp_path / top
    command = [tool("verilator"), "--cc", "--prefix", "Vlng", "--Mdir", str(folder), f"-I{RTL}",
               "--top-module", top]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    header = (folder / "Vlng.h").read_text()
    return re.findall(r"VL_(IN|OUT)\w*\(&(\w+),(\d+),(\d+)", header)


def test_cosim_port_order(tmp_path):
    ports = ports_in_header(tmp_path, "pll_ctrl_cosim", [RTL / "pll_ctrl_cosim.sv"] + CTRL)
    assert ports == [
        ("IN", "in_live", "31", "0"),
        ("IN", "in_codes", "22", "0"),
        ("IN", "in_dsm", "27", "0"),
        ("OUT", "out_codes", "16", "0"),
        ("OUT", "out_state", "16", "0"),
    ]
    ports = ports_in_header(tmp_path, "divider_cosim", [MODEL / "divider_cosim.sv"])
    assert ports == [("IN", "div_in", "5", "0"), ("OUT", "div_out", "1", "0")]


def test_synthesis_maps_to_plain_flops(tmp_path):
    sources = " ".join(str(source) for source in CTRL)
    script = f"read_slang -I {RTL} {sources}; synth -top pll_ctrl; check -assert; tee -o cells.txt stat"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    report = (tmp_path / "cells.txt").read_text()
    assert "$_DLATCH" not in report, report
    assert "$_ALDFF" not in report, report
    assert "$_DFF_PN0_" in report or "$_DFFE_PN0P_" in report, report
