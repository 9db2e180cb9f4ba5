import math

import numpy as np
import pytest

from kaoina import recovery
from kaoina.measure import MeasureError

RISE, FALL, STOP = 0.4e-3, 1.2e-3, 2.0e-3


def mode_waves(step_on=0.1, step_off=-0.05, tau_on=20e-6, tau_off=50e-6, ripple=40e-3):
    """OUT = 100 input plus an offset step that decays after each edge, with a chop ripple while CHOP is high."""
    time = np.arange(0, STOP + 1e-9, 5e-9)
    differential = 10e-3 * np.sin(2 * math.pi * 1e3 * time)
    chopped = (time > RISE) & (time < FALL)
    offset = np.where(time > RISE, step_on * np.exp(-(time - RISE) / tau_on), 0.0)
    offset = offset + np.where(time > FALL, step_off * np.exp(-(time - FALL) / tau_off), 0.0)
    ripple = np.where(chopped, ripple * (((time % 5e-6) < 2.5e-6) - 0.5), 0.0)
    return {"time": time, "output": 100 * differential + 0.3 + offset + ripple,
            "input": differential, "mode": 3.3 * chopped}


def test_recovery_reads_each_decay():
    figures = recovery.figures(mode_waves())
    # Ten times the band is 0.1 V, so the first edge takes tau ln 10, less half the averaging window.
    assert figures["recovery_chop_on_us"] == pytest.approx(20 * math.log(10) + 2.5, abs=0.5)
    assert figures["recovery_chop_off_us"] == pytest.approx(50 * math.log(5) + 2.5, abs=0.5)


@pytest.mark.parametrize("tau_on, tau_off", [(10e-6, 40e-6), (40e-6, 10e-6)])
def test_recovery_keeps_each_edge_apart(tau_on, tau_off):
    figures = recovery.figures(mode_waves(tau_on=tau_on, tau_off=tau_off))
    assert figures["recovery_chop_on_us"] == pytest.approx(1e6 * tau_on * math.log(10) + 2.5, abs=0.5)
    assert figures["recovery_chop_off_us"] == pytest.approx(1e6 * tau_off * math.log(5) + 2.5, abs=0.5)


def test_recovery_within_the_band_is_zero():
    assert recovery.figures(mode_waves(step_on=5e-3, step_off=0.0))["recovery_chop_on_us"] == 0.0


def test_recovery_that_never_settles_fails():
    with pytest.raises(MeasureError, match="still"):
        recovery.figures(mode_waves(step_off=-0.2, tau_off=1e-3))


def test_recovery_needs_both_edges():
    waves = mode_waves()
    waves["mode"] = np.where(waves["time"] > RISE, 3.3, 0.0)
    with pytest.raises(MeasureError, match="rise once and fall once"):
        recovery.figures(waves)


def test_recovery_refuses_a_wrong_gain():
    waves = mode_waves()
    waves["input"] = -waves["input"]
    with pytest.raises(MeasureError, match="gain"):
        recovery.figures(waves)


def test_recovery_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        recovery.main()


def test_recovery_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="recovery: "):
        recovery.main()
