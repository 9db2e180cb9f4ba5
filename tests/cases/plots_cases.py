"""Writes the plots_* rejection sweeps and model waves that tests/test_plots.py reads; edit this script, not them."""

import math
import sys
from pathlib import Path

import numpy as np

FREQUENCY = np.logspace(0, 6, 25)

# Two samples that cross between 1 kHz and 20 kHz: sample 0 leads at low frequency and
# falls faster, so it is the better one at 1 kHz and the worse one at 20 kHz.
SAMPLES = {
    "slow_hot_sample_0": 100 - 20 * np.log10(np.hypot(1, FREQUENCY / 2e3)),
    "slow_hot_sample_1": 90 - 20 * np.log10(np.hypot(1, FREQUENCY / 10e3)),
}


def sweep(rejection):
    lines = [" frequency cmrr_db"] + [f" {f:.10e} {value:.10e}" for f, value in zip(FREQUENCY, rejection)]
    return "\n".join(lines) + "\n"


def cases():
    files = {f"plots_sweep/{name}/cmrr_sweep.txt": sweep(rejection) for name, rejection in SAMPLES.items()}
    garbled = sweep(SAMPLES["slow_hot_sample_0"]).replace("e+01\n", "e+0x\n", 1)
    files["plots_garbled/slow_hot_sample_0/cmrr_sweep.txt"] = garbled
    files["plots_model_waves.txt"] = waves(1.0, 1e-3, "output")
    files["plots_model_waves_unnamed.txt"] = waves(1.0, 1e-3, "v(out)")
    return files


def waves(signal, tone, column):
    """2 ms of the model's output: signal volts at 1 kHz and tone volts at 20 kHz."""
    lines = [f" time {column}"]
    for k in range(1001):
        time = k * 2e-6
        value = signal * math.sin(2 * math.pi * 1e3 * time) + tone * math.cos(2 * math.pi * 2e4 * time)
        lines.append(f" {time:.9e} {value:.12e}")
    return "\n".join(lines) + "\n"


def write(folder):
    for name, text in cases().items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
