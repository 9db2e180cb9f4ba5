"""gm/ID tables of the sg13_hv devices, from ngspice sweeps."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kaoina import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "gmid_sweep.sp"
BUILD = ROOT / "build" / "gmid"

# name: (MOS library section, VDD, temperature)
CORNERS = {
    "typ": ("mos_tt", 3.3, 27.0),
    "slow_cold": ("mos_ss", 3.0, -40.0),
    "slow_hot": ("mos_ss", 3.0, 125.0),
    "fast_cold": ("mos_ff", 3.6, -40.0),
    "fast_hot": ("mos_ff", 3.6, 125.0),
}

DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

VDS = 1.0
LENGTHS = 8  # instances xl1 to xl8 of the deck
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# raw-file operating-point name: table column
FIELDS = {
    "l": "l",
    "w": "w",
    "ids": "id",
    "gm": "gm",
    "gds": "gds",
    "cgg": "cgg",
    "vth": "vth",
    "vdss": "vdsat",
}
COLUMNS = ("l", "w", "vgs", "id", "gm", "gds", "cgg", "vth", "vdsat")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice setup of ihp-sg13g2 under {root}")
    return path


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


# raw file

def read_raw(path):
    """Return {vector name: array} of an ASCII ngspice raw file."""
    names, values = measure.read_raw(path)
    if len(names) < 2 or values.shape[1] < 2:
        raise RuntimeError(f"{path}: empty run, {len(names)} vectors, {values.shape[1]} points")
    data = values.real
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: values that are not finite")
    return {name: data[k] for k, name in enumerate(names)}


def sweep_rows(vectors):
    """Table rows, one per instance and gate voltage, magnitudes in SI units."""
    pattern = re.compile(r"@n\.xl(\d+)\.nsg13_hv_[np]mos\[(\w+)\]")
    instances = {}
    for name, values in vectors.items():
        match = pattern.search(name)
        if match:
            instances.setdefault(int(match[1]), {})[match[2]] = values
    sweep = vectors.get("v(v-sweep)")
    if sweep is None:
        raise RuntimeError("raw file has no sweep vector")
    if len(instances) != LENGTHS:
        raise RuntimeError(f"{len(instances)} instances in the raw file, {LENGTHS} expected")

    rows = []
    for number in sorted(instances):
        found = instances[number]
        missing = sorted(set(FIELDS) - set(found))
        if missing:
            raise RuntimeError(f"instance xl{number} lacks {', '.join(missing)}")
        columns = {FIELDS[key]: np.abs(found[key]) for key in FIELDS}
        columns["vgs"] = np.abs(sweep)
        rows.extend(zip(*(columns[name] for name in COLUMNS)))
    return rows


# tables

@dataclass
class Table:
    device: str
    corner: str
    temperature: float
    curves: dict  # length: {column: array over vgs}
    sides: dict = field(default_factory=dict, repr=False)

    @property
    def lengths(self):
        return sorted(self.curves)


def write_table(path, meta, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# " + " ".join(f"{key} {value}" for key, value in meta.items()), ",".join(COLUMNS)]
    lines += [",".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no table, run make tables")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise RuntimeError(f"{path}: no table header")

    words = lines[0][2:].split()
    meta = dict(zip(words[0::2], words[1::2]))
    for key in ("device", "corner", "temp"):
        if key not in meta:
            raise RuntimeError(f"{path}: header lacks {key}")
    if tuple(lines[1].split(",")) != COLUMNS:
        raise RuntimeError(f"{path}: columns {lines[1]!r}, expected {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            row = [float(text) for text in line.split(",")]
        except ValueError:
            raise RuntimeError(f"{path}:{number}: bad number in {line!r}") from None
        if len(row) != len(COLUMNS):
            raise RuntimeError(f"{path}:{number}: {len(row)} fields, {len(COLUMNS)} expected")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: values that are not finite")

    curves = {}
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        block = block[np.argsort(block[:, 2])]
        curve = {name: block[:, k] for k, name in enumerate(COLUMNS)}
        if len(block) < 4 or np.any(np.diff(curve["vgs"]) <= 0):
            raise RuntimeError(f"{path}: L = {length:g} m has no clean VGS sweep")
        if np.any(curve["id"] <= 0) or np.any(curve["gm"] <= 0) or np.any(curve["w"] <= 0):
            raise RuntimeError(f"{path}: L = {length:g} m has currents or widths that are not positive")
        curves[float(length)] = curve
    return Table(meta["device"], meta["corner"], float(meta["temp"]), curves)


def table_path(corner, device, root=BUILD):
    return Path(root) / corner / f"{device}.csv"


def tables(root=BUILD):
    """Every table, keyed by (corner, device)."""
    return {(c, d): load(table_path(c, d, root)) for c in CORNERS for d in DEVICES}


# interpolation

def _strong_side(table, length):
    """The part of a curve from the gm/ID peak up, where gm/ID falls monotonically."""
    if length in table.sides:
        return table.sides[length]
    curve = table.curves[length]
    gm_id = curve["gm"] / curve["id"]
    peak = int(np.argmax(gm_id))
    side = {
        "gm_id": gm_id[peak:],
        "vgs": curve["vgs"][peak:],
        "id_per_w": (curve["id"] / curve["w"])[peak:],
        "gm_gds": (curve["gm"] / curve["gds"])[peak:],
        "cgg_per_w": (curve["cgg"] / curve["w"])[peak:],
        "vth": curve["vth"][peak:],
        "vdsat": curve["vdsat"][peak:],
    }
    falling = np.diff(side["gm_id"]) < 0
    if not np.all(falling):
        stop = int(np.argmin(falling)) + 1
        side = {key: values[:stop] for key, values in side.items()}
    table.sides[length] = side
    return side


# positive figures are interpolated in log over log L, voltages linearly
LOGARITHMIC = ("gm_id", "id_per_w", "gm_gds", "cgg_per_w")


def _at_length(table, length, key, value):
    side = _strong_side(table, length)
    axis = side[key]
    if key == "gm_id":
        axis, order = axis[::-1], slice(None, None, -1)
    else:
        order = slice(None)
    if not axis[0] <= value <= axis[-1]:
        raise ValueError(
            f"{table.device} {table.corner} L = {length * 1e6:g} um: {key} = {value:g} "
            f"is outside {axis[0]:g} .. {axis[-1]:g}")
    return {name: float(np.interp(value, axis, values[order])) for name, values in side.items()}


def _bracket(table, l):
    lengths = table.lengths
    if not lengths[0] * (1 - 1e-9) <= l <= lengths[-1] * (1 + 1e-9):
        raise ValueError(
            f"{table.device} {table.corner}: L = {l * 1e6:g} um is outside "
            f"{lengths[0] * 1e6:g} .. {lengths[-1] * 1e6:g} um")
    upper = min(int(np.searchsorted(lengths, l * (1 - 1e-9))), len(lengths) - 1)
    lower = max(upper - 1, 0)
    if math.isclose(lengths[upper], l, rel_tol=1e-9):
        return lengths[upper], lengths[upper], 0.0
    fraction = math.log(l / lengths[lower]) / math.log(lengths[upper] / lengths[lower])
    return lengths[lower], lengths[upper], fraction


def _between(table, l, key, value):
    lower, upper, fraction = _bracket(table, l)
    below = _at_length(table, lower, key, value)
    if fraction == 0.0:
        return below
    above = _at_length(table, upper, key, value)
    point = {}
    for name in below:
        if name in LOGARITHMIC:
            point[name] = math.exp((1 - fraction) * math.log(below[name]) + fraction * math.log(above[name]))
        else:
            point[name] = (1 - fraction) * below[name] + fraction * above[name]
    return point


def peak_gm_id(table, l):
    lower, upper, fraction = _bracket(table, l)
    peaks = [float(np.max(table.curves[x]["gm"] / table.curves[x]["id"])) for x in (lower, upper)]
    return (1 - fraction) * peaks[0] + fraction * peaks[1]


def lookup(table, l, *, gm_id=None, vgs=None, id_per_w=None):
    """Figures of a device of length l at one gm/ID, one VGS or one current density.

    Returns gm_id, id_per_w (A/m), gm_gds, cgg_per_w (F/m), vgs, vth and vdsat (V).
    """
    given = [name for name, value in (("gm_id", gm_id), ("vgs", vgs), ("id_per_w", id_per_w))
             if value is not None]
    if len(given) != 1:
        raise ValueError("give exactly one of gm_id, vgs, id_per_w")
    if gm_id is not None:
        return _between(table, l, "gm_id", gm_id)
    if vgs is not None:
        return _between(table, l, "vgs", vgs)

    # current density: bisect on gm/ID, along which it falls monotonically
    lower, upper, _ = _bracket(table, l)
    sides = [_strong_side(table, x) for x in (lower, upper)]
    low = max(side["gm_id"][-1] for side in sides)
    high = min(side["gm_id"][0] for side in sides)
    densest, sparsest = (_between(table, l, "gm_id", x)["id_per_w"] for x in (low, high))
    if not sparsest <= id_per_w <= densest:
        raise ValueError(
            f"{table.device} {table.corner} L = {l * 1e6:g} um: {id_per_w:g} A/m is outside "
            f"{sparsest:g} .. {densest:g} A/m")
    while high - low > 1e-9 * high:
        middle = 0.5 * (low + high)
        if _between(table, l, "gm_id", middle)["id_per_w"] > id_per_w:
            low = middle
        else:
            high = middle
    return _between(table, l, "gm_id", 0.5 * (low + high))


# sweeps

def spiceinit(models):
    lines = [f"osdi '{models / 'osdi' / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(corner, device, models):
    section, vdd, temperature = CORNERS[corner]
    library = models / "models" / "cornerMOShv.lib"
    return (
        f"* {device} at {corner}\n"
        f".lib {library} {section}\n"
        f".temp {temperature:g}\n"
        f".param polarity={DEVICES[device]} vds={VDS:g} vgsmax={vdd:g}\n"
    )


def sweep(corner, device, root=BUILD):
    """Run one sweep in its own folder and write its table."""
    models = kit()
    for name in OSDI:
        if not (models / "osdi" / name).is_file():
            raise RuntimeError(f"missing OSDI model {models / 'osdi' / name}")

    # a failed rerun must not leave the previous table in place
    path = table_path(corner, device, root)
    path.unlink(missing_ok=True)
    run = Path(root) / "run" / f"{corner}-{device}"
    run.mkdir(parents=True, exist_ok=True)
    raw = run / "gmid.raw"
    raw.unlink(missing_ok=True)
    (run / ".spiceinit").write_text(spiceinit(models))
    (run / "gmid_header.sp").write_text(header(corner, device, models))

    result = subprocess.run(
        ["ngspice", "-b", str(DECK)], cwd=run, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    tail = "\n".join(log.splitlines()[-15:])
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run} with code {result.returncode}:\n{tail}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)", line)]
    if errors:
        raise RuntimeError(f"ngspice reported errors in {run}:\n" + "\n".join(errors[:10]))

    # a missing .temp would leave the run at 27 C without a word
    temperature = CORNERS[corner][2]
    if f"TEMP = {temperature:f}" not in log:
        raise RuntimeError(f"ngspice in {run} did not run at {temperature:g} C:\n{tail}")

    rows = sweep_rows(read_raw(raw))
    meta = {"device": device, "corner": corner, "section": CORNERS[corner][0],
            "temp": f"{temperature:g}", "vds": f"{VDS:g}"}
    draft = run / f"{device}.csv"
    write_table(draft, meta, rows)
    check(load(draft))
    path.parent.mkdir(parents=True, exist_ok=True)
    draft.replace(path)
    return path


def check(table):
    """Weak-inversion gm/ID must peak between 1/(2 UT) and 1/UT at every length."""
    ut = thermal_voltage(table.temperature)
    for length in table.lengths:
        curve = table.curves[length]
        peak = float(np.max(curve["gm"] / curve["id"]))
        if not 0.5 / ut < peak < 1.0 / ut:
            raise RuntimeError(
                f"{table.device} {table.corner} L = {length * 1e6:g} um: gm/ID peaks at "
                f"{peak:.1f} /V, outside {0.5 / ut:.1f} .. {1.0 / ut:.1f}")


def main():
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    workers = min(4, os.cpu_count() or 1)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(sweep, *job): job for job in jobs}
        failures = []
        for future in concurrent.futures.as_completed(futures):
            corner, device = futures[future]
            try:
                path = future.result()
            except Exception as error:
                failures.append(f"{corner} {device}: {error}")
                continue
            table = load(path)
            peaks = ", ".join(f"{peak_gm_id(table, x):.1f}" for x in table.lengths)
            print(f"{corner:10s} {device:13s} gm/ID peaks {peaks} /V")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
