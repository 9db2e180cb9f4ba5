from pathlib import Path

import pytest

from kaoina import transfer

CELLS = Path(__file__).resolve().parents[1] / "cells"


def instances(path, name):
    """{instance: (cell, parameters)} of one subcircuit."""
    ports, body = transfer.subcircuits(transfer.read_lines(path))[name]
    found = {}
    for line in body:
        if line.startswith("x"):
            instance, nets, cell, parameters = transfer.instance_line(line)
            found[instance] = (cell, parameters, nets)
    return found


def test_chopamp_keeps_the_devices_and_sizes_of_opamp():
    plain = instances(CELLS / "opamp.spice", "opamp")
    chopped = instances(CELLS / "chopamp.spice", "chopamp")
    assert {name: chopped[name][:2] for name in plain if name in chopped} == {name: found[:2] for name, found in plain.items()}
    assert {name: found[0] for name, found in chopped.items() if name not in plain} == {
        "xin": "chopper", "xmirror": "mirror_chopper"}


def test_a3_stays_unchopped():
    assert instances(CELLS / "kaoina.spice", "kaoina")["xa3"][0] == "opamp"
    core = instances(CELLS / "core.spice", "core")
    assert [core[name][0] for name in ("xa1", "xa2")] == ["chopamp", "chopamp"]


@pytest.mark.parametrize("name", ["chopper", "mirror_chopper"])
def test_each_chopper_passes_straight_in_phase_1_and_crossed_in_phase_2(name):
    ports = transfer.subcircuits(transfer.read_lines(CELLS / "chopper.spice"))[name][0]
    a, b, y, z = ports[:4]
    paths = {}
    for cell, _, (drain, gate, source, _) in instances(CELLS / "chopper.spice", name).values():
        paths.setdefault(gate, set()).add(frozenset((drain, source)))
    straight, crossed = {frozenset((a, y)), frozenset((b, z))}, {frozenset((a, z)), frozenset((b, y))}
    assert paths["p1"] == straight and paths["p2"] == crossed
    if "p1b" in ports:
        assert paths["p1b"] == straight and paths["p2b"] == crossed


def test_clock_delay_nodes_carry_alike_devices():
    clock = instances(CELLS / "clockgen.spice", "clockgen")
    touching = {}
    for branch in ("one", "two"):
        node = f"{branch}_delay"
        touching[branch] = sorted((name.replace(branch, "branch"), cell, parameters)
                                  for name, (cell, parameters, nets) in clock.items() if node in nets)
    assert touching["one"] == touching["two"]
    assert len(touching["one"]) == 5


def test_clock_output_nands_gated_by_the_late_copy_of_chop():
    clock = instances(CELLS / "clockgen.spice", "clockgen")
    gates = {name: nets[1] for name, (_, _, nets) in clock.items()}
    assert [gates[f"xm_{stage}_{device}2"] for stage in ("p1", "p2b") for device in ("n", "p")] == ["chop_late"] * 4
    passes = {frozenset((nets[0], nets[2])) for name, (_, _, nets) in clock.items() if name.startswith("xm_chop_pass")}
    assert passes == {frozenset(("chop_late", "chop"))}
