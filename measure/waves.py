import math
from pathlib import Path

import numpy as np

from measure import MeasurementError


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file and return (time, {name: values}).

    Both layouts are accepted: a scale column before every vector (the
    default) and one scale column for all (wr_singlescale). A file without
    the wr_vecnames header needs the vector names in the order written.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read waveform file ({error.strerror})") from error

    header = None
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue

        if header is None and not rows and not any(_is_number(token) for token in tokens):
            header = (number, tokens)
            continue

        if width is None:
            width = len(tokens)
        elif len(tokens) != width:
            raise MeasurementError(
                f"{path}:{number}: ragged row, {len(tokens)} columns where {width} were found before"
            )

        row = []
        for token in tokens:
            if not _is_number(token):
                raise MeasurementError(f"{path}:{number}: non-numeric token {token!r}")
            value = float(token)
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: non-finite value {token!r}")
            row.append(value)
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    table = np.array(rows, dtype=float)
    names, paired = _layout(path, header, names, width)

    # layout to columns
    time = table[:, 0]
    waves = {}
    for index, name in enumerate(names):
        if paired:
            scale = table[:, 2 * index]
            if not np.array_equal(scale, time):
                raise MeasurementError(f"{path}: time column of {name} differs from the first")
            waves[name] = table[:, 2 * index + 1].copy()
        else:
            waves[name] = table[:, index + 1].copy()

    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasurementError(
            f"{path}: time runs backwards after {time[step]:.9e} s (several runs in one file?)"
        )
    return time.copy(), waves


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, header, names, width):
    if header is not None:
        number, tokens = header
        if len(tokens) != width:
            raise MeasurementError(
                f"{path}:{number}: header names {len(tokens)} columns but the data has {width}"
            )
        scale = tokens[0]
        paired = width % 2 == 0 and all(token == scale for token in tokens[0::2])
        found = tokens[1::2] if paired else tokens[1:]
        if scale in found:
            raise MeasurementError(f"{path}:{number}: header is neither wrdata layout")
        if len(set(found)) != len(found):
            raise MeasurementError(f"{path}:{number}: header repeats a vector name")
        if names is not None and list(names) != found:
            raise MeasurementError(
                f"{path}:{number}: header names {found}, expected {list(names)}"
            )
        return found, paired

    if names is None:
        raise MeasurementError(f"{path}: no header line, so the vector names must be given")
    names = list(names)
    if not names:
        raise MeasurementError(f"{path}: no vector names given")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: vector names repeat")
    if width == 2 * len(names):
        return names, True
    if width == len(names) + 1:
        return names, False
    raise MeasurementError(
        f"{path}: {width} columns fit neither layout for {len(names)} vectors"
    )
