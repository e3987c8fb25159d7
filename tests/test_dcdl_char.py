import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import characterise  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# a range whose full scale is k / (a - gain): 150 ps at gain 0, x1.49 at gain 63
LAW_A = 191.0
LAW_K = 150e-12 * LAW_A


def law(gain, scale=1.0):
    return scale * LAW_K / (LAW_A - np.asarray(gain, dtype=float))


def test_gain_law_places_the_period():
    gains = [0, 32, 63]
    assert characterise.dcdl_gain_for(gains, law(gains), 200e-12) == pytest.approx(
        LAW_A - LAW_K / 200e-12, abs=1e-6)
    # order of the points does not matter
    assert characterise.dcdl_gain_for([63, 0, 32], law([63, 0, 32]), 200e-12) == pytest.approx(
        47.75, abs=1e-6)
    # a period below the range extrapolates below gain 0 rather than clipping
    assert characterise.dcdl_gain_for(gains, law(gains), 140e-12) < 0


@pytest.mark.parametrize("gains, scales", [
    ([0, 63], [2.2e-10, 1.5e-10]),
    ([32, 32], [1.8e-10, 1.8e-10]),
    ([0, 63], [1.5e-10, float("nan")]),
    ([0, 63], [1.5e-10, 0.0]),
])
def test_gain_law_refuses_a_wrong_map(gains, scales):
    with pytest.raises(SimulationError):
        characterise.dcdl_gain_for(gains, scales, 2e-10)


def test_inl_against_the_end_points():
    codes = np.arange(64)
    shape = 0.3 * np.sin(np.pi * codes / 63) - 0.1 * (codes >= 32) + 0.1 * codes / 63
    delays = 120e-12 + 3e-12 * (codes + shape)
    assert np.allclose(characterise.dcdl_inl(delays), shape, atol=1e-9)
    # a gain error alone leaves no INL
    assert np.allclose(characterise.dcdl_inl(120e-12 + 6e-12 * codes), 0, atol=1e-9)


@pytest.mark.parametrize("delays", [
    np.linspace(1e-10, 3e-10, 63),
    np.append(np.linspace(1e-10, 3e-10, 63), np.nan),
    np.linspace(3e-10, 1e-10, 64),
])
def test_inl_refuses_a_wrong_sweep(delays):
    with pytest.raises(SimulationError):
        characterise.dcdl_inl(delays)


def test_state_table_steps_through_the_settings():
    lines = characterise.dcdl_states([(2, 5, 63), (1, 0, 6)]).splitlines()
    assert len(lines) == 3
    first = lines[0].split()
    assert first[0] == "0" and first[-2:] == ["->", "1"]
    # range0 range1, gain0 to gain5, code0 to code5, finished
    assert first[1:16] == ["0s", "1s", "1s", "0s", "1s", "0s", "0s", "0s"] + ["1s"] * 6 + ["0s"]
    second = lines[1].split()
    assert second[1:16] == ["1s", "0s"] + ["0s"] * 6 + ["0s", "1s", "1s", "0s", "0s", "0s"] + ["0s"]
    last = lines[2].split()
    assert last[0] == "2" and last[15] == "1s" and last[-1] == "2"
    assert all(len(line) <= 80 for line in lines)


@pytest.mark.parametrize("setting", [(4, 0, 0), (0, 64, 0), (0, 0, -1)])
def test_state_table_refuses_a_setting_out_of_range(setting):
    with pytest.raises(SimulationError):
        characterise.dcdl_states([setting])


def fake_line(monkeypatch, scale_of_range, start=120e-12, calls=None):
    """dcdl_delays from the law, each range slower by its own factor, plus 0.1 ps per gain code."""
    def delays(corner, name, settings):
        if calls is not None:
            calls.append((name, list(settings)))
        out = []
        for trim_range, gain, code in settings:
            out.append(start + 0.1e-12 * gain + law(gain, scale_of_range[trim_range]) * code / 64)
        return np.array(out)
    monkeypatch.setattr(characterise, "dcdl_delays", delays)


def test_points_pair_code_0_with_code_63(monkeypatch):
    calls = []
    fake_line(monkeypatch, [1.0, 1.3, 1.7, 2.2], calls=calls)
    scales, starts = characterise.dcdl_points(None, "map", [(1, 0), (3, 63)])
    # code 0 everywhere first, so that no unit is switched off between pulses
    assert calls[0][1] == [(1, 0, 0), (3, 63, 0), (1, 0, 63), (3, 63, 63)]
    assert scales == pytest.approx([law(0, 1.3), law(63, 2.2)], rel=1e-9)
    assert starts == pytest.approx([120e-12, 126.3e-12], rel=1e-9)


def test_map_trims_the_range_nearest_mid_code(monkeypatch):
    calls = []
    fake_line(monkeypatch, [0.8, 1.0, 1.2, 1.5], calls=calls)
    period = 1 / 5.109e9
    table = characterise.dcdl_map(None, period)

    # ranges 1 and 2 both cover the period, range 1 with the gain nearer mid-code
    expected = LAW_A - LAW_K / period
    assert table["trim_range"] == 1
    assert table["trim_gain"] == round(expected)
    assert table["full_scale_s"] == pytest.approx(law(round(expected)), rel=1e-9)
    assert abs(table["full_scale_s"] / period - 1) < 0.004
    ranges = table["ranges"]
    assert [len(entry["gain"]) for entry in ranges] == [3, 6, 3, 3]
    assert ranges[1]["gain"] == sorted(ranges[1]["gain"])
    assert ranges[3]["full_scale_s"] == pytest.approx(list(law([0, 32, 63], 1.5)), rel=1e-9)
    assert ranges[2]["delay0_s"] == pytest.approx([120e-12, 123.2e-12, 126.3e-12], rel=1e-9)

    # the first setting is measured twice and the fine run is in the trimmed range only
    assert calls[0][1][:2] == [(0, 0, 0), (0, 0, 0)]
    assert calls[0][1][13:15] == [(0, 0, 63), (0, 0, 63)]
    codes = [code for _, _, code in calls[0][1]]
    assert codes == sorted(codes)
    assert {setting[0] for setting in calls[1][1]} == {1}


@pytest.mark.parametrize("code", [0])
def test_map_fails_when_the_first_pulses_differ(monkeypatch, code):
    fake_line(monkeypatch, [1.0, 1.3, 1.7, 2.2])
    measured = characterise.dcdl_delays

    def unsettled(corner, name, settings):
        out = measured(corner, name, settings)
        # the first pulse at this code, which a line remembering its last code would move
        out[[setting[2] for setting in settings].index(code)] += 1e-12
        return out
    monkeypatch.setattr(characterise, "dcdl_delays", unsettled)
    with pytest.raises(SimulationError, match="settled"):
        characterise.dcdl_map(None, 2e-10)


def test_map_fails_when_no_range_covers_the_period(monkeypatch):
    fake_line(monkeypatch, [1.0, 1.1, 1.2, 1.3])
    with pytest.raises(SimulationError, match="no delay-line range"):
        characterise.dcdl_map(None, 400e-12)


class FakeCorner:
    name = "tt"
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def preamble(self, title):
        return title + "\n"


def fake_ngspice(monkeypatch, printed):
    decks = []

    def run_converged(corner, name, deck):
        decks.append(deck)
        return printed, "", deck
    monkeypatch.setattr(characterise, "run_converged", run_converged)
    return decks


def test_delays_come_back_in_setting_order(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, {"d_0": 1.5e-10, "d_1": 2.5e-10, "d_2": 1.2e-10})
    settings = [(1, 20, 0), (1, 20, 63), (0, 0, 0)]
    delays = characterise.dcdl_delays(FakeCorner(tmp_path), "codes", settings)
    assert list(delays) == [1.5e-10, 2.5e-10, 1.2e-10]
    assert "cshunt" not in decks[0] and "_ASAP7_" not in decks[0]
    # a dropped pulse comes first, so the first measured edge is the second
    assert "rise=2 " in decks[0] and "rise=4 " in decks[0] and "rise=5 " not in decks[0]
    states = (tmp_path / "codes.states").read_text().splitlines()
    assert len(states) == 5


@pytest.mark.parametrize("printed", [
    {"d_0": 1.5e-10, "d_1": -1.0},
    {"d_0": 1.5e-10},
    {"d_0": 1.5e-10, "d_1": 2e-9},
])
def test_delays_refuse_a_missing_edge(monkeypatch, tmp_path, printed):
    fake_ngspice(monkeypatch, printed)
    with pytest.raises(SimulationError):
        characterise.dcdl_delays(FakeCorner(tmp_path), "codes", [(1, 20, 0), (1, 20, 63)])


def test_map_walks_on_when_the_guess_is_off(monkeypatch):
    calls = []
    fake_line(monkeypatch, [0.8, 1.0, 1.2, 1.5], calls=calls)
    guess = characterise.dcdl_gain_for
    monkeypatch.setattr(characterise, "dcdl_gain_for", lambda *args: guess(*args) - 4)
    period = 1 / 5.109e9
    table = characterise.dcdl_map(None, period)
    assert table["trim_gain"] == round(LAW_A - LAW_K / period)
    # three gains around the wrong guess, then gains 43 to 46 one a run until the nearest is inside
    assert [len(settings) for _, settings in calls[1:]] == [6, 2, 2, 2, 2]
    assert table["ranges"][1]["gain"] == sorted(table["ranges"][1]["gain"])


def test_map_gives_up_when_the_guess_is_far_off(monkeypatch):
    fake_line(monkeypatch, [0.8, 1.0, 1.2, 1.5])
    guess = characterise.dcdl_gain_for
    monkeypatch.setattr(characterise, "dcdl_gain_for", lambda *args: guess(*args) - 12)
    with pytest.raises(SimulationError, match="not bracketed"):
        characterise.dcdl_map(None, 1 / 5.109e9)
