import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.timing import (
    correction_ok,
    count_errors,
    crossings,
    cycle_counts,
    divider_cycle_frequency,
    enable_release,
    frequency,
    lock_figures,
    pulse_balance,
    ripple_tie,
    tie,
    tie_pp,
    worst,
)
from measure.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# wrdata files written by ngspice from the pulse deck in cases

def test_single_scale_file_gives_known_edges():
    time, waves = read_wrdata(CASES / "wrdata_single.txt")
    assert list(waves) == ["v(a)", "v(b)"]
    assert time.size == 200 and time[0] == 0 and time[-1] == pytest.approx(1.2e-9)
    assert waves["v(a)"].max() == 0.7 and waves["v(a)"].min() == 0.0

    expected = {
        ("v(a)", "rise"): [110, 510, 910],
        ("v(a)", "fall"): [310, 710, 1110],
        ("v(b)", "rise"): [275, 675, 1075],
        ("v(b)", "fall"): [155, 555, 955],
    }
    for (name, edge), times_ps in expected.items():
        found = crossings(time, waves[name], 0.35, edge)
        assert np.abs(found - np.array(times_ps) * PS).max() < 1e-21

    assert frequency(crossings(time, waves["v(a)"], 0.35)) == pytest.approx(2.5e9, rel=1e-12)


def test_paired_layouts_match_single_scale():
    time, waves = read_wrdata(CASES / "wrdata_single.txt")
    for path, names in [("wrdata_paired_names.txt", None), ("wrdata_paired.txt", ["v(a)", "v(b)"])]:
        other_time, other = read_wrdata(CASES / path, names)
        assert np.array_equal(other_time, time)
        assert list(other) == list(waves)
        for name in waves:
            assert np.array_equal(other[name], waves[name])


def test_vector_names_must_match_header():
    with pytest.raises(MeasurementError, match="expected"):
        read_wrdata(CASES / "wrdata_single.txt", ["v(b)", "v(a)"])


# missing and garbled files

def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


GARBLED = {
    "empty": ("", None, "no data rows"),
    "blank lines": ("\n  \n\n", ["v(a)"], "no data rows"),
    "header only": (" time v(a) v(b)\n", None, "no data rows"),
    "text token": (" 0 1 2\n 1e-12 1.0 x2\n", ["v(a)", "v(b)"], r":2: non-numeric token 'x2'"),
    "text in first row": (" 0 nope 2\n", ["v(a)", "v(b)"], r":1: non-numeric token 'nope'"),
    "nan": (" 0 1 2\n 1e-12 nan 2\n", ["v(a)", "v(b)"], r":2: non-finite"),
    "ragged short": (" 0 1 2\n 1e-12 1\n", ["v(a)", "v(b)"], r":2: ragged row"),
    "ragged long": (" 0 1 2\n 1e-12 1 2\n 2e-12 1 2 3\n", ["v(a)", "v(b)"], r":3: ragged row"),
    "header short": (" time v(a)\n 0 1 2\n", None, "header names 2 columns but the data has 3"),
    "header long": (" time v(a) v(b) v(c)\n 0 1 2\n", None, "header names 4 columns but the data has 3"),
    "two headers": (" time v(a)\n time v(a)\n 0 1\n", None, r":2: non-numeric token 'time'"),
    "no names": (" 0 1 2\n", None, "names must be given"),
    "names too few": (" 0 1 2 3 4\n", ["v(a)", "v(b)"], "fit neither layout"),
    "time columns differ": (" 0 1 0 2\n 1e-12 1 2e-12 2\n", ["v(a)", "v(b)"], "time column of v\\(b\\)"),
    "time backwards": (" 0 1\n 2e-12 1\n 1e-12 1\n", ["v(a)"], "time runs backwards"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_raises(tmp_path, case):
    text, names, message = GARBLED[case]
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, names)


# crossings

def trapezoid(level_fraction):
    # 250 ps period, 25 ps ramps, rising at 40 ps and falling at 115 ps
    period = 250
    corners = [0, 40, 65, 115, 140, 250]
    volts = [0, 0, 0.7, 0.7, 0, 0]
    step_ps = np.arange(10 * period + 1)
    values = np.interp(step_ps % period, corners, volts)
    cycles = np.arange(10)
    rise = (cycles * period + 40 + 25 * level_fraction) * PS
    fall = (cycles * period + 115 + 25 * (1 - level_fraction)) * PS
    return step_ps * PS, values, rise, fall


@pytest.mark.parametrize("level_fraction", [0.5, 0.25, 0.8])
def test_crossings_of_trapezoid_are_exact(level_fraction):
    time, values, rise, fall = trapezoid(level_fraction)
    level = 0.7 * level_fraction
    found_rise = crossings(time, values, level, "rise")
    found_fall = crossings(time, values, level, "fall")
    assert found_rise.size == rise.size and found_fall.size == fall.size
    assert np.abs(found_rise - rise).max() < 1e-21
    assert np.abs(found_fall - fall).max() < 1e-21
    assert np.array_equal(crossings(time, values, level), found_rise)


def test_crossings_of_sine_are_exact():
    period = 1 / 3.2e9
    samples = 64
    time = (np.arange(20 * samples) + 0.5) * period / samples
    values = 0.35 * np.sin(2 * np.pi * time / period)
    cycles = np.arange(20)
    rise = crossings(time, values, 0.0, "rise")
    fall = crossings(time, values, 0.0, "fall")
    assert np.abs(rise - cycles[1:] * period).max() < 1e-21
    assert np.abs(fall - (cycles + 0.5) * period).max() < 1e-21
    assert frequency(rise) == pytest.approx(3.2e9, rel=1e-12)


def test_sample_on_level_counts_once():
    time = np.arange(5) * PS
    rise = crossings(time, [0, 0.5, 1, 0.5, 0], 0.5, "rise")
    fall = crossings(time, [0, 0.5, 1, 0.5, 0], 0.5, "fall")
    assert np.array_equal(rise, [1 * PS])
    assert fall.size == 1 and fall[0] == pytest.approx(3.5 * PS, rel=1e-15)


def test_touching_level_gives_both_edges():
    time = np.arange(4) * PS
    assert np.array_equal(crossings(time, [0, 0.5, 0, 0], 0.5, "rise"), [1 * PS])
    assert np.array_equal(crossings(time, [0, 0.5, 0, 0], 0.5, "fall"), [1 * PS])
    assert np.array_equal(crossings(time, [0, 0.5, 0.5, 1], 0.5, "rise"), [1 * PS])
    assert np.array_equal(crossings(time, [1, 0.5, 0.5, 0], 0.5, "fall"), [2 * PS])


@pytest.mark.parametrize(
    "time, values, edge",
    [
        ([], [], "rise"),
        ([0.0], [1.0], "rise"),
        ([0, 1, 2], [0, 1], "rise"),
        ([0, 1, 2], [0, 1, 0], "up"),
        ([0, 2, 1], [0, 1, 0], "rise"),
        ([0, 1, 2], [0, float("nan"), 0], "fall"),
    ],
)
def test_crossings_reject_bad_input(time, values, edge):
    with pytest.raises(MeasurementError):
        crossings(time, values, 0.5, edge)


# frequency

def test_frequency_of_clean_edges():
    edges = 3.1e-9 + np.arange(40) / 781.25e6
    assert frequency(edges) == pytest.approx(781.25e6, rel=1e-12)


def test_frequency_is_least_squares_not_end_points():
    edges = np.arange(10) * 200 * PS
    edges[-1] += 10 * PS
    index = np.arange(10)
    slope = np.sum((edges - edges.mean()) * (index - index.mean())) / np.sum((edges - edges.mean()) ** 2)
    assert frequency(edges) == pytest.approx(slope, rel=1e-12)
    assert abs(frequency(edges) - 9 / (edges[-1] - edges[0])) > 1e6


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, 1e-9, 2e-9]])
def test_frequency_rejects_bad_edges(edges):
    with pytest.raises(MeasurementError):
        frequency(edges)


def test_divider_cycle_frequency_reads_the_last_whole_cycle_only():
    # 20 periods of 200 ps after a slow start of 10 periods of 300 ps; the divider's edges come
    # 35 ps after every 20th oscillator edge
    slow = np.arange(10) * 300 * PS
    fast = slow[-1] + np.arange(1, 61) * 200 * PS
    vco = np.concatenate([slow, fast])
    divider = vco[[5, 25, 45]] + 35 * PS
    assert divider_cycle_frequency(vco, divider) == pytest.approx(5e9, rel=1e-12)
    assert frequency(vco[vco > 1e-9]) != pytest.approx(5e9, rel=1e-4)


def test_divider_cycle_frequency_needs_two_divider_edges_after_an_oscillator_edge():
    vco = np.arange(40) * 200 * PS
    with pytest.raises(MeasurementError):
        divider_cycle_frequency(vco, [3e-9])
    with pytest.raises(MeasurementError):
        divider_cycle_frequency(vco, [-1e-9, 3e-9])


# time interval error

def sinusoidal_edges(amplitude, count=400):
    # 5 GHz clock with 50 MHz phase modulation, 100 edges a modulation cycle
    period = 200 * PS
    index = np.arange(count)
    modulation = amplitude * np.sin(2 * np.pi * index / 100)
    return 7e-9 + index * period + modulation, period, modulation


def test_tie_of_sinusoid():
    edges, period, modulation = sinusoidal_edges(3 * PS)
    assert np.abs(tie(edges, period) - modulation).max() < 1e-18
    assert tie_pp(edges, period) == pytest.approx(6 * PS, rel=1e-6)
    assert tie_pp(edges, period) == pytest.approx(6 * PS, rel=0.01)


def test_tie_with_given_phase():
    edges, period, modulation = sinusoidal_edges(3 * PS)
    assert np.abs(tie(edges, period, t0=7e-9) - modulation).max() < 1e-18
    assert np.abs(tie(edges, period, t0=7e-9 - PS) - (modulation + PS)).max() < 1e-18


def test_tie_of_frequency_offset():
    period = 200 * PS
    edges = np.arange(101) * period * (1 + 1e-3)
    assert tie_pp(edges, period) == pytest.approx(20 * PS, rel=1e-9)
    error = tie(edges, period)
    assert error[-1] > 0 > error[0]
    assert tie_pp(edges, 2 * period) == pytest.approx(100 * 199.8 * PS, rel=1e-9)


@pytest.mark.parametrize("edges, period", [([1e-9], 1e-9), ([1e-9, 2e-9], 0.0), ([1e-9, 2e-9], -1e-9)])
def test_tie_rejects_bad_input(edges, period):
    with pytest.raises(MeasurementError):
        tie_pp(edges, period)


# lock figures

REF_START = 1.5e-9
REF_PERIOD = 4e-9
FCW = 20.4375
VCO_PERIOD = REF_PERIOD / FCW


def reference_edges(cycles=110):
    return REF_START + np.arange(cycles + 1) * REF_PERIOD


def loop_run(offset, settled_offset=0.0, amplitude=0.0, cycles=110):
    """VCO edges off by offset for 12 reference cycles, then settled with a phase wobble."""
    ref = reference_edges(cycles)
    edges = []
    time = ref[0] - 0.3 * VCO_PERIOD
    while time < ref[12]:
        edges.append(time)
        time += VCO_PERIOD / (1 + offset)

    settled = time + np.arange(int((ref[-1] - time) / VCO_PERIOD) + 2) * VCO_PERIOD * (1 + settled_offset)
    start = ref[cycles // 2]
    wobble = np.where(settled > start, amplitude * np.sin(2 * np.pi * 50e6 * (settled - start)), 0.0)
    return np.concatenate([edges, settled + wobble]), ref


@pytest.mark.parametrize("offset", [3e-4, -5e-4])
def test_lock_figures_frequency_error(offset):
    vco, ref = loop_run(offset, amplitude=2 * PS)
    figures = lock_figures(vco, ref, FCW)
    assert figures.freq_error_pct == pytest.approx(100 * offset, abs=1e-6)
    assert figures.lock_tie_pp_ps == pytest.approx(4.0, rel=0.01)


def test_lock_figures_hold_the_period():
    vco, ref = loop_run(0.0, settled_offset=1e-4)
    figures = lock_figures(vco, ref, FCW)
    window = vco[(vco >= ref[-33]) & (vco <= ref[-1])]
    expected_ps = (window.size - 1) * VCO_PERIOD * 1e-4 / PS
    assert figures.lock_tie_pp_ps == pytest.approx(expected_ps, rel=1e-6)
    assert figures.freq_error_pct == pytest.approx(0.0, abs=1e-6)


def test_lock_figures_windows_follow_arguments():
    vco, ref = loop_run(3e-3, amplitude=2 * PS)
    assert lock_figures(vco, ref, FCW).freq_error_pct == pytest.approx(0.3, abs=1e-6)
    figures = lock_figures(vco, ref, FCW, first_cycles=20, last_cycles=100)
    assert 0.1 < figures.freq_error_pct < 0.25
    assert figures.lock_tie_pp_ps > 20


def test_lock_figures_reject_short_runs():
    vco, ref = loop_run(0.0, cycles=31)
    with pytest.raises(MeasurementError, match="reference cycles"):
        lock_figures(vco, ref, FCW)
    with pytest.raises(MeasurementError, match="reference cycles"):
        lock_figures(vco, ref[:5], FCW, last_cycles=4)


def test_lock_figures_reject_stopped_oscillator():
    vco, ref = loop_run(0.0)
    with pytest.raises(MeasurementError, match="last window"):
        lock_figures(vco[vco < ref[-3]], ref, FCW)
    with pytest.raises(MeasurementError, match="last window"):
        lock_figures(vco[vco < ref[-40]], ref, FCW)
    with pytest.raises(MeasurementError, match="first window"):
        lock_figures(vco[vco > ref[5]], ref, FCW)
    with pytest.raises(MeasurementError):
        lock_figures(vco, ref, 0.0)


# divider cycle count

def divided_run(ratios, delay):
    vco = 0.1e-9 + np.arange(sum(ratios) + 30) * VCO_PERIOD
    first = 5
    taps = first + np.concatenate([[0], np.cumsum(ratios)])
    return vco, vco[taps] + delay


RATIOS = [20, 21, 20, 20, 21, 19, 20, 21, 20, 21]


@pytest.mark.parametrize("delay", [35 * PS, 1.3 * VCO_PERIOD])
def test_count_errors_clean_run(delay):
    vco, div = divided_run(RATIOS, delay)
    assert np.array_equal(cycle_counts(vco, div), RATIOS)
    assert count_errors(vco, div, RATIOS) == 0


@pytest.mark.parametrize("change", [+1, -1])
def test_count_errors_finds_one_miscount(change):
    vco, div = divided_run(RATIOS, 35 * PS)
    planted = list(RATIOS)
    planted[3] += change
    assert count_errors(vco, div, planted) == 1
    planted[7] -= change
    assert count_errors(vco, div, planted) == 2


def test_count_errors_finds_missing_vco_edge():
    vco, div = divided_run(RATIOS, 35 * PS)
    inside = np.flatnonzero((vco > div[4]) & (vco < div[5]))[3]
    assert count_errors(np.delete(vco, inside), div, RATIOS) == 1


def test_count_errors_rejects_bad_input():
    vco, div = divided_run(RATIOS, 35 * PS)
    with pytest.raises(MeasurementError, match="ratios"):
        count_errors(vco, div, RATIOS[:-1])
    with pytest.raises(MeasurementError, match="ratios"):
        count_errors(vco, div, RATIOS + [20])
    with pytest.raises(MeasurementError, match="divider edges"):
        count_errors(vco, div[:1], [])
    with pytest.raises(MeasurementError, match="VCO edges"):
        count_errors([], div, RATIOS)
    with pytest.raises(MeasurementError, match="whole"):
        count_errors(vco, div, [20.5] + RATIOS[1:])


# pump pulses and correction sign

def pulses(width, cycles=10):
    rise = 1e-9 + np.arange(cycles) * REF_PERIOD
    return rise, rise + width


def test_pulse_balance_net_up():
    up = pulses(50 * PS)
    down = pulses(40 * PS)
    assert pulse_balance(*up, *down) == pytest.approx(100 * PS, rel=1e-9)
    assert pulse_balance(*down, *up) == pytest.approx(-100 * PS, rel=1e-9)


def test_pulse_balance_with_one_side_silent():
    up = pulses(30 * PS, cycles=3)
    assert pulse_balance(*up, [], []) == pytest.approx(90 * PS, rel=1e-9)
    assert pulse_balance([], [], *up) == pytest.approx(-90 * PS, rel=1e-9)


def test_pulse_balance_rejects_unpaired_edges():
    rise, fall = pulses(50 * PS)
    down = pulses(40 * PS)
    with pytest.raises(MeasurementError, match="rising edges against"):
        pulse_balance(rise, fall[:-1], *down)
    with pytest.raises(MeasurementError, match="alternate"):
        pulse_balance(fall, rise, *down)
    with pytest.raises(MeasurementError, match="alternate"):
        pulse_balance(rise, rise + 5e-9, *down)
    with pytest.raises(MeasurementError, match="no up or down pulse"):
        pulse_balance([], [], [], [])


@pytest.mark.parametrize(
    "balance, phase_error, expected",
    [
        (100 * PS, 10 * PS, 1),
        (-100 * PS, -10 * PS, 1),
        (-100 * PS, 10 * PS, 0),
        (100 * PS, -10 * PS, 0),
        (0.0, 10 * PS, 0),
        (0.0, -10 * PS, 0),
    ],
)
def test_correction_sign(balance, phase_error, expected):
    assert correction_ok(balance, phase_error) == expected


def test_correction_needs_a_phase_error():
    with pytest.raises(MeasurementError):
        correction_ok(100 * PS, 0.0)
    with pytest.raises(MeasurementError):
        correction_ok(float("nan"), 10 * PS)


# worst of a corner list

@pytest.mark.parametrize("values", [[1.0, -3.0], [-3.0, 1.0], [0.5, -3.0, 2.0]])
def test_worst_picks_largest_negative(values):
    assert worst(values) == -3.0


@pytest.mark.parametrize("values", [[3.0, -1.0], [-1.0, 3.0]])
def test_worst_picks_largest_positive(values):
    assert worst(values) == 3.0


def test_worst_of_corner_records():
    tt = {"corner": "tt", "tie_pp_ps": 6.1}
    ss = {"corner": "ss", "tie_pp_ps": 9.4}
    assert worst([tt, ss], "tie_pp_ps") is ss
    assert worst([ss, tt], "tie_pp_ps") is ss
    assert worst([tt, ss], lambda record: 10 - record["tie_pp_ps"]) is tt
    assert worst([ss, tt], lambda record: 10 - record["tie_pp_ps"]) is tt
    first = {"corner": "ff", "tie_pp_ps": -9.4}
    assert worst([first, ss], "tie_pp_ps") is first


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, math.nan])


def test_enable_release_puts_the_enable_edge_first_after_reset():
    # reference edges at 2.49, 6.49, 10.49 ns; feedback at 6.5 and 10.5 ns
    release = enable_release([6.5e-9, 10.5e-9], [2.4e-9], 6.49e-9, 4e-9)
    assert release == pytest.approx(6.46e-9, abs=1e-15)
    assert 6.49e-9 - 4e-9 < release < 6.49e-9 and 2.4e-9 < release < 6.5e-9


def test_enable_release_stays_before_the_first_feedback_edge():
    # the enable edge falls after the first feedback edge, so release goes before that edge
    release = enable_release([6.3e-9, 10.5e-9], [2.4e-9], 6.49e-9, 4e-9)
    assert release == pytest.approx(6.27e-9, abs=1e-15)


@pytest.mark.parametrize("feedback, previous, enable", [
    ([6.5e-9, 10.5e-9], [6.47e-9], 6.49e-9),
    ([6.5e-9, 10.5e-9], [], 11.0e-9),
    ([], [], 6.49e-9),
])
def test_enable_release_fails_where_no_release_fits(feedback, previous, enable):
    with pytest.raises(MeasurementError):
        enable_release(feedback, previous, enable, 4e-9)


# tie under supply ripple

RIPPLE_HZ = 50e6
RIPPLE_V = 0.01
RIPPLE_START = 4e-9


def rippled_edges(pushing, offset=0.0, period=200 * PS, count=400, lag=0.0):
    """Edges of a clock whose frequency moves by pushing per volt of a 10 mV, 50 MHz ripple, to first order."""
    omega = 2 * math.pi * RIPPLE_HZ
    index = np.arange(count)
    ideal = index * period * (1 + offset)
    return ideal + pushing * RIPPLE_V / omega * np.cos(omega * (ideal - RIPPLE_START) - lag)


@pytest.mark.parametrize("pushing", [0.02, -0.02])
def test_ripple_tie_reads_a_known_deviation_and_its_sign(pushing):
    # a 2 %/V clock under 10 mV at 50 MHz swings 0.02 x 0.01 / (2 pi 50e6) = 0.64 ps either way
    found = ripple_tie(rippled_edges(pushing), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    assert found.tie_pp_s == pytest.approx(2 * 0.02 * RIPPLE_V / (2 * math.pi * RIPPLE_HZ), rel=0.02)
    assert found.pushing_per_v == pytest.approx(pushing, rel=0.01)
    assert abs(found.lag_rad) < 0.01
    assert found.edges == 200


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_a_frequency_offset_of_either_sign_is_removed(offset):
    plain = ripple_tie(rippled_edges(0.02), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    moved = ripple_tie(rippled_edges(0.02, offset=offset), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    assert moved.tie_pp_s == pytest.approx(plain.tie_pp_s, rel=0.01)
    assert moved.pushing_per_v == pytest.approx(0.02, rel=0.01)


def test_twice_the_pushing_is_twice_the_tie():
    once = ripple_tie(rippled_edges(0.01), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    twice = ripple_tie(rippled_edges(0.02), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    assert twice.tie_pp_s == pytest.approx(2 * once.tie_pp_s, rel=1e-6)


def test_a_lagging_response_is_read_as_its_lag():
    found = ripple_tie(rippled_edges(0.02, lag=0.5), 24e-9, RIPPLE_HZ, 2, RIPPLE_V, RIPPLE_START)
    assert found.lag_rad == pytest.approx(0.5, abs=0.01)
    assert found.pushing_per_v == pytest.approx(0.02, rel=0.01)


@pytest.mark.parametrize("edges, start, periods", [
    (np.array([]), 24e-9, 2),
    (np.full(400, np.nan), 24e-9, 2),
    (rippled_edges(0.02)[::-1], 24e-9, 2),
    (rippled_edges(0.02, count=250), 24e-9, 2),
    (rippled_edges(0.02), 24e-9, 1.5),
])
def test_garbled_or_short_edges_fail(edges, start, periods):
    with pytest.raises(MeasurementError):
        ripple_tie(edges, start, RIPPLE_HZ, periods, RIPPLE_V, RIPPLE_START)
