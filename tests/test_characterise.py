import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import characterise  # noqa: E402


def curves_from(vmid_frequencies, gain=1.0):
    """Straight tuning curves through the given frequencies at vmid, Kvco / f = gain."""
    volts = np.linspace(*characterise.WINDOW, characterise.CURVE_POINTS)
    return {band: [(volt, f * (1 + gain * (volt - characterise.VMID))) for volt in volts]
            for band, f in enumerate(vmid_frequencies)}


BANDS = [3.7e9, 4.0e9, 4.35e9, 4.7e9, 5.1e9, 5.6e9, 6.2e9, 6.9e9]


@pytest.mark.parametrize("target, band", [(5.109e9, 4), (5.3e9, 4), (5.4e9, 5), (4.0e9, 1),
                                          (3.5e9, 0), (7.5e9, 7), (6.0e9, 6)])
def test_band_search_picks_the_nearest_band_at_vmid(target, band):
    assert characterise.choose_band(curves_from(BANDS), target) == band


def test_band_search_follows_the_binary_steps():
    # band 4 lies above the target, so the search ends between bands 3 and 4 and never looks at
    # band 6, which would match exactly
    odd = [3.7e9, 4.0e9, 4.35e9, 4.7e9, 5.5e9, 5.6e9, 5.05e9, 5.06e9]
    assert characterise.choose_band(curves_from(odd), 5.05e9) == 3


def test_lock_voltage_inverts_the_curve():
    curve = curves_from(BANDS)[4]
    target = 5.1e9 * (1 + 0.9 * 0.05)
    assert characterise.lock_voltage(curve, target) == pytest.approx(characterise.VMID + 0.045, abs=1e-9)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(characterise.SimulationError):
        characterise.lock_voltage(curves_from(BANDS)[4], 7e9)


def test_bench_lines_are_read_and_failed_points_are_not():
    log = ("band 3 vctrl 0.22: 4.30574 GHz\nband 3 vctrl 0.25: 4.5E+00 GHz\n"
           "band 3 vctrl 0.28: no valid run\nband3  0\n")
    assert characterise.POINT.findall(log) == [("3", "0.22", "4.30574"), ("3", "0.25", "4.5E+00")]
