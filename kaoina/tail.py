"""Each op-amp's own common-mode rejection against the zero of its tail, from the opamp_cmrr bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kaoina.measure import MeasureError, read_raw, sweep, vector

AMPS = {"xcore.xa1": "a1", "xcore.xa2": "a2", "xa3": "a3"}
PAIR = ("xm1", "xm2")
UNITS = ("xm5a", "xm5b", "xm5c", "xm5d", "xm5e")
CASCODE = "xm5cas"
PARAMETERS = ("gm", "gmb", "gds", "cjs", "cjd", "cgdol", "cdd")


# operating point

def read_tail_op(path):
    """{amp: {device: {parameter: value}}} from the show listing that the bench writes.

    A device that the netlist lacks is listed with no parameters and left out.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) == 3 and fields[0] == "device" and not fields[1].startswith("n."):
            amp, device = fields[1:]
            if amp not in AMPS:
                raise MeasureError(f"{path}, line {number}: unknown op-amp {amp}")
            current = found.setdefault(AMPS[amp], {}).setdefault(device, {})
            continue
        if len(fields) != 2 or current is None or fields[0] in ("device", "model"):
            continue
        name, value = fields
        if not re.fullmatch(r"[a-z]+", name):
            continue
        try:
            current[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(current[name]):
            raise MeasureError(f"{path}, line {number}: {name} is not finite")

    if not found:
        raise MeasureError(f"{path} lists no tail devices")
    return {amp: {device: values for device, values in devices.items() if values}
            for amp, devices in found.items()}


def tail(devices, source="the operating point"):
    """(R_SS in ohm, C_SS in farad, cascoded) seen by the pair's common source.

    A cascode raises the units' resistance by its own gain, source body effect included.
    C_SS takes the pair's source junctions and, from each device whose drain is the tail
    node, its drain junction, gate overlap and intrinsic drain capacitance.
    """
    def get(device, name):
        try:
            value = devices[device][name]
        except KeyError:
            raise MeasureError(f"{source} has no {name} for {device}") from None
        return value

    units = [device for device in UNITS if device in devices]
    if len(units) != len(UNITS):
        raise MeasureError(f"{source} has {len(units)} tail units, expected {len(UNITS)}")
    for device in PAIR:
        if device not in devices:
            raise MeasureError(f"{source} has no {device}")

    units_conductance = sum(get(device, "gds") for device in units)
    if units_conductance <= 0:
        raise MeasureError(f"{source}: the tail units' output conductance is not positive")
    units_resistance = 1 / units_conductance

    cascoded = CASCODE in devices
    if cascoded:
        cascode_conductance = get(CASCODE, "gds")
        if cascode_conductance <= 0:
            raise MeasureError(f"{source}: the cascode's output conductance is not positive")
        cascode_resistance = 1 / cascode_conductance
        transconductance = get(CASCODE, "gm") + get(CASCODE, "gmb")
        resistance = (cascode_resistance + units_resistance
                      + transconductance * cascode_resistance * units_resistance)
        drains = [CASCODE]
    else:
        resistance = units_resistance
        drains = units

    capacitance = sum(get(device, "cjs") for device in PAIR)
    capacitance += sum(get(device, "cjd") + get(device, "cgdol") + get(device, "cdd") for device in drains)
    if capacitance <= 0:
        raise MeasureError(f"{source}: the tail capacitance is not positive")
    return resistance, capacitance, cascoded


def zero_frequency(resistance, capacitance):
    if resistance <= 0 or capacitance <= 0:
        raise MeasureError("R_SS and C_SS must be positive")
    return 1 / (2 * math.pi * resistance * capacitance)


def tail_impedance(resistance, capacitance, frequency):
    return abs(resistance / (1 + 2j * math.pi * frequency * resistance * capacitance))


# rejection sweep

def rejection_db(gain):
    """Rejection in dB from v(out)/vcm, the op-amp's own 1/CMRR at unity feedback."""
    magnitude = np.abs(np.asarray(gain, complex))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the common-mode gain is zero or not finite somewhere")
    return -20 * np.log10(magnitude)


def turn_frequency(frequency, rejection, drop_db=3.0):
    """Frequency where the rejection has first fallen drop_db below its value at the sweep's start."""
    frequency, rejection = sweep(frequency, rejection, ("frequency", "rejection"))

    level = rejection[0] - drop_db
    below = np.nonzero(rejection <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"the rejection never falls {drop_db:g} dB within {frequency[0]:g} to {frequency[-1]:g} Hz")
    index = below[0]
    if index == 0:
        raise MeasureError("the rejection starts below its own reference")

    # straight line in dB against log frequency between the two points around the crossing
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = (rejection[index - 1] - level) / (rejection[index - 1] - rejection[index])
    return 10 ** (low + fraction * (high - low))


def at_frequency(frequency, rejection, target):
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), rejection))


def worst_ratio(ratios):
    """(amp, ratio) of the turn-to-zero ratio farthest from 1 on a log scale."""
    if not ratios:
        raise MeasureError("no op-amp to compare")
    for amp, ratio in ratios.items():
        if not (ratio > 0 and math.isfinite(ratio)):
            raise MeasureError(f"{amp}: the turn-to-zero ratio {ratio} is not a positive number")
    amp = max(ratios, key=lambda name: abs(math.log(ratios[name])))
    return amp, ratios[amp]


# bench

def figures(folder):
    """Figures of one run: per op-amp the rejection, R_SS, C_SS, zero and turn."""
    folder = Path(folder)
    operating = read_tail_op(folder / "tail_op.txt")
    result = {}
    for amp in AMPS.values():
        if amp not in operating:
            raise MeasureError(f"{folder / 'tail_op.txt'} has no devices of {amp}")
        resistance, capacitance, cascoded = tail(operating[amp], f"{amp}'s operating point")
        names, values = read_raw(folder / f"cm_{amp}.raw")
        frequency = np.real(vector(names, values, "frequency"))
        rejection = rejection_db(vector(names, values, f"v(out_{amp})"))
        zero = zero_frequency(resistance, capacitance)
        turn = turn_frequency(frequency, rejection)
        result[amp] = {
            "cascoded": cascoded,
            "rss_mohm": resistance / 1e6,
            "css_ff": capacitance * 1e15,
            "zero_hz": zero,
            "turn_hz": turn,
            "turn_ratio": turn / zero,
            "cmrr_low_db": float(rejection[0]),
            "cmrr_1k_db": at_frequency(frequency, rejection, 1e3),
            "cmrr_20k_db": at_frequency(frequency, rejection, 20e3),
            "frequency": frequency,
            "rejection": rejection,
        }
    return result


def report(result):
    lines = []
    for amp, one in result.items():
        lines.append(f"{amp}_cascoded = {int(one['cascoded'])}")
        for key in ("rss_mohm", "css_ff", "zero_hz", "turn_hz", "turn_ratio", "cmrr_low_db", "cmrr_1k_db", "cmrr_20k_db"):
            lines.append(f"{amp}_{key} = {one[key]:.6g}")
    amp, ratio = worst_ratio({amp: one["turn_ratio"] for amp, one in result.items()})
    lines.append(f"turn_ratio_worst = {ratio:.6g}")
    lines.append(f"turn_ratio_worst_amp = {list(AMPS.values()).index(amp) + 1}")
    return lines


def advantage(cascoded, plain, frequency):
    """(measured, predicted) dB by which the cascoded tail's rejection leads the plain one's.

    The prediction is the ratio of the two tail impedances at that frequency.
    """
    if not cascoded["cascoded"] or plain["cascoded"]:
        raise MeasureError("the first run must have the cascoded tail and the second the plain one")
    measured = (at_frequency(cascoded["frequency"], cascoded["rejection"], frequency)
                - at_frequency(plain["frequency"], plain["rejection"], frequency))
    predicted = 20 * math.log10(
        tail_impedance(cascoded["rss_mohm"] * 1e6, cascoded["css_ff"] * 1e-15, frequency)
        / tail_impedance(plain["rss_mohm"] * 1e6, plain["css_ff"] * 1e-15, frequency))
    return measured, predicted


def table(cascoded_folder, plain_folder, frequency=10.0):
    """Both tails side by side, with the cascoded tail's lead over the plain one."""
    runs = {"cascoded": figures(cascoded_folder), "plain": figures(plain_folder)}
    lines = [f"{'op-amp':7}{'tail':10}{'R_SS':>12}{'C_SS':>9}{'zero':>10}{'turn':>10}{'turn/zero':>11}"
             f"{'CMRR 10 Hz':>12}{'1 kHz':>8}{'20 kHz':>8}",
             f"{'':17}{'MOhm':>12}{'fF':>9}{'Hz':>10}{'Hz':>10}{'':>11}{'dB':>12}{'dB':>8}{'dB':>8}"]
    for amp in AMPS.values():
        for kind, run in runs.items():
            one = run[amp]
            lines.append(f"{amp:7}{kind:10}{one['rss_mohm']:12.5g}{one['css_ff']:9.4g}{one['zero_hz']:10.4g}"
                         f"{one['turn_hz']:10.4g}{one['turn_ratio']:11.3g}{one['cmrr_low_db']:12.1f}"
                         f"{one['cmrr_1k_db']:8.1f}{one['cmrr_20k_db']:8.1f}")
    lines.append("")
    for amp in AMPS.values():
        measured, predicted = advantage(runs["cascoded"][amp], runs["plain"][amp], frequency)
        lines.append(f"{amp}_lead_{frequency:g}hz_db = {measured:.4g}")
        lines.append(f"{amp}_lead_predicted_{frequency:g}hz_db = {predicted:.4g}")
    return lines


def main(arguments):
    if arguments and arguments[0] == "table":
        if len(arguments) not in (3, 4):
            raise SystemExit("usage: python3 -m kaoina.tail table CASCODED_RUN PLAIN_RUN [FREQUENCY]")
        frequency = float(arguments[3]) if len(arguments) == 4 else 10.0
        lines = table(arguments[1], arguments[2], frequency)
    else:
        folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("no folder given and SIGNOFF_DIR is not set")
        lines = report(figures(folder))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"tail: {error}")
