"""Settling of kaoina's output after each change of mode, from the mode bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from kaoina.measure import MeasureError, columns, read_wrdata, resample

WAVES = "mode_waves.txt"
FULL_SCALE = 1.0
BAND = 0.01 * FULL_SCALE
CHOP_PERIOD = 5e-6
SETTLED = 0.4e-3
STEP = 10e-9


def edges(time, mode):
    """Times at which the mode pin crosses half its swing, with the direction (+1 up, -1 down)."""
    level = (np.max(mode) + np.min(mode)) / 2
    if np.max(mode) - np.min(mode) < 1.0:
        raise MeasureError("the mode pin never changes")
    high = mode > level
    found = []
    for k in np.flatnonzero(high[1:] != high[:-1]):
        share = (level - mode[k]) / (mode[k + 1] - mode[k])
        found.append((time[k] + share * (time[k + 1] - time[k]), 1 if high[k + 1] else -1))
    return found


def recovery(time, output, differential, start, stop):
    """Time from start until OUT, averaged over one chop period, stays within BAND of its final behaviour.

    The final behaviour is a straight fit of OUT against the input over the last SETTLED
    seconds before stop.
    """
    if stop - start <= SETTLED + CHOP_PERIOD:
        raise MeasureError(f"{(stop - start) * 1e6:.0f} us between mode changes leaves no settled window")
    count = int(round((stop - start) / STEP))
    grid, out = resample(time, output, start, stop, count)
    signal = resample(time, differential, start, stop, count)[1]
    late = grid >= stop - SETTLED
    gain, offset = np.linalg.lstsq(np.column_stack([signal[late], np.ones(late.sum())]), out[late], rcond=None)[0]
    if not 50 < gain < 200:
        raise MeasureError(f"OUT follows the input with a gain of {gain:.3g} once settled")
    residue = out - gain * signal - offset
    halves = np.array_split(residue[late], 2)
    drift = np.mean(halves[1]) - np.mean(halves[0])
    if abs(drift) > BAND / 2:
        raise MeasureError(f"OUT is still moving by {drift * 1e3:.1f} mV across the settled window")

    # one chop period's mean takes out the ripple
    width = int(round(CHOP_PERIOD / STEP))
    error = np.convolve(residue, np.ones(width) / width, mode="valid")
    outside = np.flatnonzero(np.abs(error) > BAND)
    if len(outside) and grid[outside[-1] + width - 1] > stop - SETTLED:
        raise MeasureError(f"OUT is still {np.abs(error[outside[-1]]) * 1e3:.1f} mV off at the end of the settled window")
    return (grid[outside[-1] + width - 1] - start) if len(outside) else 0.0


def figures(waves):
    time, output, differential, mode = columns(waves, ("time", "output", "input", "mode"), WAVES)
    changes = edges(time, mode)
    if [direction for _, direction in changes] != [1, -1]:
        raise MeasureError(f"the mode pin should rise once and fall once, it made {len(changes)} changes")
    (rise, _), (fall, _) = changes
    return {
        "recovery_chop_on_us": 1e6 * recovery(time, output, differential, rise, fall),
        "recovery_chop_off_us": 1e6 * recovery(time, output, differential, fall, time[-1]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("recovery: SIGNOFF_DIR is not set")
    try:
        results = figures(read_wrdata(Path(folder) / WAVES))
    except MeasureError as error:
        sys.exit(f"recovery: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
