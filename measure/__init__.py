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
    frequency,
    lock_figures,
    pulse_balance,
    tie,
    tie_pp,
    worst,
)

__all__ = [
    "MeasurementError",
    "read_wrdata",
    "LockFigures",
    "correction_ok",
    "count_errors",
    "crossings",
    "cycle_counts",
    "frequency",
    "lock_figures",
    "pulse_balance",
    "tie",
    "tie_pp",
    "worst",
]
