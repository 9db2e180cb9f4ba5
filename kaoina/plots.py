"""Datasheet plots from the benches' run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kaoina import loop  # noqa: E402
from kaoina.measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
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
    axes.plot(time, waves["common"] - np.mean(waves["common"][time > 1]), linewidth=0.5, alpha=0.6,
              label="input common mode, less its mean")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title("Power-up, 1 kHz signal and 20 kHz tone at typ, core extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(arguments):
    plots = {"rejection": (rejection, 3), "loop": (loop_gains, 2), "transient": (transient, 2)}
    if not arguments or arguments[0] not in plots or len(arguments) != plots[arguments[0]][1] + 1:
        raise SystemExit("usage: python3 -m kaoina.plots rejection CASCODED PLAIN PNG | loop FOLDER PNG"
                         " | transient FOLDER PNG")
    function, _ = plots[arguments[0]]
    function(*arguments[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, loop.LoopError) as error:
        raise SystemExit(f"kaoina.plots: {error}") from None
