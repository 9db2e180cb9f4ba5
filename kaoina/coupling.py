"""Wiring capacitance from each clock phase to A1's and A2's differential nets, from an extracted netlist."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PHASES = ("p1", "p1b", "p2", "p2b")

# Each pair should take the same charge from every phase edge. An op-amp's own two
# inputs and its two mirror drains matter most, because the choppers rectify their
# difference. INP against INN is the whole front end's input.
PAIRS = [
    ("xa1.left", "xa1.right"),
    ("xa2.left", "xa2.right"),
    ("xa1.gate1", "xa1.gate2"),
    ("xa2.gate1", "xa2.gate2"),
    ("INP", "FBP"),
    ("INN", "FBN"),
    ("INP", "INN"),
    ("FBP", "FBN"),
]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CouplingError(RuntimeError):
    pass


def key(net):
    """Extracted names are the schematic's with dots as underscores, in any case."""
    return net.replace(".", "_").lower()


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise CouplingError(f"not a capacitance: {text}")
    return float(match[1]) * SUFFIXES[match[2]]


def read(path):
    """Capacitance between each two nets, in farads, summed over every capacitor between them."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")
    between, nets = defaultdict(float), set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        nets.update(key(word) for word in words[1:] if "=" not in word)
        if words[0][0] in "cC":
            if len(words) < 4:
                raise CouplingError(f"short capacitor line: {line}")
            one, other = key(words[1]), key(words[2])
            if one != other:
                between[frozenset((one, other))] += value(words[3])
    if not between:
        raise CouplingError(f"no capacitors in {path}")
    return between, nets


def table(between, nets, phases=PHASES, pairs=PAIRS):
    """{(phase, net): fF} for every net of the pairs. A net missing from the netlist is an error."""
    named = list(dict.fromkeys(net for pair in pairs for net in pair))
    missing = [net for net in [*phases, *named] if key(net) not in nets]
    if missing:
        raise CouplingError(f"nets not in the netlist: {', '.join(missing)}")
    return {(phase, net): between.get(frozenset((key(phase), key(net))), 0.0) * 1e15 for phase in phases for net in named}


def mismatches(figures, phases=PHASES, pairs=PAIRS):
    """{(phase, one, other): fF of one less fF of other}."""
    return {(phase, one, other): figures[phase, one] - figures[phase, other] for phase in phases for one, other in pairs}


def label(one, other):
    """xa1 left/right for two nets of one op-amp, else INP/INN."""
    if "." in one and one.split(".")[0] == other.split(".")[0]:
        return f"{one.split('.')[0]} {one.split('.', 1)[1]}/{other.split('.', 1)[1]}"
    return f"{one}/{other}"


def report(figures, phases=PHASES, pairs=PAIRS):
    named = list(dict.fromkeys(net for pair in pairs for net in pair))
    lines = [f"{'net (fF)':<18}" + "".join(f"{phase:>8}" for phase in phases)]
    lines += [f"{net:<18}" + "".join(f"{figures[phase, net]:8.3f}" for phase in phases) for net in named]
    lines += ["", f"{'difference':<18}" + "".join(f"{phase:>8}" for phase in phases)]
    differences = mismatches(figures, phases, pairs)
    for one, other in pairs:
        lines.append(f"{label(one, other):<18}" + "".join(f"{differences[phase, one, other]:8.3f}" for phase in phases))
    worst = max(differences.items(), key=lambda item: abs(item[1]))
    (phase, one, other), difference = worst
    lines += ["", f"worst difference: {difference:.3f} fF, {phase} to {one} against {other}"]
    return "\n".join(lines)


def main(arguments):
    path = arguments[0] if arguments else "build/extracted/core.spice"
    try:
        print(report(table(*read(path))))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
