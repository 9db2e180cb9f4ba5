import math
from pathlib import Path

import pytest

from kaoina import gmid, sizing

CASES = Path(__file__).parent / "cases"
UM = 1e-6


@pytest.fixture(scope="module")
def table():
    return gmid.load(CASES / "gmid_synthetic.csv")


def shifted(table, vdsat):
    curves = {l: dict(curve, vdsat=curve["vdsat"] + vdsat) for l, curve in table.curves.items()}
    return gmid.Table(table.device, table.corner, table.temperature, curves)


# worst-of picks

@pytest.mark.parametrize("figures, pick, expected", [
    ({"slow_cold": 0.15, "slow_hot": 0.22}, max, ("slow_hot", 0.22)),
    ({"slow_hot": 0.22, "slow_cold": 0.15}, max, ("slow_hot", 0.22)),
    ({"slow_cold": 0.22, "slow_hot": 0.15}, max, ("slow_cold", 0.22)),
    ({"slow_hot": 0.15, "slow_cold": 0.22}, max, ("slow_cold", 0.22)),
    ({"typ": 1.3, "slow_hot": 1.1, "fast_cold": 1.6}, min, ("slow_hot", 1.1)),
    ({"fast_cold": 1.1, "slow_hot": 1.3, "typ": 1.6}, min, ("fast_cold", 1.1)),
])
def test_worst(figures, pick, expected):
    assert sizing.worst(figures, pick) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        sizing.worst({}, max)


@pytest.mark.parametrize("high", ["slow_cold", "slow_hot"])
def test_unit_density_follows_the_worst_corner(monkeypatch, table, high):
    # the corner with 20 mV more Vdsat sets the size: 0.13 + 0.02 V at u = 0.6, gm/ID 14, 0.8 A/m at 2 um
    low = "slow_hot" if high == "slow_cold" else "slow_cold"
    tables = {("typ", sizing.PMOS): table, (low, sizing.PMOS): table, (high, sizing.PMOS): shifted(table, 0.02)}
    monkeypatch.setattr(sizing, "UNIT_CORNERS", ("slow_cold", "slow_hot"))
    assert sizing.unit_density(tables, 2 * UM) == pytest.approx(0.8, rel=1e-4)

    monkeypatch.setattr(sizing, "UNIT_CORNERS", (low,))
    assert sizing.unit_density(tables, 2 * UM) == pytest.approx(1.0, rel=1e-4)


# sizes on the kit's grid

@pytest.mark.parametrize("width, ng", [
    (0.3 * UM, 1),
    (10 * UM, 1),
    (10.01 * UM, 2),
    (355.32 * UM, 36),
    (4.137 * UM, 1),
])
def test_fingers(width, ng):
    w, fingers = sizing.fingers(width)
    finger = w / fingers
    assert fingers == ng
    assert 0.3 * UM - 1e-12 <= finger <= 10 * UM + 1e-12
    assert abs(finger / 10e-9 - round(finger / 10e-9)) < 1e-6
    assert abs(w - width) <= 5e-9 * ng + 1e-12


def test_finger_too_narrow_raises():
    with pytest.raises(ValueError):
        sizing.fingers(0.25 * UM)


def test_bisect():
    assert sizing.bisect(lambda x: x * x, 0.0, 4.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-7)
    assert sizing.bisect(lambda x: 1 / x, 1e-7, 1e-4, 1e5, geometric=True) == pytest.approx(1e-5, rel=1e-7)
    with pytest.raises(ValueError):
        sizing.bisect(lambda x: x, 0.0, 1.0, 2.0)


# rules on the synthetic table

def test_length_for_area(table):
    # at gm/ID 15, id/W = 1.5 um/L A/m, so 3 uA covers 2 L^2 and 8 um2 needs L = 2 um
    assert sizing.length_for_area(table, 3e-6, 8e-12, 15.0) == pytest.approx(2 * UM, rel=1e-4)


def test_point(table):
    device = sizing.Device("MX", sizing.PMOS, 2 * UM, 2 * UM, 1, 2, 3e-6, "")
    figures = sizing.point({("typ", sizing.PMOS): table}, "typ", device)
    assert figures["gm_id"] == pytest.approx(15.0, rel=1e-4)
    assert figures["gm"] == pytest.approx(45e-6, rel=1e-4)
    assert figures["gds"] == pytest.approx(45e-6 / 100, rel=1e-4)
    assert figures["cgg"] == pytest.approx(1e-8 * 4 * UM, rel=1e-4)
    assert figures["vdsat"] == pytest.approx(0.125, rel=1e-4)


def test_vsd5_target_splits_the_margin():
    vsd5 = sizing.vsd5_target(0.15, 0.09)
    assert vsd5 - 0.15 == pytest.approx(sizing.HEADROOM - vsd5 - 0.09)
    assert vsd5 == pytest.approx(0.215)


def test_body_shift(table):
    # peak 18 /V at 27 C gives n = 2.148
    device = sizing.Device("MX", sizing.PMOS, 2 * UM, 2 * UM, 1, 1, 1e-6, "")
    shift = sizing.body_shift({("typ", sizing.PMOS): table}, "typ", device, 0.2)
    assert shift == pytest.approx(0.2296, rel=1e-3)
