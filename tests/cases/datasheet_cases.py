"""Writes the datasheet_* cases that tests/test_datasheet.py reads; edit this script, not them."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from loop_cases import raw  # noqa: E402

HERE = Path(__file__).parent
SWEEP = ("frequency", "frequency grid=3")

# Loop gains with a pole at 1 kHz and a second pole placed so that the margin at the 1 MHz
# crossover is the one given; a 4 pF gate on the amplifier side and R parallel to C on the network side.
CROSSOVER = 1e6
FIRST_POLE = 1e3
GATE = 4e-12
NETWORK = {"a3": (200.0, 0.0), "a3_loop": (80e3, 50e-15)}
# corner: {load in pF: (margin of a3, margin of a3_loop)}
LOAD_MARGINS = {
    "typ": {1: (70, 75), 5: (60, 70), 20: (50, 65)},
    "slow_cold": {1: (68, 72), 5: (58, 66), 20: (40, 54)},
}

# corner: dB taken off the rejection of each sample
PSRR_SHIFTS = {"typ": (3.0, 10.0), "slow_hot": (6.0, 1.0)}

# settling cases: copy: (level during the drive, drive in V, time constant)
RELEASE = 500.5e-6
OVERLOAD = {"pos": (1.6, 20e-3, 20e-6), "neg": (-1.6, -20e-3, 10e-6), "step": (1.0, 10e-3, 5e-6)}

# samples of the mismatch case: corner: [(offset_mv, cmrr_20k_db, cmrr_dc_db)]
SAMPLES = {
    "typ": [(0.3, 90.0, 110.0), (-0.5, 85.0, 100.0), (0.1, 95.0, 120.0)],
    "slow_hot": [(1.0, 80.0, 95.0), (-0.2, 88.0, 105.0), (0.4, 92.0, 99.0)],
}


def second_pole(margin):
    """Pole that leaves the margin at CROSSOVER, the first pole at FIRST_POLE."""
    rest = 180 - math.degrees(math.atan(CROSSOVER / FIRST_POLE)) - margin
    return CROSSOVER / math.tan(math.radians(rest))


def true_loop(frequency, margin):
    pole = second_pole(margin)
    shape = lambda f: (1 + 1j * f / FIRST_POLE) * (1 + 1j * f / pole)  # noqa: E731
    return abs(shape(CROSSOVER)) / shape(frequency)


def injection_runs(margins):
    """Voltage and current raw texts for the loops a3 and a3_loop, by the break equations of tests/test_loop.py."""
    frequency = np.logspace(2, 9, 71)
    s = 2j * np.pi * frequency
    voltages, currents = [], []
    for (resistance, capacitance), margin in zip(NETWORK.values(), margins):
        loop_gain = true_loop(frequency, margin)
        network_side = 1 / (1 / resistance + s * capacitance)
        amplifier_side = 1 / (s * GATE)
        thevenin = loop_gain * (amplifier_side + network_side) / amplifier_side
        v_amp = 1 / (1 + thevenin + network_side / amplifier_side)
        v_junction = 1 / ((1 + thevenin) / network_side + 1 / amplifier_side)
        voltages += [v_amp, v_amp - 1]
        currents.append(-v_junction / amplifier_side)
    nodes = [f"v({name}_{side})" for name in NETWORK for side in ("amp", "net")]
    voltage = raw("AC Analysis", [SWEEP] + [(node, "voltage") for node in nodes],
                  np.column_stack([frequency + 0j] + voltages))
    current = raw("AC Analysis", [SWEEP] + [(f"i(vbreak_{name})", "current") for name in NETWORK],
                  np.column_stack([frequency + 0j] + currents))
    return voltage, current


def load_cases():
    folder = HERE / "datasheet_load"
    shutil.rmtree(folder, ignore_errors=True)
    for corner, by_load in LOAD_MARGINS.items():
        (folder / corner).mkdir(parents=True)
        for load, margins in by_load.items():
            voltage, current = injection_runs(margins)
            (folder / corner / f"loop_voltage_{load}p.raw").write_text(voltage)
            (folder / corner / f"loop_current_{load}p.raw").write_text(current)

    # a voltage run whose current partner is missing
    lonely = HERE / "datasheet_load_lonely"
    shutil.rmtree(lonely, ignore_errors=True)
    lonely.mkdir()
    voltage, _ = injection_runs((60, 60))
    (lonely / "loop_voltage_5p.raw").write_text(voltage)


def psrr_cases():
    # gain_diff 100, gain_supply 1e-4 (1 + j f / 1 kHz): 120 dB falling to 80 dB at 100 kHz
    frequency = np.logspace(1, 6, 101)
    gain_diff = 100 * np.ones_like(frequency) + 0j
    gain_supply = 1e-4 * (1 + 1j * frequency / 1e3)
    variables = [SWEEP, ("gain_diff", "voltage"), ("gain_supply", "voltage")]
    folder = HERE / "datasheet_psrr"
    folder.mkdir(exist_ok=True)
    (folder / "psrr.raw").write_text(raw("AC Analysis", variables, np.column_stack([frequency + 0j, gain_diff,
                                                                                     gain_supply])))
    # mismatch samples: the supply gain scaled so that the least in-band rejection is 80 dB less the shift
    for corner, shifts in PSRR_SHIFTS.items():
        for number, shift in enumerate(shifts, start=1):
            folder = HERE / "datasheet_psrr_samples" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "psrr.raw").write_text(raw("AC Analysis", variables, np.column_stack(
                [frequency + 0j, gain_diff, gain_supply * 10 ** (shift / 20)])))

    folder = HERE / "datasheet_psrr_no_supply"
    folder.mkdir(exist_ok=True)
    (folder / "psrr.raw").write_text(raw("AC Analysis", variables[:2], np.column_stack([frequency + 0j, gain_diff])))


def noise_cases():
    # 1 uV/rtHz over the root of f, with a floor of 20 nV/rtHz, and an output 100 times that
    frequency = np.logspace(0, 6, 61)
    density = np.sqrt(1e-12 / frequency + (20e-9) ** 2)
    variables = [("frequency", "frequency"), ("inoise_spectrum", "voltage"), ("onoise_spectrum", "voltage")]
    folder = HERE / "datasheet_noise"
    folder.mkdir(exist_ok=True)
    (folder / "noise1.raw").write_text(raw("Noise Spectral Density Curves", variables,
                                           np.column_stack([frequency, density, 100 * density])))


def overload_waves(time):
    columns = {}
    for copy, (level, drive, tau) in OVERLOAD.items():
        output = np.where(time < 301e-6, 0.0, level)
        after = time >= RELEASE
        output[after] = level * np.exp(-(time[after] - RELEASE) / tau)
        columns[f"output_{copy}"] = output
        columns[f"input_{copy}"] = np.interp(time, [0, 300e-6, 301e-6, 500e-6, 501e-6, 1], [0, 0, drive, drive, 0, 0])
    return columns


def overload_cases():
    time = np.linspace(0, 800e-6, 1601)
    columns = overload_waves(time)
    folder = HERE / "datasheet_overload"
    folder.mkdir(exist_ok=True)
    names = ["time"] + list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                 for row in np.column_stack([time] + list(columns.values()))]
    (folder / "overload_waves.txt").write_text("\n".join(lines) + "\n")

    # one number unreadable
    folder = HERE / "datasheet_overload_garbled"
    folder.mkdir(exist_ok=True)
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "overload_waves.txt").write_text("\n".join(lines) + "\n")


def mismatch_cases():
    folder = HERE / "datasheet_mismatch"
    shutil.rmtree(folder, ignore_errors=True)
    for corner, samples in SAMPLES.items():
        for number, (offset, rejection, dc) in enumerate(samples, start=1):
            (folder / f"{corner}_sample_{number}").mkdir(parents=True)
            (folder / f"{corner}_sample_{number}" / "run.log").write_text(
                f"No. of Data Rows : 3\noffset_mv = {offset:.10e}\ncmrr_dc_db = {dc:.10e}\n"
                f"cmrr_20k_db = {rejection:.10e}\ngain_dc_db = 4.0e+01\n")

    # typ with its second sample missing
    folder = HERE / "datasheet_mismatch_gap"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(HERE / "datasheet_mismatch", folder)
    shutil.rmtree(folder / "typ_sample_2")

    # a sample whose deck printed words in place of figures, and one that printed its figure twice
    for name, text in (("datasheet_mismatch_failed", "offset_mv = failed\n"),
                       ("datasheet_mismatch_twice", "offset_mv = 1.0\noffset_mv = 1.0\n")):
        folder = HERE / name
        shutil.rmtree(folder, ignore_errors=True)
        (folder / "typ_sample_1").mkdir(parents=True)
        (folder / "typ_sample_1" / "run.log").write_text(text)


if __name__ == "__main__":
    load_cases()
    psrr_cases()
    noise_cases()
    overload_cases()
    mismatch_cases()
