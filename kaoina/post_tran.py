import math
import os
import sys
from pathlib import Path

import numpy as np

from kaoina.measure import MeasureError, columns, decibels, phasor, read_wrdata, resample

WAVES = "tran_waves.txt"
START = 0.25e-3
STOP = 1.25e-3
SIGNAL_HZ = 1e3
SIGNAL_V = 10e-3
TONE_HZ = 20e3
TONE_V = 100e-3
NOMINAL_GAIN = 100


def figures(waves, start=START, stop=STOP):
    time, output, differential, common = columns(waves, ("time", "output", "input", "common"), WAVES)

    # bench sanity
    signal = phasor(time, differential, SIGNAL_HZ, start, stop)
    tone = phasor(time, common, TONE_HZ, start, stop)
    for name, measured, nominal in (("signal", abs(signal), SIGNAL_V), ("tone", abs(tone), TONE_V)):
        if not 0.8 * nominal < measured < 1.2 * nominal:
            raise MeasureError(f"the input {name} is {measured * 1e3:.4g} mV, not the bench's {nominal * 1e3:g} mV")

    # gain at 1 kHz
    gain = phasor(time, output, SIGNAL_HZ, start, stop) / signal
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    if abs(phase) > 90:
        raise MeasureError(f"OUT - REF is inverted against INP - INN (phase {phase:.1f} deg at 1 kHz)")

    # tone at the output
    residue = abs(phasor(time, output, TONE_HZ, start, stop))
    if residue == 0:
        raise MeasureError("the output holds no 20 kHz term at all")

    # The signal moves the operating points of A1 and A2 apart, which modulates their
    # tone rejection and puts products at 19 and 21 kHz next to the tone's own term.
    sideband = max(abs(phasor(time, output, TONE_HZ + offset, start, stop)) for offset in (-SIGNAL_HZ, SIGNAL_HZ))

    # distortion, for the swing check with an input offset
    fundamental = abs(phasor(time, output, SIGNAL_HZ, start, stop))
    harmonics = math.hypot(*(abs(phasor(time, output, k * SIGNAL_HZ, start, stop)) for k in (2, 3)))

    return {
        "gain_db": decibels(gain),
        "distortion_db": decibels(harmonics / fundamental),
        "gain_phase_deg": phase,
        "tone_residue_uv": residue / NOMINAL_GAIN * 1e6,
        "tone_rejection_db": decibels(abs(tone) * abs(gain) / residue),
        "tone_sideband_uv": sideband / NOMINAL_GAIN * 1e6,
    }


def chopped(waves, start=START, stop=STOP):
    """The tran figures over the chopped window, with the share of phase 1 and the ripple at OUT."""
    results = figures(waves, start, stop)
    time, output, first, second = columns(waves, ("time", "output", "phase1", "phase2"), WAVES)

    # chopping check
    # A clock generator stuck in one phase would pass every figure as the unchopped mode.
    grid, first = resample(time, first, start, stop, 200_000)
    second = resample(time, second, start, stop, 200_000)[1]
    share = np.mean(first > second)
    if not 0.4 < share < 0.6:
        raise MeasureError(f"phase 1 holds {share:.3f} of the window, so the amplifier is not chopping")

    # ripple, what is left at OUT once the signal and the tone are taken out
    left = resample(time, output, start, stop, 200_000)[1]
    for frequency in (SIGNAL_HZ, TONE_HZ):
        left = left - np.real(phasor(time, output, frequency, start, stop) * np.exp(2j * math.pi * frequency * grid))
    results["ripple_mv"] = 1e3 * (np.max(left) - np.min(left))
    results["phase1_share"] = share
    return results


def main(arguments=()):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post_tran: SIGNOFF_DIR is not set")
    mode = list(arguments) or ["plain"]
    if mode not in (["plain"], ["chopped"]):
        sys.exit("usage: python3 -m kaoina.post_tran [plain|chopped]")
    try:
        waves = read_wrdata(Path(folder) / WAVES)
        results = figures(waves) if mode == ["plain"] else chopped(waves)
    except MeasureError as error:
        sys.exit(f"post_tran: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
