"""Datasheet plots from the benches' run folders."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kaoina import datasheet, loop, tail  # noqa: E402
from kaoina.measure import MeasureError, phasor, read_wrdata  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:orange")))
SIZE = (6.4, 4.0)


def samples(folder):
    """{sample folder name: (frequency, cmrr_db)} of every cmrr_sweep run under folder."""
    curves = {}
    for path in sorted(Path(folder).glob("*_sample_*/cmrr_sweep.txt")):
        waves = read_wrdata(path, scale="frequency")
        curves[path.parent.name] = (waves["frequency"], waves["cmrr_db"])
    if not curves:
        raise MeasureError(f"no cmrr_sweep samples under {folder}")
    return curves


def worst_at(curves, frequency):
    """Name of the sample with the least rejection at that frequency."""
    return min(curves, key=lambda name: np.interp(np.log10(frequency), np.log10(curves[name][0]), curves[name][1]))


def rejection(cascoded, plain, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder, label, colour in ((cascoded, "cascoded tail", "tab:blue"), (plain, "plain tail", "tab:red")):
        curves = samples(folder)
        for frequency, cmrr in curves.values():
            axes.semilogx(frequency, cmrr, color=colour, alpha=0.15, linewidth=0.8)
        worst = curves[worst_at(curves, 20e3)]
        axes.semilogx(*worst, color=colour, linewidth=2, label=f"{label}, worst of {len(curves)} at 20 kHz")

    axes.plot([1, 1e3], [76, 76], "k--", linewidth=1)
    axes.plot([20e3], [66], "kv", label="limits, 76 dB DC and 66 dB at 20 kHz")
    axes.axvline(20e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title("Rejection, 30 mismatch samples at slow_hot, schematic")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def loop_gains(folder, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 5.5), sharex=True)
    for corner, colour in zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:orange")):
        frequency, gains = loop.loop_gains(Path(folder) / corner)
        for name, style in (("a1", "-"), ("a3", "--")):
            gain = gains[name]
            label = f"{name.upper()} {corner}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour, linewidth=1, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=colour, linewidth=1)

    magnitude.axhline(0, color="k", linewidth=0.5)
    phase.axhline(-180 + 55, color="k", linestyle=":", linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-40, 110)
    magnitude.set_title("Loop gain, A1 in circuit (solid), A3 at unity (dashed), core extracted", fontsize=10)
    magnitude.legend(fontsize=6, ncol=2, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def transient(folder, output):
    waves = read_wrdata(Path(folder) / "tran_waves.txt")
    time = waves["time"] * 1e3
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, waves["output"], linewidth=1, label="OUT - REF")
    axes.plot(time, 100 * waves["input"], linewidth=1, linestyle="--", label="100 (INP - INN)")
    axes.plot(time, waves["common"] - np.mean(waves["common"][time > 0.25]), linewidth=0.5, alpha=0.6,
              label="input common mode, less its mean")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title("Power-up, 1 kHz signal and 20 kHz tone at typ, core extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def finish(figure, axes, output):
    for one in np.atleast_1d(axes):
        one.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def histograms(folder, output):
    offsets = datasheet.sample_figures(folder, "offset_mv")
    rejections = datasheet.sample_figures(folder, "cmrr_20k_db")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for axes, by_corner, unit in ((left, offsets, "offset (mV)"), (right, rejections, "CMRR at 20 kHz (dB)")):
        missing = [corner for corner in CORNERS if corner not in by_corner]
        if missing:
            raise MeasureError(f"no samples of {', '.join(missing)} under {folder}")
        every = np.concatenate([by_corner[corner] for corner in CORNERS])
        bins = np.linspace(every.min(), every.max(), 16)
        for corner in CORNERS:
            axes.hist(by_corner[corner], bins=bins, histtype="step", color=COLOURS[corner], label=corner)
        axes.set_xlabel(unit)
    right.axvline(66, color="k", linestyle="--", linewidth=1, label="66 dB limit")
    right.axvline(76, color="k", linestyle=":", linewidth=1, label="76 dB stretch")
    right.legend(fontsize=7, loc="upper left")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    figure.suptitle(f"{len(offsets['typ'])} mismatch samples at each corner, schematic", fontsize=10)
    finish(figure, (left, right), output)


def gain_corners(values_csv, output):
    try:
        with open(values_csv, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "gain"]
    except OSError as error:
        raise MeasureError(f"cannot read {values_csv}: {error.strerror}") from None
    gains = {row["where"]: float(row["value"]) for row in rows}
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise MeasureError(f"{values_csv} has no gain at {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(range(len(CORNERS)), [gains[corner] for corner in CORNERS], "o", color="tab:blue")
    for k, corner in enumerate(CORNERS):
        axes.annotate(f"{gains[corner]:.3f}", (k, gains[corner]), textcoords="offset points", xytext=(6, 4), fontsize=8)
    axes.axhline(40, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(39.95, 40.01)
    axes.set_ylabel("gain at 1 kHz (dB)")
    axes.set_title("Differential gain over the corners, core extracted (limits 39.5 and 40.5 dB)", fontsize=10)
    finish(figure, axes, output)


def noise_density(folder, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = datasheet.noise_curve(Path(folder) / corner)
        axes.loglog(frequency, 1e9 * density, color=COLOURS[corner], linewidth=1, label=corner)
    axes.plot([1e3], [80], "kv", label="limit at 1 kHz, 80 nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, bridge noiseless, core extracted", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, output)


def supply_rejection(folder, samples, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, psrr = datasheet.psrr_curve(Path(folder) / corner)
        axes.semilogx(frequency, psrr, color=COLOURS[corner], linewidth=1, label=corner)
        curves = {run.name: datasheet.psrr_curve(run) for run in sorted(Path(samples).glob(f"{corner}_sample_*"))}
        if not curves:
            raise MeasureError(f"no samples of {corner} under {samples}")
        least = min(curves, key=lambda name: datasheet.psrr_figures(*curves[name])["psrr_min_db"])
        axes.semilogx(*curves[least], color=COLOURS[corner], linewidth=1, linestyle="--")
    axes.axvspan(*datasheet.PSRR_BAND, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, input-referred (dB)")
    axes.set_title("Ripple on VDD, nominal (solid) and worst of 30 samples (dashed), core extracted", fontsize=9)
    axes.legend(fontsize=8)
    finish(figure, axes, output)


def load_range(folder, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        margins = datasheet.margins_by_load(Path(folder) / corner)
        for name, style in (("a3", "-o"), ("a3_loop", ":")):
            label = corner if name == "a3" else None
            axes.semilogx(list(margins[name]), list(margins[name].values()), style, color=COLOURS[corner],
                          markersize=3, linewidth=1, label=label)
    axes.axhline(datasheet.MARGIN_FLOOR, color="k", linestyle="--", linewidth=1)
    axes.axvline(5, color="grey", linewidth=0.5)
    axes.set_xlabel("load on OUT (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("A3 at unity feedback (solid) and in its own loop (dotted), core extracted", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, output)


def overload(folder, output):
    waves = read_wrdata(Path(folder) / "overload_waves.txt")
    time = 1e6 * waves["time"]
    shown = (time > 250) & (time < 650)
    figure, axes = plt.subplots(figsize=SIZE)
    for copy, label in (("pos", "+20 mV"), ("neg", "-20 mV"), ("step", "+10 mV, full scale")):
        if f"output_{copy}" not in waves:
            raise MeasureError(f"overload_waves.txt has no output_{copy}")
        axes.plot(time[shown], waves[f"output_{copy}"][shown], linewidth=1, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT - REF (V)")
    axes.set_title("Input held from 300 to 500 us, typ, core extracted", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, output)


def opamp_rejection(cascoded, plain, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for folder, label, colour in ((cascoded, "cascoded tail", "tab:blue"), (plain, "plain tail", "tab:red")):
        one = tail.figures(folder)["a1"]
        axes.semilogx(one["frequency"], one["rejection"], color=colour, linewidth=1.5, label=label)
        zero = one["zero_hz"]
        axes.axvline(zero, color=colour, linestyle="--", linewidth=1,
                     label=f"tail zero, {zero / 1e3:.3g} kHz" if zero >= 1e3 else f"tail zero, {zero:.3g} Hz")
        axes.plot([one["turn_hz"]], [one["cmrr_low_db"] - 3], "o", color=colour, markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("own CMRR (dB)")
    axes.set_title("A1 alone at unity feedback, typ, schematic (dots: 3 dB turn)", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, axes, output)


def read_rejection_record(path):
    """Frequency, model and carried-transistor rejection from a model record's table."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        fields = line.split()
        if len(fields) != 4:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no rejection table")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the table is not finite and rising in frequency")
    if np.any(np.abs(table[:, 1] - table[:, 2] - table[:, 3]) > 0.021):
        raise MeasureError(f"{path}: a difference column does not match its model and carried columns")
    return table[:, 0], table[:, 1], table[:, 2]


def model_rejection(records, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, model, carried = read_rejection_record(Path(records) / f"{corner}_rejection.txt")
        axes.semilogx(frequency, model, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axes.semilogx(frequency, carried, "o", color=COLOURS[corner], markersize=2.5)
    axes.plot([20e3], [66], "kv", label="66 dB at 20 kHz")
    axes.axvline(20e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title("Model (lines) and transistors (dots), worst carried sample, core extracted", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, axes, output)


def spectrum_levels(waves_file, shown, start, stop):
    """{label: dBV peak} of the output at each frequency of shown, over whole periods from start to stop."""
    waves = read_wrdata(waves_file)
    if "output" not in waves:
        raise MeasureError(f"{waves_file} has no column output")
    return {label: 20 * math.log10(max(abs(phasor(waves["time"], waves["output"], frequency, start, stop)), 1e-12))
            for label, frequency in shown.items()}


def output_spectrum(waves_file, output, start=0.02, stop=0.1):
    """The model's 1 kHz signal and 20 kHz tone residue; its harmonics are left out, since its output limit is not fitted."""
    shown = {"1 kHz signal": 1e3, "20 kHz tone residue": 20e3}
    levels = spectrum_levels(waves_file, shown, start, stop)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(list(shown.values()), list(levels.values()), bottom=-200)
    for (label, frequency), level in zip(shown.items(), levels.values()):
        axes.annotate(f"{label}, {level:.1f} dBV", (frequency, level), textcoords="offset points", xytext=(6, 4), fontsize=8)
    axes.set_xscale("log")
    axes.set_xlim(300, 100e3)
    axes.set_ylim(-120, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT - REF (dBV, peak)")
    axes.set_title("Model output, 10 mV at 1 kHz and a 100 mV tone at 20 kHz, typ", fontsize=10)
    finish(figure, axes, output)


def main(arguments):
    plots = {"rejection": (rejection, 3), "loop": (loop_gains, 2), "transient": (transient, 2),
             "histograms": (histograms, 2), "gain": (gain_corners, 2), "noise": (noise_density, 2),
             "psrr": (supply_rejection, 3), "load": (load_range, 2), "overload": (overload, 2),
             "opamp_rejection": (opamp_rejection, 3), "model_rejection": (model_rejection, 2),
             "spectrum": (output_spectrum, 2)}
    if not arguments or arguments[0] not in plots or len(arguments) != plots[arguments[0]][1] + 1:
        raise SystemExit("usage: python3 -m kaoina.plots rejection|opamp_rejection CASCODED PLAIN PNG"
                         " | psrr FOLDER SAMPLES PNG | loop|transient|histograms|noise|load|overload|model_rejection FOLDER PNG"
                         " | spectrum WAVES PNG"
                         " | gain VALUES_CSV PNG")
    function, _ = plots[arguments[0]]
    function(*arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, loop.LoopError) as error:
        raise SystemExit(f"kaoina.plots: {error}") from None
