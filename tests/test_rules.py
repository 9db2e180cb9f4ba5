import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from kaoina import rules

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rules_cases  # noqa: E402


def write(folder, shapes, name="case"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("name", sorted(rules_cases.LATCHUP))
def test_tie_reach(tmp_path, name):
    shapes, count, uncovered = rules_cases.LATCHUP[name]
    pieces = rules.tie_reach(rules.load(write(tmp_path, shapes)))
    assert len(pieces) == count
    if uncovered is not None:
        assert sum(piece.area_um2 for piece in pieces) == pytest.approx(uncovered, abs=0.05)


@pytest.mark.parametrize("name", sorted(rules_cases.WIDE))
def test_wide_spacing(tmp_path, name):
    shapes, expected = rules_cases.WIDE[name]
    violations = rules.wide_spacing(rules.load(write(tmp_path, shapes)))
    for layer, count in expected.items():
        assert sum(one.layer == layer for one in violations) == count


def test_wide_spacing_figures(tmp_path):
    shapes, _ = rules_cases.WIDE["m1_close"]
    [violation] = rules.wide_spacing(rules.load(write(tmp_path, shapes)))
    assert violation.space_um == pytest.approx(0.2, abs=0.002)
    assert violation.run_um == pytest.approx(5.0, abs=0.002)
    assert violation.rule.space == 0.22


def test_main_exit_codes(tmp_path):
    clean = write(tmp_path, rules_cases.LATCHUP["near_tie"][0], "clean")
    dirty = write(tmp_path, rules_cases.WIDE["m1_close"][0] + rules_cases.LATCHUP["near_tie"][0], "dirty")
    run = [sys.executable, "-m", "kaoina.rules"]
    passed = subprocess.run(run + [str(clean)], capture_output=True, text=True)
    failed = subprocess.run(run + [str(dirty)], capture_output=True, text=True)
    assert passed.returncode == 0 and "wide_space_metal1 = 0" in passed.stdout
    assert failed.returncode == 1 and "wide_space_metal1 = 1" in failed.stdout


def test_missing_gds(tmp_path):
    with pytest.raises(rules.RuleError, match="no such GDS"):
        rules.load(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 40)
    with pytest.raises(rules.RuleError, match="unreadable GDS"):
        rules.load(garbled)


def test_truncated_gds(tmp_path):
    whole = write(tmp_path, rules_cases.WIDE["m3_long_run"][0]).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rules.RuleError):
        rules.load(truncated)


def test_two_top_cells_need_a_name(tmp_path):
    library = gdstk.Library()
    for name in ("core", "spare"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.load(path)
    assert list(rules.load(path, "spare")) == [(8, 0)]


def test_empty_cell(tmp_path):
    library = gdstk.Library()
    library.new_cell("core")
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    with pytest.raises(rules.RuleError, match="empty"):
        rules.load(path)


def test_wide_spacing_refuses_a_slanted_edge(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("slanted")
    cell.add(gdstk.Polygon([(0, 0), (12, 0), (12, 12), (1, 12)], layer=30, datatype=0))
    path = tmp_path / "slanted.gds"
    library.write_gds(str(path))
    with pytest.raises(rules.RuleError, match="non-Manhattan"):
        rules.wide_spacing(rules.load(path))


def test_wrong_cell(tmp_path):
    path = write(tmp_path, rules_cases.LATCHUP["near_tie"][0])
    with pytest.raises(rules.RuleError, match="no cell named"):
        rules.load(path, "core")


def test_missing_gds_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kaoina.rules", str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no such GDS" in result.stderr


def test_layout_without_n_plus_fails_the_command(tmp_path):
    path = write(tmp_path, rules_cases.WIDE["m1_close"][0], "metal_only")
    result = subprocess.run([sys.executable, "-m", "kaoina.rules", str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "nothing to measure" in result.stderr
