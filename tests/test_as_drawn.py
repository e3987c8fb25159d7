import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402
import loop  # noqa: E402

SOURCES = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "bench").glob("*.sp")) + sorted(
    (ROOT / "bench").glob("*.py"))


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.name)
def test_no_deck_carries_a_blanket_node_capacitance(path):
    assert "cshunt" not in path.read_text().lower()


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.sp")), ids=lambda path: path.name)
def test_every_block_is_drawn_at_transistor_level(path):
    assert "_ASAP7_75t_" not in path.read_text()


class Corner:
    name = "ff"
    vdd = 0.735

    def preamble(self, title):
        return title + "\n"


SETUP = {"fcw": 20.4375, "band": 3, "range": 2, "gain": 21, "code": 0, "vlock": 0.274,
         "curve": [(0.22, 4.9e9), (0.31, 5.3e9), (0.40, 5.7e9)], "release": 6e-9, "whole": True,
         "pole_hz": 337e6}


@pytest.mark.parametrize("deck", [loop.split_deck, loop.whole_deck])
def test_closed_loop_decks_run_the_circuit_as_drawn(deck):
    text = deck(Corner(), SETUP, 1e-9, 6e-9, 60e-9, ["v(ckfb)"])
    assert "cshunt" not in text and "_ASAP7_75t_" not in text


def test_the_loop_drives_ckdiv_through_drawn_inverters():
    assert "_ASAP7_75t_" not in characterise.DIVIDER_DRIVE and "inverter" in characterise.DIVIDER_DRIVE
