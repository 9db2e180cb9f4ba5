"""Loop-gain and noise figures from the ngspice raw files of the stability and noise benches."""

import os
import sys
from pathlib import Path

import numpy as np

from kaoina import transfer
from kaoina.measure import MeasureError, read_raw, sweep, vector

LOOPS = ("a1", "a2", "a3", "a3_loop")
CORE_LOOPS = ("a1", "a2")

NOISE_GROUPS = {
    "pair": ("xcore.xa1.xm1.", "xcore.xa1.xm2.", "xcore.xa2.xm1.", "xcore.xa2.xm2."),
    "mirror": ("xcore.xa1.xm3.", "xcore.xa1.xm4.", "xcore.xa2.xm3.", "xcore.xa2.xm4."),
    "rg": ("xnetwork.xrg_0.",),
    "switch": tuple(f"xcore.{amp}.xin.{switch}." for amp in ("xa1", "xa2")
                    for switch in ("xp1a", "xn1a", "xp1b", "xn1b", "xp2a", "xn2a", "xp2b", "xn2b")),
}


LoopError = MeasureError


# loop gain

def return_ratio(v_amp, v_net, i_amp):
    """Loop gain from Middlebrook's two injections at one break.

    v_amp and v_net are the amplifier-side and network-side voltages with a unit series
    voltage between them; i_amp is the current into the amplifier side with a unit shunt
    current into the junction.
    """
    v_amp, v_net, i_amp = (np.asarray(one, complex) for one in (v_amp, v_net, i_amp))
    voltage_ratio = -v_net / v_amp
    current_ratio = (1 - i_amp) / i_amp
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(frequency, loop):
    """(margin in degrees, frequency) at every unity crossing of a sampled loop gain."""
    frequency, loop = sweep(frequency, loop, ("frequency", "loop gain"), complex)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is exactly zero somewhere")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz has phase {phase[0]:.0f} deg: positive feedback or a reversed break")

    gain_db = 20 * np.log10(magnitude)
    if gain_db[-1] >= 0:
        raise LoopError(f"loop gain is still {gain_db[-1]:.1f} dB at {frequency[-1]:g} Hz, the sweep's end")
    crossings = np.flatnonzero((gain_db[:-1] >= 0) != (gain_db[1:] >= 0))
    if len(crossings) == 0:
        raise LoopError(f"loop gain never reaches unity; it peaks at {gain_db.max():.1f} dB")

    log_frequency = np.log10(frequency)
    margins = []
    for k in crossings:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        at = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** at))
    return margins


def worst(margins):
    """The (margin, frequency) pair with the least margin."""
    margins = list(margins)
    if not margins:
        raise LoopError("no margins to choose from")
    return min(margins, key=lambda pair: pair[0])


def phase_margin(frequency, loop):
    return worst(phase_margins(frequency, loop))


# noise shares

def device_totals(names, values):
    """{name: spectrum} of every device's total output noise, without its parts."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in dict.fromkeys(noise):
        if any(other.startswith(name + "_") for other in noise):
            totals[name] = np.abs(vector(names, values, name))
    return totals


def share(totals, fragments, gain):
    """Input-referred root of the summed noise power of the devices whose paths hold the fragments."""
    power = 0.0
    for fragment in fragments:
        found = [name for name in totals if fragment in name]
        if len(found) != 1:
            raise LoopError(f"{len(found)} noise totals hold {fragment!r}, expected one")
        power = power + totals[found[0]] ** 2
    return np.sqrt(power) / abs(gain)


# bench figures

def loop_gains(folder, loops=LOOPS):
    """Frequency and {loop: loop gain} of a stability run."""
    names, voltage = read_raw(Path(folder) / "loop_voltage.raw")
    current_names, current = read_raw(Path(folder) / "loop_current.raw")
    frequency = vector(names, voltage, "frequency").real
    if not np.allclose(frequency, vector(current_names, current, "frequency").real):
        raise LoopError("the two injection runs were swept over different frequencies")

    # ngspice counts a source's current from its positive (amplifier) node through it.
    gains = {loop: return_ratio(vector(names, voltage, f"v({loop}_amp)"), vector(names, voltage, f"v({loop}_net)"),
                                -vector(current_names, current, f"i(vbreak_{loop})"))
             for loop in loops}
    return frequency, gains


def stability_figures(folder):
    frequency, gains = loop_gains(folder)
    figures = {}
    for loop, loop_gain in gains.items():
        margin, crossover = phase_margin(frequency, loop_gain)
        figures[f"pm_{loop}_deg"] = margin
        figures[f"crossover_{loop}_mhz"] = crossover / 1e6
        figures[f"loop_gain_{loop}_db"] = 20 * np.log10(abs(loop_gain[0]))
    return figures


def core_figures(folder):
    """(name, value) pairs of the core's bench, with pm_deg once for each op-amp."""
    frequency, gains = loop_gains(folder, CORE_LOOPS)
    figures = []
    for loop, loop_gain in gains.items():
        margin, crossover = phase_margin(frequency, loop_gain)
        figures += [("pm_deg", margin), (f"pm_{loop}_deg", margin), (f"crossover_{loop}_mhz", crossover / 1e6)]
    return figures


def noise_groups(folder, schematic=transfer.CORE, wanted=NOISE_GROUPS):
    """The wanted groups, with the core's devices named as their extracted pieces when the run holds the core extracted."""
    cells_file = Path(folder) / "cells.spice"
    if not cells_file.exists():
        return dict(wanted)
    cells = transfer.subcircuits(transfer.read_lines(cells_file))
    if "core" not in cells or not transfer.is_flat(cells, "core"):
        return dict(wanted)

    # An extracted piece belongs to the schematic device on its drain, gate and source nets.
    drawn = transfer.flatten(transfer.subcircuits(transfer.read_lines(schematic)), "core")
    owners = transfer.map_pieces(drawn, transfer.flatten(cells, "core"))
    prefix = f"{transfer.CORE_INSTANCE}."
    groups = {}
    for group, fragments in wanted.items():
        named = []
        for fragment in fragments:
            if not fragment.startswith(prefix):
                named.append(fragment)
                continue
            device = fragment[len(prefix):].rstrip(".")
            pieces = [f"{prefix}{piece}." for piece, paths in owners.items() if device in paths]
            if not pieces:
                raise LoopError(f"the extracted core has no piece of {device}")
            named += pieces
        groups[group] = tuple(named)
    return groups


def noise_figures(folder, frequency=1e3, schematic=transfer.CORE, wanted=NOISE_GROUPS):
    names, values = read_raw(Path(folder) / "noise1.raw")
    at = np.flatnonzero(np.isclose(vector(names, values, "frequency").real, frequency, rtol=1e-3))
    if len(at) != 1:
        raise LoopError(f"the noise run has no point at {frequency:g} Hz")
    values = values[:, at]
    output = abs(vector(names, values, "onoise_spectrum")[0])
    referred = abs(vector(names, values, "inoise_spectrum")[0])
    if not (0 < output < np.inf and 0 < referred < np.inf):
        raise LoopError(f"the noise run's spectra are {output:g} at the output and {referred:g} at the input, "
                        "so they give no gain to refer the shares by")
    gain = output / referred
    totals = device_totals(names, values)

    # Rg's thermal noise comes from the kit's r3_cmc model, not ngspice's own resistor, so the run must show it.
    thermal = [name for name in names if NOISE_GROUPS["rg"][0] in name and name.endswith("body thermal noise")]
    if len(thermal) != 1 or not abs(vector(names, values, thermal[0])[0]) > 0:
        raise LoopError("Rg shows no body thermal noise in the noise run")

    groups = noise_groups(folder, schematic, wanted)
    return {f"noise_{group}_nv": 1e9 * share(totals, fragments, gain)[0] for group, fragments in groups.items()}


def main(arguments):
    benches = {"stability": stability_figures, "noise": noise_figures, "core": core_figures}
    if len(arguments) not in (1, 2) or arguments[0] not in benches:
        raise SystemExit(f"usage: python3 -m kaoina.loop {{{'|'.join(benches)}}} [folder]")
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no folder given and SIGNOFF_DIR is not set")
    figures = benches[arguments[0]](folder)
    for name, value in figures.items() if isinstance(figures, dict) else figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LoopError as error:
        raise SystemExit(f"kaoina.loop: {error}") from None
