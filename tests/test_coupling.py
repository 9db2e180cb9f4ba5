from pathlib import Path

import pytest

from kaoina import coupling

CASES = Path(__file__).parent / "cases"


def small():
    return coupling.table(*coupling.read(CASES / "coupling_small.spice"))


def test_sums_both_orders_and_suffixes():
    figures = small()
    assert figures["p2", "xa1.left"] == pytest.approx(2.6)
    assert figures["p2", "xa1.right"] == pytest.approx(0.2)
    assert figures["p1", "INN"] == pytest.approx(1.7)
    assert figures["p1", "INP"] == pytest.approx(0.2)
    assert figures["p1b", "xa2.gate1"] == pytest.approx(0.3)


def test_absent_capacitor_reads_zero():
    figures = small()
    assert figures["p1", "xa1.left"] == 0.0
    assert figures["p2b", "FBN"] == 0.0


def test_capacitor_to_itself_ignored():
    between, _ = coupling.read(CASES / "coupling_small.spice")
    assert all(len(pair) == 2 for pair in between)


def test_mismatch_of_each_pair():
    differences = coupling.mismatches(small())
    assert differences["p2", "xa1.left", "xa1.right"] == pytest.approx(2.4)
    assert differences["p1", "INP", "INN"] == pytest.approx(-1.5)
    assert differences["p1b", "xa2.gate1", "xa2.gate2"] == pytest.approx(0.3)
    assert differences["p1", "xa2.left", "xa2.right"] == 0.0


def test_report_names_worst_pair():
    text = coupling.report(small())
    assert "worst difference: 2.400 fF, p2 to xa1.left against xa1.right" in text
    assert "xa1 left/right" in text


def test_missing_net_fails():
    between, nets = coupling.read(CASES / "coupling_small.spice")
    with pytest.raises(coupling.CouplingError, match="xa1.left"):
        coupling.table(between, nets - {"xa1_left"})


def test_netlist_without_capacitors_fails():
    with pytest.raises(coupling.CouplingError, match="no capacitors"):
        coupling.read(CASES / "coupling_no_caps.spice")


def test_garbled_value_fails():
    with pytest.raises(coupling.CouplingError, match="two_femto"):
        coupling.read(CASES / "coupling_garbled.spice")


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
