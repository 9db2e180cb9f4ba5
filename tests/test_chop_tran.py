import math
from pathlib import Path

import numpy as np
import pytest

from kaoina import chop_tran
from kaoina.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def record(second=0.0, third=0.0, chop=20e-3, spur=0.0, gain=100.0, stop=1.25e-3, step=10e-9):
    """A chopped record: 1 kHz signal with set harmonics, the 20 kHz tone's residue, a square chop ripple."""
    rng = np.random.default_rng(3)
    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    time[1:-1] += rng.uniform(-0.4, 0.4, count - 1) * step
    signal = 10e-3 * np.cos(2 * math.pi * 1e3 * time + 0.3)
    first = (time % 5e-6) < 2.5e-6
    output = (0.02 + gain * signal
              + second * np.cos(2 * math.pi * 2e3 * time)
              + third * np.cos(2 * math.pi * 3e3 * time + 0.5)
              + 300e-6 * np.cos(2 * math.pi * 20e3 * time + 1.1)
              + spur * np.cos(2 * math.pi * 37e3 * time)
              + chop * (first - 0.5))
    return {"time": time, "output": output, "input": signal,
            "common": 1.65 + 0.1 * np.cos(2 * math.pi * 20e3 * time),
            "phase1": 3.3 * first, "phase2": 3.3 * ~first}


def test_harmonics_read_in_dbc():
    figures, _ = chop_tran.spectrum_figures(record(second=1e-3, third=0.1e-3))
    # 1 mV and 0.1 mV against 1 V
    assert figures["harmonic_2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["harmonic_3_db"] == pytest.approx(-80, abs=0.5)
    assert figures["harmonic_4_db"] < -100


def test_chop_line_of_a_square_ripple():
    # A square wave of peak to peak a has a fundamental of 2a/pi and a third harmonic of a third of that.
    figures, _ = chop_tran.spectrum_figures(record(chop=20e-3))
    assert figures["chop_line_mv"] == pytest.approx(2 * 20 / math.pi, rel=0.02)
    assert figures["chop_line_3_mv"] == pytest.approx(2 * 20 / math.pi / 3, rel=0.05)


def test_spur_finds_the_largest_line():
    figures, _ = chop_tran.spectrum_figures(record(spur=10e-3))
    assert figures["spur_khz"] == pytest.approx(37, abs=0.01)
    assert figures["spur_db"] == pytest.approx(-40, abs=0.2)
    figures, _ = chop_tran.spectrum_figures(record())
    assert figures["spur_khz"] == pytest.approx(20, abs=0.01)


def test_spectrum_refuses_a_short_record():
    with pytest.raises(MeasureError, match="short of the window"):
        chop_tran.spectrum_figures(record(stop=1e-3))


def test_spectrum_refuses_a_silent_output():
    waves = record()
    waves["output"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no 1 kHz term"):
        chop_tran.spectrum_figures(waves)


def write(folder, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / "tran_waves.txt", table, header=" ".join(names), comments="", fmt="%.12g")


def test_main_prints_tran_and_spectrum_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(step=20e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    chop_tran.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(40, abs=0.01)
    assert float(printed["ripple_mv"]) == pytest.approx(20, rel=0.05)
    assert {"distortion_db", "tone_rejection_db", "harmonic_2_db", "chop_line_mv", "spur_db"} <= set(printed)
    assert (tmp_path / "chop_spectrum.txt").is_file()


@pytest.mark.parametrize("folder", [None, "measure_empty", "measure_garbled", "measure_short"])
def test_main_fails_without_good_waveforms(folder, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / folder if folder else tmp_path))
    with pytest.raises(SystemExit) as stop:
        chop_tran.main()
    assert str(stop.value.code).startswith("chop_tran: ")
