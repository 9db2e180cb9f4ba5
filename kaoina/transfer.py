"""Carry one kit-drawn mismatch sample by device name to a nominal run and to the extracted core.

We read every kit device's drawn deviations from a schematic run with the kit's mismatch, apply
them with alter to a run with the nominal models, and compare the 20 kHz CMRR of the two. Once
the core is extracted, each of its pieces takes the deviation of the schematic device on the
same drain, gate and source nets, and the front end is run once more with the extracted core.
"""

import csv
import math
import os
import re
import statistics
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kaoina.measure import MeasureError, decibels, read_raw, vector

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "transfer.sp"
TOP = ROOT / "cells" / "kaoina.spice"
CORE = ROOT / "cells" / "core.spice"
DUT = "xdut"
CORE_INSTANCE = "xcore"

KINDS = {"sg13_hv_pmos": "mos", "sg13_hv_nmos": "mos", "rppd": "resistor", "cap_cmim": "capacitor"}
PARAMETERS = {"mos": ("delvto", "factuo", "w", "l"), "resistor": ("sw_mman", "nsmm_rsh", "nsmm_w", "nsmm_l"), "capacitor": ("scale",)}

# The kit's estimated wire load scales with the global cap corner and draws nothing per instance.
PLAIN = {"cparasitic"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|no such (device|vector|command)|timestep too small|"
                    r"simulation\(s\) aborted|unable to open|too (few|many) parameters|undefined parameter")


class TransferError(MeasureError):
    pass


@dataclass
class Device:
    path: str
    model: str
    nets: tuple
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        return KINDS[self.model]

    def instance(self, prefix=""):
        """ngspice's name for the kit primitive inside the device's wrapper subcircuit."""
        inner = {"mos": f"n{self.model}", "resistor": "nr1", "capacitor": "c1"}[self.kind]
        letter = "c" if self.kind == "capacitor" else "n"
        return f"{letter}.{prefix}{self.path}.{inner}"

    def size(self, name):
        return number(self.parameters.get(name, ""), f"{name} of {self.path}")


def number(text, what="value"):
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise TransferError(f"{what} is not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# netlists

def read_lines(path, seen=None):
    """Logical lines of a SPICE file in lower case, with .include followed and comments dropped."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise TransferError(f"cannot read {path}: {error.strerror}") from None
    return join_lines(text, path.parent, seen)


def join_lines(text, folder=Path("."), seen=None):
    lines = []
    for raw in text.splitlines():
        kept = re.split(r"\s[;$]\s|;", raw, maxsplit=1)[0].strip()
        line = kept.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TransferError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line.startswith(".include"):
            words = kept.split(None, 1)
            if len(words) != 2:
                raise TransferError(f"include with no file: {raw!r}")
            lines += read_lines(Path(folder) / words[1].strip().strip("\"'"), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (ports, body)}. As in ngspice, the first definition of a name is the one kept."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise TransferError(f"subcircuit {words[1]} starts inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise TransferError(".ends with no .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise TransferError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_line(line):
    """(name, nets, model, parameters) of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) < 3:
        raise TransferError(f"instance with no nets: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def flatten(cells, top, name_prefix="", net_prefix=""):
    """Every kit device under subcircuit top, with dotted paths and nets named as Magic flattens them (x1/n is x1_n)."""
    if top not in cells:
        raise TransferError(f"no subcircuit {top}")
    return list(_expand(cells, top, name_prefix, net_prefix, {}))


def _expand(cells, name, path, net_path, outer):
    ports, body = cells[name]
    for line in body:
        if not line.startswith("x"):
            continue
        instance, nets, model, parameters = instance_line(line)
        nets = tuple(outer.get(net, net_path + net) for net in nets)
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nets):
                raise TransferError(f"{path}{instance} gives {len(nets)} nets to {model}, which has {len(inner_ports)} ports")
            yield from _expand(cells, model, f"{path}{instance}.", f"{net_path}{instance}_", dict(zip(inner_ports, nets)))
        elif model in KINDS:
            yield Device(path + instance, model, nets, parameters)
        elif model not in PLAIN:
            raise TransferError(f"{path}{instance} is a {model}, whose mismatch this bench does not carry")


def is_flat(cells, name):
    """True for an extracted cell: it instantiates kit devices only."""
    if name not in cells:
        raise TransferError(f"no subcircuit {name}")
    return not any(instance_line(line)[2] in cells for line in cells[name][1] if line.startswith("x"))


def without(lines, name):
    """The lines with the first definition of subcircuit name taken out."""
    kept, skipping, done = [], False, False
    for line in lines:
        words = line.split()
        if not done and words[:2] == [".subckt", name]:
            skipping = True
        elif skipping and words[0] == ".ends":
            skipping, done = False, True
        elif not skipping:
            kept.append(line)
    return kept


# mapping extracted pieces to schematic devices

def terminals(device):
    """What ties a piece to its schematic device: drain and source either way round, gate, bulk."""
    if device.kind == "mos":
        if len(device.nets) != 4:
            raise TransferError(f"{device.path} has {len(device.nets)} terminals, a MOS device has 4")
        drain, gate, source, bulk = device.nets
        return device.model, gate, frozenset((drain, source)), bulk
    if len(device.nets) < 2:
        raise TransferError(f"{device.path} has {len(device.nets)} terminals")
    return device.model, frozenset(device.nets[:2])


def is_dummy(device):
    ends = device.nets[:3] if device.kind == "mos" else device.nets[:2]
    return len(set(ends)) == 1


def map_pieces(schematic, pieces):
    """{piece path: [schematic paths]}. Parallel schematic devices on the same nets form one group."""
    groups = {}
    for device in schematic:
        groups.setdefault(terminals(device), []).append(device.path)
    mapped, used = {}, set()
    for piece in pieces:
        if is_dummy(piece):
            continue
        key = terminals(piece)
        if key not in groups:
            raise TransferError(f"extracted {piece.model} {piece.path} on {' '.join(piece.nets)} matches no schematic device")
        mapped[piece.path] = groups[key]
        used.add(key)
    if missing := [paths for key, paths in groups.items() if key not in used]:
        raise TransferError(f"schematic device {missing[0][0]} has no extracted piece")
    return mapped


def piece_values(piece, group, drawn, nominal):
    """The group's mean deviation, given to one piece. Widths and lengths scale by the group's drawn ratio."""

    def mean(parameter, scale=lambda path: 1.0):
        return statistics.fmean(drawn[path][parameter] / scale(path) for path in group)

    if piece.kind != "mos":
        return {parameter: mean(parameter) for parameter in PARAMETERS[piece.kind]}
    values = {"delvto": mean("delvto"), "factuo": mean("factuo")}
    for size in ("w", "l"):
        values[size] = piece.size(size) * mean(size, lambda path: nominal[path].size(size))
    return values


# runs

def nominal_header(text):
    """The header with the kit's plain model sections in place of its mismatch ones."""
    plain, count = re.subn(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if not count:
        raise TransferError("the header loads no mismatch section, so there is no sample to carry")
    return plain


def alter_lines(values, prefix):
    """values holds (Device, {parameter: number}) pairs."""
    return [f"alter @{device.instance(prefix)}[{parameter}] = {value:.15g}"
            for device, numbers in values for parameter, value in numbers.items()]


def query_lines(devices, prefix):
    names = [(device, parameter) for device in devices for parameter in PARAMETERS[device.kind]]
    lines = [f"let deviations = vector({len(names)})"]
    lines += [f"let deviations[{index}] = @{device.instance(prefix)}[{parameter}]" for index, (device, parameter) in enumerate(names)]
    return names, lines + ["write deviations.raw deviations"]


def fill_template(template, fills, error=MeasureError):
    """The template's text with each line that is exactly a key of fills replaced by its value."""
    text = template.read_text()
    for mark, fill in fills.items():
        if len(re.findall(rf"(?m)^{re.escape(mark)}$", text)) != 1:
            raise error(f"{template.name} must hold the line {mark} exactly once")
        text = re.sub(rf"(?m)^{re.escape(mark)}$", lambda _: fill, text)
    return text


def write_deck(folder, header, cells, alters, queries, nodesets=(), operating_point=False, solver=""):
    fills = {"*@header": f'.include "{header}"', "*@cells": "\n".join(f'.include "{path}"' for path in cells),
             "*@nodeset": "\n".join(nodesets), "*@alter": "\n".join(alters),
             "*@mode": f"let operating_point_only = {int(operating_point)}", "*@query": "\n".join(queries),
             "*@solver": f".options {solver}" if solver else ""}
    deck = folder / "run.sp"
    deck.write_text(fill_template(TEMPLATE, fills, TransferError))
    return deck


def batch(folder, deck, log):
    """Run ngspice on deck in folder with its output in log. The line that failed the run, or None."""
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    found = ERRORS.search(text)
    if found:
        return text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())].strip()
    return f"exit code {done.returncode}" if done.returncode else None


def simulate(folder, header, cells, devices, alters=(), nodesets=(), operating_point=False):
    """Run one circuit. Returns ({device path: {parameter: value}}, the op's node voltages or the 20 kHz CMRR in dB)."""
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / ("op.raw" if operating_point else "gains.raw")
    names, queries = query_lines(devices, f"{DUT}.")

    # KLU and Sparse each miss the chopped front end's operating point in a few samples,
    # never the same ones seen here, so an operating point that KLU misses is solved again
    # with Sparse. The ac runs keep Sparse, since KLU ran out of memory there.
    solvers = ("klu", "") if operating_point else ("",)
    for solver in solvers:
        for stale in ("op.raw", "gains.raw", "deviations.raw"):
            (folder / stale).unlink(missing_ok=True)
        deck = write_deck(folder, header, cells, alters, queries, nodesets, operating_point, solver)
        failure = batch(folder, deck, folder / "run.log")
        if not failure and result.exists() or solver == solvers[-1]:
            break
        (folder / "run.log").replace(folder / f"run_{solver}.log")
    if failure:
        raise TransferError(f"ngspice failed in {folder}: {failure}")
    raw_names, raw_values = read_raw(folder / "deviations.raw")
    numbers = vector(raw_names, raw_values, "deviations")
    if len(numbers) != len(names):
        raise TransferError(f"{folder}: {len(numbers)} device parameters read, {len(names)} asked for")
    found = {}
    for (device, parameter), value in zip(names, numbers.real):
        found.setdefault(device.path, {})[parameter] = float(value)
    return found, node_voltages(result) if operating_point else cmrr_20k(result)


def node_voltages(path):
    names, values = read_raw(path)
    voltages = {name[2:-1]: value[0].real for name, value in zip(names, values) if name.startswith("v(") and "#" not in name}
    if "out" not in voltages or not all(map(math.isfinite, voltages.values())):
        raise TransferError(f"{path}: no finite operating point with the output node in it")
    return voltages


def nodeset_lines(voltages, rename=lambda node: node):
    return [f".nodeset v({node})={value:.9g}" for node, value in ((rename(node), value) for node, value in voltages.items()) if node]


def cmrr_20k(path):
    names, values = read_raw(path)
    frequency = vector(names, values, "frequency").real
    if len(frequency) != 3 or abs(frequency[-1] - 20e3) > 1:
        raise TransferError(f"{path}: the sweep does not end at 20 kHz in three points")
    differential, common = vector(names, values, "gain_diff"), vector(names, values, "gain_cm")
    if not differential[0].real > 10:
        raise TransferError(f"{path}: differential gain of {differential[0].real:.4g} at 10 Hz")
    if common[-1] == 0:
        raise TransferError(f"{path}: no common-mode gain at all")
    return decibels(differential[-1]) - decibels(common[-1])


def check_applied(wanted, found, where):
    """Every altered parameter must read back as set, else an alter missed its device."""
    for path, numbers in wanted.items():
        for parameter, value in numbers.items():
            got = found.get(path, {}).get(parameter)
            if got is None or abs(got - value) > 1e-9 * max(abs(value), 1e-12):
                raise TransferError(f"{where}: {path} {parameter} reads {got}, {value:.9g} was applied")


def save(path, values):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["device", "parameter", "value"])
        table.writerows([device, parameter, f"{value:.15g}"] for device, numbers in values.items() for parameter, value in numbers.items())


def views(folder, netlist):
    """(cells as given, schematic cells, the includes of a schematic run, whether the core is extracted)."""
    given = read_lines(netlist)
    cells = subcircuits(given + read_lines(TOP))
    if not is_flat(cells, "core"):
        return cells, cells, [Path(netlist), TOP], False
    schematic_file = Path(folder) / "schematic_cells.spice"
    schematic_file.write_text("\n".join(without(given, "core")) + "\n")
    schematic_cells = subcircuits(without(given, "core") + read_lines(CORE) + read_lines(TOP))
    return cells, schematic_cells, [schematic_file, CORE, TOP], True


def carry(drawn, cells, schematic_core, pieces, groups):
    """[(Device, deviations)] of kaoina, with each extracted piece of the core given its schematic device's."""
    core_prefix = f"{CORE_INSTANCE}."
    nominal = {device.path: device for device in schematic_core}
    core_drawn = {path[len(core_prefix):]: numbers for path, numbers in drawn.items() if path.startswith(core_prefix)}
    carried = [(device, drawn[device.path]) for device in flatten(cells, "kaoina") if not device.path.startswith(core_prefix)]
    for piece in pieces:
        if piece.path in groups:
            numbers = piece_values(piece, groups[piece.path], core_drawn, nominal)
            carried.append((Device(core_prefix + piece.path, piece.model, piece.nets, piece.parameters), numbers))
    return carried


def run(folder, header, netlist):
    folder, header_text = Path(folder), Path(header).read_text()
    cells, schematic_cells, schematic_includes, extracted = views(folder, netlist)
    devices = flatten(schematic_cells, "kaoina")

    # kit-drawn sample
    drawn, voltages = simulate(folder / "operating_point", header, schematic_includes, devices, operating_point=True)
    save(folder / "deviations.csv", {f"{DUT}.{path}": numbers for path, numbers in drawn.items()})
    nodesets = nodeset_lines(voltages)
    again, drawn_cmrr = simulate(folder / "drawn", header, schematic_includes, devices, nodesets=nodesets)
    check_applied(drawn, again, "second kit-drawn run")

    # the same sample applied to a nominal run
    plain = folder / "nominal_header.spice"
    plain.write_text(nominal_header(header_text))
    applied = [(device, drawn[device.path]) for device in devices]
    read_back, applied_cmrr = simulate(folder / "applied", plain, schematic_includes, devices, alter_lines(applied, f"{DUT}."), nodesets)
    check_applied(drawn, read_back, "applied run")
    figures = {"cmrr_20k_drawn_db": drawn_cmrr, "cmrr_20k_applied_db": applied_cmrr,
               "cmrr_20k_error_db": abs(applied_cmrr - drawn_cmrr)}
    if not extracted:
        return figures, None

    # extracted core with the carried sample
    schematic_core = flatten(schematic_cells, "core")
    pieces = flatten(cells, "core")
    groups = map_pieces(schematic_core, pieces)
    carried = carry(drawn, cells, schematic_core, pieces, groups)
    save(folder / "deviations_extracted.csv", {f"{DUT}.{device.path}": numbers for device, numbers in carried})
    flat_nets = {net for piece in pieces for net in piece.nets} | set(cells["core"][0])
    inside = f"{DUT}.{CORE_INSTANCE}."

    def rename(node):
        if not node.startswith(inside):
            return node
        net = node[len(inside):].replace(".", "_")
        return inside + net if net in flat_nets else ""

    every = [device for device, _ in carried]
    read_back, extracted_cmrr = simulate(folder / "extracted", plain, [Path(netlist), TOP], every,
                                         alter_lines(carried, f"{DUT}."), nodeset_lines(voltages, rename))
    check_applied({device.path: numbers for device, numbers in carried}, read_back, "extracted run")
    figures["cmrr_20k_db"] = extracted_cmrr
    return figures, len(groups)


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"kaoina.transfer: {', '.join(missing)} not set")
    if not os.environ.get("SIGNOFF_SEED"):
        raise SystemExit("kaoina.transfer: no mismatch seed, so there is no sample to carry")
    figures, pieces = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if pieces is None:
        print("The netlist holds the core as a schematic, not extracted, so the extracted core's CMRR was not run.")
    else:
        print(f"The extracted core ran with the sample carried to {pieces} of its pieces.")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"kaoina.transfer: {error}") from None
