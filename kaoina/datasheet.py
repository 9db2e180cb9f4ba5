"""Figures for the datasheet from the load, supply, overload, noise and mismatch runs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kaoina import loop
from kaoina.measure import MeasureError, read_raw, read_wrdata, sweep, vector

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MARGIN_FLOOR = 55.0
LOAD_LOOPS = ("a3", "a3_loop")

PSRR_BAND = (50.0, 100e3)
PSRR_POINTS = (50.0, 1e3, 20e3, 100e3)

FULL_SCALE_OUTPUT = 1.0
SETTLE_SHARE = 0.01
OVERLOAD_COPIES = ("pos", "neg", "step")

NOISE_POINTS = (10.0, 100.0, 1e3, 20e3)
NOISE_BAND = (10.0, 20e3)
CHOP_HZ = 200e3


def label(value):
    """A number as it may stand in a figure's name: 0.5 as 0p5, 20000 as 20k."""
    if value >= 1e3 and value % 1e3 == 0:
        return f"{value / 1e3:g}k"
    return f"{value:g}".replace(".", "p")


# output load range

def load_files(folder):
    """{load in pF: (voltage raw, current raw)} of one load_range run."""
    folder = Path(folder)
    pairs = {}
    for voltage in folder.glob("loop_voltage_*p.raw"):
        match = re.fullmatch(r"loop_voltage_([0-9.]+)p\.raw", voltage.name)
        if not match:
            raise MeasureError(f"{voltage}: cannot read the load from its name")
        current = folder / f"loop_current_{match[1]}p.raw"
        if not current.is_file():
            raise MeasureError(f"{voltage} has no current-injection partner {current.name}")
        pairs[float(match[1])] = (voltage, current)
    if not pairs:
        raise MeasureError(f"no loop_voltage_*p.raw under {folder}")
    return dict(sorted(pairs.items()))


def loop_gains(voltage_file, current_file, loops=LOAD_LOOPS):
    """Frequency and {loop: loop gain} from one pair of injection runs."""
    names, voltage = read_raw(voltage_file)
    current_names, current = read_raw(current_file)
    frequency = vector(names, voltage, "frequency").real
    if not np.allclose(frequency, vector(current_names, current, "frequency").real):
        raise MeasureError(f"{voltage_file.name} and {current_file.name} were swept over different frequencies")

    # ngspice counts the break source's current from its amplifier side, as in the stability bench.
    return frequency, {name: loop.return_ratio(vector(names, voltage, f"v({name}_amp)"),
                                               vector(names, voltage, f"v({name}_net)"),
                                               -vector(current_names, current, f"i(vbreak_{name})"))
                       for name in loops}


def margins_by_load(folder, loops=LOAD_LOOPS):
    """{loop: {load in pF: phase margin in deg}} of one corner."""
    result = {name: {} for name in loops}
    for load, (voltage, current) in load_files(folder).items():
        frequency, gains = loop_gains(voltage, current, loops)
        for name, gain in gains.items():
            result[name][load] = loop.phase_margin(frequency, gain)[0]
    return result


def worst_over_corners(margins):
    """{load: (margin, corner)} with the least margin of the corners at each load.

    margins is {corner: {load: margin}}, and every corner must have the same loads.
    """
    if not margins:
        raise MeasureError("no corners to compare")
    loads = None
    for corner, by_load in margins.items():
        if loads is None:
            loads = sorted(by_load)
        elif sorted(by_load) != loads:
            raise MeasureError(f"{corner} was run at other loads than the first corner")
    if not loads:
        raise MeasureError("no loads to compare")

    worst = {}
    for load in loads:
        corner = min(margins, key=lambda name: margins[name][load])
        worst[load] = (margins[corner][load], corner)
    return worst


def load_limit(loads, margins, floor=MARGIN_FLOOR):
    """(largest load in pF that keeps the floor, True) or (last load, False) when the sweep never broke it.

    The margin must hold from the smallest load up. The edge is interpolated linearly in
    margin against log load between the last load that holds and the first that does not.
    """
    loads, margins = sweep(loads, margins, ("loads", "margins"))
    if margins[0] < floor:
        raise MeasureError(f"the margin is {margins[0]:.1f} deg at the smallest load, {loads[0]:g} pF")

    failing = np.flatnonzero(margins < floor)
    if len(failing) == 0:
        return float(loads[-1]), False
    k = failing[0]
    share = (margins[k - 1] - floor) / (margins[k - 1] - margins[k])
    low, high = math.log10(loads[k - 1]), math.log10(loads[k])
    return 10 ** (low + share * (high - low)), True


def load_post(folder):
    margins = margins_by_load(folder)
    lines = []
    for name, by_load in margins.items():
        for load, margin in by_load.items():
            lines.append(f"pm_{name}_{label(load)}p_deg = {margin:.6g}")
        limit, bounded = load_limit(list(by_load), list(by_load.values()))
        lines.append(f"load_max_{name}_pf = {limit:.4g}" if bounded else f"load_held_{name}_pf = {limit:.4g}")
    return lines


def load_summary(folder, corners=CORNERS):
    """Table of the worst margin over the corners at each load, and the load range that keeps the floor."""
    folder = Path(folder)
    margins = {}
    for corner in corners:
        if not (folder / corner).is_dir():
            raise MeasureError(f"no run of corner {corner} under {folder}")
        margins[corner] = margins_by_load(folder / corner)

    lines = [f"{'load':>8}" + "".join(f"{corner:>11}" for corner in corners) + f"{'worst':>9}  where",
             f"{'pF':>8}" + "".join(f"{'deg':>11}" for _ in corners) + f"{'deg':>9}"]
    for name in LOAD_LOOPS:
        lines.append(f"{name} ({'follower into R4' if name == 'a3' else 'in its own loop'})")
        by_corner = {corner: margins[corner][name] for corner in corners}
        worst = worst_over_corners(by_corner)
        for load, (margin, corner) in worst.items():
            lines.append(f"{load:8g}" + "".join(f"{by_corner[one][load]:11.1f}" for one in corners)
                         + f"{margin:9.1f}  {corner}")
        limit, bounded = load_limit(list(worst), [margin for margin, _ in worst.values()])
        edge = f"up to {limit:.3g} pF" if bounded else f"held over the whole sweep, to {limit:g} pF"
        lines.append(f"{name}_load_range: {MARGIN_FLOOR:g} deg at every corner {edge}")
        lines.append("")
    return lines


# supply rejection

def psrr_db(gain_diff, gain_supply):
    """Supply rejection in dB: the differential gain over the gain from VDD to the output."""
    gain_diff = np.abs(np.asarray(gain_diff, complex))
    gain_supply = np.abs(np.asarray(gain_supply, complex))
    if gain_diff.shape != gain_supply.shape:
        raise MeasureError("the two gains differ in length")
    if not (np.all(np.isfinite(gain_diff)) and np.all(np.isfinite(gain_supply))):
        raise MeasureError("a gain is not finite")
    if np.any(gain_diff == 0) or np.any(gain_supply == 0):
        raise MeasureError("a gain is exactly zero")
    return 20 * np.log10(gain_diff / gain_supply)


def at_log_frequency(frequency, values, target):
    frequency = np.asarray(frequency, float)
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def psrr_figures(frequency, psrr, band=PSRR_BAND, points=PSRR_POINTS):
    """{name: value} at the listed frequencies and the least rejection in the band, with its frequency."""
    frequency = np.asarray(frequency, float)
    psrr = np.asarray(psrr, float)
    if frequency.ndim != 1 or frequency.shape != psrr.shape or len(frequency) < 2:
        raise MeasureError("frequency and rejection must be 1-D of one length, two points at least")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    figures = {f"psrr_{label(point)}_db": at_log_frequency(frequency, psrr, point) for point in points}
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    edges = [at_log_frequency(frequency, psrr, low), at_log_frequency(frequency, psrr, high)]
    candidates = list(zip(psrr[inside], frequency[inside])) + list(zip(edges, band))
    least, where = min(candidates, key=lambda pair: pair[0])
    figures["psrr_min_db"] = float(least)
    figures["psrr_min_khz"] = float(where) / 1e3
    return figures


def psrr_post(folder):
    names, values = read_raw(Path(folder) / "psrr.raw")
    frequency = vector(names, values, "frequency").real
    psrr = psrr_db(vector(names, values, "gain_diff"), vector(names, values, "gain_supply"))
    gain = abs(vector(names, values, "gain_diff")[0])
    if not 50 < gain < 200:
        raise MeasureError(f"the differential gain at {frequency[0]:g} Hz is {gain:.3g}, not near 100")
    return [f"{name} = {value:.6g}" for name, value in psrr_figures(frequency, psrr).items()]


def psrr_summary(folder, corners=CORNERS):
    """Least in-band rejection of each corner's mismatch samples, and the worst corner."""
    least = {}
    for corner in corners:
        runs = sorted(Path(folder).glob(f"{corner}_sample_*"))
        if not runs:
            raise MeasureError(f"no samples of corner {corner} under {folder}")
        by_run = {}
        for run in runs:
            frequency, psrr = psrr_curve(run)
            figures = psrr_figures(frequency, psrr)
            by_run[run.name] = (figures["psrr_min_db"], figures["psrr_min_khz"])
        name, (value, where) = min(by_run.items(), key=lambda pair: pair[1][0])
        least[corner] = (value, where, name, len(runs))

    lines = [f"{'corner':10}{'samples':>8}{'least PSRR, 50 Hz to 100 kHz':>31}  sample"]
    for corner, (value, where, name, count) in least.items():
        lines.append(f"{corner:10}{count:8d}{value:21.1f} dB at {where:g} kHz  {name}")
    corner, (value, *_) = worst_corner(least, lambda one: -one[0])
    lines.append(f"psrr_worst_sample_db = {value:.4g} at {corner}")
    return lines


def psrr_curve(folder):
    names, values = read_raw(Path(folder) / "psrr.raw")
    return (vector(names, values, "frequency").real,
            psrr_db(vector(names, values, "gain_diff"), vector(names, values, "gain_supply")))


# overload recovery

def release_time(time, drive):
    """Time at which the drive last falls through half of its largest magnitude."""
    time = np.asarray(time, float)
    drive = np.asarray(drive, float)
    if time.shape != drive.shape or len(time) < 2:
        raise MeasureError("time and drive differ in shape")
    sign = 1.0 if drive.max() >= -drive.min() else -1.0
    level = sign * drive
    half = level.max() / 2
    if not half > 0:
        raise MeasureError("the drive never leaves zero")
    falls = np.flatnonzero((level[:-1] >= half) & (level[1:] < half))
    if len(falls) == 0:
        raise MeasureError("the drive is never released")
    k = falls[-1]
    share = (level[k] - half) / (level[k] - level[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]))


def recovery_time(time, output, release, band, settled_window=50e-6):
    """Time from release until the output stays within band of its final value.

    The final value is the mean over the last settled_window of the run, which must itself
    stay within a quarter of the band, and the output must be outside the band at release.
    """
    time = np.asarray(time, float)
    output = np.asarray(output, float)
    if time.shape != output.shape or len(time) < 2:
        raise MeasureError("time and output differ in shape")
    if not band > 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= release < time[-1] - settled_window:
        raise MeasureError(f"release at {release:.6g} s leaves no settled window before the run's end")

    tail = time >= time[-1] - settled_window
    final = float(np.mean(output[tail]))
    if np.max(np.abs(output[tail] - final)) > band / 4:
        raise MeasureError(f"the output still moves by {np.ptp(output[tail]):.3g} V at the run's end")

    after = time >= release
    error = np.abs(output - final)
    at_release = float(np.interp(release, time, error))
    if at_release <= band:
        raise MeasureError("the output is already within the band at release")
    outside = np.flatnonzero(after & (error > band))
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]) - release), final


def overload_post(folder, band=SETTLE_SHARE * FULL_SCALE_OUTPUT):
    waves = read_wrdata(Path(folder) / "overload_waves.txt")
    lines = []
    for copy in OVERLOAD_COPIES:
        time, output, drive = waves["time"], waves.get(f"output_{copy}"), waves.get(f"input_{copy}")
        if output is None or drive is None:
            raise MeasureError(f"overload_waves.txt has no output_{copy} or input_{copy}")
        release = release_time(time, drive)
        recovery, final = recovery_time(time, output, release, band)
        lines.append(f"recovery_{copy}_us = {1e6 * recovery:.6g}")
        lines.append(f"held_{copy}_v = {output[(time > release - 50e-6) & (time < release)].mean():.6g}")
        lines.append(f"final_{copy}_mv = {1e3 * final:.6g}")
    return lines


# noise density

def noise_curve(folder):
    """Frequency and input-referred noise density in V/rtHz of one noise_sweep run."""
    names, values = read_raw(Path(folder) / "noise1.raw")
    frequency = vector(names, values, "frequency").real
    density = np.abs(vector(names, values, "inoise_spectrum"))
    if len(frequency) < 2 or not np.all(density > 0) or not np.all(np.isfinite(density)):
        raise MeasureError(f"{folder}: the input noise is not a positive sweep")
    return frequency, density


def integrated_noise(frequency, density, low, high):
    """Root of the noise power between low and high, with the power density taken as a power law between points."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise MeasureError("frequency and density must be 1-D of one length, two points at least")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or not np.all(power > 0):
        raise MeasureError("frequency must be positive and rising, and the density positive")
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"{low:g} to {high:g} Hz is not inside the sweep")

    grid = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    level = 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(power))
    total = 0.0
    for (f1, f2), (p1, p2) in zip(zip(grid[:-1], grid[1:]), zip(level[:-1], level[1:])):
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def chopped_noise(frequency, density, chop=CHOP_HZ):
    """Estimated in-band density with the input chopped by a square wave at chop.

    Square-wave chopping folds the density at each odd harmonic n chop into the band with
    the weight 8/(pi n)^2. Those weights sum to one, and the harmonics above the sweep take
    the density at its last point.
    """
    frequency = np.asarray(frequency, float)
    harmonics = [n for n in range(1, 10001, 2) if n * chop <= frequency[-1] * (1 + 1e-9)]
    if not harmonics or chop < frequency[0]:
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not reach the chop frequency {chop:g} Hz")
    weights = [8 / (math.pi * n) ** 2 for n in harmonics]
    power = sum(weight * at_log_frequency(frequency, density, n * chop) ** 2 for n, weight in zip(harmonics, weights))
    power += (1 - sum(weights)) * density[-1] ** 2
    return math.sqrt(power)


def noise_density_figures(frequency, density):
    figures = {f"noise_{label(point)}_nv": 1e9 * at_log_frequency(frequency, density, point) for point in NOISE_POINTS}
    figures["noise_chopped_estimate_nv"] = 1e9 * chopped_noise(frequency, density)
    low, high = NOISE_BAND
    figures[f"noise_rms_{label(low)}_{label(high)}_uv"] = 1e6 * integrated_noise(frequency, density, low, high)
    return figures


def noise_post(folder):
    figures = noise_density_figures(*noise_curve(folder))
    figures.update(loop.noise_figures(folder))
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


# mismatch spreads

def sample_figures(folder, name):
    """{corner: [value of each sample in sample order]} read from the run logs of a mismatch run."""
    pattern = re.compile(rf"(?m)^{re.escape(name)} = (\S+)\s*$")
    found = {}
    for log in Path(folder).glob("*_sample_*/run.log"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", log.parent.name)
        if not match:
            raise MeasureError(f"{log.parent}: not a sample folder")
        values = pattern.findall(log.read_text(errors="replace"))
        if len(values) != 1:
            raise MeasureError(f"{log}: {len(values)} lines of {name}, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasureError(f"{log}: {name} is not a number ({values[0]!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}: {name} is not finite")
        found.setdefault(match[1], {})[int(match[2])] = value
    if not found:
        raise MeasureError(f"no sample run logs under {folder}")

    result = {}
    for corner, by_sample in found.items():
        numbers = sorted(by_sample)
        if numbers != list(range(1, len(numbers) + 1)):
            raise MeasureError(f"{corner}: samples {numbers} are not 1 to {len(numbers)}")
        result[corner] = [by_sample[k] for k in numbers]
    return result


def spread(values):
    """Mean, sample sigma, mean less and plus three sigma, least and greatest of one corner's samples."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a spread needs two samples at least")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low_3sigma": mean - 3 * sigma, "high_3sigma": mean + 3 * sigma,
            "least": float(values.min()), "greatest": float(values.max())}


def worst_corner(by_corner, key):
    """(corner, value) with the largest key(value), a function that grows as the figure worsens."""
    if not by_corner:
        raise MeasureError("no corners to compare")
    corner = max(by_corner, key=lambda name: key(by_corner[name]))
    return corner, by_corner[corner]


def mismatch_summary(folder, corners=CORNERS):
    offsets = sample_figures(folder, "offset_mv")
    rejections = sample_figures(folder, "cmrr_20k_db")
    dc = sample_figures(folder, "cmrr_dc_db")
    lines = [f"{'corner':10}{'samples':>8}{'offset mean':>13}{'sigma':>8}{'3 sigma band':>18}"
             f"{'CMRR 20k least':>16}{'mean':>8}{'CMRR DC least':>15}",
             f"{'':18}{'mV':>13}{'mV':>8}{'mV':>18}{'dB':>16}{'dB':>8}{'dB':>15}"]
    offset_bands, rejection_least, dc_least = {}, {}, {}
    for corner in corners:
        if corner not in offsets or corner not in rejections or corner not in dc:
            raise MeasureError(f"no samples of corner {corner} under {folder}")
        offset, rejection, rejection_dc = spread(offsets[corner]), spread(rejections[corner]), spread(dc[corner])
        offset_bands[corner] = offset
        rejection_least[corner] = rejection["least"]
        dc_least[corner] = rejection_dc["least"]
        band = f"{offset['low_3sigma']:.3f} to {offset['high_3sigma']:.3f}"
        lines.append(f"{corner:10}{len(offsets[corner]):8d}{offset['mean']:13.3f}{offset['sigma']:8.3f}{band:>18}"
                     f"{rejection['least']:16.1f}{rejection['mean']:8.1f}{rejection_dc['least']:15.1f}")
    corner, band = worst_corner(offset_bands, lambda one: max(abs(one["low_3sigma"]), abs(one["high_3sigma"])))
    lines.append(f"offset_3sigma_worst_mv = {max(abs(band['low_3sigma']), abs(band['high_3sigma'])):.4g} at {corner}")
    corner, least = worst_corner(rejection_least, lambda value: -value)
    lines.append(f"cmrr_20k_worst_db = {least:.4g} at {corner}")
    corner, least = worst_corner(dc_least, lambda value: -value)
    lines.append(f"cmrr_dc_worst_db = {least:.4g} at {corner}")
    return lines


def main(arguments):
    posts = {"load": load_post, "psrr": psrr_post, "overload": overload_post, "noise": noise_post}
    summaries = {"load-range": load_summary, "mismatch": mismatch_summary, "psrr-samples": psrr_summary}
    if len(arguments) in (1, 2) and arguments[0] in posts:
        folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("no folder given and SIGNOFF_DIR is not set")
        lines = posts[arguments[0]](folder)
    elif len(arguments) == 2 and arguments[0] in summaries:
        lines = summaries[arguments[0]](arguments[1])
    else:
        raise SystemExit(f"usage: python3 -m kaoina.datasheet {{{'|'.join(posts)}}} [RUN]"
                         f" | {{{'|'.join(summaries)}}} FOLDER")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"kaoina.datasheet: {error}") from None
