"""Latch-up tie reach (LU.b) and wide-metal spacing, measured on a built GDS."""

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# layer, datatype
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0


@dataclass(frozen=True)
class WideRule:
    width: float
    run: float
    space: float


THIN_METAL = (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.6))
WIDE_RULES = {
    "Metal1": (WideRule(0.3, 1.0, 0.22), WideRule(10.0, 10.0, 0.6)),
    "Metal2": THIN_METAL,
    "Metal3": THIN_METAL,
    "Metal4": THIN_METAL,
    "Metal5": THIN_METAL,
    "TopMetal2": (WideRule(5.0, 50.0, 5.0),),
}

# A nanometre of slack keeps an edge exactly at a limit on the legal side.
SLACK = 1e-3
# points per full circle for the tie reach
ROUND = 512


class RuleError(RuntimeError):
    pass


# reading

def load(path, cell=None):
    """{(layer, datatype): [Polygon]} of one cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except (RuntimeError, ValueError, OSError) as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    cells = {one.name: one for one in library.cells}
    if not cells:
        raise RuleError(f"{path}: holds no cell")
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to measure")
        top = tops[0]
    elif cell in cells:
        top = cells[cell]
    else:
        raise RuleError(f"{path}: no cell named {cell!r}")

    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not layers:
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layers


def merge(*groups):
    shapes = [polygon for group in groups for polygon in group]
    return gdstk.boolean(shapes, [], "or") if shapes else []


def subtract(shapes, cut):
    if not shapes:
        return []
    return gdstk.boolean(shapes, cut, "not") if cut else list(shapes)


def intersect(shapes, other):
    if not shapes or not other:
        return []
    return gdstk.boolean(shapes, other, "and")


def area(shapes):
    return sum(polygon.area() for polygon in shapes)


# LU.b

@dataclass
class Uncovered:
    area_um2: float
    box: tuple


def substrate_areas(layers):
    """(N+ areas, substrate ties), both outside NWell and the p-well block.

    An N+ area is active outside pSD and its block, a tie is active under pSD.
    """
    well = merge(layers.get(NWELL, []), layers.get(PWELL_BLOCK, []))
    active = merge(layers.get(ACTIV, []))
    p_plus = merge(layers.get(PSD, []))
    n_plus = subtract(subtract(active, p_plus), merge(layers.get(NSD_BLOCK, [])))
    return subtract(n_plus, well), subtract(intersect(active, p_plus), well)


def tie_reach(layers, reach=TIE_REACH):
    """N+ areas outside a well that lie partly beyond reach of every substrate tie, as uncovered pieces."""
    n_plus, ties = substrate_areas(layers)
    reached = gdstk.offset(ties, reach, join="round", tolerance=ROUND, precision=1e-6) if ties else []
    pieces = subtract(n_plus, merge(reached))
    return [Uncovered(polygon.area(), tuple(map(tuple, polygon.bounding_box())))
            for polygon in pieces if polygon.area() > 1e-6]


# wide-metal spacing

@dataclass
class Violation:
    layer: str
    rule: WideRule
    space_um: float
    run_um: float
    box: tuple


def opening(shapes, width):
    """Parts of shapes wider than width."""
    if not shapes:
        return []
    core = gdstk.offset(shapes, -(width / 2 + SLACK / 2), join="miter", use_union=True, precision=1e-6)
    return gdstk.offset(core, width / 2 + SLACK / 2, join="miter", use_union=True, precision=1e-6) if core else []


def swept(shape, distance, axis):
    """Minkowski sum of a polygon with a segment of half-length distance along one axis."""
    shift = np.array([distance, 0.0]) if axis == 0 else np.array([0.0, distance])
    points = shape.points
    parts = [gdstk.Polygon(points - shift), gdstk.Polygon(points + shift)]
    for start, stop in zip(points, np.roll(points, -1, axis=0)):
        if abs(start[axis] - stop[axis]) < 1e-9:
            parts.append(gdstk.Polygon([start - shift, stop - shift, stop + shift, start + shift]))
        elif abs(start[1 - axis] - stop[1 - axis]) > 1e-9:
            raise RuleError(f"non-Manhattan edge from {tuple(start)} to {tuple(stop)}")
    return merge(parts)


def boxes_meet(first, second):
    (x0, y0), (x1, y1) = first
    (u0, v0), (u1, v1) = second
    return x0 < u1 and u0 < x1 and y0 < v1 and v0 < y1


def span(boxes):
    corners = np.array([corner for box in boxes for corner in box])
    return tuple(corners.min(axis=0)), tuple(corners.max(axis=0))


def owning(shapes, boxes, wide):
    """Index of the merged shape that a wide part was cut from."""
    (x0, y0), (x1, y1) = wide.bounding_box()
    candidates = [k for k, ((u0, v0), (u1, v1)) in enumerate(boxes)
                  if u0 <= x0 + SLACK and v0 <= y0 + SLACK and x1 <= u1 + SLACK and y1 <= v1 + SLACK]
    if not candidates:
        raise RuleError(f"a wide part at {(x0, y0)} lies in no shape")
    return max(candidates, key=lambda k: area(intersect([wide], [shapes[k]])))


def wide_spacing(layers, rules=WIDE_RULES, layer_numbers=METALS):
    """Every place where a separate shape comes closer to a wide line than its rule allows."""
    found = []
    seen = set()
    for name, rule_list in rules.items():
        shapes = merge(layers.get(layer_numbers[name], []))
        boxes = [shape.bounding_box() for shape in shapes]
        for rule in rule_list:
            for wide in opening(shapes, rule.width):
                owner = owning(shapes, boxes, wide)
                for axis in (0, 1):
                    halo = swept(wide, rule.space - SLACK, axis)
                    reach = span([piece.bounding_box() for piece in halo])
                    for k, shape in enumerate(shapes):
                        if k == owner or not boxes_meet(reach, boxes[k]):
                            continue
                        for piece in intersect(halo, [shape]):
                            (x0, y0), (x1, y1) = piece.bounding_box()
                            gap_extent, run = (x1 - x0, y1 - y0) if axis == 0 else (y1 - y0, x1 - x0)
                            key = (name, rule, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
                            if run > rule.run + SLACK and key not in seen:
                                seen.add(key)
                                found.append(Violation(name, rule, rule.space - SLACK - gap_extent, run,
                                                       ((x0, y0), (x1, y1))))
    return found


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: python3 -m kaoina.rules LAYOUT.gds [CELL]")
    layers = load(*arguments)

    # A layout with no N+ outside a well gives LU.b nothing to judge, which is no pass.
    n_plus, ties = substrate_areas(layers)
    print(f"n_plus_areas = {len(n_plus)}")
    print(f"substrate_ties = {len(ties)}")
    if not n_plus:
        raise RuleError("no N+ area outside a well, so LU.b has nothing to measure")

    uncovered = tie_reach(layers)
    for piece in uncovered:
        print(f"LU.b: {piece.area_um2:.3f} um^2 of N+ beyond {TIE_REACH:g} um of a tie, box {piece.box}")
    print(f"lu_b_uncovered = {len(uncovered)}")

    violations = wide_spacing(layers)
    for one in violations:
        print(f"{one.layer}: space {one.space_um:.3f} um (rule {one.rule.space:g} beside lines wider than "
              f"{one.rule.width:g}) over a run of {one.run_um:.2f} um, box {one.box}")
    for name, rule_list in WIDE_RULES.items():
        shapes = merge(layers.get(METALS[name], []))
        parts = sum(len(opening(shapes, rule.width)) for rule in rule_list)
        print(f"wide_parts_{name.lower()} = {parts}")
        print(f"wide_space_{name.lower()} = {sum(one.layer == name for one in violations)}")
    return 1 if uncovered or violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        raise SystemExit(f"kaoina.rules: {error}") from None
