import numpy as np
import pytest

from measure import MeasurementError
from measure.timing import model_error_pct, peak_to_peak, phase_errors

PS = 1e-12
T_REF = 4e-9


def reference(cycles=64):
    return 1e-9 + T_REF * np.arange(cycles)


def test_phase_errors_sign_and_size():
    ref = reference()
    offsets = np.linspace(-30, 30, ref.size) * PS
    errors = phase_errors(ref, ref + offsets)
    assert np.allclose(errors, offsets, atol=1e-18)

    # a late ckfb is positive
    assert phase_errors(ref, ref + 5 * PS)[0] == pytest.approx(5 * PS)


def test_phase_errors_ignore_far_edges_and_fail_on_missing_ones():
    ref = reference(8)
    fb = np.concatenate([ref[0] - np.array([2.0, 1.0]) * T_REF, ref + 3 * PS, ref[-1] + [T_REF, 2 * T_REF]])
    assert np.allclose(phase_errors(ref, fb), 3 * PS)
    with pytest.raises(MeasurementError, match="0 feedback edges"):
        phase_errors(ref, np.delete(ref + 3 * PS, 4))
    with pytest.raises(MeasurementError, match="2 feedback edges"):
        phase_errors(ref, np.sort(np.append(ref + 3 * PS, ref[2] - 0.4 * T_REF)))


def test_peak_to_peak_takes_the_last_window():
    values = np.concatenate([[100.0, -100.0], np.sin(np.linspace(0, 20, 32)) * 2.5])
    assert peak_to_peak(values, 32) == pytest.approx(values[-32:].max() - values[-32:].min())
    assert peak_to_peak(values, 34) == pytest.approx(200.0)
    with pytest.raises(MeasurementError):
        peak_to_peak(values[:10], 32)
    with pytest.raises(MeasurementError):
        peak_to_peak(np.append(values, np.nan), 32)


def settling(step, offset, scale=1.0, cycles=64):
    k = np.arange(cycles)
    return offset + step * scale * np.exp(-k / 8.0) * np.cos(k / 5.0)


def test_model_error_of_equal_runs_is_zero_whatever_the_offset():
    transistor = settling(20 * PS, -4.7 * PS)
    assert model_error_pct(transistor, settling(20 * PS, 0.0)) == pytest.approx(0.0, abs=1e-9)


def test_model_error_of_a_scaled_run():
    transistor = settling(20 * PS, -4.7 * PS)
    # the settled value is the mean of the last 32 entries, which holds a little of the response
    for scale in (0.8, 1.25):
        expected = abs(scale - 1) * 100
        assert model_error_pct(transistor, settling(20 * PS, 1 * PS, scale)) == pytest.approx(expected, rel=0.02)
    # in both orders the figure is relative to the first run
    assert model_error_pct(settling(20 * PS, 0, 2.0), transistor) == pytest.approx(50, rel=0.02)
    assert model_error_pct(transistor, settling(20 * PS, 0, 2.0)) == pytest.approx(100, rel=0.02)


def test_model_error_rejects_short_or_flat_runs():
    with pytest.raises(MeasurementError, match="transistor"):
        model_error_pct(settling(20 * PS, 0)[:30], settling(20 * PS, 0))
    with pytest.raises(MeasurementError, match="model"):
        model_error_pct(settling(20 * PS, 0), settling(20 * PS, 0)[:20])
    with pytest.raises(MeasurementError, match="does not move"):
        model_error_pct(np.full(64, 3 * PS), settling(20 * PS, 0))
