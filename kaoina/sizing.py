"""First-cut sizes of the kaoina op-amp and bias from the gm/ID tables."""

import math
import sys
from dataclasses import dataclass

from kaoina import gmid

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
UM = 1e-6

# targets
GBW = 1.5e6
CC = 6e-12
R2 = 240e3
I_PAIR = 2.5e-6
I_UNIT = 1e-6
I_STAGE2 = 10e-6
I_BIAS = 2e-6
I_VBC = 1e-6
PAIR_AREA = 800e-12
MIRROR_AREA = 300e-12
MIRROR_LENGTH = 20e-6
UNIT_AREA = 100e-12
UNIT_VDSAT = 0.15
CASCODE_LENGTH = 1e-6
CASCODE_GM_ID = 18.0
STAGE2_LENGTH = 1e-6
STAGE2_GM_ID = 18.0
GM6_MIN = 160e-6
RZ_FACTOR = 1.4
HEADROOM = 0.37  # M5 and M5C together in A3 at slow_cold
SWING_TOP = 0.2  # A3 output at 2.8 V on a 3.0 V supply

FINGER_MIN = 0.3e-6
FINGER_MAX = 10e-6
GRID = 10e-9

REPORTED = ("typ", "slow_cold", "slow_hot")

# Adding slow_hot here keeps M7 saturated at OUT 2.8 V when hot too, but pushes the
# unit to gm/ID 17 at typ, which doubles the tail current mismatch.
UNIT_CORNERS = ("slow_cold",)


@dataclass
class Device:
    name: str
    kind: str
    w: float  # per unit, over all fingers
    l: float
    ng: int
    units: int
    current: float  # total over the units
    aim: str

    @property
    def density(self):
        return self.current / self.units / self.w


def worst(figures, pick):
    """(corner, value) of the worst corner; pick is max or min."""
    if not figures:
        raise ValueError("no figures to pick from")
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]


def on_grid(value):
    return round(value / GRID) * GRID


def fingers(width):
    """Kit width over ng fingers, each on the 10 nm grid and 0.3 to 10 um wide."""
    if width < FINGER_MIN:
        raise ValueError(f"width {width / UM:.3f} um is under one finger of {FINGER_MIN / UM} um")
    ng = math.ceil(width / FINGER_MAX - 1e-9)
    finger = max(on_grid(width / ng), FINGER_MIN)
    return finger * ng, ng


def bisect(function, low, high, target, tolerance=1e-8, geometric=False):
    """x in [low, high] where a monotonic function reaches target."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low * f_high > 0:
        raise ValueError(f"target {target:g} is not reached between {low:g} and {high:g}")
    while abs(high - low) > tolerance * max(abs(low), abs(high)):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        f_middle = function(middle) - target
        if (f_middle < 0) == (f_low < 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high) if geometric else 0.5 * (low + high)


def span(table):
    return table.lengths[0], table.lengths[-1]


def length_for_area(table, current, area, gm_id):
    def covered(l):
        return current / gmid.lookup(table, l, gm_id=gm_id)["id_per_w"] * l
    return bisect(covered, *span(table), area, geometric=True)


def unit_density(tables, l):
    """Current density of a PMOS of length l whose worst Vdsat over UNIT_CORNERS is UNIT_VDSAT."""
    typ = tables["typ", PMOS]

    def vdsat(gm_id):
        density = gmid.lookup(typ, l, gm_id=gm_id)["id_per_w"]
        figures = {c: gmid.lookup(tables[c, PMOS], l, id_per_w=density)["vdsat"] for c in UNIT_CORNERS}
        return worst(figures, max)[1]

    gm_id = bisect(vdsat, 5.0, 0.8 * gmid.peak_gm_id(typ, l), UNIT_VDSAT)
    return gmid.lookup(typ, l, gm_id=gm_id)["id_per_w"]


def point(tables, corner, device):
    table = tables[corner, device.kind]
    figures = gmid.lookup(table, device.l, id_per_w=device.density)
    w_all = device.w * device.units
    figures["gm"] = figures["gm_id"] * device.current
    figures["gds"] = figures["gm"] / figures["gm_gds"]
    figures["cgg"] = figures["cgg_per_w"] * w_all
    return figures


def sized(name, kind, width, l, units, current, aim):
    w, ng = fingers(width)
    return Device(name, kind, w, on_grid(l), ng, units, current, aim)


# rules

def first_cut(tables):
    typ_p, typ_n = tables["typ", PMOS], tables["typ", NMOS]
    cold_p = tables["slow_cold", PMOS]
    devices = {}

    # input pair
    gm1 = 2 * math.pi * GBW * CC
    gm_id1 = gm1 / I_PAIR
    l1 = on_grid(length_for_area(typ_p, I_PAIR, PAIR_AREA, gm_id1))
    w1 = I_PAIR / gmid.lookup(typ_p, l1, gm_id=gm_id1)["id_per_w"]
    for name in ("M1", "M2"):
        devices[name] = sized(name, PMOS, w1, l1, 1, I_PAIR,
                              f"gm {gm1 * 1e6:.1f} uS for GBW {GBW / 1e6:g} MHz, W*L {PAIR_AREA * 1e12:.0f} um2")

    # mirror load at the smallest area, which puts its pole highest
    w3 = MIRROR_AREA / MIRROR_LENGTH
    for name in ("M3", "M4"):
        devices[name] = sized(name, NMOS, w3, MIRROR_LENGTH, 1, I_PAIR,
                              f"L {MIRROR_LENGTH / UM:g} um, W*L {MIRROR_AREA * 1e12:.0f} um2")

    # current unit for tails, loads and the VBP diode
    def unit_area(l):
        return I_UNIT / unit_density(tables, l) * l
    l5 = on_grid(bisect(unit_area, *span(typ_p), UNIT_AREA, geometric=True))
    w5 = I_UNIT / unit_density(tables, l5)
    unit_aim = f"Vdsat {UNIT_VDSAT:g} V at {' and '.join(UNIT_CORNERS)}, W*L {UNIT_AREA * 1e12:.0f} um2"
    devices["M5"] = sized("M5", PMOS, w5, l5, 5, 5 * I_UNIT, unit_aim)
    devices["M7"] = sized("M7", PMOS, w5, l5, 10, 10 * I_UNIT, unit_aim)
    devices["MBP"] = sized("MBP", PMOS, w5, l5, 2, I_BIAS, "VBP diode, 2 units of IBIAS")

    # tail cascode
    w5c = 5 * I_UNIT / gmid.lookup(typ_p, CASCODE_LENGTH, gm_id=CASCODE_GM_ID)["id_per_w"]
    devices["M5C"] = sized("M5C", PMOS, w5c, CASCODE_LENGTH, 1, 5 * I_UNIT,
                           f"gm/ID {CASCODE_GM_ID:g} at typ, weak inversion")

    # second stage
    w6 = I_STAGE2 / gmid.lookup(typ_n, STAGE2_LENGTH, gm_id=STAGE2_GM_ID)["id_per_w"]
    devices["M6"] = sized("M6", NMOS, w6, STAGE2_LENGTH, 1, I_STAGE2,
                          f"gm6 >= {GM6_MIN * 1e6:.0f} uS at typ")

    # VBC diode, VDD - VBC = VSD5 + VSG5C at slow_cold
    cascode = point(tables, "slow_cold", devices["M5C"])
    tail = point(tables, "slow_cold", devices["M5"])
    vsd5 = vsd5_target(tail["vdsat"], cascode["vdsat"])
    vsg_target = vsd5 + cascode["vgs"] + body_shift(tables, "slow_cold", devices["M5C"], vsd5)
    density = gmid.lookup(cold_p, l5, vgs=vsg_target)["id_per_w"]
    devices["MBC"] = sized("MBC", PMOS, I_VBC / density, l5, 1, I_VBC,
                           f"VSG {vsg_target:.3f} V at slow_cold, VSD5 {vsd5:.3f} V")
    return devices


def vsd5_target(vdsat5, vdsat5c):
    """Share the tail headroom so that M5 and M5C keep equal margins."""
    return vdsat5 + 0.5 * (HEADROOM - vdsat5 - vdsat5c)


def body_shift(tables, corner, device, vsb):
    """Threshold shift (n - 1) * VSB, with n from the weak-inversion gm/ID peak."""
    table = tables[corner, device.kind]
    n = 1 / (gmid.thermal_voltage(table.temperature) * gmid.peak_gm_id(table, device.l))
    return (n - 1) * vsb


def headroom(tables, devices, corner):
    """Room for M5 and M5C: HEADROOM at slow_cold, moved by the pair's VSG and the supply."""
    vsg = {c: point(tables, c, devices["M1"])["vgs"] for c in ("slow_cold", corner)}
    vdd = {c: gmid.CORNERS[c][1] for c in ("slow_cold", corner)}
    return HEADROOM + vsg["slow_cold"] - vsg[corner] + vdd[corner] - vdd["slow_cold"]


def bias_margins(tables, devices, corner):
    """VSD and saturation margins of M5 and M5C under VBC."""
    diode = point(tables, corner, devices["MBC"])
    cascode = point(tables, corner, devices["M5C"])
    tail = point(tables, corner, devices["M5"])

    # fixed point of VSD5 = VSG_diode - VSG5C - body shift at VSB = VSD5
    vsd5 = 0.0
    for _ in range(50):
        vsd5 = diode["vgs"] - cascode["vgs"] - body_shift(tables, corner, devices["M5C"], vsd5)
    room = headroom(tables, devices, corner)
    return {"vbc_drop": diode["vgs"], "room": room, "vsd5": vsd5, "m5": vsd5 - tail["vdsat"],
            "vsd5c": room - vsd5, "m5c": room - vsd5 - cascode["vdsat"]}


# report

def row(device, figures):
    return (f"{device.name:4s} {device.kind[-4:]:4s} {device.w / UM:8.2f} {device.l / UM:6.2f} {device.ng:3d} "
            f"{device.units:5d} {device.current * 1e6:6.2f} {figures['gm_id']:6.2f} {figures['gm'] * 1e6:7.2f} "
            f"{figures['vdsat']:6.3f} {figures['vgs']:6.3f}")


def report(tables, devices):
    lines = []
    heading = "dev  kind   w (um)  l (um)  ng units I (uA)  gm/ID gm (uS) Vdsat   VGS"

    for corner in REPORTED:
        lines += ["", f"== {corner}", heading]
        for device in devices.values():
            text = row(device, point(tables, corner, device))
            lines.append(text + (f"  {device.aim}" if corner == "typ" else ""))

    lines += ["", "== kit instances (w, l in metres, w over all ng fingers, repeated units times)"]
    for device in devices.values():
        lines.append(f"{device.name:4s} {device.kind} w={device.w:.4g} l={device.l:.4g} ng={device.ng}"
                     f"  x{device.units}  finger {device.w / device.ng / UM:.2f} um")

    lines += ["", "== figures"]
    corners = list(gmid.CORNERS)
    gm1 = {c: point(tables, c, devices["M1"])["gm"] for c in corners}
    gbw = {c: gm1[c] / (2 * math.pi * CC) for c in corners}
    lines.append("GBW gm1/(2 pi Cc), Cc 6 pF: " + ", ".join(f"{c} {gbw[c] / 1e6:.2f} MHz" for c in corners))

    pair = point(tables, "typ", devices["M1"])
    cf = pair["cgg"]
    lines.append(f"M1 gate load {pair['cgg'] * 1e12:.2f} pF at typ, so Cf about {cf * 1e12:.2f} pF across "
                 f"{R2 / 1e3:.0f} kOhm, pole {1 / (2 * math.pi * R2 * cf) / 1e3:.0f} kHz")

    for corner in REPORTED:
        mirror = point(tables, corner, devices["M3"])
        pole = mirror["gm"] / (2 * math.pi * 2 * mirror["cgg"])
        lines.append(f"mirror pole gm3/(2 pi (Cgg3 + Cgg4)) at {corner}: {pole / 1e6:.2f} MHz, "
                     f"{pole / gbw[corner]:.2f} x GBW")

    gm6 = {c: point(tables, c, devices["M6"])["gm"] for c in corners}
    lines.append(f"gm6 at typ {gm6['typ'] * 1e6:.1f} uS (aim >= {GM6_MIN * 1e6:.0f} uS)")
    top_corner, top_gbw = worst(gbw, max)
    p2 = gm6[top_corner] / (2 * math.pi * CC)
    lines.append(f"gm6/(2 pi Cc) at {top_corner}, where GBW peaks: {p2 / 1e6:.2f} MHz, "
                 f"{p2 / top_gbw:.2f} x GBW (aim >= 2.5)")

    rz = RZ_FACTOR / gm6["typ"]
    low_corner, low = worst({c: rz * gm6[c] for c in corners}, min)
    lines.append(f"Rz {RZ_FACTOR:g}/gm6 at typ = {rz / 1e3:.2f} kOhm; Rz*gm6 lowest at {low_corner}: {low:.2f} "
                 f"(above 1 keeps the zero in the left half plane)")

    for corner in ("slow_cold", "slow_hot"):
        load = point(tables, corner, devices["M7"])
        tail = point(tables, corner, devices["M5"])
        lines.append(f"{corner}: tail unit Vdsat {tail['vdsat']:.3f} V; M7 Vdsat {load['vdsat']:.3f} V, "
                     f"margin {SWING_TOP - load['vdsat']:.3f} V at OUT 2.8 V on 3.0 V")

    for corner in corners:
        m = bias_margins(tables, devices, corner)
        lines.append(f"VBC at {corner}: VDD - VBC {m['vbc_drop']:.3f} V, tail room {m['room']:.3f} V, "
                     f"VSD5 {m['vsd5']:.3f} V (margin {m['m5']:+.3f}), "
                     f"VSD5C {m['vsd5c']:.3f} V (margin {m['m5c']:+.3f})")

    # open-loop gain from the tables' gds, taken at VDS 1 V
    typ = {name: point(tables, "typ", devices[name]) for name in ("M2", "M4", "M6", "M7")}
    first = typ["M2"]["gm"] / (typ["M2"]["gds"] + typ["M4"]["gds"])
    second = typ["M6"]["gm"] / (typ["M6"]["gds"] + typ["M7"]["gds"])
    lines.append(f"A0 at typ about {20 * math.log10(first * second):.1f} dB "
                 f"({20 * math.log10(first):.1f} + {20 * math.log10(second):.1f}, gds at VDS 1 V)")
    lines.append(f"Cc {CC * 1e12:g} pF; supply per op-amp {(2 * I_PAIR + I_STAGE2) * 1e6:g} uA, "
                 f"bias {(I_BIAS + 2 * I_VBC) * 1e6:g} uA (the VBC branch and its NMOS reference)")
    return "\n".join(lines)


def main():
    try:
        tables = gmid.tables()
    except RuntimeError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    devices = first_cut(tables)
    print(report(tables, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
