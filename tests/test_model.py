import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaoina import model
from kaoina.measure import MeasureError, read_raw
from kaoina.model import ModelError
from kaoina.transfer import Device

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
FREQUENCY = np.logspace(0, 8, 81)


def two_poles(a0, fp1, fp2, tz=0.0, frequency=FREQUENCY):
    return model.open_loop(a0, fp1, fp2, frequency, tz)


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "model_cases.py")], check=True)
    assert (CASES / "model_parameters.json").is_file()


# open loop

@pytest.mark.parametrize("tz", [0.0, -8.3e-9, 2.8e-7])
def test_sweep_fit_returns_its_poles_and_zero(tz):
    a0, fp1, fp2, found = model.fit_sweep(FREQUENCY, two_poles(6.4e4, 20.0, 2.5e7, tz))
    assert (a0, fp1, fp2) == pytest.approx((6.4e4, 20.0, 2.5e7), rel=1e-6)
    assert found == pytest.approx(tz, abs=1e-13)


def test_second_pole_from_the_sweep():
    assert model.second_pole(FREQUENCY, two_poles(9.4e3, 150.0, 4.4e6)) == pytest.approx(4.4e6, rel=1e-5)


def test_second_pole_placed_a_decade_above_the_crossing_when_none_shows():
    # one pole: 1e5 / (1 + jf/10) crosses unity at 1 MHz
    assert model.second_pole(FREQUENCY, 1e5 / (1 + 1j * FREQUENCY / 10)) == pytest.approx(1e7, rel=1e-2)


def test_open_loop_fit_without_zero():
    a0, fp1, fp2, tz = model.fit_open_loop(FREQUENCY, two_poles(9.4e3, 150.0, 4.4e6), 4.4e6)
    assert (a0, fp1, fp2) == pytest.approx((9.4e3, 150.0, 4.4e6), rel=1e-5)
    assert tz == pytest.approx(0.0, abs=1e-11)


@pytest.mark.parametrize("tz", [-8.3e-9, 2.8e-7])
def test_open_loop_fit_is_exact_at_dc_and_20k(tz):
    response = two_poles(9.4e3, 150.0, 4.4e6, tz)
    a0, fp1, fp2, found = model.fit_open_loop(FREQUENCY, response, 4.4e6)
    assert (a0, fp1, fp2) == pytest.approx((9.4e3, 150.0, 4.4e6), rel=1e-5)
    assert found == pytest.approx(tz, rel=1e-3, abs=1e-11)
    rebuilt = model.open_loop(a0, fp1, fp2, [2e4], found)[0]
    assert rebuilt == pytest.approx(model.gain_at(FREQUENCY, response, 2e4), rel=1e-9)


def test_open_loop_fit_tells_a1_from_a2():
    first = model.fit_open_loop(FREQUENCY, two_poles(6.4e4, 20.0, 2.5e7), 2.5e7)
    second = model.fit_open_loop(FREQUENCY, two_poles(3.2e4, 40.0, 2.5e7), 2.5e7)
    assert first[0] == pytest.approx(2 * second[0], rel=1e-6)
    assert first[1] == pytest.approx(second[1] / 2, rel=1e-4)


def test_inverted_open_loop_fails():
    with pytest.raises(ModelError, match="inverted"):
        model.fit_open_loop(FREQUENCY, -two_poles(6.4e4, 20.0, 2.5e7), 2.5e7)


def test_open_loop_that_never_reaches_unity_is_refused():
    with pytest.raises(ModelError, match="above 1"):
        model.fit_sweep(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_unity_frequency_of_one_pole():
    # 1e5 / (1 + jf/10) crosses unity near 1 MHz
    response = 1e5 / (1 + 1j * FREQUENCY / 10)
    assert model.unity_frequency(FREQUENCY, response) == pytest.approx(1e6, rel=1e-3)


# common mode, noise, network

@pytest.mark.parametrize("a", [-4.05e-6, 4.4e-6])
def test_common_mode_fit_keeps_its_sign(a):
    s = 2j * math.pi * FREQUENCY
    gain = a + (-5.4e-10 / (2 * math.pi)) * s + -6.5e-16 * s * s
    found = model.fit_common_mode(FREQUENCY, gain)
    assert found[0] == pytest.approx(a, rel=1e-6)
    assert found[1] == pytest.approx(-5.4e-10 / (2 * math.pi), rel=1e-6)
    assert found[2] == pytest.approx(-6.5e-16, rel=1e-6)


@pytest.mark.parametrize("tz", [-1.14e-8, 1.46e-7])
def test_common_mode_fit_takes_out_the_open_loop_zero(tz):
    s = 2j * math.pi * FREQUENCY
    a, b, c = 1e-5, -1.3e-8, -3.9e-16
    gain = (a + b * s + c * s * s) / (1 + s * tz)
    assert model.fit_common_mode(FREQUENCY, gain, tz) == pytest.approx((a, b, c), rel=1e-6)

    # the zero taken the wrong way round moves k2 by about 2 b tz
    _, _, wrong = model.fit_common_mode(FREQUENCY, gain, -tz)
    assert abs(wrong - c) > 0.8 * abs(2 * b * tz)


# sweep of the model bench, which holds 20 kHz as a point
GRID = 2 * np.logspace(0, 8, 81)


def test_common_mode_fit_is_exact_at_the_lowest_point_and_20k():
    s = 2j * math.pi * GRID
    a, b, c, tz = 4.4e-6, -1.3e-8, -3.9e-16, -1.14e-8
    gain = (a + b * s + c * s * s) / (1 + s * tz)
    assert model.fit_common_mode(GRID, gain, tz) == pytest.approx((a, b, c), rel=1e-9)

    # a term in s^3 moves the quadratic, but 20 kHz stays exact
    bent = gain + 1e-22 * s ** 3 / (1 + s * tz)
    found = model.fit_common_mode(GRID, bent, tz)
    at = 2j * math.pi * 2e4
    assert found[0] + found[1] * at + found[2] * at * at == pytest.approx(a + b * at + c * at * at + 1e-22 * at ** 3, rel=1e-9)


def test_common_mode_fit_refuses_a_sweep_short_of_20k():
    with pytest.raises(ModelError, match="outside"):
        model.fit_common_mode(GRID[:30], np.full(30, 1e-6 + 0j))


def test_stage_error_from_the_pins():
    # out = H (e + Q vc) in a closed loop, with vc = 0.8 of the source
    gain = two_poles(4.5e4, 30.0, 1e7, frequency=GRID)
    error = -1.35e-5 + 1.3e-8j * GRID
    pin_error = 2e-6 + 1e-9j * GRID
    common = np.full(len(GRID), 0.8 + 0j)
    output = gain * (pin_error + error * common)
    found = model.stage_error(GRID, output, pin_error, common, gain)
    assert found == pytest.approx(error, rel=1e-9)
    assert model.stage_error(GRID, output, pin_error, 2 * common, gain) == pytest.approx(error / 2, rel=1e-9)
    with pytest.raises(ModelError, match="zero"):
        model.stage_error(GRID, output, pin_error, 0 * common, gain)


# A1's pins in the closed-loop copy: the pin at 1 V, the error nearly in quadrature
PIN = np.full(len(GRID), 1.0 - 2e-4j)
ERROR = -3.4e-4 + 0.0128j * GRID / 2e4


def pin_current(capacitance, coupling, error=ERROR):
    return 2j * math.pi * GRID * (capacitance * PIN + coupling * error)


def test_pin_coupling_of_a_known_pin():
    found = model.pin_coupling(GRID, pin_current(1.1487e-12, 3.035e-13), PIN, ERROR)
    assert found == pytest.approx((1.1487e-12, 3.035e-13), rel=1e-9)


def test_pin_coupling_of_a_plain_capacitor():
    assert model.pin_coupling(GRID, pin_current(2.2e-12, 0.0), PIN, ERROR) == pytest.approx((2.2e-12, 0.0), abs=1e-24)


@pytest.mark.parametrize("sign", [1, -1])
def test_pin_coupling_of_the_inverting_pin(sign):
    """The inverting pin draws s (c v - d e), so the bench passes -e and reads d back."""
    found = model.pin_coupling(GRID, pin_current(1.1354e-12, -sign * 3.372e-13), PIN, -ERROR)
    assert found == pytest.approx((1.1354e-12, sign * 3.372e-13), rel=1e-9)


def test_pin_coupling_tells_a1_from_a2():
    a1 = model.pin_coupling(GRID, pin_current(1.1354e-12, 3.372e-13), PIN, ERROR)
    a2 = model.pin_coupling(GRID, pin_current(1.1447e-12, 3.559e-13), PIN, ERROR)
    assert a1 == pytest.approx((1.1354e-12, 3.372e-13), rel=1e-9)
    assert a2 == pytest.approx((1.1447e-12, 3.559e-13), rel=1e-9)


def test_pin_coupling_without_a_quadrature_error_fails():
    real = np.full(len(GRID), 1e-4 + 0j)
    with pytest.raises(ModelError, match="quadrature"):
        model.pin_coupling(GRID, pin_current(1.1e-12, 3e-13, real), PIN, real)


def test_pin_coupling_with_no_capacitance_fails():
    with pytest.raises(ModelError, match="no capacitance"):
        model.pin_coupling(GRID, pin_current(-1.1e-12, 3e-13), PIN, ERROR)


def test_pin_coupling_of_a_still_pin_fails():
    with pytest.raises(ModelError, match="still"):
        model.pin_coupling(GRID, pin_current(1.1e-12, 3e-13), 0 * PIN, ERROR)


def test_pin_coupling_refuses_a_short_or_broken_sweep():
    with pytest.raises(ModelError, match="one length"):
        model.pin_coupling(GRID, pin_current(1.1e-12, 3e-13)[:-1], PIN, ERROR)
    broken = pin_current(1.1e-12, 3e-13)
    broken[40] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        model.pin_coupling(GRID, broken, PIN, ERROR)


def test_sweep_fit_ignores_the_rise_above_the_crossing():
    # feedthrough lifts the broken loop's gain again near 100 MHz
    s = 2j * math.pi * FREQUENCY
    response = two_poles(6.4e4, 20.0, 2.5e7) - 1e-16 * s * s
    a0, fp1, fp2, _ = model.fit_sweep(FREQUENCY, response, floor=3.0)
    assert abs(response[-1]) > 3
    assert (a0, fp1, fp2) == pytest.approx((6.4e4, 20.0, 2.5e7), rel=0.05)


def test_rising_terms_take_out_the_tail():
    # a tail term alone leaves nothing
    a, zero = 4e-9, 128.0
    assert model.rising_terms(a, a / (2 * math.pi * zero), 0.0, zero) == pytest.approx((0.0, 0.0), abs=1e-24)
    k1, _ = model.rising_terms(a, 3 * a / (2 * math.pi * zero), 0.0, zero)
    assert k1 == pytest.approx(2 * a / (2 * math.pi * zero), rel=1e-12)


def test_noise_fit():
    frequency = np.logspace(1, 4, 10)
    density = 23e-9 * np.sqrt(1 + 1900 / frequency)
    white, corner = model.fit_noise(frequency, density)
    assert white == pytest.approx(23e-9, rel=1e-9)
    assert corner == pytest.approx(1900, rel=1e-9)


def test_noise_fit_refuses_zero_density():
    with pytest.raises(ModelError, match="not positive"):
        model.fit_noise([10, 100, 1000], [1e-8, 0, 1e-8])


RESISTANCES = {"r2p": 240e3, "r2n": 239e3, "rg": 20.1e3, "r3p": 100e3, "r4p": 400.5e3, "r3n": 99.8e3, "r4n": 400e3}
VOLTAGES = {"outp": 1.70, "outn": 1.60, "fbp": 1.68, "fbn": 1.62, "difp": 1.67, "difn": 1.63, "out": 1.59, "ref": 1.65}


def pin_currents(resistances, voltages):
    currents = dict.fromkeys(voltages, 0.0)
    for arm, (one, other) in model.ARMS.items():
        current = (voltages[other] - voltages[one]) / resistances[arm]
        currents[one] += current
        currents[other] -= current
    return currents


def test_network_resistances():
    found = model.network_resistances(VOLTAGES, pin_currents(RESISTANCES, VOLTAGES))
    for arm, value in RESISTANCES.items():
        assert found[arm] == pytest.approx(value, rel=1e-9)


def test_network_with_swapped_current_sign_fails():
    currents = {pin: -value for pin, value in pin_currents(RESISTANCES, VOLTAGES).items()}
    with pytest.raises(ModelError):
        model.network_resistances(VOLTAGES, currents)


def test_network_missing_pin_fails():
    currents = pin_currents(RESISTANCES, VOLTAGES)
    del currents["ref"]
    with pytest.raises(ModelError, match="ref"):
        model.network_resistances(VOLTAGES, currents)


# sweeps and picks

def test_gain_at_exact_and_between_points():
    values = 1e5 / (1j * FREQUENCY)
    assert model.gain_at(FREQUENCY, values, 1e3) == pytest.approx(values[30], rel=1e-12)
    assert abs(model.gain_at(FREQUENCY, values, 2e4)) == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(ModelError, match="outside"):
        model.gain_at(FREQUENCY, values, 1e9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_sample_in_both_orders(order):
    values = {1: 80.1, 2: 78.3}
    rejections = {sample: values[sample] for sample in order}
    assert model.worst_sample(rejections) == (2, 78.3)


def test_worst_sample_refuses_nan_and_nothing():
    with pytest.raises(ModelError):
        model.worst_sample({1: 80.0, 2: float("nan")})
    with pytest.raises(ModelError):
        model.worst_sample({})


def test_worst_transfer_reads_the_logs():
    assert model.worst_transfer(CASES / "model_transfer", "typ") == (2, 79.25)


def test_worst_transfer_with_a_failed_run_fails():
    with pytest.raises(ModelError, match="0 values"):
        model.worst_transfer(CASES / "model_transfer_broken", "typ")
    with pytest.raises(ModelError, match="no samples"):
        model.worst_transfer(CASES / "model_transfer", "slow_hot")


# saved records

def test_read_parameters():
    record = model.read_parameters(CASES / "model_parameters.json")
    assert record["parameters"]["a0_a1"] == 6.4e4


@pytest.mark.parametrize("name, message", [("model_garbled.json", "not JSON"), ("model_no_parameters.json", "no parameters"),
                                           ("model_nan.json", "a0_a1"), ("model_missing.json", "cannot read")])
def test_bad_parameters_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_parameters(CASES / name)


def test_missing_block_results_fail(tmp_path):
    with pytest.raises(MeasureError):
        model.read_blocks(tmp_path, [])


def test_garbled_raw_fails():
    with pytest.raises(MeasureError):
        read_raw(CASES / "model_garbled.raw")


# spectrum

def waves(fundamental=1.0, second=2e-3, tone=50e-6, stop=0.02, step=1e-6):
    time = np.arange(0, stop + step / 2, step)
    values = (fundamental * np.sin(2 * math.pi * 1e3 * time) + second * np.cos(2 * math.pi * 2e3 * time)
              + tone * np.sin(2 * math.pi * 2e4 * time + 0.3))
    return time, values


def test_spectrum_known_amplitudes():
    found = model.spectrum(*waves(), 1e3, 2e4, 0.005, 0.02)
    assert found["fundamental"] == pytest.approx(1.0, rel=1e-4)
    assert found["h2"] == pytest.approx(2e-3, rel=1e-3)
    assert found["tone"] == pytest.approx(50e-6, rel=1e-2)
    assert found["h3"] < 1e-7


def test_spectrum_with_no_fundamental_fails():
    with pytest.raises(ModelError, match="fundamental"):
        model.spectrum(*waves(fundamental=0.0), 1e3, 2e4, 0.005, 0.02)


def test_spectrum_window_beyond_the_data_fails():
    with pytest.raises(MeasureError):
        model.spectrum(*waves(), 1e3, 2e4, 0.005, 0.03)


# carrying the sample to the block copies

def test_tail_pieces_are_summed_and_groups_shared():
    found = [("a1", ["xm1"], "n.a"), ("a1", ["xm1"], "n.b"), ("a1", ["xm5a", "xm5b"], "n.c")]
    values = np.arange(1, 22, dtype=float)
    devices = model.tail_devices(found, values)
    assert devices["a1"]["xm1"]["gm"] == 1 + 8
    assert devices["a1"]["xm5a"]["gds"] == pytest.approx(17 / 2)
    assert devices["a1"]["xm5b"]["gds"] == pytest.approx(17 / 2)
    with pytest.raises(ModelError):
        model.tail_devices(found, values[:-1])


def test_alters_reach_every_copy():
    device = Device("xcore.x12", "sg13_hv_pmos", ("a", "b", "c", "d"))
    lines = model.block_alters([(device, {"delvto": 0.001})])
    assert lines == ["alter @n.xdut.xcore.x12.nsg13_hv_pmos[delvto] = 0.001",
                     "alter @n.xcore_ol.x12.nsg13_hv_pmos[delvto] = 0.001",
                     "alter @n.xcore_cm.x12.nsg13_hv_pmos[delvto] = 0.001"]
    with pytest.raises(ModelError):
        model.block_alters([(Device("xelse.x1", "sg13_hv_pmos", ("a", "b", "c", "d")), {"delvto": 0.0})])


def test_nodesets_name_the_copies():
    lines = model.nodesets({"xdut.outp": 1.6, "xdut.xcore.xa1.first": 0.65, "xdut.xcore.xa1.gone": 1.0, "out": 1.65},
                           {"xa1_first"})
    assert ".nodeset v(out_cm1)=1.6" in lines
    assert ".nodeset v(xcore_ol.xa1_first)=0.65" in lines
    assert ".nodeset v(out_ol)=1.65" in lines
    assert not any("gone" in line for line in lines)


# the compiled model

def test_model_gain_and_rejection(tmp_path):
    """Ideal op-amps: G1 = 25, and R4N 0.1 % high sets the DC rejection of the difference stage."""
    parameters = {f"{name}_{amp}": value for amp in model.AMPS
                  for name, value in (("a0", 1e7), ("acm", 0.0), ("k1", 0.0), ("k2", 0.0), ("tz", 0.0))}
    parameters.update(r2p=240e3, r2n=240e3, rg=20e3, r3p=100e3, r3n=100e3, r4p=400e3, r4n=400.4e3)
    result = model.model_run(tmp_path, parameters, 27.0, 3.3)
    found = model.front_end(result["frequency"].real, result["gain_diff"], result["gain_cm"])

    # REF comes through the bench's 100 Ohm, and the output is taken against REF
    divider = (400e3 + 100) / (500e3 + 100)
    ratio = 400.4e3 / 100e3
    differential = 25 * (divider * (1 + ratio) + ratio) / 2
    common = divider * (1 + ratio) - ratio - 100 / (500e3 + 100)
    assert found["gain_db"] == pytest.approx(20 * math.log10(differential), abs=0.001)
    assert found["cmrr_dc_db"] == pytest.approx(20 * math.log10(differential / abs(common)), abs=0.1)


def compiled(folder, patch=None):
    """A copy of model/kaoina.va, with a planted bug if asked, built by OpenVAF."""
    (folder / "model").mkdir()
    shutil.copy(ROOT / "model" / "kaoina.va", folder / "model" / "kaoina.va")
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True, capture_output=True)
    subprocess.run(["openvaf", "model/kaoina.va", "-o", "kaoina.osdi"], cwd=folder, check=True, capture_output=True)
    return folder / "kaoina.osdi"


def rejection_error(folder, osdi):
    """The figure of row model_cmrr_20k for the stored typ sample."""
    sample = json.loads((CASES / "model_sample.json").read_text())
    result = model.model_run(folder, sample["parameters"], sample["temperature"], sample["vdd"], osdi)
    found = model.front_end(result["frequency"].real, result["gain_diff"], result["gain_cm"])
    return abs(found["cmrr_20k_db"] - sample["cmrr_20k_transistor_db"])


def test_stored_sample_meets_the_rejection_row(tmp_path):
    # the model bench read 108.23 dB on this sample against 108.25 dB on the transistors
    assert rejection_error(tmp_path, compiled(tmp_path)) < 0.3


def test_stored_sample_leans_on_the_pins_error_coupling(tmp_path):
    sample = json.loads((CASES / "model_sample.json").read_text())
    parameters = dict(sample["parameters"])
    for amp in model.AMPS:
        parameters[f"dplus_{amp}"] = parameters[f"dminus_{amp}"] = 0.0
    result = model.model_run(tmp_path, parameters, sample["temperature"], sample["vdd"], compiled(tmp_path))
    found = model.front_end(result["frequency"].real, result["gain_diff"], result["gain_cm"])
    assert abs(found["cmrr_20k_db"] - sample["cmrr_20k_transistor_db"]) > 0.5


def test_planted_pin_capacitance_bug_fails_the_rejection_row(tmp_path):
    assert rejection_error(tmp_path, compiled(tmp_path, "model_no_inverting_capacitance.patch")) > 1


def test_stale_patch_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        compiled(tmp_path, "model_stale.patch")


def test_model_run_without_its_library_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.model_run(tmp_path, {"a0_a1": 1e5}, 27.0, 3.3, tmp_path / "none.osdi")


def test_model_transient_with_a_right_half_plane_zero(tmp_path):
    """A2 of fast_hot sample 3, whose zero and k2 once gave the model a pole at +33 MHz."""
    parameters = {"a0_a1": 4.49e4, "fp1_a1": 30.7, "fp2_a1": 1.01e6, "tz_a1": 1.10e-7, "k1_a1": -2.4e-8, "k2_a1": -9.1e-16,
                  "a0_a2": 4.51e4, "fp1_a2": 30.4, "fp2_a2": 1.09e7, "tz_a2": -3.42e-8, "k1_a2": 1.8e-8, "k2_a2": -9.6e-16,
                  "a0_a3": 6.03e3, "fp1_a3": 202.0, "fp2_a3": 1.09e7, "tz_a3": 3.37e-7, "k2_a3": -9.5e-16}
    time, output = model.model_transient(tmp_path, parameters, [".param vdd=3.6", ".temp 125"], stop=3e-3)
    found = model.spectrum(time, output, 1e3, 2e4, 1e-3, 3e-3)

    # 10 mV at G1 G2 = 100
    assert found["fundamental"] == pytest.approx(1.0, rel=0.01)
    assert np.max(np.abs(output)) < 1.2
