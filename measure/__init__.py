class MeasurementError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


# the submodules import MeasurementError, so it must be defined before them
from measure.waves import read_wrdata
from measure.timing import (
    LockFigures,
    correction_ok,
    count_errors,
    crossings,
    cycle_counts,
    enable_release,
    frequency,
    lock_figures,
    model_error_pct,
    peak_to_peak,
    phase_errors,
    pulse_balance,
    ripple_tie,
    tie,
    tie_pp,
    worst,
)
from measure.spectrum import fractional_spurs, spur_dbc, tone_amplitude, worst_spur
from measure.response import bandwidth, closed_loop, frequency_response, impulse_response

__all__ = [
    "MeasurementError",
    "read_wrdata",
    "LockFigures",
    "correction_ok",
    "enable_release",
    "count_errors",
    "crossings",
    "cycle_counts",
    "frequency",
    "lock_figures",
    "model_error_pct",
    "peak_to_peak",
    "phase_errors",
    "pulse_balance",
    "ripple_tie",
    "tie",
    "tie_pp",
    "worst",
    "fractional_spurs",
    "spur_dbc",
    "tone_amplitude",
    "worst_spur",
    "bandwidth",
    "closed_loop",
    "frequency_response",
    "impulse_response",
]
