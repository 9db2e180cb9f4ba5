import math
import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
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


def amplitude_spectrum(time, values, start, stop, count=None):
    """Frequencies and peak amplitudes over start to stop, Hann window, for tones on the bin grid."""
    time = np.asarray(time, dtype=float)
    covers(time, start, stop)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 64:
        raise MeasureError(f"{inside} samples in the window are too few for a spectrum")
    count = count or 2 * inside
    grid, samples = resample(time, values, start, stop, count)

    # The Hann window's coherent gain is one half, so a tone on a bin reads its own amplitude.
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(len(samples)) / len(samples))
    amplitude = 2 * np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) / np.sum(window)
    return np.fft.rfftfreq(len(samples), grid[1] - grid[0]), amplitude


def sweep(abscissa, values, names, dtype=float):
    """The abscissa and values of a sampled sweep as arrays, checked as one: finite, and rising from above zero."""
    abscissa = np.asarray(abscissa, float)
    values = np.asarray(values, dtype)
    across, along = names
    if abscissa.ndim != 1 or abscissa.shape != values.shape or len(abscissa) < 2:
        raise MeasureError(f"{across} and {along} must be 1-D of one length, two points at least")
    if not (np.all(np.isfinite(abscissa)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{across} or {along} holds a non-finite value")
    if abscissa[0] <= 0 or np.any(np.diff(abscissa) <= 0):
        raise MeasureError(f"{across} must be positive and rising")
    return abscissa, values


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


# raw files

def read_raw(path):
    """Names and values (one row a variable) of an ASCII raw file with one plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    # A run's folder may still hold an earlier run's files, so a raw file older than the deck is refused.
    deck = path.parent / "run.sp"
    if deck.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
        raise MeasureError(f"{path}: older than {deck.name}, so not this run's")
    text = path.read_text(errors="replace")
    head, values_mark, body = text.partition("\nValues:\n")
    if not values_mark:
        raise MeasureError(f"{path}: no Values section; write it with filetype=ascii")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    listing = head.partition("\nVariables:\n")[2]
    if not (count and points and listing):
        raise MeasureError(f"{path}: header lacks the variable count, point count or listing")
    count, points = int(count[1]), int(points[1])
    names = [line.split("\t")[2] for line in listing.split("\n") if line.strip()]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")

    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array([complex(*map(float, word.split(","))) if "," in word else complex(float(word))
                          for word in words]).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    return names, table[:, 1:].T


def vector(names, values, name):
    """The one vector of that name."""
    found = [k for k, one in enumerate(names) if one == name]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} vectors named {name!r}, expected one")
    return values[found[0]]
