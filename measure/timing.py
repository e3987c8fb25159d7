import math
from typing import NamedTuple

import numpy as np

from measure import MeasurementError


class LockFigures(NamedTuple):
    freq_error_pct: float
    lock_tie_pp_ps: float


class RippleFigures(NamedTuple):
    tie_pp_s: float
    pushing_per_v: float
    lag_rad: float
    edges: int


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the chosen edge, linearly interpolated.

    A sample exactly at level counts as above it, so a waveform that touches
    the level and turns back gives one rising and one falling crossing.
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError("time and values must be one-dimensional")
    if t.size != v.size:
        raise MeasurementError(f"{t.size} time points against {v.size} values")
    if t.size < 2:
        raise MeasurementError(f"{t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and math.isfinite(level)):
        raise MeasurementError("non-finite time, value or level")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency in Hz from a least-squares line of edge index against time."""
    edges = _edges(edges, 3, "edges")
    time = edges - edges.mean()
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    return float(np.dot(time, index) / np.dot(time, time))


def divider_cycle_frequency(vco_edges, divider_edges):
    """Mean frequency in Hz of the oscillator over the last whole divider cycle.

    The cycle runs from the oscillator edge before the second-last divider edge to the one before
    the last, so it holds a whole divider ratio of oscillator periods, each loaded as the divider
    loads it, and nothing of what came before the second-last divider edge.
    """
    vco_edges = _edges(vco_edges, 3, "oscillator edges")
    divider_edges = _edges(divider_edges, 2, "divider edges")
    first = vco_edges[vco_edges < divider_edges[-2]]
    last = vco_edges[vco_edges < divider_edges[-1]]
    if first.size == 0:
        raise MeasurementError("no oscillator edge before the second-last divider edge")
    periods = last.size - first.size
    if periods < 2:
        raise MeasurementError(f"{periods} oscillator periods in the last divider cycle")
    return float(periods / (last[-1] - first[-1]))


def tie(edges, period, t0=None):
    """Time interval error t_k - (t0 + k period), with t0 fitted when not given."""
    edges = _edges(edges, 2, "edges")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"period must be positive, not {period}")
    ideal = np.arange(edges.size) * period
    error = edges - ideal
    if t0 is None:
        return error - error.mean()
    return error - t0


def tie_pp(edges, period):
    """Peak-to-peak time interval error in seconds against a clock of fixed period."""
    error = tie(edges, period)
    return float(error.max() - error.min())


def ripple_tie(edges, start, ripple_hz, periods, amplitude_v, ripple_start):
    """TIE and frequency pushing of a clock under a supply ripple A sin(2 pi f (t - ripple_start)).

    The edges from start over a whole number of ripple periods are fitted with a line of edge time
    against index, the best-fit frequency and phase, and tie_pp_s is the peak-to-peak of what is
    left. A frequency f0 (1 + k A sin(w (t - t_r))) leaves a TIE of (k A / w) cos(w (t - t_r)),
    since a faster clock's edges come early, so the part at the ripple frequency gives k, the
    fractional frequency change per volt (pushing_per_v), with the sign of its in-phase part, and
    lag_rad, how far the TIE trails that.
    """
    edges = _edges(edges, 3, "edges")
    for name, value in (("ripple frequency", ripple_hz), ("ripple amplitude", amplitude_v)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be positive, not {value}")
    if not (isinstance(periods, int) and periods >= 1):
        raise MeasurementError(f"the window must be a whole number of ripple periods, not {periods}")
    if not (math.isfinite(start) and math.isfinite(ripple_start)):
        raise MeasurementError("non-finite window start or ripple start")
    inside = _window(edges, start, start + periods / ripple_hz, "ripple")
    inside = inside[inside < start + periods / ripple_hz]

    index = np.arange(inside.size, dtype=float)
    slope, intercept = np.polyfit(index, inside, 1)
    error = inside - (slope * index + intercept)

    omega = 2 * math.pi * ripple_hz
    angle = omega * (inside - ripple_start)
    design = np.column_stack([np.ones(inside.size), index, np.cos(angle), np.sin(angle)])
    (_, _, in_phase, quadrature), *_ = np.linalg.lstsq(design, inside - slope * index, rcond=None)
    size = math.hypot(in_phase, quadrature) * omega / amplitude_v
    lag = math.atan2(quadrature, in_phase)
    if abs(lag) > math.pi / 2:
        size, lag = -size, lag - math.copysign(math.pi, lag)
    return RippleFigures(float(error.max() - error.min()), size, lag, int(inside.size))


def lock_figures(vco_edges, ref_edges, fcw, first_cycles=10, last_cycles=32):
    """Frequency error at the start of a loop run and TIE once it has settled.

    freq_error_pct is signed (VCO fast is positive) over the first
    first_cycles reference cycles. lock_tie_pp_ps is taken over the last
    last_cycles reference cycles against an ideal clock of period
    T_ref / fcw, with the phase fitted and the period held.
    """
    if not (math.isfinite(fcw) and fcw > 0):
        raise MeasurementError(f"fcw must be positive, not {fcw}")
    if first_cycles < 1 or last_cycles < 1:
        raise MeasurementError("each window needs at least one reference cycle")
    vco_edges = _edges(vco_edges, 3, "VCO edges")
    ref_edges = _edges(ref_edges, 3, "reference edges")
    cycles = ref_edges.size - 1
    if cycles < max(first_cycles, last_cycles):
        raise MeasurementError(
            f"run holds {cycles} reference cycles, windows need {first_cycles} and {last_cycles}"
        )

    ref_frequency = frequency(ref_edges)

    # start window
    start = _window(vco_edges, ref_edges[0], ref_edges[first_cycles], "first")
    freq_error_pct = 100.0 * (frequency(start) / (fcw * ref_frequency) - 1.0)

    # settled window
    settled = _window(vco_edges, ref_edges[-1 - last_cycles], ref_edges[-1], "last")
    lock_tie_pp_ps = 1e12 * tie_pp(settled, 1.0 / (ref_frequency * fcw))

    return LockFigures(freq_error_pct, lock_tie_pp_ps)


def phase_errors(ref_edges, fb_edges):
    """ckfb time minus ckref time for each reference edge, in seconds.

    Each reference edge is paired with the one ckfb edge within half a reference period of it.
    A reference edge with none, or with two, has no error to give, so it fails here.
    """
    ref_edges = _edges(ref_edges, 2, "reference edges")
    fb_edges = _edges(fb_edges, 1, "feedback edges")
    half = 0.5 * float(np.diff(ref_edges).min())
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < half]
        if near.size != 1:
            raise MeasurementError(f"{near.size} feedback edges within half a period of the reference "
                                   f"edge at {edge:.6e} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def peak_to_peak(values, last):
    """Peak-to-peak of the last entries of a sequence."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or last < 2 or values.size < last:
        raise MeasurementError(f"{values.size} values, the window needs {last}")
    window = values[-last:]
    if not np.all(np.isfinite(window)):
        raise MeasurementError("non-finite value in the window")
    return float(window.max() - window.min())


def model_error_pct(transistor, model, first=40, settled=32):
    """RMS difference of two settling sequences over the first cycles, in % of the transistor run's RMS.

    Each sequence is taken less its own settled value, the mean of its last settled entries, so a
    static offset that both runs settle to does not count and one that only one of them has does not
    either.
    """
    runs = []
    for name, values in (("transistor", transistor), ("model", model)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < max(first, settled):
            raise MeasurementError(f"{name} sequence holds {values.size} cycles, "
                                   f"{max(first, settled)} are needed")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"non-finite value in the {name} sequence")
        runs.append(values[:first] - values[-settled:].mean())
    scale = math.sqrt(float(np.mean(runs[0] ** 2)))
    if scale == 0:
        raise MeasurementError("the transistor run does not move, so there is nothing to compare")
    return 100.0 * math.sqrt(float(np.mean((runs[1] - runs[0]) ** 2))) / scale


def cycle_counts(vco_edges, div_edges):
    """VCO rising edges in each divider cycle (after one divider edge, up to the next)."""
    vco_edges = _edges(vco_edges, 1, "VCO edges")
    div_edges = _edges(div_edges, 2, "divider edges")
    return np.diff(np.searchsorted(vco_edges, div_edges, side="right"))


def count_errors(vco_edges, div_edges, ratios):
    """Divider cycles whose VCO edge count differs from the ratio set for that cycle."""
    ratios = np.asarray(ratios)
    if ratios.ndim != 1:
        raise MeasurementError("ratios must be one-dimensional")
    counts = cycle_counts(vco_edges, div_edges)
    if ratios.size != counts.size:
        raise MeasurementError(f"{counts.size} divider cycles against {ratios.size} ratios")
    if not np.all(np.isfinite(ratios.astype(float))) or np.any(ratios != np.round(ratios)):
        raise MeasurementError("ratios must be whole numbers")
    return int(np.count_nonzero(counts != ratios))


def pulse_balance(up_rise, up_fall, dn_rise, dn_fall):
    """Total up-pulse time minus total down-pulse time, in seconds.

    Each pulse must start and end inside the window, so a pump output left
    high at the end of the run fails here instead of being dropped.
    """
    up = _pulse_widths(up_rise, up_fall, "up")
    down = _pulse_widths(dn_rise, dn_fall, "down")
    if up.size == 0 and down.size == 0:
        raise MeasurementError("no up or down pulse in the window")
    return float(up.sum() - down.sum())


def correction_ok(balance, phase_error):
    """1 when the net pump charge opposes the phase error, else 0.

    phase_error is positive when the divider edge is late against the
    reference, which must give net up (positive balance).
    """
    if not (math.isfinite(balance) and math.isfinite(phase_error)):
        raise MeasurementError("non-finite balance or phase error")
    if phase_error == 0:
        raise MeasurementError("zero phase error gives no direction to check")
    if phase_error > 0:
        return int(balance > 0)
    return int(balance < 0)


def worst(values, key=None):
    """The entry whose key has the largest magnitude, the first one on a tie."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")

    def pick(entry):
        if key is None:
            return entry
        if callable(key):
            return key(entry)
        return entry[key]

    result = None
    largest = -1.0
    for entry in values:
        magnitude = abs(float(pick(entry)))
        if not math.isfinite(magnitude):
            raise MeasurementError(f"non-finite value in {entry!r}")
        if magnitude > largest:
            result, largest = entry, magnitude
    return result


def _edges(edges, least, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{what} must be one-dimensional")
    if edges.size < least:
        raise MeasurementError(f"{edges.size} {what}, at least {least} are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"non-finite value in {what}")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what} are not strictly increasing")
    return edges


def _window(edges, start, stop, name):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} VCO edges in the {name} window, at least 3 are needed")

    # an oscillator that stops inside the window leaves a gap at one end
    # longer than any of its periods, which the fit would not show
    longest = np.diff(inside).max()
    if inside[0] - start > longest or stop - inside[-1] > longest:
        raise MeasurementError(f"VCO edges do not cover the {name} window")
    return inside


def _pulse_widths(rise, fall, what):
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or fall.ndim != 1:
        raise MeasurementError(f"{what} edges must be one-dimensional")
    if rise.size != fall.size:
        raise MeasurementError(f"{rise.size} {what} rising edges against {fall.size} falling edges")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError(f"non-finite {what} edge")
    widths = fall - rise
    if np.any(widths < 0) or np.any(rise[1:] < fall[:-1]):
        raise MeasurementError(f"{what} edges do not alternate rise, fall")
    return widths


def enable_release(feedback, previous, enable_edge, period, margin=30e-12):
    """Reset release that makes enable_edge the first reference edge after it, and keeps feedback[0]
    the first feedback edge after it.

    The logic raises the pump's enable at its first reference edge after reset, and the PFD's enable
    latch passes the comparison after that edge first. previous holds the feedback edges before the
    dry run's release. The latest release that does both is returned, as near the dry run's as can be.
    """
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 1:
        raise MeasurementError("no feedback edge after reset")
    if not (math.isfinite(period) and period > 0 and math.isfinite(enable_edge)):
        raise MeasurementError("the enable edge and period must be finite, the period positive")
    earliest = enable_edge - period
    if len(previous):
        earliest = max(earliest, float(np.max(previous)))
    latest = min(enable_edge, float(feedback[0])) - margin
    if latest < earliest + margin:
        raise MeasurementError(f"no release lies between {earliest:.6e} and {latest:.6e} s")
    return latest
