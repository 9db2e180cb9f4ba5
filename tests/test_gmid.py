import os
import subprocess
import sys
from pathlib import Path

import pytest

from kaoina import gmid

CASES = Path(__file__).parent / "cases"
UM = 1e-6
GENERATED = ["gmid_synthetic.csv", "gmid_no_meta.csv", "gmid_swapped_columns.csv", "gmid_zero_current.csv",
             "gmid_header_only.csv", "gmid_garbled.csv", "gmid_sweep.raw", "gmid_missing_field.raw",
             "gmid_small.raw", "gmid_empty.raw", "gmid_nan.raw", "gmid_truncated.raw"]

# gmid_synthetic.csv, from cases/gmid_cases.py: u = VGS - 0.1 log2(L/um); above the peak gm/ID = 20 - 10 u,
# id/W = (1 + u) um/L A/m, gm/gds = 50 L/um, cgg/W = 5e-3 L, vth = 0.5 + 0.05 log2(L/um),
# vdsat = 0.1 + 0.05 u, at L = 1, 4 and 16 um.


@pytest.fixture(scope="module")
def table():
    return gmid.load(CASES / "gmid_synthetic.csv")


def test_table_header(table):
    assert table.device == "sg13_hv_pmos"
    assert table.corner == "typ"
    assert table.temperature == 27.0
    assert table.lengths == pytest.approx([1 * UM, 4 * UM, 16 * UM])


@pytest.mark.parametrize("l, gm_id, expected", [
    (4 * UM, 15.0, dict(vgs=0.7, id_per_w=0.375, gm_gds=200.0, cgg_per_w=2e-8, vth=0.6, vdsat=0.125)),
    (2 * UM, 15.0, dict(vgs=0.6, id_per_w=0.75, gm_gds=100.0, cgg_per_w=1e-8, vth=0.55, vdsat=0.125)),
    (8 * UM, 12.0, dict(vgs=1.1, id_per_w=0.225, gm_gds=400.0, cgg_per_w=4e-8, vth=0.65, vdsat=0.14)),
])
def test_lookup_by_gm_id(table, l, gm_id, expected):
    point = gmid.lookup(table, l, gm_id=gm_id)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-6)
    for name, value in expected.items():
        assert point[name] == pytest.approx(value, rel=1e-4), name


def test_lookup_skips_the_weak_side_of_the_peak(table):
    # gm/ID 15 is also met below the peak at L = 1 um, at VGS 0.15
    assert gmid.lookup(table, 1 * UM, gm_id=15.0)["vgs"] == pytest.approx(0.5, rel=1e-4)


def test_lookup_by_vgs(table):
    point = gmid.lookup(table, 4 * UM, vgs=0.7)
    assert point["gm_id"] == pytest.approx(15.0, rel=1e-4)
    assert point["id_per_w"] == pytest.approx(0.375, rel=1e-4)

    # between lengths the answer is close, not exact
    point = gmid.lookup(table, 2 * UM, vgs=0.6)
    assert point["id_per_w"] == pytest.approx(0.75, rel=0.01)


def test_lookup_by_current_density(table):
    point = gmid.lookup(table, 2 * UM, id_per_w=0.75)
    assert point["gm_id"] == pytest.approx(15.0, rel=1e-5)
    assert point["vgs"] == pytest.approx(0.6, rel=1e-4)


def test_peak(table):
    assert gmid.peak_gm_id(table, 4 * UM) == pytest.approx(18.0, rel=1e-4)


@pytest.mark.parametrize("l, keys", [
    (0.5 * UM, dict(gm_id=15.0)),
    (32 * UM, dict(gm_id=15.0)),
    (2 * UM, dict(gm_id=19.0)),
    (2 * UM, dict(gm_id=0.5)),
    (2 * UM, dict(id_per_w=100.0)),
    (2 * UM, dict()),
    (2 * UM, dict(gm_id=15.0, vgs=0.6)),
])
def test_lookup_out_of_range_raises(table, l, keys):
    with pytest.raises(ValueError):
        gmid.lookup(table, l, **keys)


@pytest.mark.parametrize("name", [
    "gmid_missing.csv",
    "gmid_garbled.csv",
    "gmid_swapped_columns.csv",
    "gmid_header_only.csv",
    "gmid_no_meta.csv",
    "gmid_zero_current.csv",
])
def test_bad_table_raises(name):
    with pytest.raises(RuntimeError):
        gmid.load(CASES / name)


def test_read_raw():
    vectors = gmid.read_raw(CASES / "gmid_small.raw")
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.5, 1.0]
    assert list(vectors["i(@n.xl1.nsg13_hv_nmos[ids])"]) == [1e-9, 2e-6, 3e-5]


@pytest.mark.parametrize("name", [
    "gmid_missing.raw",
    "gmid_empty.raw",
    "gmid_truncated.raw",
    "gmid_garbled.raw",
    "gmid_nan.raw",
])
def test_bad_raw_raises(name):
    with pytest.raises(RuntimeError):
        gmid.read_raw(CASES / name)


def test_sweep_rows():
    rows = gmid.sweep_rows(gmid.read_raw(CASES / "gmid_sweep.raw"))
    assert len(rows) == 16
    row = dict(zip(gmid.COLUMNS, rows[5]))  # xl3 at VGS 1.0
    assert row == pytest.approx(dict(l=3e-6, w=5e-6, vgs=1.0, id=6e-6, gm=2e-5, gds=2e-7,
                                     cgg=3e-15, vth=0.6, vdsat=0.2))


def test_sweep_rows_missing_field_raises():
    with pytest.raises(RuntimeError, match="xl3 lacks vdss"):
        gmid.sweep_rows(gmid.read_raw(CASES / "gmid_missing_field.raw"))


def test_sweep_rows_without_instances_raises():
    with pytest.raises(RuntimeError):
        gmid.sweep_rows(gmid.read_raw(CASES / "gmid_small.raw"))


def test_table_round_trip(tmp_path, table):
    rows = []
    for length in table.lengths:
        curve = table.curves[length]
        rows.extend(zip(*(curve[name] for name in gmid.COLUMNS)))
    meta = {"device": "sg13_hv_nmos", "corner": "slow_hot", "temp": "125"}
    gmid.write_table(tmp_path / "t.csv", meta, rows)
    again = gmid.load(tmp_path / "t.csv")
    assert (again.device, again.corner, again.temperature) == ("sg13_hv_nmos", "slow_hot", 125.0)
    assert gmid.lookup(again, 2 * UM, gm_id=15.0)["vgs"] == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("celsius, sane", [(125.0, True), (27.0, False), (400.0, False)])
def test_check_bounds_the_peak(table, celsius, sane):
    # the synthetic peak of 18 /V lies between 1/(2 UT) and 1/UT only from 50 C to 370 C
    shifted = gmid.Table(table.device, table.corner, celsius, table.curves)
    if sane:
        gmid.check(shifted)
    else:
        with pytest.raises(RuntimeError):
            gmid.check(shifted)


def test_header_names_corner_and_device():
    text = gmid.header("slow_cold", "sg13_hv_pmos", Path("/kit"))
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in text
    assert ".temp -40" in text
    assert "polarity=-1" in text
    assert "vgsmax=3" in text


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        gmid.kit()


def test_missing_tables_raise(tmp_path):
    with pytest.raises(RuntimeError, match="no table"):
        gmid.tables(tmp_path)


@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in gmid.OSDI:
        (osdi / name).write_bytes(b"")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text((CASES / "gmid_fake_ngspice.sh").read_text())
    fake.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    return tmp_path / "build"


@pytest.mark.parametrize("settings", [
    dict(),
    dict(FAKE_CODE="1", FAKE_RAW="gmid_sweep.raw"),
    dict(FAKE_RAW="gmid_empty.raw"),
    dict(FAKE_RAW="gmid_garbled.raw"),
    dict(FAKE_RAW="gmid_missing_field.raw"),
    dict(FAKE_RAW="gmid_sweep.raw", FAKE_TEMP="-40.000000"),
])
def test_failed_run_raises(monkeypatch, fake_kit, settings):
    for key, value in settings.items():
        monkeypatch.setenv(key, str(CASES / value) if key == "FAKE_RAW" else value)
    with pytest.raises(RuntimeError):
        gmid.sweep("typ", "sg13_hv_pmos", fake_kit)
    assert not gmid.table_path("typ", "sg13_hv_pmos", fake_kit).exists()


def test_short_sweep_raises(monkeypatch, fake_kit):
    # the fake sweep has 2 points a length, too few for a table
    monkeypatch.setenv("FAKE_RAW", str(CASES / "gmid_sweep.raw"))
    with pytest.raises(RuntimeError, match="no clean VGS sweep"):
        gmid.sweep("typ", "sg13_hv_pmos", fake_kit)
    assert not gmid.table_path("typ", "sg13_hv_pmos", fake_kit).exists()
    spiceinit = (fake_kit / "run" / "typ-sg13_hv_pmos" / ".spiceinit").read_text().splitlines()
    assert [line.split()[0] for line in spiceinit] == ["osdi"] * 3


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "gmid_cases.py"), str(tmp_path)], check=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from gmid_cases.py's output"
