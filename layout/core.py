# kaoina core layout: A1, A2 and the bias in common-centroid rows, their choppers beside
# them and the clock generator at the far end

import math
import os
import re
import sys
from collections import defaultdict

import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX, TEXT = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (63, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = METALS
LABEL = 25

SUPPLY = {"p": "VDD", "n": "VSS"}
TRACK = 0.6
GAP = 0.6
TRUNK = 1.2

# Placement, from the bottom up
# A letter is one segment of the device that it names, and a device is cut into as many
# segments as it has letters in its table. Every row gets a dummy at both ends, and a
# dash is one more dummy. A primed letter is drawn with drain and source swapped.
# The second pair row is the first turned half round with each device's partner in its
# place, so every pair device meets its partner four times, a dummy once and the other
# op-amp three times, in A1 and A2 alike. Each mirror device meets its partner twice, a
# dummy once and the other op-amp once. The bias mirror's two fingers each sit as S V V S
# between dummies of its own length, with the right half turned so the strips mirror.
MIRRORS = {"E": "xa1.xm3", "F": "xa1.xm4", "G": "xa2.xm3", "H": "xa2.xm4"}
SECOND = {"M": "xa1.xm6", "N": "xa2.xm6", "S": "xbias.xmn1", "V": "xbias.xmn2"}
PAIRS = {"A": "xa1.xm1", "B": "xa1.xm2", "C": "xa2.xm1", "D": "xa2.xm2"}
CASCODES = {"K": "xa1.xm5cas", "L": "xa2.xm5cas", "J": "xbias.xmbc"}


def switches(prefix, order):
    """Letters a to d for A1's switches, e to h for A2's."""
    return {letter: f"xa{1 + n // 4}.{prefix}{order[n % 4]}" for n, letter in enumerate("abcdefgh")}


# Chopper switches, placed so that each chopper is its own mirror image once its two sides
# are exchanged (A with B and Y with Z at the input, left with right and P1 with P2 at the
# mirror). gate1 and gate2, and left and right, then see like strips and neighbours.
MIRROR_SWITCHES = switches("xmirror.xn", ["1a", "2a", "1b", "2b"])
INPUT_N = switches("xin.xn", ["1a", "2b", "2a", "1b"])
INPUT_P = switches("xin.xp", ["1a", "2b", "2a", "1b"])
CHOPPER = "a b c' d' - e f g' h'"
PHASES = {"P1", "P1B", "P2", "P2B"}

ROWS = [
    ("n", MIRROR_SWITCHES, CHOPPER),
    ("n", MIRRORS, "E F H G"),
    ("n", MIRRORS, "F E G H"),
    ("n", SECOND, "M - S V V' S' - N"),
    ("n", INPUT_N, CHOPPER),
    ("p", INPUT_P, CHOPPER),
    ("p", PAIRS, "A B C D B A D C"),
    ("p", PAIRS, "D C B A C D A B"),
    ("p", CASCODES, "K J L"),
]

# Unit PMOS on VBP: tails T, second-stage loads O, the VBP diode B and the VBC branch U.
# A half turn about U maps the array onto itself with A1 and A2 exchanged, so both op-amps
# see like neighbours. T1, O1 and B each balance about U, which makes it every group's centroid.
UNITS = {"T1": "xa1.xm5", "T2": "xa2.xm5", "O1": "xa1.xm7", "O2": "xa2.xm7", "B": "xbias.xmbp", "U": "xbias.xmbu"}
UNIT_ROWS = [
    "O2 O1 O2 O1 O2 O1 B  T1 T2 T1 T2",
    "O1 O2 O1 T2 O2 U  O1 T1 O2 O1 O2",
    "T1 T2 T1 T2 B  O2 O1 O2 O1 O2 O1",
]


# Netlists

def number(text):
    match = re.fullmatch(r"([-\d.e+]+)([fpnum]?)", text.lower())
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}[match[2]]


def subcircuits(path, found=None):
    """Every subcircuit in a netlist and the netlists that it includes."""
    found = {} if found is None else found
    name = None
    for line in open(path):
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        if words[0].lower() == ".include":
            subcircuits(os.path.join(os.path.dirname(path), words[1].strip("'\"")), found)
        elif words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            name = None
        elif words[0][0] in "xX" and name:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            found[name]["elements"].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return found


def flatten(circuit, path, ports):
    """Kit devices under one instance, named by their instance path, on the core's nets."""
    prefix = f"{path}." if path else ""
    for name, terminals, child, params in circuits[circuit]["elements"]:
        nets = [ports.get(net, prefix + net) for net in terminals]
        if child in circuits:
            inner = dict(zip(circuits[child]["ports"], nets))
            if {"A", "B", "Y", "Z"} <= set(inner):
                choppers.append([inner[port] for port in "AYZB"])
            flatten(child, prefix + name, inner)
        else:
            devices[prefix + name] = (nets, child, params)


circuits = subcircuits("cells/core.spice")
devices, twin, choppers = {}, {}, []
flatten("core", "", {net: net for net in circuits["core"]["ports"]})
opamps = {instance: nodes for instance, nodes, child, _ in circuits["core"]["elements"] if child == "chopamp"}
pairs = [(one, other) for one, other in zip(opamps["xa1"], opamps["xa2"]) if one != other]
pairs += [(net, "xa2." + net[4:]) for net in {net for nets, *_ in devices.values() for net in nets if net.startswith("xa1.")}]
for one, other in pairs:
    twin |= {one: other, other: one}


def title(name):
    return " ".join(part[1:].upper() for part in name.split("."))


def sizes(name):
    params = devices[name][2]
    fingers = int(params.get("ng", 1))
    return fingers, number(params["w"]) * 1e6 / fingers, number(params["l"]) * 1e6


def symmetric(nets):
    """Tracks in an order that A1 and A2 mirror, so that their nets have like neighbours."""
    first = [one for one, other in pairs if one in nets and other in nets]
    first.sort(key=nets.index)
    paired = set(first) | {twin[net] for net in first}
    return first + [net for net in nets if net not in paired] + [twin[net] for net in reversed(first)]


# Drawing helpers

library = gdstk.Library("kaoina")
kit = {cell.name: cell for cell in gdstk.read_gds("build/gds/pcells.gds").cells}
cell = library.new_cell("core")
shapes = defaultdict(list)


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    shapes[layer].append((x0, y0, x1, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, bottom, top):
    """Cuts from metal index bottom up to top, with pads on the metals between."""
    for level in range(bottom, top):
        square(CUTS[level], x, y, 0.42 if level == 4 else 0.19)
        if level > bottom:
            square(METALS[level], x, y, 0.4)


def contacts(x0, x1, y0, y1, pitch=0.34):
    """One row or column of contacts, centred in the box."""
    along_x = x1 - x0 > y1 - y0
    length = x1 - x0 if along_x else y1 - y0
    count = max(1, math.floor((length + 0.18) / pitch + 1e-6))
    for n in range(count):
        at = (length - (count - 1) * pitch) / 2 + n * pitch
        square(CONT, x0 + at if along_x else (x0 + x1) / 2, (y0 + y1) / 2 if along_x else y0 + at, 0.16)


def transistor(x, y, fingers, width, length):
    """Activ, gates joined by a contacted poly strap above, contacted strips. Returns the strips' x."""
    pitch = length + 0.38
    right = x + fingers * pitch + 0.3
    box(ACTIV, x, y, right, y + width)
    strips = [x + 0.15 + n * pitch for n in range(fingers + 1)]
    for middle in strips:
        contacts(middle - 0.08, middle + 0.08, y + 0.07, y + width - 0.07)
        box(METAL1, middle - 0.14, y, middle + 0.14, y + width)
    for n in range(fingers):
        left = x + 0.34 + n * pitch
        box(GATPOLY, left, y - 0.18, left + length, y + width + 0.66)
        inset = max(0.07, (length - 4 * 0.34 + 0.18) / 2)
        contacts(left + inset, left + length - inset, y + width + 0.4, y + width + 0.56)
    box(GATPOLY, x + 0.34, y + width + 0.3, right - 0.34, y + width + 0.66)
    return strips, right


def tie(kind, y, left, right):
    """A substrate tie under NMOS, an n-well tie under PMOS, 0.5 um high."""
    box(ACTIV, left, y, right, y + 0.5)
    if kind == "n":
        box(PSD, left - 0.03, y - 0.03, right + 0.03, y + 0.53)
    contacts(left + 0.1, right - 0.1, y + 0.17, y + 0.33, pitch=1.0)
    box(METAL1, left, y, right, y + 0.5)
    ties.append((SUPPLY[kind], y + 0.25))
    diffusion["tie", kind].append((left, y, right, y + 0.5))


# Each Metal2 (or Metal4) track is (net, y, right end, metal), and reaches its net's trunk.
# A row's tracks also note their leftmost via, for trunks on the right. A shield is a
# supply track (net, y, the gates it guards, right end) that reaches their farthest trunk.
tracks, ties, diffusion, starts, shields = [], [], defaultdict(list), {}, []


def row(kind, y, parts):
    """One row of segments above the tie at y, centred in the block. Returns the next tie's y."""
    supply = SUPPLY[kind]
    x = (width - row_width(parts)) / 2
    tallest, lowest = max(part[1] for part in parts), min(part[1] for part in parts)
    drains = list(dict.fromkeys(net for *_, d, g, s, _ in parts for net in (s, d) if net != supply))

    # Each chopper's outputs side by side between its inputs
    for sides in choppers:
        if set(sides) <= set(drains):
            at = min(map(drains.index, sides))
            drains = [net for net in drains if net not in sides]
            drains[at:at] = sides
    drains = symmetric(drains)
    gates = symmetric(list(dict.fromkeys(g for *_, d, g, s, _ in parts if g != supply)))

    # Drain and source tracks run over the devices where they fit, else in a channel below
    over = 0.6 + TRACK * (len(drains) - 1) <= lowest
    below = 0.0 if over else 0.4 + TRACK * len(drains)
    bottom = y + 0.5 + (0.6 if kind == "p" else 0.7) + below
    first = bottom + 0.45 if over else y + 1.0
    level = {net: first + TRACK * n for n, net in enumerate(drains)}
    channel = bottom + tallest + 0.8

    # Chopper rows' phase tracks, each between two supply tracks
    # Magic couples a track to its nearest neighbour on the same metal up to 8 um away.
    # Without the shields a phase line took 2 to 3 fF from the drain or input track
    # nearest it in the rows on either side, but only on one side of each op-amp. With P1
    # beside P2 the two lines shared 43 fF, and each edge of one lifted the other, held
    # low, by 0.11 V at typ.
    shielded = bool(gates) and set(gates) <= PHASES
    step = 1 + shielded
    level |= {("gate", net): channel + TRACK * (step * n + shielded) for n, net in enumerate(gates)}
    top = channel + TRACK * (step * max(len(gates), 1) + shielded) - 0.15
    if shielded:
        for n in range(len(gates) + 1):
            shields.append((supply, channel + TRACK * step * n, gates, x + row_width(parts)))
    ends = defaultdict(float)

    def reach_to(key, x):
        ends[key] = max(ends[key], x)
        starts[key] = min(starts.get(key, x), x)

    for fingers, finger, length, drain, gate, source, name in parts:
        strips, right = transistor(x, bottom, fingers, finger, length)
        if name:
            cell.add(gdstk.Label(name, ((x + right) / 2, bottom + finger / 2), rotation=math.pi / 2, layer=TEXT[0], texttype=TEXT[1]))
        diffusion[kind].append((x, bottom, right, bottom + finger))
        inset = 0.01 if gate == supply else 0.34
        box(METAL1, x + inset, bottom + finger + 0.35, right - inset, top)
        for n, middle in enumerate(strips):
            net = source if n % 2 == 0 else drain
            if net != supply:
                via(middle, level[net], 0, 1)
                if not over:
                    box(METAL1, middle - 0.14, level[net] - 0.2, middle + 0.14, bottom)
                reach_to((net, level[net]), middle)
                continue
            box(METAL1, middle - 0.14, y + 0.4, middle + 0.14, bottom)
            if gate == supply:
                box(METAL1, middle - 0.14, bottom + finger - 0.1, middle + 0.14, top)
        if gate != supply:
            middle = (x + right) / 2
            via(middle, level["gate", gate], 0, 1)
            reach_to((gate, level["gate", gate]), middle)
        x = right + GAP
    if kind == "p":
        box(PSD, (width - row_width(parts)) / 2 - 0.18, bottom - 0.4, x - GAP + 0.18, bottom + tallest + 0.9)

    # Both sides of a chopper get tracks of one length
    for pair in [pair for sides in choppers for pair in (sides[::3], sides[1:3])]:
        for keys in ([(net, level.get(net)) for net in pair], [(net, level.get(("gate", net))) for net in pair]):
            if all(key in ends for key in keys):
                ends.update(dict.fromkeys(keys, max(ends[key] for key in keys)))
    tracks.extend((net, at, end, 1) for (net, at), end in ends.items())
    # A gate strap wider than 5 um needs 0.6 um to the next tie (M1.f)
    wide = any(fingers * (length + 0.38) - 0.38 > 5.0 for fingers, _, length, *_ in parts)
    return max(top + (0.6 if wide else 0.3), bottom + tallest + 0.95)


def row_width(parts):
    return sum(fingers * (length + 0.38) + 0.3 for fingers, _, length, *_ in parts) + GAP * (len(parts) - 1)


# Rows of segments, from the tables and the netlists

def letters(line):
    return [token.rstrip("'") for token in line.split()]


def table_row(kind, keys, line):
    parts = []
    for token in line.split():
        if token == "-":
            parts.append(None)
            continue
        letter = token.rstrip("'")
        drain, gate, source = devices[keys[letter]][0][:3]
        if token.endswith("'"):
            drain, source = source, drain
        fingers, finger, length = sizes(keys[letter])
        share = sum(letters(other).count(letter) for _, table, other in ROWS if table is keys)
        assert fingers % share == 0, f"{keys[letter]} has {fingers} fingers for {share} segments"
        parts.append((fingers // share, finger, length, drain, gate, source, title(keys[letter])))

    # A dummy between segments takes the size of its longer neighbour
    for n, part in enumerate(parts):
        if part is None:
            model = max(parts[n - 1], parts[n + 1], key=lambda neighbour: neighbour[2])
            parts[n] = (1, model[1], model[2], *[SUPPLY[kind]] * 3, "dummy")
    dummy = [(1, parts[end][1], parts[end][2], *[SUPPLY[kind]] * 3, "dummy") for end in (0, -1)]
    return [dummy[0], *parts, dummy[1]]


pools = {key: sorted(name for name in devices if re.fullmatch(re.escape(prefix) + r"\w?", name)) for key, prefix in UNITS.items()}
assert all(" ".join(UNIT_ROWS).split().count(key) == len(pools[key]) for key in UNITS), "unit table and netlist disagree"
assert len({sizes(name) for pool in pools.values() for name in pool}) == 1, "the unit devices differ in size"
unit = sizes(pools["B"][0])
rows = [(kind, table_row(kind, keys, line)) for kind, keys, line in ROWS]
for line in UNIT_ROWS:
    parts = [(*unit, *devices[name][0][:3], title(name)) for name in (pools[key].pop() for key in line.split())]
    rows.append(("p", [(*unit, *["VDD"] * 3, "dummy"), *parts, (*unit, *["VDD"] * 3, "dummy")]))

# Clock generator, labelled as one block
# Each dead time is set by the capacitance of a delay node, so the two delay nodes get two
# short rows of their own between the NMOS and the PMOS row, with the two branches mirrored
# about the middle and each node's trunk right over its devices.
DELAY_ROWS = [
    ("n", "one_delay_n one_sharp_n two_sharp_n' two_delay_n'"),
    ("p", "one_delay_p one_delay_c one_sharp_p two_sharp_p' two_delay_c two_delay_p'"),
]


def clock_part(token):
    name = "xclock.xm_" + token.rstrip("'")
    drain, gate, source = devices[name][0][:3]
    if token.endswith("'"):
        drain, source = source, drain
    return (*sizes(name), drain, gate, source, "")


delay_rows = [(kind, [clock_part(token) for token in line.split()]) for kind, line in DELAY_ROWS]
placed = {"xclock.xm_" + token.rstrip("'") for _, line in DELAY_ROWS for token in line.split()}
main_rows = []
for kind in "np":
    names = [name for name, (_, model, _) in devices.items() if name.startswith("xclock.") and model == f"sg13_hv_{kind}mos"]
    main_rows.append((kind, [(*sizes(name), *devices[name][0][:3], "") for name in names if name not in placed]))
clock_rows = [main_rows[0], *delay_rows, main_rows[1]]
assert sum(len(parts) for _, parts in clock_rows) == sum(name.startswith("xclock.") for name in devices), "clock generator has more than MOS"

delay_nets = {net for _, parts in delay_rows for part in parts for net in part[3:6]}
delay_nets -= {net for _, parts in main_rows for part in parts for net in part[3:6]}
width = max(row_width(parts) for _, parts in rows + clock_rows)


def stack(rows, y):
    """NMOS rows on the substrate below PMOS rows in one n-well, each on its own tie. Returns the top."""
    start, well = y, None
    y += 1.0
    for n, (kind, parts) in enumerate(rows):
        assert kind == "p" or well is None, "NMOS row above the n-well"
        if kind == "p" and well is None:
            if n:
                tie("n", y, -0.5, width + 0.5)
                y += 2.5
            well = y - 0.8
        tie(kind, y, -0.5, width + 0.5)
        y = row(kind, y, parts)
    tie(rows[-1][0], y, -0.5, width + 0.5)
    if well is not None:
        box(NWELL, -1.2, well, width + 1.2, y + 1.2)
    box(THICKOX, -2.0, start, width + 2.0, y + 2.0)
    return y + 2.0


# Clock generator at the far end from the pairs, with its own ties and well
clock_top = stack(clock_rows, 0.0)
cell.add(gdstk.Label("CLOCK", (width * 0.8, clock_top / 2), layer=TEXT[0], texttype=TEXT[1]))

# Miller capacitors, side by side and mirrored, fed from below
y = clock_top + 10.0
size = number(devices["xa1.xcc"][2]["w"]) * 1e6
for n, name in enumerate(("xa1.xcc", "xa2.xcc")):
    (top_plate, bottom_plate), _, params = devices[name]
    x = (width - 2 * size - 3.0) / 2 + n * (size + 3.0)
    cell.add(gdstk.Label(title(name), (x + size / 2, y + size / 2), layer=TEXT[0], texttype=TEXT[1]))
    cell.add(gdstk.Reference(kit[f"cap_cmim_w{params['w'][:-1]}_l{params['l'][:-1]}"], (x, y)))
    shapes[METAL5].append((x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6))
    plate, lug = (x + 2.5, x + 9.0) if n == 0 else (x + size - 2.5, x + size - 9.0)
    plate_y, lug_y = y - 2.5 - 4.0 * n, y - 4.5 - 4.0 * n
    box(METAL5, plate - 0.5, y - 0.6, plate + 0.5, plate_y - 0.4)
    via(plate, plate_y, 3, 4)
    box(TOPMETAL1, lug - 1.0, y, lug + 1.0, lug_y - 0.8)
    box(METAL5, lug - 0.5, lug_y - 0.5, lug + 0.5, lug_y + 0.5)
    via(lug, lug_y, 3, 5)
    tracks += [(bottom_plate, plate_y, plate, 3), (top_plate, lug_y, lug, 3)]

# Resistors, the two Rz around the VBP filter
y += size + 3.0
for name in ("xa1.xrz", "xbias.xrf", "xa2.xrz"):
    (left, right, _), _, params = devices[name]
    length = number(params["l"]) * 1e6
    start = (width - length) / 2
    cell.add(gdstk.Label(title(name), (start + length / 2, y + 0.5), layer=TEXT[0], texttype=TEXT[1]))
    cell.add(gdstk.Reference(kit[f"rppd_w{params['w'][:-1]}_l{params['l'][:-1]}"], (start, y + 1.0), rotation=-math.pi / 2))
    via(start - 0.28, y + 0.5, 0, 1)
    via(start + length + 0.28, y + 0.5, 0, 1)
    box(METAL2, start + length + 0.13, y + 0.35, start + length + 0.43, y + 1.85)
    tracks += [(left, y + 0.5, start - 0.28, 1), (right, y + 1.7, start + length + 0.28, 1)]
    y += 3.4

# Transistors: NMOS rows on the substrate, PMOS rows in one n-well
y = stack(rows, y)

# Trunks, one Metal3 line per net on the left, twins side by side
# The clock generator's own nets get trunks beside its rows instead, on the side nearer
# their devices, and a delay node's trunk runs over its own devices.
ports = circuits["core"]["ports"]
reach = defaultdict(list)
for net, at, *_ in tracks + ties + shields:
    reach[net].append(at)
named = set(reach) - {"VDD", "VSS"}
local = sorted(net for net in named if max(reach[net]) < clock_top and net not in ports)
nets = ["VDD", "VSS"] + symmetric(sorted(named - set(local), key=lambda net: (net.count("."), net)))
trunk = {net: -2.0 - TRUNK * n for n, net in enumerate(nets)}
clock_left = (width - max(row_width(parts) for _, parts in clock_rows)) / 2
vias = defaultdict(list)
for net, at, end, _ in tracks:
    vias[net] += [starts.get((net, at), end), end]
trunk |= {net: sum(vias[net]) / len(vias[net]) for net in delay_nets}
local = [net for net in local if net not in delay_nets]
on_right = [net for net in local if sum(vias[net]) / len(vias[net]) > width / 2]
on_left = [net for net in local if net not in on_right]
trunk |= {net: clock_left - 1.5 - TRUNK * n for n, net in enumerate(on_left)}
trunk |= {net: width - clock_left + 1.5 + TRUNK * n for n, net in enumerate(on_right)}
assert clock_left - 1.5 - TRUNK * max(len(on_left), len(on_right)) > 1.0, "no room for the clock generator's trunks"

# The two sides of a chopper get tracks over the same span, from the farther of their trunks
partner = {}
for sides in choppers:
    partner |= dict(zip(sides, reversed(sides)))
for net, at, end, metal in tracks:
    start = min(trunk[net], trunk[partner.get(net, net)], starts.get((net, at), end))
    box(METALS[metal], start - 0.3, at - 0.15, max(end, trunk[net]) + 0.3, at + 0.15)
    via(trunk[net], at, min(metal, 2), max(metal, 2))
for net, at, covered, end in shields:
    start = min(trunk[gate] for gate in covered)
    box(METAL2, start - 0.3, at - 0.15, end + 0.3, at + 0.15)
    via(trunk[net], at, 1, 2)
for net, at in ties:
    box(METAL1, trunk[net] - 0.3, at - 0.25, 0.0, at + 0.25)
    box(METAL2, trunk[net] - 0.25, at - 0.25, trunk[net] + 0.25, at + 0.25)
    via(trunk[net], at, 0, 2)
assert set(ports) <= set(reach), f"ports without a trunk: {set(ports) - set(reach)}"
for net, spots in reach.items():
    box(METAL3, trunk[net] - 0.3, min(spots) - 0.4, trunk[net] + 0.3, max(spots) + 0.4)
    if net in ports:
        cell.add(gdstk.Label(net, (trunk[net], max(spots)), layer=METAL3[0], texttype=LABEL))


# Latch-up reach and wide-metal spacing, as drawn

def farthest(areas, near):
    """Largest distance from a corner or edge middle of an area to its nearest tie."""
    worst = 0.0
    for x0, y0, x1, y1 in areas:
        for x in (x0, (x0 + x1) / 2, x1):
            for y in (y0, (y0 + y1) / 2, y1):
                worst = max(worst, min(math.hypot(max(a - x, 0, x - c), max(b - y, 0, y - d)) for a, b, c, d in near))
    return worst


def wide_spacing(layer, wide):
    """Smallest gap beside a line wider than wide, over a parallel run above 1 um."""
    closest = math.inf
    for a in shapes[layer]:
        if min(a[2] - a[0], a[3] - a[1]) <= wide:
            continue
        for b in shapes[layer]:
            gap_x, gap_y = max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])
            run_x, run_y = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
            if gap_x > 0 and run_y > 1.0 or gap_y > 0 and run_x > 1.0:
                closest = min(closest, max(gap_x, gap_y))
    return closest


print(f"N+ to substrate tie: {farthest(diffusion['n'], diffusion['tie', 'n']):.2f} um at most (LU.b, 20 um)")
print(f"P+ to n-well tie: {farthest(diffusion['p'], diffusion['tie', 'p']):.2f} um at most (LU.a, 20 um)")
for n, (wide, rule) in enumerate([(0.3, 0.22)] + [(0.39, 0.24)] * 4):
    gap = wide_spacing(METALS[n], wide)
    print(f"Metal{n + 1} beside lines over {wide} um: " + (f"{gap:.2f} um at least ({rule} um)" if gap < math.inf else "none"))

for one in kit.values():
    if one.name != "pcells":
        library.add(one)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
print(f"core: {width + 2.0 + TRUNK * len(nets):.0f} um by {y:.0f} um")
