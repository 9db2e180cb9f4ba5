"""Figures of the 1.25 ms chopped transient: the tran figures, the ripple and the output spectrum."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kaoina.measure import MeasureError, amplitude_spectrum, columns, decibels, phasor, read_wrdata
from kaoina.post_tran import SIGNAL_HZ, START, STOP, WAVES, chopped

SPECTRUM = "chop_spectrum.txt"
HARMONICS = (2, 3, 4, 5)
CHOP_HZ = 200e3
SPUR_BAND = (1.5e3, 100e3)


def spectrum_figures(waves, start=START, stop=STOP, chop_hz=CHOP_HZ):
    """Harmonics of the 1 kHz signal, the chop lines and the largest spur at OUT - REF."""
    time, output = columns(waves, ("time", "output"), WAVES)
    signal = phasor(time, output, SIGNAL_HZ, start, stop)
    fundamental = abs(signal)
    if fundamental == 0:
        raise MeasureError("the output holds no 1 kHz term at all")

    figures = {}
    for order in HARMONICS:
        line = abs(phasor(time, output, order * SIGNAL_HZ, start, stop))
        figures[f"harmonic_{order}_db"] = decibels(line / fundamental) if line > 0 else -math.inf
    figures["chop_line_mv"] = 1e3 * abs(phasor(time, output, chop_hz, start, stop))
    figures["chop_line_3_mv"] = 1e3 * abs(phasor(time, output, 3 * chop_hz, start, stop))

    # largest line in the band other than the signal
    # The signal is taken out first, because the Hann window spreads it into the next bin.
    rest = output - np.real(signal * np.exp(2j * math.pi * SIGNAL_HZ * np.asarray(time)))
    frequency, amplitude = amplitude_spectrum(time, rest, start, stop)
    band = (frequency >= SPUR_BAND[0]) & (frequency <= SPUR_BAND[1])
    if not np.any(band):
        raise MeasureError("the spectrum has no bin between 1.5 and 100 kHz")
    peak = np.argmax(np.where(band, amplitude, -1.0))
    figures["spur_db"] = decibels(amplitude[peak] / fundamental)
    figures["spur_khz"] = frequency[peak] / 1e3
    return figures, (frequency, amplitude)


def main(arguments=()):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("chop_tran: SIGNOFF_DIR is not set")
    if arguments:
        sys.exit("usage: python3 -m kaoina.chop_tran")
    try:
        waves = read_wrdata(Path(folder) / WAVES)
        results = chopped(waves)
        spectrum, (frequency, amplitude) = spectrum_figures(waves)
    except MeasureError as error:
        sys.exit(f"chop_tran: {error}")
    results.update(spectrum)

    np.savetxt(Path(folder) / SPECTRUM, np.column_stack((frequency, amplitude)),
               header="frequency_hz amplitude_v of OUT - REF less its 1 kHz term", fmt="%.6g")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
