import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaoina import plots
from kaoina.measure import MeasureError

CASES = Path(__file__).parent / "cases"
GENERATED = ["plots_sweep/slow_hot_sample_0/cmrr_sweep.txt", "plots_sweep/slow_hot_sample_1/cmrr_sweep.txt",
             "plots_garbled/slow_hot_sample_0/cmrr_sweep.txt", "plots_model_waves.txt", "plots_model_waves_unnamed.txt"]


# worst sample

def test_samples_read_every_sweep():
    curves = plots.samples(CASES / "plots_sweep")
    assert sorted(curves) == ["slow_hot_sample_0", "slow_hot_sample_1"]
    frequency, rejection = curves["slow_hot_sample_1"]
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e6)
    assert rejection[0] == pytest.approx(90, abs=1e-4)


@pytest.mark.parametrize("frequency, worst", [(1e3, "slow_hot_sample_1"), (20e3, "slow_hot_sample_0")])
def test_worst_sample_at_a_frequency(frequency, worst):
    assert plots.worst_at(plots.samples(CASES / "plots_sweep"), frequency) == worst


@pytest.mark.parametrize("order", [0, 1])
def test_worst_sample_in_either_order(order):
    frequency = np.array([1e3, 1e4, 1e5])
    curves = [("first", (frequency, np.array([90.0, 80.0, 70.0]))), ("second", (frequency, np.array([90.0, 70.0, 80.0])))]
    if order:
        curves.reverse()
    assert plots.worst_at(dict(curves), 1e4) == "second"
    assert plots.worst_at(dict(curves), 1e5) == "first"


def test_no_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no cmrr_sweep samples"):
        plots.samples(tmp_path)


def test_garbled_sample_fails():
    with pytest.raises(MeasureError, match="not a number"):
        plots.samples(CASES / "plots_garbled")


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "plots_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from plots_cases.py's output"


def test_model_record_reads_its_table():
    frequency, model, carried = plots.read_rejection_record(CASES / "plots_model_record" / "typ_rejection.txt")
    assert list(frequency) == [1, 1000, 2e4, 1e6]
    assert model[2] == pytest.approx(83.56)
    assert carried[2] == pytest.approx(82.19)


@pytest.mark.parametrize("name, message", [
    ("swapped_rejection.txt", "difference column"),
    ("falling_rejection.txt", "rising in frequency"),
    ("empty_rejection.txt", "no rejection table"),
    ("absent_rejection.txt", "cannot read"),
])
def test_bad_model_records_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        plots.read_rejection_record(CASES / "plots_model_record" / name)


# model spectrum

SHOWN = {"signal": 1e3, "tone": 20e3}


def test_spectrum_levels_of_signal_and_tone():
    levels = plots.spectrum_levels(CASES / "plots_model_waves.txt", SHOWN, 0.0, 2e-3)
    assert levels["signal"] == pytest.approx(0.0, abs=0.01)
    assert levels["tone"] == pytest.approx(-60.0, abs=0.1)


def test_spectrum_levels_need_the_output_column():
    with pytest.raises(MeasureError, match="output"):
        plots.spectrum_levels(CASES / "plots_model_waves_unnamed.txt", SHOWN, 0.0, 2e-3)
    with pytest.raises(MeasureError):
        plots.spectrum_levels(CASES / "plots_model_waves_missing.txt", SHOWN, 0.0, 2e-3)


def test_spectrum_plot_is_written(tmp_path):
    plots.output_spectrum(CASES / "plots_model_waves.txt", tmp_path / "spectrum.png", 0.0, 2e-3)
    assert (tmp_path / "spectrum.png").stat().st_size > 1000
