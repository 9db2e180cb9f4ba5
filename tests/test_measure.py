import math
from pathlib import Path

import numpy as np
import pytest

from kaoina import post_tran
from kaoina.measure import MeasureError, amplitude_spectrum, decibels, phasor, read_wrdata, resample

CASES = Path(__file__).parent / "cases"


def jittered_time(stop=3e-3, step=0.5e-6, seed=7):
    """Transient-like time points: a nominal step with up to 40 % jitter."""
    rng = np.random.default_rng(seed)
    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    time[1:-1] += rng.uniform(-0.4, 0.4, count - 1) * step
    return time


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def waves(gain=100.0, signal=10e-3, common=0.1, residue=300e-6, lower=0.0, upper=0.0, second=1e-6, third=0.0,
          lag=0.0):
    time = jittered_time(stop=post_tran.STOP)
    differential = tone(time, 1e3, signal, 0.3)
    output = (
        0.02
        + gain * tone(time, 1e3, signal, 0.3 - lag)
        + tone(time, 2e3, second, 0.7)
        + tone(time, 3e3, third, 0.2)
        + tone(time, 20e3, residue, 1.1)
        + tone(time, 19e3, lower)
        + tone(time, 21e3, upper)
    )
    return {
        "time": time,
        "output": output,
        "input": differential,
        "common": 1.65 + tone(time, 20e3, common),
    }


def write_waves(folder, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / post_tran.WAVES, table, fmt="% .10e", header=" ".join(names), comments=" ")


# reader

def test_reader_keeps_names_and_values():
    columns = read_wrdata(CASES / "measure_waves.txt")
    assert list(columns) == ["time", "output", "input", "common"]
    assert len(columns["time"]) == 5
    assert columns["output"][1] == pytest.approx(-3.9450090972e-04)
    assert columns["common"][3] == pytest.approx(1.65)


def test_reader_takes_another_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency cmrr_db\n 1.0 90.5\n 10.0 90.25\n")
    columns = read_wrdata(path, scale="frequency")
    assert columns["cmrr_db"].tolist() == [90.5, 90.25]
    with pytest.raises(MeasureError, match="no header"):
        read_wrdata(path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("measure_absent.txt", "cannot read"),
        ("measure_empty/tran_waves.txt", "empty"),
        ("measure_garbled/tran_waves.txt", "line 4"),
        ("measure_headless.txt", "no header"),
        ("measure_not_number.txt", "not a number"),
        ("measure_nan.txt", "not finite"),
        ("measure_backwards.txt", "backwards"),
        ("measure_repeated.txt", "repeats a column"),
        ("measure_one_row.txt", "1 data rows"),
    ],
)
def test_reader_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# resampling and Fourier terms

def test_resample_is_uniform_and_exact_on_a_line():
    time = jittered_time(stop=1e-3, step=7e-6)
    grid, values = resample(time, 3 * time - 1, 0.2e-3, 0.8e-3, 600)
    assert len(grid) == 600
    assert np.allclose(np.diff(grid), 1e-6)
    assert grid[-1] < 0.8e-3
    assert np.allclose(values, 3 * grid - 1)


def test_resample_keeps_the_later_of_two_equal_time_points():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    grid, values = resample(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.0, 2.0, 4)
    assert np.allclose(values, [0.0, 0.5, 1.0, 1.0])


def test_resample_refuses_a_window_past_the_data():
    time = jittered_time(stop=1e-3)
    with pytest.raises(MeasureError, match="short of the window"):
        resample(time, time, 0.5e-3, 1.5e-3, 100)


def test_phasor_separates_signal_and_tone_on_a_nonuniform_grid():
    time = jittered_time()
    values = 0.2 + tone(time, 1e3, 1.5, 0.4) + tone(time, 20e3, 0.05, -math.pi / 2)

    signal = phasor(time, values, 1e3, 1e-3, 3e-3)
    assert abs(signal) == pytest.approx(1.5, rel=1e-3)
    assert np.angle(signal) == pytest.approx(0.4, abs=1e-3)

    ripple = phasor(time, values, 20e3, 1e-3, 3e-3)
    assert abs(ripple) == pytest.approx(0.05, rel=5e-3)
    assert np.angle(ripple) == pytest.approx(-math.pi / 2, abs=5e-3)


def test_phasor_of_an_inverted_signal_turns_by_half_a_turn():
    time = jittered_time()
    upright = phasor(time, tone(time, 1e3, 1.0, 0.4), 1e3, 1e-3, 3e-3)
    inverted = phasor(time, -tone(time, 1e3, 1.0, 0.4), 1e3, 1e-3, 3e-3)
    assert inverted == pytest.approx(-upright, rel=1e-9)
    assert abs(np.angle(inverted / upright)) == pytest.approx(math.pi, abs=1e-6)


def test_resample_refuses_an_empty_window():
    time = jittered_time(stop=1e-3)
    with pytest.raises(MeasureError, match="empty window"):
        resample(time, time, 0.5e-3, 0.5e-3, 100)
    with pytest.raises(MeasureError, match="empty window"):
        resample(time, time, 0.6e-3, 0.5e-3, 100)


def test_phasor_needs_whole_periods():
    time = jittered_time()
    with pytest.raises(MeasureError, match="whole number of periods"):
        phasor(time, tone(time, 1e3, 1.0), 1e3, 1e-3, 2.5e-3)


def test_phasor_needs_samples_to_resolve_the_frequency():
    time = np.linspace(0, 3e-3, 200)
    with pytest.raises(MeasureError, match="too few"):
        phasor(time, tone(time, 20e3, 1.0), 20e3, 1e-3, 3e-3)


def test_decibels_of_known_ratios():
    assert decibels(100) == pytest.approx(40)
    assert decibels(-100) == pytest.approx(40)
    assert decibels(0.5) == pytest.approx(-6.0206, abs=1e-4)


# figures of the tran bench

def test_figures_of_a_known_front_end():
    results = post_tran.figures(waves(gain=80.0))
    assert results["gain_db"] == pytest.approx(20 * math.log10(80), abs=2e-3)
    assert results["gain_phase_deg"] == pytest.approx(0, abs=0.05)
    assert results["tone_residue_uv"] == pytest.approx(3.0, rel=5e-3)
    assert results["tone_rejection_db"] == pytest.approx(20 * math.log10(0.1 * 80 / 300e-6), abs=0.05)


@pytest.mark.parametrize("lag_deg", [30.0, -30.0])
def test_gain_phase_follows_the_output(lag_deg):
    results = post_tran.figures(waves(lag=math.radians(lag_deg)))
    assert results["gain_phase_deg"] == pytest.approx(-lag_deg, abs=0.05)
    assert results["gain_db"] == pytest.approx(40, abs=2e-3)


def test_figures_use_the_settled_window_only():
    # The output is dead until just before the window, as if still powering up.
    columns = waves(gain=80.0)
    columns["output"] = np.where(columns["time"] < 0.2e-3, 0.0, columns["output"])
    results = post_tran.figures(columns)
    assert results["gain_db"] == pytest.approx(20 * math.log10(80), abs=2e-3)
    assert results["tone_residue_uv"] == pytest.approx(3.0, rel=5e-3)


@pytest.mark.parametrize("residue, rejection_db", [(150e-6, 20 * math.log10(0.1 * 100 / 150e-6)),
                                                   (600e-6, 20 * math.log10(0.1 * 100 / 600e-6))])
def test_tone_rejection_falls_as_the_residue_grows(residue, rejection_db):
    results = post_tran.figures(waves(residue=residue))
    assert results["tone_rejection_db"] == pytest.approx(rejection_db, abs=0.05)
    assert results["tone_residue_uv"] == pytest.approx(residue * 1e4, rel=5e-3)


def test_distortion_of_the_second_harmonic_alone():
    results = post_tran.figures(waves(gain=50.0, second=1e-3))
    assert results["distortion_db"] == pytest.approx(20 * math.log10(1e-3 / 0.5), abs=0.02)


@pytest.mark.parametrize("second, third", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_distortion_adds_second_and_third_harmonics(second, third):
    # 5 mV of harmonics against a 1 V fundamental
    results = post_tran.figures(waves(gain=100.0, second=second, third=third))
    assert results["distortion_db"] == pytest.approx(20 * math.log10(5e-3), abs=0.02)


@pytest.mark.parametrize("lower, upper", [(500e-6, 200e-6), (200e-6, 500e-6)])
def test_figures_take_the_larger_sideband(lower, upper):
    results = post_tran.figures(waves(lower=lower, upper=upper))
    assert results["tone_sideband_uv"] == pytest.approx(5.0, rel=5e-3)
    assert results["tone_residue_uv"] == pytest.approx(3.0, rel=5e-3)


def test_figures_refuse_an_inverted_output():
    with pytest.raises(MeasureError, match="inverted"):
        post_tran.figures(waves(gain=-100.0))


@pytest.mark.parametrize("change", [{"signal": 0.0}, {"signal": 20e-3}, {"common": 0.0}])
def test_figures_refuse_a_broken_bench(change):
    with pytest.raises(MeasureError, match="not the bench's"):
        post_tran.figures(waves(**change))


@pytest.mark.parametrize("name", ["output", "input", "common", "time"])
def test_figures_refuse_missing_columns(name):
    columns = waves()
    del columns[name]
    with pytest.raises(MeasureError, match=name):
        post_tran.figures(columns)


def test_figures_refuse_a_run_that_stopped_early():
    columns = {name: values[: len(values) // 2] for name, values in waves().items()}
    with pytest.raises(MeasureError, match="short of the window"):
        post_tran.figures(columns)


# post script

def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path, waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_tran.main()

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"gain_db", "distortion_db", "gain_phase_deg", "tone_residue_uv", "tone_rejection_db",
                            "tone_sideband_uv"}
    assert float(printed["gain_db"]) == pytest.approx(40, abs=2e-3)
    assert float(printed["tone_residue_uv"]) == pytest.approx(3.0, rel=5e-3)


@pytest.mark.parametrize("folder", [None, "measure_empty", "measure_garbled", "measure_short"])
def test_main_fails_without_good_waveforms(folder, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / folder if folder else tmp_path))
    with pytest.raises(SystemExit) as stop:
        post_tran.main()
    assert stop.value.code not in (0, None)
    assert str(stop.value.code).startswith("post_tran: ")


def test_main_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        post_tran.main()


def test_spectrum_reads_tone_amplitudes_on_their_bins():
    time = np.linspace(0, 0.1, 100001)
    values = 0.5 + 1.0 * np.cos(2 * math.pi * 1e3 * time) + 2e-3 * np.sin(2 * math.pi * 20e3 * time)
    frequency, amplitude = amplitude_spectrum(time, values, 0.02, 0.1)
    assert frequency[1] == pytest.approx(12.5)

    def at(where):
        return amplitude[np.argmin(np.abs(frequency - where))]

    assert at(1e3) == pytest.approx(1.0, rel=1e-3)
    assert at(20e3) == pytest.approx(2e-3, rel=5e-3)
    assert at(2e3) < 1e-9
    assert amplitude[0] < 1e-9


def test_spectrum_refuses_a_window_past_the_data():
    time = np.linspace(0, 0.01, 1001)
    with pytest.raises(MeasureError):
        amplitude_spectrum(time, np.zeros_like(time), 0.0, 0.02)


def test_spectrum_needs_samples():
    time = np.linspace(0, 0.01, 11)
    with pytest.raises(MeasureError, match="too few"):
        amplitude_spectrum(time, np.zeros_like(time), 0.0, 0.01)


# chopped transient

def chopped_waves(ripple=40e-3, share=0.5, gain=100.0):
    """The tran waves over the chopped window, with phases at 200 kHz and a square ripple of that peak to peak."""
    columns = waves(gain=gain)
    time = columns["time"] = jittered_time(stop=1.25e-3, step=20e-9)
    columns["input"] = tone(time, 1e3, 10e-3, 0.3)
    columns["common"] = 1.65 + tone(time, 20e3, 0.1)
    first = (time % 5e-6) < share * 5e-6
    columns["output"] = 0.02 + gain * tone(time, 1e3, 10e-3, 0.3) + tone(time, 20e3, 300e-6, 1.1) + ripple * (first - 0.5)
    columns["phase1"] = 3.3 * first
    columns["phase2"] = 3.3 * ~first
    return columns


def test_chopped_reads_gain_and_ripple():
    results = post_tran.chopped(chopped_waves())
    assert results["gain_db"] == pytest.approx(40, abs=0.01)
    assert results["ripple_mv"] == pytest.approx(40, rel=0.03)
    assert results["phase1_share"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("ripple", [10e-3, 80e-3])
def test_chopped_ripple_scales(ripple):
    assert post_tran.chopped(chopped_waves(ripple=ripple))["ripple_mv"] == pytest.approx(1e3 * ripple, rel=0.03)


@pytest.mark.parametrize("share", [1.0, 0.0])
def test_chopped_refuses_a_held_phase(share):
    with pytest.raises(MeasureError, match="not chopping"):
        post_tran.chopped(chopped_waves(share=share))


def test_chopped_needs_the_phases():
    columns = chopped_waves()
    del columns["phase2"]
    with pytest.raises(MeasureError, match="phase2"):
        post_tran.chopped(columns)
