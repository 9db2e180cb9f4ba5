#!/usr/bin/env python3
"""Stands in for ngspice -b on a kaoina.transfer deck and writes the files that the deck would."""

import os
import re
from pathlib import Path

TITLE = "Title: * kaoina transfer, fake ngspice"


def raw(plot, names, points, complex_values=False):
    lines = [TITLE, "Date: none", f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tnotype" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(points):
        numbers = [f"{value:.15e},0.0" if complex_values else f"{value:.15e}" for value in row]
        lines += [f" {k}\t{numbers[0]}"] + [f"\t{number}" for number in numbers[1:]]
    return "\n".join(lines) + "\n"


def drawn(index, parameter):
    spread = (index % 7 - 3) * 1e-3
    return {"delvto": spread, "factuo": 1 + spread, "w": 1e-6 * (1 + spread), "l": 2e-6 * (1 - spread)}.get(parameter, spread)


deck = Path("run.sp").read_text()
altered = {(device, parameter): float(value)
           for device, parameter, value in re.findall(r"(?m)^alter @(\S+)\[(\w+)\] = (\S+)$", deck)}
queries = re.findall(r"(?m)^let deviations\[\d+\] = @(\S+)\[(\w+)\]$", deck)
if os.environ.get("FAKE_SHORT"):
    queries = queries[:-1]

# A queried parameter reads back as altered, or else as a made-up drawn deviation. With
# FAKE_DROP_ALTER a run with alters reads back nominal, as if every alter had missed.
if altered and os.environ.get("FAKE_DROP_ALTER"):
    values = [{"factuo": 1.0}.get(parameter, 0.0) for _, parameter in queries]
else:
    values = [altered.get(query, drawn(index, query[1])) for index, query in enumerate(queries)]
Path("deviations.raw").write_text(raw("new", ["deviations"], [[value] for value in values]))

if re.search(r"(?m)^let operating_point_only = 1$", deck):
    nodes = {"v(out)": 1.65, "v(ref)": 1.65, "v(xdut.xcore.outp)": 1.7, "v(xdut.xcore.xa1.tail)": 2.5}
    Path("op.raw").write_text(raw("Operating Point", list(nodes), [list(nodes.values())]))
else:
    # each run's 20 kHz CMRR from FAKE_DRAWN_DB, FAKE_APPLIED_DB or FAKE_EXTRACTED_DB
    cmrr_db = float(os.environ[f"FAKE_{Path.cwd().name.upper()}_DB"])
    points = [(10.0, 100.0, 1e-4), (1e4, 100.0, 1e-4), (2e4, 100.0, 100 / 10 ** (cmrr_db / 20))]
    Path("gains.raw").write_text(raw("AC Analysis", ["frequency", "gain_diff", "gain_cm"], points, complex_values=True))
print("Circuit: * kaoina transfer")
