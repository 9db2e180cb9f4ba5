import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaoina import tail
from kaoina.measure import MeasureError

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import tail_cases  # noqa: E402

GENERATED = ["tail_garbled_op.txt", "tail_truncated.raw", "tail_nan_op.txt", "tail_unknown_op.txt"] + [
    f"{folder}/{name}" for folder in ("tail_run", "tail_plain", "tail_no_a3")
    for name in ("tail_op.txt", "cm_a1.raw", "cm_a2.raw", "cm_a3.raw")]


def expected_turn(turn, start=10.0, drop_db=3.0):
    """Where |1 + j f / turn| has risen drop_db above its value at the sweep's start."""
    return turn * math.sqrt(10 ** (drop_db / 10) * (1 + (start / turn) ** 2) - 1)


# R_SS and C_SS

def test_cascoded_tail_by_hand():
    resistance, capacitance, cascoded = tail.tail(tail_cases.CASCODED)
    assert cascoded
    assert resistance == pytest.approx(10.02e9, rel=1e-9)
    assert capacitance == pytest.approx(125e-15, rel=1e-9)
    assert tail.zero_frequency(resistance, capacitance) == pytest.approx(127.07, rel=1e-3)


def test_plain_tail_by_hand():
    resistance, capacitance, cascoded = tail.tail(tail_cases.PLAIN)
    assert not cascoded
    assert resistance == pytest.approx(50e6, rel=1e-9)
    assert capacitance == pytest.approx(125e-15, rel=1e-9)
    assert tail.zero_frequency(resistance, capacitance) == pytest.approx(25.465e3, rel=1e-3)


def test_body_effect_adds_to_cascode_gain():
    devices = {name: dict(values) for name, values in tail_cases.CASCODED.items()}
    devices["xm5cas"]["gmb"] = 0.0
    resistance, _, _ = tail.tail(devices)
    # gm of 70 uS alone: 20 MOhm + 7e-5 * 1e14
    assert resistance == pytest.approx(7.02e9, rel=1e-9)


def test_missing_unit_fails():
    devices = {name: values for name, values in tail_cases.CASCODED.items() if name != "xm5c"}
    with pytest.raises(MeasureError, match="4 tail units"):
        tail.tail(devices)


def test_missing_parameter_fails():
    devices = {name: dict(values) for name, values in tail_cases.CASCODED.items()}
    del devices["xm5cas"]["gmb"]
    with pytest.raises(MeasureError, match="gmb"):
        tail.tail(devices)


@pytest.mark.parametrize("dead", [tail_cases.UNITS, ("xm5cas",)])
def test_dead_output_conductance_fails(dead):
    devices = {name: dict(values) for name, values in tail_cases.CASCODED.items()}
    for name in dead:
        devices[name]["gds"] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        tail.tail(devices)


def test_missing_pair_device_fails():
    devices = {name: values for name, values in tail_cases.CASCODED.items() if name != "xm2"}
    with pytest.raises(MeasureError, match="no xm2"):
        tail.tail(devices)


def test_impedance_falls_past_the_zero():
    resistance, capacitance = 10e9, 125e-15
    zero = tail.zero_frequency(resistance, capacitance)
    assert tail.tail_impedance(resistance, capacitance, zero / 100) == pytest.approx(resistance, rel=1e-3)
    assert tail.tail_impedance(resistance, capacitance, zero) == pytest.approx(resistance / math.sqrt(2), rel=1e-9)
    assert tail.tail_impedance(resistance, capacitance, 10 * zero) == pytest.approx(resistance / math.sqrt(101), rel=1e-9)


def test_zero_rejects_nonpositive():
    with pytest.raises(MeasureError):
        tail.zero_frequency(-1e9, 1e-13)


# turn frequency

def test_turn_of_one_zero():
    frequency = np.logspace(1, 6, 101)
    for turn in (1e3, 2e3):
        rejection = tail.rejection_db(1e-7 * (1 + 1j * frequency / turn))
        assert tail.turn_frequency(frequency, rejection) == pytest.approx(expected_turn(turn), rel=0.01)


def test_falling_gain_never_turns():
    frequency = np.logspace(1, 6, 101)
    rejection = tail.rejection_db(1e-7 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasureError, match="never falls"):
        tail.turn_frequency(frequency, rejection)


def test_turn_rejects_bad_sweeps():
    with pytest.raises(MeasureError, match="rising"):
        tail.turn_frequency([10, 5, 100], [100, 90, 80])
    with pytest.raises(MeasureError, match="non-finite"):
        tail.turn_frequency([10, 100, 1000], [100, float("nan"), 80])
    with pytest.raises(MeasureError):
        tail.turn_frequency([10], [100])


def test_rejection_reads_up_as_the_gain_falls():
    assert tail.rejection_db([1e-4, -1e-5j, 2e-6]).tolist() == pytest.approx([80, 100, 20 * math.log10(5e5)])


def test_turn_with_another_drop():
    frequency = np.logspace(1, 6, 101)
    rejection = tail.rejection_db(1e-7 * (1 + 1j * frequency / 1e3))
    assert tail.turn_frequency(frequency, rejection, drop_db=6.0) == pytest.approx(expected_turn(1e3, drop_db=6.0),
                                                                                   rel=0.01)


@pytest.mark.parametrize("target", [5.0, 2e6])
def test_value_outside_the_sweep_fails(target):
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(MeasureError, match="outside the sweep"):
        tail.at_frequency(frequency, np.zeros(101), target)


def test_rejection_of_zero_gain_fails():
    with pytest.raises(MeasureError):
        tail.rejection_db([1e-7, 0.0])


# worst op-amp

def test_worst_ratio_either_order():
    assert tail.worst_ratio({"a1": 0.5, "a2": 3.0}) == ("a2", 3.0)
    assert tail.worst_ratio({"a1": 3.0, "a2": 0.5}) == ("a1", 3.0)
    assert tail.worst_ratio({"a1": 0.2, "a2": 3.0}) == ("a1", 0.2)
    assert tail.worst_ratio({"a1": 3.0, "a2": 0.2}) == ("a2", 0.2)


def test_worst_ratio_rejects_nonsense():
    with pytest.raises(MeasureError):
        tail.worst_ratio({})
    with pytest.raises(MeasureError):
        tail.worst_ratio({"a1": 1.0, "a2": -2.0})


# whole runs

def test_figures_of_case_run():
    result = tail.figures(CASES / "tail_run")
    zero = tail_cases.zero(tail_cases.CASCODED_R, tail_cases.CASCODED_C)
    for amp, ratio in tail_cases.TURN_RATIOS.items():
        one = result[amp]
        assert one["cascoded"]
        assert one["zero_hz"] == pytest.approx(zero, rel=1e-6)
        assert one["turn_hz"] == pytest.approx(expected_turn(ratio * zero), rel=0.01)
        assert one["cmrr_low_db"] == pytest.approx(160 - 20 * math.log10(abs(1 + 10j / (ratio * zero))), abs=0.01)
        for frequency, key in ((1e3, "cmrr_1k_db"), (20e3, "cmrr_20k_db")):
            expected = 160 - 20 * math.log10(abs(1 + 1j * frequency / (ratio * zero)))
            assert one[key] == pytest.approx(expected, abs=0.02)
        assert one["turn_ratio"] == pytest.approx(expected_turn(ratio * zero) / zero, rel=0.01)
    lines = tail.report(result)
    assert "turn_ratio_worst_amp = 3" in lines
    worst = float(next(line for line in lines if line.startswith("turn_ratio_worst =")).split(" = ")[1])
    assert worst == pytest.approx(expected_turn(zero / 3) / zero, rel=0.01)


def test_table_gives_lead_and_prediction():
    lines = tail.table(CASES / "tail_run", CASES / "tail_plain")
    values = dict(line.split(" = ") for line in lines if " = " in line)
    zero_cascoded = tail_cases.zero(tail_cases.CASCODED_R, tail_cases.CASCODED_C)
    zero_plain = tail_cases.zero(tail_cases.PLAIN_R, tail_cases.PLAIN_C)
    # a1 turns on its zero in both runs, so the lead at 10 Hz is the gain ratio of 40 dB less
    # the little that each zero has already added there
    measured = 40 - 20 * math.log10(abs(1 + 10j / zero_cascoded)) + 20 * math.log10(abs(1 + 10j / zero_plain))
    predicted = 20 * math.log10(200.4 / abs(1 + 10j / zero_cascoded) * abs(1 + 10j / zero_plain))
    assert float(values["a1_lead_10hz_db"]) == pytest.approx(measured, abs=0.01)
    assert float(values["a1_lead_predicted_10hz_db"]) == pytest.approx(predicted, abs=0.01)


def test_table_needs_cascoded_first():
    with pytest.raises(MeasureError, match="first run"):
        tail.table(CASES / "tail_plain", CASES / "tail_run")


def test_garbled_listing_fails():
    with pytest.raises(MeasureError, match="not a number"):
        tail.read_tail_op(CASES / "tail_garbled_op.txt")


def test_listing_with_nan_fails():
    with pytest.raises(MeasureError, match="not finite"):
        tail.read_tail_op(CASES / "tail_nan_op.txt")


def test_listing_with_unknown_op_amp_fails():
    with pytest.raises(MeasureError, match="unknown op-amp xa4"):
        tail.read_tail_op(CASES / "tail_unknown_op.txt")


def test_run_without_one_op_amp_fails():
    with pytest.raises(MeasureError, match="no devices of a3"):
        tail.figures(CASES / "tail_no_a3")


def test_empty_listing_fails(tmp_path):
    (tmp_path / "tail_op.txt").write_text("* tail devices\n")
    with pytest.raises(MeasureError, match="no tail devices"):
        tail.read_tail_op(tmp_path / "tail_op.txt")


def test_truncated_raw_fails(tmp_path):
    for name in ("tail_op.txt", "cm_a2.raw", "cm_a3.raw"):
        (tmp_path / name).write_text((CASES / "tail_run" / name).read_text())
    (tmp_path / "cm_a1.raw").write_text((CASES / "tail_truncated.raw").read_text())
    with pytest.raises(MeasureError):
        tail.figures(tmp_path)


def test_missing_run_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kaoina.tail", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "tail_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from tail_cases.py's output"
