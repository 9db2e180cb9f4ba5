import os
import subprocess
import sys
from pathlib import Path

import pytest

from kaoina import transfer
from kaoina.measure import MeasureError
from kaoina.transfer import Device, TransferError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def schematic():
    return transfer.flatten(transfer.subcircuits(transfer.read_lines(CASES / "transfer_schematic.spice")), "core")


def extracted(replace=None):
    text = (CASES / "transfer_extracted.spice").read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    cells = transfer.subcircuits(transfer.join_lines(text))
    return cells, transfer.flatten(cells, "core")


# numbers and netlists

@pytest.mark.parametrize("text, value", [("355.32u", 355.32e-6), ("10meg", 10e6), ("5k", 5e3), ("1.5e-6", 1.5e-6),
                                         ("2M", 2e-3), ("-3n", -3e-9), ("77.6um", 77.6e-6)])
def test_number(text, value):
    assert transfer.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3u", "{w*2}"])
def test_number_refuses(text):
    with pytest.raises(TransferError):
        transfer.number(text)


def test_flatten_names_and_nets():
    devices = {device.path: device for device in schematic()}
    assert len(devices) == 16
    assert "xa1.xcw" not in devices
    assert devices["xa1.xm1"].nets == ("xa1_mir", "outn", "xa1_tail", "vdd")
    assert devices["xa2.xm2"].nets == ("outn", "inn", "xa2_tail", "vdd")
    assert devices["xa2.xrz"].nets == ("outn", "xa2_zero", "vss")
    assert devices["xa1.xm1"].size("w") == pytest.approx(20e-6)


def test_instance_names():
    assert Device("xcore.xa1.xm1", "sg13_hv_pmos", ()).instance("xdut.") == "n.xdut.xcore.xa1.xm1.nsg13_hv_pmos"
    assert Device("xcore.xa1.xm3", "sg13_hv_nmos", ()).instance("xdut.") == "n.xdut.xcore.xa1.xm3.nsg13_hv_nmos"
    assert Device("xnetwork.xrg_0", "rppd", ()).instance("xdut.") == "n.xdut.xnetwork.xrg_0.nr1"
    assert Device("xa3.xcc", "cap_cmim", ()).instance("xdut.") == "c.xdut.xa3.xcc.c1"


def test_flat_or_not():
    assert not transfer.is_flat(transfer.subcircuits(transfer.read_lines(CASES / "transfer_schematic.spice")), "core")
    assert transfer.is_flat(extracted()[0], "core")


def test_unknown_device_fails():
    with pytest.raises(TransferError, match="sg13_lv_nmos"):
        extracted({"X20 VSS VSS VSS VSS sg13_hv_nmos": "X20 VSS VSS VSS VSS sg13_lv_nmos"})


@pytest.mark.parametrize("text", [
    "+ w=1u\n.subckt core a b\n.ends core",
    ".subckt core a b\nx1 a b sg13_hv_pmos w=1u\n",
    ".subckt core a b\nx1 a\n.ends core",
    ".include missing_file.spice",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(TransferError):
        cells = transfer.subcircuits(transfer.join_lines(text, CASES))
        transfer.flatten(cells, "core")


def test_port_count_checked():
    text = ".subckt half a b\nx1 a b a a sg13_hv_nmos\n.ends\n.subckt core a b c\nxh a b c half\n.ends"
    with pytest.raises(TransferError, match="ports"):
        transfer.flatten(transfer.subcircuits(transfer.join_lines(text)), "core")


def test_without_takes_first_definition_only():
    lines = transfer.join_lines(".subckt core a\nx1 a a a a sg13_hv_nmos\n.ends\n.subckt core a\nx2 a a a a sg13_hv_nmos\n.ends")
    assert transfer.without(lines, "core") == [".subckt core a", "x2 a a a a sg13_hv_nmos", ".ends"]


# mapping pieces

def test_map_pieces():
    groups = transfer.map_pieces(schematic(), extracted()[1])
    assert groups["x0"] == groups["x1"] == ["xa1.xm1"]
    assert groups["x2"] == groups["x3"] == ["xa1.xm2"]
    assert groups["x4"] == ["xa1.xm3"] and groups["x5"] == ["xa1.xm4"]
    assert all(groups[piece] == ["xa1.xm5a", "xa1.xm5b"] for piece in ("x6", "x7", "x8", "x9"))
    assert groups["x10"] == ["xa1.xrz"] and groups["x11"] == ["xa1.xcc"]
    assert groups["x15"] == ["xa2.xm4"] and groups["x18"] == ["xa2.xcc"]
    assert not {"x19", "x20", "x21"} & set(groups)
    assert len(groups) == 19


def test_swapped_gate_fails():
    with pytest.raises(TransferError, match="x2 "):
        transfer.map_pieces(schematic(), extracted({"X2 OUTP INP xa1_tail": "X2 OUTP OUTN xa1_tail"})[1])


def test_missing_device_fails():
    with pytest.raises(TransferError, match="xa2.xm4 has no extracted piece"):
        transfer.map_pieces(schematic(), extracted({"X15 OUTN xa2_mir VSS VSS": "X15 VSS VSS VSS VSS"})[1])


def test_nmos_piece_not_taken_for_pmos():
    with pytest.raises(TransferError, match="x4 "):
        transfer.map_pieces(schematic(), extracted({"X4 xa1_mir xa1_mir VSS VSS sg13_hv_nmos": "X4 xa1_mir xa1_mir VSS VSS sg13_hv_pmos"})[1])


# deviations

def drawn_tail(first, second):
    return {"xa1.xm5a": first, "xa1.xm5b": second}


@pytest.mark.parametrize("order", [0, 1])
def test_group_mean(order):
    one = {"delvto": 1e-3, "factuo": 1.01, "w": 5.003e-6, "l": 5.0e-6}
    two = {"delvto": 4e-3, "factuo": 0.99, "w": 4.999e-6, "l": 5.002e-6}
    drawn = drawn_tail(*((one, two) if order == 0 else (two, one)))
    nominal = {device.path: device for device in schematic()}
    piece = next(piece for piece in extracted()[1] if piece.path == "x7")
    values = transfer.piece_values(piece, ["xa1.xm5a", "xa1.xm5b"], drawn, nominal)
    assert values["delvto"] == pytest.approx(2.5e-3, rel=1e-12)
    assert values["factuo"] == pytest.approx(1.0, rel=1e-12)
    assert values["w"] == pytest.approx(2.5e-6 * 1.0002, rel=1e-12)
    assert values["l"] == pytest.approx(5.0e-6 * 1.0002, rel=1e-12)


def test_passive_piece_takes_its_device():
    nominal = {device.path: device for device in schematic()}
    pieces = {piece.path: piece for piece in extracted()[1]}
    resistor = {"sw_mman": 1.0, "nsmm_rsh": -0.7, "nsmm_w": 1.2, "nsmm_l": 0.3}
    assert transfer.piece_values(pieces["x10"], ["xa1.xrz"], {"xa1.xrz": resistor}, nominal) == pytest.approx(resistor)
    assert transfer.piece_values(pieces["x18"], ["xa2.xcc"], {"xa2.xcc": {"scale": 0.998}}, nominal) == {"scale": pytest.approx(0.998)}


@pytest.mark.parametrize("order", [0, 1])
def test_passive_group_mean(order):
    # two parallel resistors that extract as one piece
    nominal = {device.path: device for device in schematic()}
    piece = next(piece for piece in extracted()[1] if piece.path == "x10")
    one = {"sw_mman": 1.0, "nsmm_rsh": -0.5, "nsmm_w": 0.2, "nsmm_l": 0.0}
    two = {"sw_mman": 1.0, "nsmm_rsh": 1.5, "nsmm_w": -0.6, "nsmm_l": 0.4}
    drawn = {"xa1.xrz": one, "xa2.xrz": two} if order == 0 else {"xa1.xrz": two, "xa2.xrz": one}
    values = transfer.piece_values(piece, ["xa1.xrz", "xa2.xrz"], drawn, nominal)
    assert values == pytest.approx({"sw_mman": 1.0, "nsmm_rsh": 0.5, "nsmm_w": -0.2, "nsmm_l": 0.2}, abs=1e-12)


def test_alter_and_query_lines():
    device = Device("xa1.xm1", "sg13_hv_pmos", ())
    assert transfer.alter_lines([(device, {"delvto": -1.5e-4})], "xdut.") == ["alter @n.xdut.xa1.xm1.nsg13_hv_pmos[delvto] = -0.00015"]
    names, lines = transfer.query_lines([device, Device("xa3.xcc", "cap_cmim", ())], "xdut.")
    assert names[-1] == (names[-1][0], "scale") and len(names) == 5
    assert lines[0] == "let deviations = vector(5)"
    assert lines[5] == "let deviations[4] = @c.xdut.xa3.xcc.c1[scale]"
    assert lines[-1] == "write deviations.raw deviations"


def test_check_applied():
    transfer.check_applied({"a": {"delvto": 1e-3}}, {"a": {"delvto": 1e-3 * (1 + 1e-12)}}, "run")
    with pytest.raises(TransferError, match="delvto"):
        transfer.check_applied({"a": {"delvto": 1e-3}}, {"a": {"delvto": 0.0}}, "run")
    with pytest.raises(TransferError):
        transfer.check_applied({"a": {"delvto": 1e-3}}, {}, "run")


def test_nominal_header():
    header = ".lib /kit/cornerMOShv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n"
    assert transfer.nominal_header(header) == ".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n"
    with pytest.raises(TransferError):
        transfer.nominal_header(".lib /kit/cornerMOShv.lib mos_tt\n")


# results

def test_cmrr_at_20k():
    assert transfer.cmrr_20k(CASES / "transfer_gains.raw") == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("name, message", [("transfer_gains_10k.raw", "20 kHz"), ("transfer_gains_short.raw", "numbers for"),
                                           ("no_such.raw", "no such"), ("transfer_gains_low.raw", "differential gain of 5"),
                                           ("transfer_gains_no_cm.raw", "no common-mode gain")])
def test_cmrr_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        transfer.cmrr_20k(CASES / name)


def test_node_voltages():
    voltages = transfer.node_voltages(CASES / "transfer_op.raw")
    assert voltages == pytest.approx({"out": 1.65, "ref": 1.649, "xdut.xcore.outp": 1.71})
    assert transfer.nodeset_lines(voltages)[2] == ".nodeset v(xdut.xcore.outp)=1.71"


@pytest.mark.parametrize("name", ["transfer_op_no_out.raw", "transfer_op_nan.raw"])
def test_node_voltages_refuse_a_bad_point(name):
    with pytest.raises(MeasureError, match="no finite operating point"):
        transfer.node_voltages(CASES / name)


def test_node_voltages_need_a_result(tmp_path):
    with pytest.raises(MeasureError):
        transfer.node_voltages(tmp_path / "op.raw")


def test_nodesets_drop_nodes_that_rename_to_nothing():
    lines = transfer.nodeset_lines({"out": 1.0, "xdut.xcore.xa1.tail": 2.5}, lambda node: "" if "tail" in node else node)
    assert lines == [".nodeset v(out)=1"]


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "transfer_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(["transfer_gains_low.raw", "transfer_gains_no_cm.raw", "transfer_op.raw",
                              "transfer_op_no_out.raw", "transfer_op_nan.raw"])
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from transfer_cases.py's output"


def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text((CASES / "transfer_fake_ngspice.sh").read_text())
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("settings", [dict(FAKE_CODE="1"), dict(FAKE_LINE="Error: no such device n.xdut.xa1.xm1"), dict()])
def test_failed_simulation(tmp_path, monkeypatch, settings):
    fake_ngspice(tmp_path, monkeypatch)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(MeasureError):
        transfer.simulate(tmp_path / "run", tmp_path / "header.spice", [], schematic())


def test_command_needs_its_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "kaoina.transfer"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


# whole sample transfer, on a fake ngspice

def fake_run(tmp_path, monkeypatch, drawn_db, applied_db, extracted_db=None, **settings):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text((CASES / "transfer_run_ngspice.py").read_text())
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(transfer, "TOP", CASES / "transfer_top.spice")
    monkeypatch.setattr(transfer, "CORE", CASES / "transfer_schematic.spice")
    for name, value in dict(FAKE_DRAWN_DB=drawn_db, FAKE_APPLIED_DB=applied_db, FAKE_EXTRACTED_DB=extracted_db,
                            **settings).items():
        if value is not None:
            monkeypatch.setenv(name, str(value))
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n")
    (tmp_path / "run").mkdir()
    return header


@pytest.mark.parametrize("drawn_db, applied_db", [(80.0, 79.6), (79.6, 80.0)])
def test_sample_transfer_error_either_way(tmp_path, monkeypatch, drawn_db, applied_db):
    header = fake_run(tmp_path, monkeypatch, drawn_db, applied_db)
    figures, pieces = transfer.run(tmp_path / "run", header, CASES / "transfer_schematic.spice")
    assert pieces is None
    assert figures == pytest.approx({"cmrr_20k_drawn_db": drawn_db, "cmrr_20k_applied_db": applied_db,
                                     "cmrr_20k_error_db": 0.4}, abs=1e-9)
    assert "mos_tt\n" in (tmp_path / "run" / "nominal_header.spice").read_text()


def test_sample_transfer_to_the_extracted_core(tmp_path, monkeypatch):
    header = fake_run(tmp_path, monkeypatch, 80.0, 80.1, 72.0)
    figures, pieces = transfer.run(tmp_path / "run", header, CASES / "transfer_extracted.spice")
    assert pieces == 19
    assert figures["cmrr_20k_db"] == pytest.approx(72.0, abs=1e-9)
    assert figures["cmrr_20k_error_db"] == pytest.approx(0.1, abs=1e-9)

    # a piece of a pair device takes that device's deviation, and the tail pieces their pair's mean
    carried = {(row[0], row[1]): float(row[2]) for row in
               (line.split(",") for line in (tmp_path / "run" / "deviations_extracted.csv").read_text().splitlines()[1:])}
    drawn = {(row[0], row[1]): float(row[2]) for row in
             (line.split(",") for line in (tmp_path / "run" / "deviations.csv").read_text().splitlines()[1:])}
    assert carried["xdut.xcore.x0", "delvto"] == drawn["xdut.xcore.xa1.xm1", "delvto"]
    tail = (drawn["xdut.xcore.xa1.xm5a", "delvto"] + drawn["xdut.xcore.xa1.xm5b", "delvto"]) / 2
    assert carried["xdut.xcore.x7", "delvto"] == pytest.approx(tail, rel=1e-12)
    assert carried["xdut.xr4", "sw_mman"] == drawn["xdut.xr4", "sw_mman"]


@pytest.mark.parametrize("settings, message", [({"FAKE_DROP_ALTER": "1"}, "was applied"),
                                               ({"FAKE_SHORT": "1"}, "parameters read")])
def test_sample_transfer_refuses_a_run_that_lost_the_sample(tmp_path, monkeypatch, settings, message):
    header = fake_run(tmp_path, monkeypatch, 80.0, 80.0, **settings)
    with pytest.raises(TransferError, match=message):
        transfer.run(tmp_path / "run", header, CASES / "transfer_schematic.spice")


def test_sample_transfer_needs_a_mismatch_header(tmp_path, monkeypatch):
    header = fake_run(tmp_path, monkeypatch, 80.0, 80.0)
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt\n")
    with pytest.raises(TransferError, match="no mismatch section"):
        transfer.run(tmp_path / "run", header, CASES / "transfer_schematic.spice")


def test_operating_point_is_solved_again_with_sparse(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(MeasureError):
        transfer.simulate(tmp_path / "run", tmp_path / "header.spice", [], schematic(), operating_point=True)
    # the fake writes no results, so KLU's run is kept aside and Sparse's deck has no solver line
    assert (tmp_path / "run" / "run_klu.log").is_file()
    assert ".options klu" not in (tmp_path / "run" / "run.sp").read_text()


def test_ac_run_is_not_repeated(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(MeasureError):
        transfer.simulate(tmp_path / "run", tmp_path / "header.spice", [], schematic())
    assert not (tmp_path / "run" / "run_klu.log").exists()
    assert ".options" not in (tmp_path / "run" / "run.sp").read_text()
