"""Loop gains of A1 and A2 with the clock stopped in phase 2 (CLK low, CHOP high).

ngspice finds no operating point for this state from the netlist alone, so we first run a short
transient that raises CHOP and gives CLK one pulse, which leaves the divider in phase 2. The
operating point and the loop gains are then solved with every node of the transient's last
point as a nodeset, and the phases of that operating point are checked before the margins count.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from kaoina import loop, transfer
from kaoina.measure import MeasureError, read_raw, vector

TEMPLATE = transfer.ROOT / "benches" / "stability_held.sp"
PHASES = ("xcore.p1", "xcore.p2")
SUPPLY = "vdd"

# The transient's initial operating point is the unchopped one, which KLU solves. Sparse solves
# the held operating point from the nodesets, where KLU refuses a nodeset on a node that has
# no diagonal entry (the network's rppd chain).
SOLVERS = {"settle": ".options klu method=trap xmu=0.45", "loop": ""}


class HeldError(MeasureError):
    pass


def last_point(path):
    """{node: voltage} at the last time point of a transient raw file, device-internal nodes left out."""
    names, values = read_raw(path)
    time = vector(names, values, "time").real
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise HeldError(f"{path}: time does not rise over two points or more")
    voltages = {}
    for name, row in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in name:
            voltages[match[1]] = float(row[-1].real)
    if not voltages:
        raise HeldError(f"{path}: no node voltages")
    bad = [node for node, value in voltages.items() if not math.isfinite(value)]
    if bad:
        raise HeldError(f"{path}: {len(bad)} node voltages are not finite, first {bad[0]}")
    return voltages


def phase_shares(voltages, where="the run"):
    """P1 and P2 as shares of VDD."""
    missing = [node for node in PHASES + (SUPPLY,) if node not in voltages]
    if missing:
        raise HeldError(f"{where} has no {', '.join(missing)}")
    supply = voltages[SUPPLY]
    if not supply > 0:
        raise HeldError(f"{where}: VDD is {supply:g}")
    return tuple(voltages[node] / supply for node in PHASES)


def check_phase_two(shares, where="the run"):
    p1_share, p2_share = shares
    if not (p2_share > 0.95 and p1_share < 0.05):
        raise HeldError(f"{where} is not in phase 2: P1 at {p1_share:.3g} and P2 at {p2_share:.3g} of VDD")


def operating_point(path):
    """{node: voltage} of an operating-point raw file."""
    names, values = read_raw(path)
    if values.shape[1] != 1:
        raise HeldError(f"{path}: {values.shape[1]} points, an operating point has one")
    voltages = {name[2:-1]: float(row[0].real) for name, row in zip(names, values) if name.startswith("v(")}
    if not all(map(math.isfinite, voltages.values())):
        raise HeldError(f"{path}: a node voltage is not finite")
    return voltages


def write_deck(folder, header, cells, mode, nodesets=()):
    fills = {"*@header": f'.include "{header}"', "*@cells": "\n".join(f'.include "{path}"' for path in cells),
             "*@nodeset": "\n".join(nodesets), "*@solver": SOLVERS[mode],
             "*@mode": f"let settle_only = {int(mode == 'settle')}"}
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(transfer.fill_template(TEMPLATE, fills, HeldError))
    return deck


def simulate(folder, header, cells, mode, nodesets=()):
    deck = write_deck(folder, header, cells, mode, nodesets)
    failure = transfer.batch(folder, deck, folder / "run.log")
    if failure:
        raise HeldError(f"ngspice failed in {folder}: {failure}")


def run(folder, header, netlist):
    folder = Path(folder)
    cells = [Path(netlist), transfer.TOP]

    # settling transient into phase 2
    settle = folder / "settle"
    simulate(settle, header, cells, "settle")
    voltages = last_point(settle / "settle.raw")
    check_phase_two(phase_shares(voltages, "the settling transient's end"), "the settling transient's end")

    # held operating point and loop gains
    held = folder / "loop"
    simulate(held, header, cells, "loop", transfer.nodeset_lines(voltages))
    shares = phase_shares(operating_point(held / "held_op.raw"), "the held operating point")
    figures = [("held_p1_share", shares[0]), ("held_p2_share", shares[1])]
    check_phase_two(shares, "the held operating point")
    # pm_deg is the core configuration's name for either loop
    return figures + [(name, value) for name, value in loop.core_figures(held) if name != "pm_deg"]


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"kaoina.held: {', '.join(missing)} not set")
    for name, value in run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"kaoina.held: {error}") from None
