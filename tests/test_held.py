import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kaoina import held
from kaoina.held import HeldError
from kaoina.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
GENERATED = ["held_settle.raw", "held_settle_phase1.raw", "held_settle_nan.raw", "held_settle_one_point.raw",
             "held_settle_backwards.raw", "held_settle_no_p2.raw", "held_settle_garbled.raw", "held_op.raw",
             "held_op_metastable.raw", "held_op_phase1.raw"]

# loop_stability's A1 and A2 loops, as tests/test_loop.py works them out
PM_A1 = 180 - math.degrees(math.atan(1000)) - 45
PM_A2 = 180 - math.degrees(math.atan(1000 / math.sqrt(3))) - 30


# settling transient

def test_last_point_takes_the_end():
    voltages = held.last_point(CASES / "held_settle.raw")
    assert voltages == {"vdd": 3.3, "xcore.p1": 1e-9, "xcore.p2": 3.3, "xcore.half": 3.3, "outp": 1.65,
                        "xcore.xa1_left": 0.646}


def test_last_point_leaves_out_device_nodes_and_currents():
    voltages = held.last_point(CASES / "held_settle.raw")
    assert not [node for node in voltages if "#" in node]
    assert "i(vdd)" not in voltages and "time" not in voltages


@pytest.mark.parametrize("name, message", [("held_settle_nan.raw", "not finite"),
                                           ("held_settle_one_point.raw", "two points"),
                                           ("held_settle_backwards.raw", "does not rise"),
                                           ("held_settle_garbled.raw", "unreadable"),
                                           ("held_no_such_file.raw", "no such raw file"),
                                           ("held_op.raw", "vectors named 'time'")])
def test_last_point_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        held.last_point(CASES / name)


# phases

def test_phase_shares():
    shares = held.phase_shares({"vdd": 3.0, "xcore.p1": 0.3, "xcore.p2": 2.7})
    assert shares == pytest.approx((0.1, 0.9), rel=1e-12)


@pytest.mark.parametrize("voltages, message", [({"vdd": 3.3, "xcore.p1": 0.0}, "xcore.p2"),
                                               ({"vdd": 0.0, "xcore.p1": 0.0, "xcore.p2": 3.3}, "VDD is 0")])
def test_phase_shares_refuse(voltages, message):
    with pytest.raises(HeldError, match=message):
        held.phase_shares(voltages)


def test_phase_two_passes():
    held.check_phase_two((1e-10, 1.0))


@pytest.mark.parametrize("shares", [(1.0, 1e-10), (0.4, 0.6), (0.06, 0.99), (0.0, 0.94), (math.nan, 1.0)])
def test_other_states_are_not_phase_two(shares):
    with pytest.raises(HeldError, match="not in phase 2"):
        held.check_phase_two(shares)


def test_operating_point():
    voltages = held.operating_point(CASES / "held_op.raw")
    assert held.phase_shares(voltages) == pytest.approx((2e-10 / 3.3, 1.0), rel=1e-12)


def test_operating_point_refuses_a_transient():
    with pytest.raises(HeldError, match="3 points"):
        held.operating_point(CASES / "held_settle.raw")


# decks

def test_deck_fills_every_mark(tmp_path):
    deck = held.write_deck(tmp_path, Path("/kit/header.spice"), [Path("/run/cells.spice")], "loop",
                           [".nodeset v(outp)=1.65"])
    text = deck.read_text()
    assert '.include "/kit/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert ".nodeset v(outp)=1.65" in text
    assert "let settle_only = 0" in text
    assert not [line for line in text.splitlines() if line.startswith("*@")]


def test_settling_deck_takes_klu(tmp_path):
    text = held.write_deck(tmp_path, Path("h.spice"), [], "settle").read_text()
    assert "let settle_only = 1" in text
    assert ".options klu" in text


def test_template_without_a_mark_raises(tmp_path, monkeypatch):
    template = tmp_path / "template.sp"
    template.write_text(held.TEMPLATE.read_text().replace("*@nodeset\n", ""))
    monkeypatch.setattr(held, "TEMPLATE", template)
    with pytest.raises(HeldError, match="nodeset"):
        held.write_deck(tmp_path / "run", Path("h.spice"), [], "loop")


# whole bench, on a fake ngspice

def fake_run(tmp_path, monkeypatch, settle="held_settle.raw", op="held_op.raw", loop="loop_stability", **settings):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text((CASES / "held_fake_ngspice.py").read_text())
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_SETTLE", str(CASES / settle))
    monkeypatch.setenv("FAKE_OP", str(CASES / op))
    if loop:
        monkeypatch.setenv("FAKE_LOOP", str(CASES / loop))
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return dict(held.run(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice"))


def test_run_gives_both_margins(tmp_path, monkeypatch):
    figures = fake_run(tmp_path, monkeypatch)
    assert figures["held_p1_share"] == pytest.approx(2e-10 / 3.3, rel=1e-9)
    assert figures["held_p2_share"] == pytest.approx(1.0)
    assert figures["pm_a1_deg"] == pytest.approx(PM_A1, abs=0.1)
    assert figures["pm_a2_deg"] == pytest.approx(PM_A2, abs=0.1)
    assert "pm_deg" not in figures


def test_run_seeds_the_operating_point_with_the_transient_end(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch)
    deck = (tmp_path / "run" / "loop" / "run.sp").read_text()
    assert ".nodeset v(outp)=1.65\n" in deck
    assert ".nodeset v(xcore.p2)=3.3\n" in deck
    assert "#" not in "".join(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert ".nodeset" not in (tmp_path / "run" / "settle" / "run.sp").read_text()


def test_run_stops_when_the_transient_ends_in_phase_one(tmp_path, monkeypatch):
    with pytest.raises(HeldError, match="settling transient's end is not in phase 2"):
        fake_run(tmp_path, monkeypatch, settle="held_settle_phase1.raw")
    assert not (tmp_path / "run" / "loop").exists()


def test_run_stops_when_the_transient_lacks_a_phase(tmp_path, monkeypatch):
    with pytest.raises(HeldError, match="has no xcore.p2"):
        fake_run(tmp_path, monkeypatch, settle="held_settle_no_p2.raw")


@pytest.mark.parametrize("op", ["held_op_phase1.raw", "held_op_metastable.raw"])
def test_run_refuses_an_operating_point_out_of_phase_two(tmp_path, monkeypatch, op):
    with pytest.raises(HeldError, match="held operating point is not in phase 2"):
        fake_run(tmp_path, monkeypatch, op=op, loop=None)


def test_run_without_loop_files_raises(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="loop_voltage.raw"):
        fake_run(tmp_path, monkeypatch, loop=None)


@pytest.mark.parametrize("settings", [dict(FAKE_CODE="1"), dict(FAKE_LINE="Error: no such vector xcore.p1"),
                                      dict(FAKE_LINE="doAnalyses: TRAN:  Timestep too small")])
def test_failed_simulation_raises(tmp_path, monkeypatch, settings):
    with pytest.raises(HeldError, match="ngspice failed"):
        fake_run(tmp_path, monkeypatch, **settings)


def test_command_needs_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "kaoina.held"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "held_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(GENERATED)
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from held_cases.py's output"
