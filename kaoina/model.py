"""Fit the Verilog-A model of kaoina to block simulations of one mismatch sample and compare it with the transistors."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kaoina import tail, transfer
from kaoina.measure import MeasureError, phasor, read_raw, read_wrdata, vector

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model_blocks.sp"
MODEL_DECK = ROOT / "benches" / "model_ac.sp"
TRAN_DECK = ROOT / "benches" / "model_tran.sp"
WORK = ROOT / "build" / "model_records"
SOURCE = ROOT / "model" / "kaoina.va"
OSDI = ROOT / "build" / "model" / "kaoina.osdi"

AMPS = ("a1", "a2", "a3")
ARMS = {"r2p": ("outp", "fbp"), "r2n": ("outn", "fbn"), "rg": ("fbp", "fbn"), "r3p": ("outp", "difp"),
        "r4p": ("difp", "ref"), "r3n": ("outn", "difn"), "r4n": ("difn", "out")}
PINS = ("outp", "outn", "fbp", "fbn", "difp", "difn", "out", "ref")
# 20 kHz is a point of the sweep, so the fit and the rows read it without interpolation
SWEEP = "ac dec 10 2 200meg"
NOISE_SWEEP = "dec 3 10 10k"

# block copies of each top-level instance in the block deck
COPIES = {"xcore.": ("xcore_ol.", "xcore_cm."), "xa3.": ("xa3_ol.", "xa3_cm."),
          "xnetwork.": ("xnetwork_ol.", "xnetwork_nw.")}
TAIL_DEVICES = tail.PAIR + tail.UNITS + (tail.CASCODE,)
TAIL_PARAMETERS = ("gm", "gmb", "gds", "cjs", "cjd", "cgdol", "cdd")


class ModelError(MeasureError):
    pass


class NoSecondPole(ModelError):
    pass


# fit

def checked(frequency, values, what):
    frequency = np.asarray(frequency, float)
    values = np.asarray(values, complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 3:
        raise ModelError(f"{what}: frequency and values must be 1-D of one length, three points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError(f"{what}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{what}: frequency must be positive and rising")
    return frequency, values


def fit_sweep(frequency, response, floor=1.0):
    """(A0, fp1, fp2, tz) of A0 (1 + s tz) / ((1 + s/w1) (1 + s/w2)), fitted up to the unity crossing.

    H (c0 + c1 s + c2 s^2) = 1 + tz s is linear in c and tz, so we solve it by least squares,
    which weighs every point by its relative error. A0 = 1/c0 and the poles are the roots.
    """
    frequency, response = checked(frequency, response, "open-loop gain")
    if response[0].real <= 0:
        raise ModelError(f"open-loop gain at {frequency[0]:g} Hz is {response[0]:.4g}: inverted or no gain")
    # Far above the crossing the network's feedthrough lifts the gain again, so only the
    # points below the first one under the floor are used.
    used = np.cumprod(np.abs(response) >= floor).astype(bool)
    if np.count_nonzero(used) < 4:
        raise ModelError(f"fewer than four points of the open-loop gain lie above {floor:g}")
    s = 2j * math.pi * frequency[used]
    h = response[used]
    columns = np.stack([h, h * s, h * s * s, -s], axis=1)
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(len(h)), np.zeros(len(h))])
    (c0, c1, c2, tz), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if c0 > 0 and c1 > 0 and c2 <= 0:
        raise NoSecondPole(f"open-loop fit shows no second pole (c2 = {c2:.3g})")
    if not (c0 > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"open-loop fit has a coefficient that is not positive ({c0:.3g}, {c1:.3g}, {c2:.3g})")
    roots = np.roots([c2, c1, c0])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)):
        raise ModelError("open-loop fit gives a complex pole pair")
    poles = np.sort(-roots.real) / (2 * math.pi)
    return 1 / c0, float(poles[0]), float(poles[1]), float(tz)


def second_pole(frequency, response):
    """fp2 from the sweep fit where |H| >= 3, or 10 times the unity frequency where that shows none.

    Near the unity crossing the sweep carries feedthrough from the network, and it can leave
    less phase lag than one pole gives. We then place fp2 a decade above the crossing, out of
    the band that the model is compared in.
    """
    try:
        return fit_sweep(frequency, response, floor=3.0)[2]
    except NoSecondPole:
        return 10 * unity_frequency(frequency, response)


def fit_open_loop(frequency, response, fp2, at=2e4):
    """(A0, fp1, fp2, tz) of A0 (1 + s tz) / ((1 + s/w1) (1 + s/w2)).

    fp2 is given. A0 is the gain at the lowest point, and fp1 and tz make the model exact at
    the frequency at, because the front end's rejection there rests on how A1 and A2 differ. With W = A0 / (H(at) (1 + j at/fp2)) = (1 + j x1) / (1 + j y),
    y = (Re W - 1) / Im W and x1 = Im W + y Re W, where x1 = at/fp1 and y = 2 pi at tz.
    """
    frequency, response = checked(frequency, response, "open-loop gain")
    if response[0].real <= 0:
        raise ModelError(f"open-loop gain at {frequency[0]:g} Hz is {response[0]:.4g}: inverted or no gain")
    if not frequency[0] < at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the open-loop sweep")
    value = gain_at(frequency, response, at)

    # A0 from the lowest point once the small lag of the poles and zero there is taken out
    a0 = abs(response[0])
    for _ in range(20):
        w = a0 / (value * (1 + 1j * at / fp2))
        y = (w.real - 1) / w.imag
        x1 = w.imag + y * w.real
        if not x1 > 0:
            raise ModelError(f"the open-loop gain at {at:g} Hz ({value:.4g}) leaves no dominant pole")
        a0 = abs(response[0]) * abs(1 + 1j * frequency[0] * x1 / at) / abs(1 + 1j * frequency[0] * y / at)
    return float(a0), at / x1, fp2, y / (2 * math.pi * at)


def open_loop(a0, fp1, fp2, frequency, tz=0.0):
    s = 2j * math.pi * np.asarray(frequency, float)
    return a0 * (1 + s * tz) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def unity_frequency(frequency, response):
    """Where |H| first falls through 1, log-interpolated."""
    frequency, response = checked(frequency, response, "open-loop gain")
    gain_db = 20 * np.log10(np.abs(response))
    below = np.flatnonzero(gain_db < 0)
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the open-loop gain does not cross unity inside the sweep")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    return float(10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1])))


def fit_common_mode(frequency, gain, tz=0.0, at=2e4):
    """(a, b, c) of the own common-mode error (a + b s + c s^2) / (1 + s tz), real, exact at the lowest point and at at.

    The model adds the common-mode error behind the open-loop zero, so we take (1 + s tz) out
    first. Like the open-loop gain, the error is made exact at 20 kHz, where the front end's
    rejection rests on how the op-amps' errors differ.
    """
    frequency, gain = checked(frequency, gain, "common-mode gain")
    if not frequency[0] < at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the common-mode sweep")
    if np.any(gain == 0):
        raise ModelError("the common-mode gain is exactly zero")
    low, high = 2 * math.pi * frequency[0], 2 * math.pi * at
    start = complex(gain[0] * (1 + 1j * low * tz))
    value = gain_at(frequency, gain, at) * (1 + 1j * high * tz)
    # Re P = a - c w^2 at both points, Im P = b w at the upper one
    c = (start.real - value.real) / (high ** 2 - low ** 2)
    a = start.real + c * low ** 2
    return float(a), float(value.imag / high), float(c)


def pin_coupling(frequency, current, voltage, error, at=2e4):
    """(c, d) of an input pin that draws s (c v + d e), exact at at, with e the op-amp's input error.

    The pair's gate-source capacitance couples each pin to the other through the tail, so in the
    circuit a pin also draws current in proportion to the error, in quadrature with the pin's own.
    For the inverting pin pass -e.
    """
    _, current = checked(frequency, current, "pin current")
    _, voltage = checked(frequency, voltage, "pin voltage")
    _, error = checked(frequency, error, "input error")
    pin, level, offset = (gain_at(frequency, values, at) for values in (current, voltage, error))
    if level == 0:
        raise ModelError(f"an input pin stands still at {at:g} Hz")
    # pin / (s v) = c + d e/v
    admittance = pin / (2j * math.pi * at * level)
    share = offset / level
    if not abs(share.imag) > 1e-6:
        raise ModelError(f"the input error at {at:g} Hz ({share:.3g} of the pin) has no part in quadrature")
    coupling = admittance.imag / share.imag
    capacitance = admittance.real - coupling * share.real
    if not capacitance > 0:
        raise ModelError(f"an input pin draws {pin:.3g} A at {at:g} Hz, no capacitance")
    return float(capacitance), float(coupling)


def stage_error(frequency, output, error, common, open_loop_gain):
    """Common-mode error of an op-amp from its pins in a closed loop: (out / H - e) / vc."""
    frequency, output = checked(frequency, output, "output")
    _, error = checked(frequency, error, "input error")
    _, common = checked(frequency, common, "common mode")
    if np.any(common == 0):
        raise ModelError("the common mode at the op-amp's inputs is exactly zero")
    return (output / np.asarray(open_loop_gain, complex) - error) / common


def rising_terms(a, b, c, zero):
    """(k1, k2): what of b s + c s^2 is left once the tail term a s / wz is taken out."""
    return b - a / (2 * math.pi * zero), c


def fit_noise(frequency, density, top=10e3):
    """(white density, flicker corner) of S(f) = en^2 (1 + fc/f) over the points up to top."""
    frequency, density = checked(frequency, density, "noise density")
    density = density.real
    if np.any(density <= 0):
        raise ModelError("a noise density is not positive")
    used = frequency <= top
    if np.count_nonzero(used) < 3:
        raise ModelError(f"fewer than three noise points at or below {top:g} Hz")
    matrix = np.stack([np.ones(np.count_nonzero(used)), 1 / frequency[used]], axis=1)
    power = density[used] ** 2
    # relative weights, so the flat top counts as much as the flicker slope
    (white, flicker), *_ = np.linalg.lstsq(matrix / power[:, None], np.ones(len(power)), rcond=None)
    if not white > 0 or flicker < 0:
        raise ModelError(f"noise fit gives white {white:.3g} V^2/Hz and flicker {flicker:.3g} V^2")
    return math.sqrt(white), flicker / white


def network_resistances(voltages, currents):
    """{arm: ohms} from the pin voltages and the currents into each held pin from the network."""
    for pin in PINS:
        if pin not in voltages or pin not in currents:
            raise ModelError(f"the network run has no voltage or current for {pin}")
    matrix = np.zeros((len(PINS), len(ARMS)))
    for column, (one, other) in enumerate(ARMS.values()):
        difference = voltages[other] - voltages[one]
        matrix[PINS.index(one), column] = difference
        matrix[PINS.index(other), column] = -difference
    target = np.array([currents[pin] for pin in PINS])
    conductance, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if np.any(conductance <= 0):
        raise ModelError("a network arm has no positive conductance")
    residue = matrix @ conductance - target
    if np.max(np.abs(residue)) > 1e-3 * np.max(np.abs(target)):
        raise ModelError("the pin currents do not fit seven resistors")
    return {arm: 1 / value for arm, value in zip(ARMS, conductance)}


def gain_at(frequency, values, target):
    """Complex value at target, exact if swept, else interpolated in log f on dB and phase."""
    frequency, values = checked(frequency, values, "sweep")
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz lies outside the sweep")
    exact = np.flatnonzero(np.isclose(frequency, target, rtol=1e-9))
    if len(exact):
        return complex(values[exact[0]])
    if np.any(values == 0):
        raise ModelError("the sweep holds an exact zero")
    where = np.log10(frequency)
    magnitude = np.interp(math.log10(target), where, np.log10(np.abs(values)))
    phase = np.interp(math.log10(target), where, np.unwrap(np.angle(values)))
    return complex(10 ** magnitude * np.exp(1j * phase))


def rejection_db(differential, common):
    if common == 0 or differential == 0:
        raise ModelError("a gain is exactly zero")
    return 20 * math.log10(abs(differential) / abs(common))


def worst_sample(rejections):
    """(sample, value) with the lowest 20 kHz rejection."""
    if not rejections:
        raise ModelError("no samples to pick from")
    for sample, value in rejections.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"sample {sample}: rejection {value!r} is not a number")
    sample = min(rejections, key=lambda key: (rejections[key], key))
    return sample, rejections[sample]


def parameters(blocks):
    """Model parameters from the block figures."""
    result = {}
    for amp in AMPS:
        one = blocks[amp]
        result.update({f"a0_{amp}": one["a0"], f"fp1_{amp}": one["fp1"], f"fp2_{amp}": one["fp2"], f"tz_{amp}": one["tz"],
                       f"vos_{amp}": one["offset"], f"acm_{amp}": one["acm"], f"fz_{amp}": one["zero"],
                       f"k1_{amp}": one["k1"], f"k2_{amp}": one["k2"],
                       f"en_{amp}": one["en"], f"fc_{amp}": one["fc"],
                       f"cplus_{amp}": one["cplus"], f"cminus_{amp}": one["cminus"],
                       f"dplus_{amp}": one["dplus"], f"dminus_{amp}": one["dminus"]})
    result.update(blocks["network"])
    return result


def figures(parameters, blocks):
    """Printed figures of the fit, with their units in the names."""
    out = {}
    for amp in AMPS:
        one = blocks[amp]
        out[f"a0_{amp}_db"] = 20 * math.log10(one["a0"])
        out[f"fp1_{amp}_hz"] = one["fp1"]
        out[f"fp2_{amp}_mhz"] = one["fp2"] / 1e6
        out[f"tz_{amp}_ns"] = one["tz"] * 1e9
        out[f"gbw_{amp}_mhz"] = one["unity"] / 1e6
        out[f"offset_{amp}_mv"] = one["offset"] * 1e3
        out[f"cmrr_own_{amp}_db"] = -20 * math.log10(abs(one["acm"]))
        out[f"cmrr_own_20k_{amp}_db"] = one["cmrr_own_20k_db"]
        s = 2j * math.pi * 2e4
        own = (one["acm"] * (1 + s / (2 * math.pi * one["zero"])) + one["k1"] * s + one["k2"] * s * s) / (1 + s * one["tz"])
        out[f"cmrr_own_20k_model_{amp}_db"] = -20 * math.log10(abs(own))
        out[f"rss_{amp}_mohm"] = one["rss"] / 1e6
        out[f"css_{amp}_ff"] = one["css"] * 1e15
        out[f"fz_tail_{amp}_hz"] = one["zero"]
        out[f"noise_white_{amp}_nv"] = one["en"] * 1e9
        out[f"flicker_corner_{amp}_hz"] = one["fc"]
        out[f"cin_plus_{amp}_ff"] = one["cplus"] * 1e15
        out[f"cin_minus_{amp}_ff"] = one["cminus"] * 1e15
        out[f"cin_error_plus_{amp}_ff"] = one["dplus"] * 1e15
        out[f"cin_error_minus_{amp}_ff"] = one["dminus"] * 1e15
    a1, a2 = blocks["a1"], blocks["a2"]
    out["a0_mismatch_pct"] = 200 * (a1["a0"] - a2["a0"]) / (a1["a0"] + a2["a0"])
    out["gbw_mismatch_pct"] = 200 * (a1["unity"] - a2["unity"]) / (a1["unity"] + a2["unity"])
    for arm in ARMS:
        out[f"{arm}_kohm"] = parameters[arm] / 1e3
    out["cfp_ff"] = parameters["cfp"] * 1e15
    out["cfn_ff"] = parameters["cfn"] * 1e15
    out["g1"] = 1 + (parameters["r2p"] + parameters["r2n"]) / parameters["rg"]
    out["g2"] = (parameters["r4p"] + parameters["r4n"]) / (parameters["r3p"] + parameters["r3n"])
    return out


# carrying the sample

def carried_sample(folder, header, netlist):
    """(header for the block runs, [(Device, deviations)] by path in kaoina, node voltages, core).

    The schematic run with the kit's mismatch gives the deviations and the operating point that
    the block runs start from. With no mismatch in the header nothing is carried.
    """
    header_text = Path(header).read_text()
    cells, schematic_cells, includes, extracted = transfer.views(folder, netlist)

    schematic_core = transfer.flatten(schematic_cells, "core")
    pieces = transfer.flatten(cells, "core")
    if extracted:
        groups = transfer.map_pieces(schematic_core, pieces)
        flat_nets = {net for piece in pieces for net in piece.nets} | set(cells["core"][0])
    else:
        groups = {device.path: [device.path] for device in schematic_core}
        flat_nets = None
    core = {"pieces": pieces, "groups": groups, "a3": transfer.flatten(schematic_cells, "opamp"), "flat_nets": flat_nets}

    devices = transfer.flatten(schematic_cells, "kaoina")
    drawn, voltages = transfer.simulate(folder / "operating_point", header, includes, devices, operating_point=True)
    if not re.search(r"(?im)^\.lib\s+\S+\s+\w+_mismatch\s*$", header_text):
        return Path(header), [], voltages, core

    transfer.save(folder / "deviations.csv", {f"{transfer.DUT}.{path}": numbers for path, numbers in drawn.items()})
    plain = folder / "nominal_header.spice"
    plain.write_text(transfer.nominal_header(header_text))
    if not extracted:
        return plain, [(device, drawn[device.path]) for device in devices], voltages, core

    carried = transfer.carry(drawn, cells, schematic_core, pieces, groups)
    transfer.save(folder / "deviations_extracted.csv", {f"{transfer.DUT}.{device.path}": numbers for device, numbers in carried})
    return plain, carried, voltages, core


# Nets of kaoina as the block copies name them
COPY_NETS = {"outp": ("outp_ol", "out_cm1", "fbk_cm1"), "outn": ("outn_ol", "out_cm2", "fbk_cm2"),
             "fbp": ("fbp_ol", "fbp_a1"), "fbn": ("fbn_ol", "fbn_a2"), "difp": ("difp_ol",),
             "difn": ("difn_ol", "difn_a3"), "vbp": ("vbp_ol", "vbp_cm"), "vbc": ("vbc_ol", "vbc_cm")}
BENCH_NETS = {"out": ("out_ol", "out_cm3", "fbk_cm3"), "ref": ("ref_ol",)}


def nodesets(voltages, flat_nets):
    """.nodeset lines for the whole front end and every block copy from the schematic run's operating point."""
    found = {}
    inside = f"{transfer.DUT}."
    for node, value in voltages.items():
        names = [node] + list(BENCH_NETS.get(node, ()))
        if node.startswith(inside):
            rest = node[len(inside):]
            top, _, inner = rest.partition(".")
            if not inner:
                names = [node] + list(COPY_NETS.get(rest, ()))
            elif top == transfer.CORE_INSTANCE:
                if flat_nets is not None:
                    inner = inner.replace(".", "_")
                    if inner not in flat_nets:
                        continue
                names = [f"{prefix}{inner}" for prefix in (f"{inside}{top}.", "xcore_ol.", "xcore_cm.")]
            elif top == "xa3":
                names = [f"{prefix}{inner}" for prefix in (f"{inside}{top}.", "xa3_ol.", "xa3_cm.")]
            elif top == "xnetwork":
                names = [node, f"xnetwork_ol.{inner}"]
        for name in names:
            found[name] = value
    return [f".nodeset v({name})={value:.9g}" for name, value in found.items()]


def block_alters(carried):
    """alter lines for the whole front end and for every block copy."""
    lines = transfer.alter_lines(carried, f"{transfer.DUT}.")
    for device, numbers in carried:
        for top, copies in COPIES.items():
            if device.path.startswith(top):
                for copy in copies:
                    moved = transfer.Device(copy + device.path[len(top):], device.model, device.nets, device.parameters)
                    lines += transfer.alter_lines([(moved, numbers)], "")
                break
        else:
            raise ModelError(f"{device.path} lies in no block of the block deck")
    return lines


def tail_pieces(core):
    """[(amp, schematic devices, instance)] of every piece on or under a tail, for the common-mode copies."""
    found = []
    for piece in core["pieces"]:
        group = core["groups"].get(piece.path)
        if not group:
            continue
        amp, _, device = group[0].partition(".")
        if amp in ("xa1", "xa2") and device in TAIL_DEVICES:
            found.append((amp[1:], [path.partition(".")[2] for path in group], piece.instance("xcore_cm.")))
    for device in core["a3"]:
        if device.path in TAIL_DEVICES:
            found.append(("a3", [device.path], device.instance("xa3_cm.")))
    return found


def tail_lines(found):
    lines = [f"let tail_op = vector({len(found) * len(TAIL_PARAMETERS)})"]
    index = 0
    for _, _, instance in found:
        for parameter in TAIL_PARAMETERS:
            lines.append(f"let tail_op[{index}] = @{instance}[{parameter}]")
            index += 1
    return lines + ["write tail.raw tail_op"]


def tail_devices(found, values):
    """{amp: {device: {parameter: value}}}, pieces summed and a group's total shared evenly."""
    if len(values) != len(found) * len(TAIL_PARAMETERS):
        raise ModelError(f"{len(values)} tail values read, {len(found) * len(TAIL_PARAMETERS)} asked for")
    result = {}
    for k, (amp, group, _) in enumerate(found):
        numbers = values[k * len(TAIL_PARAMETERS):(k + 1) * len(TAIL_PARAMETERS)]
        for device in group:
            entry = result.setdefault(amp, {}).setdefault(device, dict.fromkeys(TAIL_PARAMETERS, 0.0))
            for parameter, value in zip(TAIL_PARAMETERS, numbers):
                entry[parameter] += float(value) / len(group)
    return result


# runs

def run_ngspice(folder, deck, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (Path(deck).stem + ".log")
    failure = transfer.batch(folder, deck, log)
    if failure:
        raise ModelError(f"ngspice failed in {log}: {failure}")
    for name in outputs:
        if not (folder / name).is_file():
            raise ModelError(f"{folder / deck}: wrote no {name}")


def fill(template, fills):
    text = template.read_text()
    for mark, lines in fills.items():
        if len(re.findall(rf"(?m)^{re.escape(mark)}$", text)) < 1:
            raise ModelError(f"{template.name} has no line {mark}")
        text = re.sub(rf"(?m)^{re.escape(mark)}$", lambda _: "\n".join(lines), text)
    return text


def noise_lines():
    lines = []
    for amp in AMPS:
        lines += [f"noise v(out_cm{amp[1]}) vcm_{amp} {NOISE_SWEEP}",
                  "setplot previous",
                  f"write noise_{amp}.raw inoise_spectrum"]
    return lines


def block_run(folder, header, cells, carried, found, starts):
    deck = folder / "blocks.sp"
    deck.write_text(fill(BLOCKS, {
        "*@header": [f'.include "{header}"'], "*@cells": [f'.include "{path}"' for path in cells],
        "*@nodeset": starts,
        "*@alter": block_alters(carried), "*@tail": tail_lines(found), "*@sweep": [SWEEP],
        "*@noise": noise_lines()}))
    outputs = ["op.raw", "tail.raw", "ac_1.raw", "ac_2.raw", "ac_3.raw", "ac_4.raw"] + [f"noise_{amp}.raw" for amp in AMPS]
    run_ngspice(folder, deck, outputs)
    return read_blocks(folder, found)


def read_blocks(folder, found):
    """Block figures of one run and the transistors' whole front end."""
    names, values = read_raw(folder / "op.raw")
    op = {name: complex(vector(names, values, name)[0]).real for name in names}
    voltages = {pin: op[f"v({pin}_nw)"] for pin in PINS}
    currents = {pin: op[f"i(vnw_{pin})"] for pin in PINS}
    network = network_resistances(voltages, currents)

    names, values = read_raw(folder / "tail.raw")
    devices = tail_devices(found, vector(names, values, "tail_op").real)

    sweeps = {}
    for k in (1, 2, 3, 4):
        names, values = read_raw(folder / f"ac_{k}.raw")
        sweeps.update({name: vector(names, values, name) for name in names})
    frequency = sweeps["frequency"].real
    network["cfp"] = float(gain_at(frequency, sweeps["cf_p"], 1e5).real)
    network["cfn"] = float(gain_at(frequency, sweeps["cf_n"], 1e5).real)
    if not (network["cfp"] > 0 and network["cfn"] > 0):
        raise ModelError("a feedback capacitor reads as not positive")

    blocks = {"network": network, "frequency": frequency,
              "gain_diff": sweeps["gain_diff"], "gain_cm": sweeps["gain_cm"]}
    for amp in AMPS:
        fp2 = second_pole(frequency, sweeps[f"open_{amp}"])
        a0, fp1, fp2, tz = fit_open_loop(frequency, sweeps[f"open_{amp}"], fp2)
        common = stage_error(frequency, sweeps[f"output_{amp}"], sweeps[f"error_{amp}"], sweeps[f"common_{amp}"],
                             open_loop(a0, fp1, fp2, frequency, tz))
        if amp not in devices:
            raise ModelError(f"no tail devices of {amp} were read")
        resistance, capacitance, _ = tail.tail(devices[amp], f"{amp}'s tail")
        noise_names, noise_values = read_raw(folder / f"noise_{amp}.raw")
        en, fc = fit_noise(vector(noise_names, noise_values, "frequency").real,
                           vector(noise_names, noise_values, "inoise_spectrum"))
        acm, rise, curve = fit_common_mode(frequency, common, tz)
        zero = tail.zero_frequency(resistance, capacitance)
        k1, k2 = rising_terms(acm, rise, curve, zero)
        error = sweeps[f"error_{amp}"]
        cplus, dplus = pin_coupling(frequency, sweeps[f"pin_plus_{amp}"], sweeps[f"plus_{amp}"], error)
        cminus, dminus = pin_coupling(frequency, sweeps[f"pin_minus_{amp}"], sweeps[f"minus_{amp}"], -error)
        blocks[amp] = {
            "cplus": cplus, "cminus": cminus, "dplus": dplus, "dminus": dminus,
            "a0": a0, "fp1": fp1, "fp2": fp2, "tz": tz, "unity": unity_frequency(frequency, sweeps[f"open_{amp}"]),
            "offset": op[f"offset_{amp}"], "acm": acm, "k1": k1, "k2": k2,
            "cmrr_own_20k_db": -20 * math.log10(abs(gain_at(frequency, common, 2e4))),
            "rss": resistance, "css": capacitance, "zero": zero,
            "en": en, "fc": fc}
    return blocks


def model_run(folder, parameters, temperature, vdd, osdi=None):
    """Differential and common-mode gain of the model in the bench of benches/mismatch.sp."""
    if osdi is None:
        osdi = OSDI
        if osdi.is_file() and osdi.stat().st_mtime < SOURCE.stat().st_mtime:
            raise ModelError(f"{osdi} is older than {SOURCE.name}; make model rebuilds it")
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing; make model builds it")
    card = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    deck = folder / "model.sp"
    deck.write_text(fill(MODEL_DECK, {"*@osdi": [f"pre_osdi {osdi}"], "*@model": [f".model kaoina_fit kaoina {card}"],
                                      "*@corner": [f".param vdd={vdd:.6g}", f".temp {temperature:.6g}"],
                                      "*@sweep": [SWEEP]}))
    run_ngspice(folder, deck, ["model.raw"])
    names, values = read_raw(folder / "model.raw")
    return {name: vector(names, values, name) for name in ("frequency", "gain_diff", "gain_cm")}


def front_end(frequency, differential, common):
    gain = gain_at(frequency, differential, 1e3)
    if not gain.real > 10:
        raise ModelError(f"the differential gain at 1 kHz is {gain:.4g}")
    return {"gain_db": 20 * math.log10(abs(gain)),
            "cmrr_dc_db": rejection_db(differential[0], common[0]),
            "cmrr_20k_db": rejection_db(gain_at(frequency, differential, 2e4), gain_at(frequency, common, 2e4))}


def pairs(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in values]


def run(folder, header, netlist, temperature, vdd):
    folder = Path(folder)
    plain, carried, voltages, core = carried_sample(folder, header, netlist)
    found = tail_pieces(core)
    cells = [Path(netlist), transfer.TOP]
    blocks = block_run(folder, plain, cells, carried, found, nodesets(voltages, core["flat_nets"]))
    fitted = parameters(blocks)
    shown = figures(fitted, blocks)

    model = model_run(folder, fitted, temperature, vdd)
    transistors = front_end(blocks["frequency"], blocks["gain_diff"], blocks["gain_cm"])
    modelled = front_end(model["frequency"].real, model["gain_diff"], model["gain_cm"])
    shown["gain_transistor_db"] = transistors["gain_db"]
    shown["gain_model_db"] = modelled["gain_db"]
    shown["gain_error_db"] = abs(modelled["gain_db"] - transistors["gain_db"])
    for name in ("cmrr_dc", "cmrr_20k"):
        shown[f"{name}_transistor_db"] = transistors[f"{name}_db"]
        shown[f"{name}_model_db"] = modelled[f"{name}_db"]
    shown["cmrr_20k_error_db"] = abs(modelled["cmrr_20k_db"] - transistors["cmrr_20k_db"])

    record = {"parameters": fitted, "figures": shown, "carried": bool(carried),
              "sweep": {"frequency": list(map(float, blocks["frequency"])),
                        "gain_diff": pairs(blocks["gain_diff"]), "gain_cm": pairs(blocks["gain_cm"])}}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return shown


# records

def spectrum(time, values, fundamental, tone, start, stop, harmonics=5):
    """Amplitudes of the fundamental, its harmonics and the tone over the window start to stop."""
    found = {"fundamental": abs(phasor(time, values, fundamental, start, stop)),
             "tone": abs(phasor(time, values, tone, start, stop))}
    if not found["fundamental"] > 1e-9:
        raise ModelError(f"no fundamental in the output ({found['fundamental']:.3g} V)")
    for order in range(2, harmonics + 1):
        found[f"h{order}"] = abs(phasor(time, values, order * fundamental, start, stop))
    return found


def read_parameters(path):
    """The saved record of one fitted sample."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise ModelError(f"{path} holds no parameters")
    for name, value in record["parameters"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: parameter {name} is {value!r}")
    return record


def read_figure(log, name):
    """The one value printed as name = number in a run's log."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {log}: {error.strerror}") from None
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ModelError(f"{log}: {len(found)} values of {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"{log}: {name} is {found[0]!r}") from None


def corner_samples(folder, corner):
    """{sample number: run folder} of one corner in a bench's spec folder."""
    found = {}
    for run in Path(folder).glob(f"{corner}_sample_*"):
        number = run.name.rpartition("_")[2]
        if number.isdigit():
            found[int(number)] = run
    if not found:
        raise ModelError(f"{folder} holds no samples of {corner}")
    return found


def worst_transfer(folder, corner):
    rejections = {sample: read_figure(run / "command.log", "cmrr_20k_db")
                  for sample, run in corner_samples(folder, corner).items()}
    return worst_sample(rejections)


def model_sweep(folder, parameters, corner):
    deck = folder / "sweep.sp"
    card = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    deck.write_text(fill(MODEL_DECK, {"*@osdi": [f"pre_osdi {OSDI}"], "*@model": [f".model kaoina_fit kaoina {card}"],
                                      "*@corner": corner, "*@sweep": ["ac dec 10 1 1meg"]}))
    run_ngspice(folder, deck, ["model.raw"])
    names, values = read_raw(folder / "model.raw")
    return {name: vector(names, values, name) for name in ("frequency", "gain_diff", "gain_cm")}


def model_transient(folder, parameters, corner, stop=0.1, step=0.5e-6):
    deck = folder / "tran.sp"
    card = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    deck.write_text(fill(TRAN_DECK, {"*@osdi": [f"pre_osdi {OSDI}"], "*@model": [f".model kaoina_fit kaoina {card}"],
                                     "*@corner": corner, "*@tran": [f"tran {step:g} {stop:g} 0 {step:g}"]}))
    run_ngspice(folder, deck, ["model_waves.txt"])
    waves = read_wrdata(folder / "model_waves.txt")
    return waves["time"], waves["output"]


CORNERS = {"typ": (27, 3.3), "slow_cold": (-40, 3.0), "slow_hot": (125, 3.0), "fast_cold": (-40, 3.6), "fast_hot": (125, 3.6)}


SUMMARY = ["corner  sample  transfer 20k  model 20k  transistors 20k  model less transistors  "
           "gain at 1 kHz  tone residue",
           "                          dB         dB               dB                     dB  "
           "           dB            uV"]


def records(transfer_runs, model_runs, mismatch_runs, sweep_runs, out, corners=tuple(CORNERS)):
    """Records of the worst transfer sample at each corner; True when every part was run and read."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    summary = []
    failed = False
    for corner in corners:
        temperature, vdd = CORNERS[corner]
        lines = []
        try:
            sample, worst = worst_transfer(transfer_runs, corner)
            run = corner_samples(model_runs, corner).get(sample)
            if run is None:
                raise ModelError(f"{model_runs} has no model run of {corner} sample {sample}")
            record = read_parameters(run / "parameters.json")
            folder = WORK / corner
            folder.mkdir(parents=True, exist_ok=True)
            settings = [f".param vdd={vdd:g}", f".temp {temperature:g}"]

            # rejection sweep
            model = model_sweep(folder, record["parameters"], settings)
            frequency = model["frequency"].real
            rejection = 20 * np.log10(np.abs(model["gain_diff"]) / np.abs(model["gain_cm"]))
            carried = record["sweep"]
            carried_frequency = np.array(carried["frequency"])
            carried_rejection = (20 * np.log10(np.abs(np.array([complex(*pair) for pair in carried["gain_diff"]])))
                                 - 20 * np.log10(np.abs(np.array([complex(*pair) for pair in carried["gain_cm"]]))))
            lines += [f"Rejection of the model against the transistors, {corner}, sample {sample} "
                      f"(worst transfer cmrr_20k_db {worst:.2f} dB)", "",
                      f"{'frequency':>12}{'model':>10}{'carried':>10}{'difference':>12}",
                      f"{'Hz':>12}{'dB':>10}{'dB':>10}{'dB':>12}"]
            for f, value in zip(frequency, rejection):
                other = float(np.interp(math.log10(f), np.log10(carried_frequency), carried_rejection))
                lines.append(f"{f:12.4g}{value:10.2f}{other:10.2f}{value - other:12.2f}")
            at_20k = float(np.interp(math.log10(2e4), np.log10(frequency), rejection))
            carried_20k = float(np.interp(math.log10(2e4), np.log10(carried_frequency), carried_rejection))
            lines.append("")
            for label, folder_runs, names in (("mismatch bench", mismatch_runs, ("cmrr_dc_db", "cmrr_20k_db")),
                                              ("cmrr_sweep bench", sweep_runs, ("cmrr_20k_db",))):
                bench = Path(folder_runs) / f"{corner}_sample_{sample}" / "run.log"
                for name in names:
                    try:
                        value = read_figure(bench, name)
                        model_value = at_20k if "20k" in name else float(rejection[0])
                        lines.append(f"{label} {name} = {value:.2f} dB, model {model_value:.2f} dB, "
                                     f"difference {model_value - value:.2f} dB (kit-drawn sample of the extracted core)")
                    except ModelError as error:
                        failed = True
                        lines.append(f"{label} {name}: not read ({error})")
            (out / f"{corner}_rejection.txt").write_text("\n".join(lines) + "\n")

            # spectrum
            time, output = model_transient(folder, record["parameters"], settings)
            found = spectrum(time, output, 1e3, 2e4, 0.02, 0.1, harmonics=1)
            spectrum_lines = [f"Output spectrum of the model, {corner}, sample {sample}, 10 mV at 1 kHz with 100 mV "
                              "of common mode at 20 kHz, 100 ms, window 20 to 100 ms", "",
                              f"fundamental_v = {found['fundamental']:.6g}",
                              f"gain_db = {20 * math.log10(found['fundamental'] / 0.01):.4f}",
                              f"tone_residue_uv = {found['tone'] * 1e6:.4g}",
                              f"cmrr_20k_tran_db = {20 * math.log10(found['fundamental'] / 0.01 * 0.1 / found['tone']):.2f}"]
            spectrum_lines += ["", "Harmonics are left out. The model's only nonlinearity is its output limit (vswing),",
                               "which is not fitted, and its op-amps drive the network from ideal sources, so they",
                               "would show that limit and not the linearity of the transistors."]
            (out / f"{corner}_spectrum.txt").write_text("\n".join(spectrum_lines) + "\n")
            summary.append(f"{corner:9}{sample:6}{worst:14.2f}{at_20k:11.2f}{carried_20k:17.2f}"
                           f"{at_20k - carried_20k:23.2f}{20 * math.log10(found['fundamental'] / 0.01):15.4f}"
                           f"{found['tone'] * 1e6:14.3g}")
        except MeasureError as error:
            failed = True
            (out / f"{corner}_rejection.txt").write_text("\n".join(lines + [f"FAILED: {error}"]) + "\n")
            summary.append(f"{corner:9} FAILED: {error}")
    for corner, line in zip(corners, summary):
        (WORK / f"{corner}_summary.txt").write_text(line + "\n")
    print("\n".join(SUMMARY + summary))
    return not failed


def main(arguments):
    if arguments and arguments[0] == "summary":
        print("\n".join(SUMMARY))
        return
    if arguments and arguments[0] == "records":
        if len(arguments) not in (6, 7):
            raise SystemExit("usage: python3 -m kaoina.model records TRANSFER_RUNS MODEL_RUNS MISMATCH_RUNS SWEEP_RUNS OUT [CORNER]")
        corners = (arguments[6],) if len(arguments) == 7 else tuple(CORNERS)
        if not records(*arguments[1:6], corners):
            raise SystemExit("kaoina.model: a record failed or was not read; see the summary")
        return
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"kaoina.model: {', '.join(missing)} not set")
    shown = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"kaoina.model: {error}") from None
