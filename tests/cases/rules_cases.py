"""Small layouts with a known answer for kaoina.rules; tests/test_rules.py writes each to a GDS."""

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(layer, x0, y0, x1, y1):
    return layer, (x0, y0, x1, y1)


def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


# name: (shapes, uncovered N+ pieces, uncovered area in um^2 or None)
LATCHUP = {
    "near_tie": ([box(ACTIV, 10, 0, 12, 2)] + tie(-2, 0, -1, 2), 0, None),
    # N+ strip from x = 0 to 30; the tie's reach ends at x = 19 on the strip's axis
    "long_strip": ([box(ACTIV, 0, 0, 30, 1)] + tie(-2, 0, -1, 1), 1, 11.0),
    "strip_reversed": ([box(ACTIV, -30, 0, 0, 1)] + tie(1, 0, 2, 1), 1, 11.0),
    "in_well": ([box(ACTIV, 40, 0, 42, 2), box(NWELL, 38, -2, 44, 4)] + tie(-2, 0, -1, 2), 0, None),
    "tie_in_well": ([box(ACTIV, 30, 0, 31, 1), box(NWELL, -5, -5, 5, 5)] + tie(-2, 0, -1, 1), 1, 1.0),
    "no_tie": ([box(ACTIV, 0, 0, 1, 1)], 1, 1.0),
}

# name: (shapes, {layer name: violations})
WIDE = {
    # Metal1: 0.5 um line, neighbour 0.20 um away over 5 um
    "m1_close": ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 0, 1.0, 5)], {"Metal1": 1}),
    "m1_close_mirrored": ([box(METAL1, 0.5, 0, 1.0, 5), box(METAL1, 0, 0, 0.3, 5)], {"Metal1": 1}),
    "m1_close_vertical": ([box(METAL1, 0, 0, 5, 0.5), box(METAL1, 0, 0.7, 5, 1.0)], {"Metal1": 1}),
    "m1_at_rule": ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.72, 0, 1.0, 5)], {"Metal1": 0}),
    "m1_narrow": ([box(METAL1, 0, 0, 0.3, 5), box(METAL1, 0.5, 0, 0.8, 5)], {"Metal1": 0}),
    "m1_short_run": ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 2, 1.0, 2.9)], {"Metal1": 0}),
    # Metal2: 0.40 um is wider than 0.39 um, 0.39 um is not
    "m2_close": ([box(METAL2, 0, 0, 0.4, 2), box(METAL2, 0.63, 0, 0.9, 2)], {"Metal2": 1}),
    "m2_narrow": ([box(METAL2, 0, 0, 0.39, 2), box(METAL2, 0.62, 0, 0.9, 2)], {"Metal2": 0}),
    # Metal3: 12 um wide plate, neighbour 0.5 um away
    "m3_long_run": ([box(METAL3, 0, 0, 12, 12), box(METAL3, 12.5, 0, 13, 12)], {"Metal3": 1}),
    "m3_short_run": ([box(METAL3, 0, 0, 12, 12), box(METAL3, 12.5, 0, 13, 9)], {"Metal3": 0}),
    # TopMetal2: 6 um line, neighbour 4 um away
    "tm2_long_run": ([box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 10, 0, 12, 60)], {"TopMetal2": 1}),
    "tm2_short_run": ([box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 10, 0, 12, 40)], {"TopMetal2": 0}),
    # one shape, wide and narrow parts touching, is not its own neighbour
    "m1_one_shape": ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.5, 0, 1.0, 0.3)], {"Metal1": 0}),
}
