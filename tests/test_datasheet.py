import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaoina import datasheet
from kaoina.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# load range

def test_margins_by_load_from_runs():
    margins = datasheet.margins_by_load(CASES / "datasheet_load" / "typ")
    assert margins["a3"] == pytest.approx({1.0: 70, 5.0: 60, 20.0: 50}, abs=0.1)
    assert margins["a3_loop"] == pytest.approx({1.0: 75, 5.0: 70, 20.0: 65}, abs=0.1)


def test_load_limit_by_hand():
    # 60 deg at 5 pF and 50 deg at 20 pF put 55 deg half way on a log scale, at 10 pF
    limit, bounded = datasheet.load_limit([1, 5, 20], [70, 60, 50])
    assert bounded
    assert limit == pytest.approx(10, rel=1e-9)


def test_load_limit_held_over_sweep():
    assert datasheet.load_limit([1, 5, 20], [70, 60, 56]) == (20, False)


def test_load_limit_first_break_counts():
    # a margin that recovers at a larger load does not extend the range
    limit, bounded = datasheet.load_limit([1, 5, 20, 50], [70, 50, 60, 40])
    assert bounded
    assert 1 < limit < 5


@pytest.mark.parametrize("loads, margins", [([1, 5], [50, 60]), ([5, 1], [70, 60]), ([1, 5], [70]),
                                            ([1, 5], [70, float("nan")]), ([0, 5], [70, 60])])
def test_load_limit_bad_input_raises(loads, margins):
    with pytest.raises(MeasureError):
        datasheet.load_limit(loads, margins)


@pytest.mark.parametrize("order", [("typ", "slow_cold"), ("slow_cold", "typ")])
def test_worst_over_corners_either_order(order):
    margins = {"typ": {1: 70.0, 5: 60.0}, "slow_cold": {1: 68.0, 5: 62.0}}
    worst = datasheet.worst_over_corners({corner: margins[corner] for corner in order})
    assert worst == {1: (68.0, "slow_cold"), 5: (60.0, "typ")}


def test_worst_over_corners_needs_equal_loads():
    with pytest.raises(MeasureError, match="other loads"):
        datasheet.worst_over_corners({"typ": {1: 70.0, 5: 60.0}, "slow_cold": {1: 68.0}})


def test_load_summary():
    lines = datasheet.load_summary(CASES / "datasheet_load", corners=("typ", "slow_cold"))
    # slow_cold is worst: 58 deg at 5 pF and 40 deg at 20 pF cross 55 deg at 5 * 4^(1/6) pF
    assert "a3_load_range: 55 deg at every corner up to 6.3 pF" in lines
    assert "a3_loop_load_range: 55 deg at every corner up to 17.8 pF" in lines


def test_load_summary_missing_corner_raises():
    with pytest.raises(MeasureError, match="fast_hot"):
        datasheet.load_summary(CASES / "datasheet_load", corners=("typ", "fast_hot"))


def test_load_run_without_current_partner_raises():
    with pytest.raises(MeasureError, match="partner"):
        datasheet.margins_by_load(CASES / "datasheet_load_lonely")


def test_load_post_names():
    lines = datasheet.load_post(CASES / "datasheet_load" / "typ")
    assert "pm_a3_5p_deg = 60" in lines
    assert "load_max_a3_pf = 10" in lines
    assert "load_held_a3_loop_pf = 20" in lines


def test_label():
    assert [datasheet.label(value) for value in (0.5, 5, 50, 1e3, 20e3)] == ["0p5", "5", "50", "1k", "20k"]


# supply rejection

def test_psrr_by_hand():
    assert datasheet.psrr_db([100], [0.01]) == pytest.approx([80])
    assert datasheet.psrr_db([0.01j], [100]) == pytest.approx([-80])


@pytest.mark.parametrize("gain_diff, gain_supply", [([100, 100], [0.01]), ([100], [0]), ([100], [np.nan])])
def test_psrr_bad_gains_raise(gain_diff, gain_supply):
    with pytest.raises(MeasureError):
        datasheet.psrr_db(gain_diff, gain_supply)


def test_psrr_figures_from_run():
    # 100 over 1e-4 (1 + j f / 1 kHz): 120 dB less 10 log(1 + (f / 1 kHz)^2)
    lines = datasheet.psrr_post(CASES / "datasheet_psrr")
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    for frequency in (50, 1e3, 20e3, 100e3):
        expected = 120 - 10 * math.log10(1 + (frequency / 1e3) ** 2)
        assert figures[f"psrr_{datasheet.label(frequency)}_db"] == pytest.approx(expected, abs=0.01)
    assert figures["psrr_min_db"] == pytest.approx(80, abs=0.01)
    assert figures["psrr_min_khz"] == pytest.approx(100)


@pytest.mark.parametrize("dip_at", [0, -1])
def test_psrr_least_at_either_end(dip_at):
    frequency = np.logspace(1, 6, 51)
    psrr = np.full(51, 100.0)
    psrr[dip_at] = 0.0
    figures = datasheet.psrr_figures(frequency, psrr, band=(10, 1e6))
    assert figures["psrr_min_db"] == 0
    assert figures["psrr_min_khz"] == pytest.approx(frequency[dip_at] / 1e3)


def test_psrr_least_inside_band_only():
    frequency = np.logspace(1, 6, 51)
    psrr = np.full(51, 100.0)
    psrr[0] = 10.0
    psrr[-1] = 20.0
    psrr[25] = 90.0
    figures = datasheet.psrr_figures(frequency, psrr, band=(50, 100e3))
    assert figures["psrr_min_db"] == pytest.approx(90)
    assert figures["psrr_min_khz"] == pytest.approx(frequency[25] / 1e3)


def test_psrr_sweep_short_of_band_raises():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError, match="does not cover"):
        datasheet.psrr_figures(frequency, np.full(41, 100.0))


def test_psrr_summary_worst_sample():
    lines = datasheet.psrr_summary(CASES / "datasheet_psrr_samples", corners=("typ", "slow_hot"))
    assert "psrr_worst_sample_db = 70 at typ" in lines
    assert any(line.startswith("slow_hot") and "74.0 dB at 100 kHz  slow_hot_sample_1" in line for line in lines)


def test_psrr_summary_worst_sample_other_order():
    lines = datasheet.psrr_summary(CASES / "datasheet_psrr_samples", corners=("slow_hot", "typ"))
    assert lines[-1] == "psrr_worst_sample_db = 70 at typ"


def test_psrr_summary_missing_corner_raises():
    with pytest.raises(MeasureError, match="fast_hot"):
        datasheet.psrr_summary(CASES / "datasheet_psrr_samples", corners=("typ", "fast_hot"))


def test_psrr_run_without_supply_gain_raises():
    with pytest.raises(MeasureError, match="gain_supply"):
        datasheet.psrr_post(CASES / "datasheet_psrr_no_supply")


# overload recovery

def settling(level, tau, release=500.5e-6, stop=800e-6):
    time = np.linspace(0, stop, round(stop / 50e-9) + 1)
    output = np.where(time < 301e-6, 0.0, level)
    after = time >= release
    output[after] = level * np.exp(-(time[after] - release) / tau)
    drive = np.interp(time, [0, 300e-6, 301e-6, 500e-6, 501e-6, 1], [0, 0, 1, 1, 0, 0])
    return time, output, drive


def test_recovery_by_hand():
    time, output, drive = settling(1.6, 20e-6)
    release = datasheet.release_time(time, drive)
    assert release == pytest.approx(500.5e-6, abs=1e-9)
    recovery, final = datasheet.recovery_time(time, output, release, 0.01)
    assert recovery == pytest.approx(20e-6 * math.log(160), rel=1e-3)
    assert final == pytest.approx(0, abs=1e-5)


def test_recovery_doubles_with_time_constant():
    time, output, drive = settling(-1.6, 40e-6, stop=1.5e-3)
    recovery, _ = datasheet.recovery_time(time, output, datasheet.release_time(time, drive), 0.01)
    assert recovery == pytest.approx(40e-6 * math.log(160), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_release_is_the_falling_edge(sign):
    time, _, drive = settling(1.0, 5e-6)
    assert datasheet.release_time(time, sign * drive) == pytest.approx(500.5e-6, abs=1e-9)


def test_release_missing_raises():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="released"):
        datasheet.release_time(time, np.where(time > 3e-4, 1.0, 0.0))
    with pytest.raises(MeasureError, match="never leaves"):
        datasheet.release_time(time, np.zeros_like(time))


def test_recovery_unsettled_run_raises():
    time, output, drive = settling(1.6, 200e-6)
    with pytest.raises(MeasureError, match="still moves"):
        datasheet.recovery_time(time, output, datasheet.release_time(time, drive), 0.01)


def test_recovery_without_overload_raises():
    time, output, drive = settling(0.005, 20e-6)
    with pytest.raises(MeasureError, match="already within"):
        datasheet.recovery_time(time, output, datasheet.release_time(time, drive), 0.01)


def test_overload_post_from_run():
    lines = datasheet.overload_post(CASES / "datasheet_overload")
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["recovery_pos_us"] == pytest.approx(20 * math.log(160), rel=2e-3)
    assert figures["recovery_neg_us"] == pytest.approx(10 * math.log(160), rel=2e-3)
    assert figures["recovery_step_us"] == pytest.approx(5 * math.log(100), rel=2e-3)
    assert figures["held_neg_v"] == pytest.approx(-1.6)


def test_overload_post_garbled_raises():
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.overload_post(CASES / "datasheet_overload_garbled")


def test_overload_post_missing_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.overload_post(tmp_path)


# noise

def test_integrated_white_noise():
    frequency = np.logspace(0, 6, 61)
    # 100 nV/rtHz over 10 kHz is 10 uV rms
    assert datasheet.integrated_noise(frequency, np.full(61, 100e-9), 100, 10.1e3) == pytest.approx(10e-6, rel=1e-9)


def test_integrated_flicker_noise():
    frequency = np.logspace(0, 6, 61)
    density = 1e-6 / np.sqrt(frequency)
    # 1e-12 / f from 10 Hz to 20 kHz is 1e-12 ln(2000) V^2
    expected = math.sqrt(1e-12 * math.log(2000))
    assert datasheet.integrated_noise(frequency, density, 10, 20e3) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.5, 100), (10, 2e6), (100, 10)])
def test_integrated_noise_outside_sweep_raises(low, high):
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        datasheet.integrated_noise(frequency, np.full(61, 1e-8), low, high)


def test_noise_figures_from_run():
    figures = datasheet.noise_density_figures(*datasheet.noise_curve(CASES / "datasheet_noise"))
    # the case's density is 1 uV/rtHz over the root of f plus a floor of 20 nV/rtHz
    assert figures["noise_1k_nv"] == pytest.approx(math.hypot(1e3 / math.sqrt(1e3), 20), rel=1e-3)
    assert figures["noise_10_nv"] == pytest.approx(math.hypot(1e3 / math.sqrt(10), 20), rel=1e-3)
    expected = math.sqrt(1e-12 * math.log(2000) + (20e-9) ** 2 * (20e3 - 10))
    assert figures["noise_rms_10_20k_uv"] == pytest.approx(1e6 * expected, rel=0.01)


def test_noise_curve_missing_raises():
    with pytest.raises(MeasureError, match="no such raw file"):
        datasheet.noise_curve(CASES / "datasheet_load")


# mismatch spreads

def test_spread_by_hand():
    figures = datasheet.spread([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(5 / 3)
    assert figures["mean"] == pytest.approx(2.5)
    assert figures["sigma"] == pytest.approx(sigma)
    assert figures["low_3sigma"] == pytest.approx(2.5 - 3 * sigma)
    assert figures["high_3sigma"] == pytest.approx(2.5 + 3 * sigma)
    assert (figures["least"], figures["greatest"]) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("inf")], [[1.0, 2.0]]])
def test_spread_bad_samples_raise(values):
    with pytest.raises(MeasureError):
        datasheet.spread(values)


@pytest.mark.parametrize("order", [("typ", "slow_hot"), ("slow_hot", "typ")])
def test_worst_corner_either_order(order):
    least = {"typ": 85.0, "slow_hot": 80.0}
    assert datasheet.worst_corner({corner: least[corner] for corner in order}, lambda value: -value) \
        == ("slow_hot", 80.0)
    offset = {"typ": -2.0, "slow_hot": 1.5}
    assert datasheet.worst_corner({corner: offset[corner] for corner in order}, abs) == ("typ", -2.0)


def test_sample_figures_in_sample_order():
    offsets = datasheet.sample_figures(CASES / "datasheet_mismatch", "offset_mv")
    assert offsets == {"typ": [0.3, -0.5, 0.1], "slow_hot": [1.0, -0.2, 0.4]}


def test_mismatch_summary():
    lines = datasheet.mismatch_summary(CASES / "datasheet_mismatch", corners=("typ", "slow_hot"))
    # slow_hot: mean 0.4, sigma 0.6, so the band reaches 2.2 mV
    assert "offset_3sigma_worst_mv = 2.2 at slow_hot" in lines
    assert "cmrr_20k_worst_db = 80 at slow_hot" in lines
    assert "cmrr_dc_worst_db = 95 at slow_hot" in lines


@pytest.mark.parametrize("case, message", [("datasheet_mismatch_failed", "not a number"),
                                           ("datasheet_mismatch_twice", "2 lines")])
def test_sample_figures_bad_log_raises(case, message):
    with pytest.raises(MeasureError, match=message):
        datasheet.sample_figures(CASES / case, "offset_mv")


def test_sample_figures_gap_raises():
    with pytest.raises(MeasureError, match="are not 1 to 2"):
        datasheet.sample_figures(CASES / "datasheet_mismatch_gap", "offset_mv")


def test_mismatch_summary_missing_corner_raises():
    with pytest.raises(MeasureError, match="fast_cold"):
        datasheet.mismatch_summary(CASES / "datasheet_mismatch", corners=("typ", "fast_cold"))


# command line

def test_command_fails_on_missing_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kaoina.datasheet", "psrr", str(tmp_path)],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


# chopped noise estimate

def test_chopped_noise_keeps_a_white_floor():
    frequency = np.logspace(0, 6, 61)
    assert datasheet.chopped_noise(frequency, np.full(61, 30e-9)) == pytest.approx(30e-9, rel=1e-9)


def test_chopped_noise_leaves_flicker_out_of_band():
    frequency = np.logspace(0, 6, 61)
    density = np.hypot(1e-6 / np.sqrt(frequency), 20e-9)
    # at 200 kHz the flicker term is 2.2 nV/rtHz against the 20 nV/rtHz floor
    assert datasheet.chopped_noise(frequency, density) == pytest.approx(20e-9, rel=0.01)
    assert datasheet.chopped_noise(frequency, density) < 0.1 * density[np.argmin(abs(frequency - 10))]


@pytest.mark.parametrize("low, high", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_chopped_noise_weights_the_first_harmonic(low, high):
    frequency = np.logspace(0, 6, 61)
    density = np.where(frequency < 400e3, low, high)
    # 200 kHz carries 8/pi^2 of the power and the harmonics from 600 kHz the rest
    expected = math.sqrt(8 / math.pi ** 2 * low ** 2 + (1 - 8 / math.pi ** 2) * high ** 2)
    assert datasheet.chopped_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_chopped_noise_short_sweep_raises():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="chop frequency"):
        datasheet.chopped_noise(frequency, np.full(41, 1e-8))
