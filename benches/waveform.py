"""Edges, periods and frequencies from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines to be a waveform")
    names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header line; write it with 'set wr_vecnames'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name repeats; write it with 'set wr_singlescale'")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: the scale {names[0]} does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal 1-D arrays of two points or more")
    if edge not in ("rise", "fall", "both"):
        raise WaveformError(f"edge must be rise, fall or both, not {edge!r}")
    above = value >= level
    step = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        step = step[above[step + 1]]
    elif edge == "fall":
        step = step[~above[step + 1]]
    t0, t1, v0, v1 = time[step], time[step + 1], value[step], value[step + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, edge="rise", skip=0):
    """Successive periods between like edges, leaving out the first skip edges."""
    times = crossings(time, value, level, edge)[skip:]
    if len(times) < 2:
        raise WaveformError(f"fewer than two {edge} edges at {level:g} after skipping {skip}")
    return np.diff(times)


def frequency(time, value, level, edge="rise", skip=0):
    """Mean frequency over whole cycles between the first and last counted edges."""
    spans = periods(time, value, level, edge, skip)
    mean = float(np.mean(spans))
    if not math.isfinite(mean) or mean <= 0:
        raise WaveformError("no positive period")
    return 1.0 / mean
