import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path} has no header of vector names, it starts with {' '.join(names)!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name: {' '.join(names)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def columns(waves, names, source="the waveforms"):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"{source} has no column {', '.join(missing)}")
    return [waves[name] for name in names]


def covers(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window from {start} to {stop} s")
    if len(time) < 2 or time[0] > start or time[-1] < stop:
        span = f"{time[0]:.6g} to {time[-1]:.6g} s" if len(time) else "nothing"
        raise MeasureError(f"the data cover {span}, short of the window {start:.6g} to {stop:.6g} s")


def resample(time, values, start, stop, count):
    """Linear interpolation onto count points from start, stop excluded."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    covers(time, start, stop)

    # Breakpoints can repeat a time point; keep the later sample of each pair.
    keep = np.append(np.diff(time) > 0, True)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time[keep], values[keep])


def phasor(time, values, frequency, start, stop, count=None):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi) over whole periods."""
    periods = (stop - start) * frequency
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window of {stop - start:.6g} s is not a whole number of periods at {frequency:g} Hz")
    periods = round(periods)

    time = np.asarray(time, dtype=float)
    covers(time, start, stop)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * periods:
        raise MeasureError(f"{inside} samples in the window are too few to resolve {frequency:g} Hz")
    if count is None:
        count = max(4 * inside, 64 * periods)

    grid, samples = resample(time, values, start, stop, count)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def decibels(ratio):
    return 20 * math.log10(abs(ratio))
