import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaoina import loop

CASES = Path(__file__).parent / "cases"
GENERATED = ["loop_stability/loop_voltage.raw", "loop_stability/loop_current.raw", "loop_noise/noise1.raw",
             "loop_noise_extracted/noise1.raw",
             "loop_noise_cold/noise1.raw", "loop_truncated.raw", "loop_garbled.raw",
             "loop_swept_apart/loop_voltage.raw", "loop_swept_apart/loop_current.raw",
             "loop_noise_no_input/noise1.raw", "loop_binary.raw", "loop_miscounted.raw"]


def two_pole(frequency, gain, first_pole, second_pole):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


# phase margin

def test_two_pole_margin_by_hand():
    # Poles at 1 kHz and 1 MHz, gain set so that unity falls on the second pole:
    # |T| = 1 needs gain = sqrt((1 + 1000^2) * 2), and the margin is 180 - atan(1000) - 45 deg.
    frequency = np.logspace(1, 9, 321)
    gain = math.sqrt((1 + 1000**2) * 2)
    margin, crossover = loop.phase_margin(frequency, two_pole(frequency, gain, 1e3, 1e6))
    assert margin == pytest.approx(180 - math.degrees(math.atan(1000)) - 45, abs=0.1)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_double_gain_moves_margin():
    frequency = np.logspace(1, 9, 321)
    gain = math.sqrt((1 + 1000**2) * 2)
    margin, crossover = loop.phase_margin(frequency, two_pole(frequency, 2 * gain, 1e3, 1e6))
    # |T| = 1 at x = f / 1 MHz where x^2 (1 + x^2) = 8, so x^2 = 2.372
    assert crossover == pytest.approx(1e6 * math.sqrt(2.3723), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt(2.3723))), abs=0.2)


def test_reversed_loop_raises():
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(loop.LoopError, match="reversed"):
        loop.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e6))


def test_loop_below_unity_raises():
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(loop.LoopError, match="never reaches unity"):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_loop_above_unity_at_sweep_end_raises():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(loop.LoopError, match="sweep's end"):
        loop.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e6))


def test_bad_samples_raise():
    frequency = np.logspace(1, 9, 321)
    loop_gain = two_pole(frequency, 1e4, 1e3, 1e6)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency[::-1], loop_gain)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency[:-1], loop_gain)
    loop_gain[100] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, loop_gain)


# worst of several crossings

def three_crossings(first_phase, last_phase):
    """Gain of 20, -10, 10 and -20 dB in turn, with one phase at the first crossing and another after."""
    frequency = np.logspace(3, 7, 401)
    gain_db = np.interp(np.log10(frequency), [3, 4, 5, 6, 7], [20, 20, -10, 10, -20])
    phase = np.select([frequency < 2e4, frequency < 1e5], [-10, first_phase], last_phase)
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, last_phase", [(-120, -130), (-130, -120)])
def test_worst_crossing_in_either_order(first_phase, last_phase):
    frequency, loop_gain = three_crossings(first_phase, last_phase)
    margins = loop.phase_margins(frequency, loop_gain)
    assert len(margins) == 3
    margin, _ = loop.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("margins", [[(60.0, 1e6), (50.0, 2e6)], [(50.0, 2e6), (60.0, 1e6)]])
def test_worst_pick(margins):
    assert loop.worst(margins) == (50.0, 2e6)


def test_worst_of_nothing_raises():
    with pytest.raises(loop.LoopError):
        loop.worst([])


# Middlebrook's two injections

def injections(true_loop, network_side, amplifier_side):
    """What the two runs read at a break whose network side drives the amplifier side through its impedance."""
    thevenin = true_loop * (amplifier_side + network_side) / amplifier_side
    v_amp = 1 / (1 + thevenin + network_side / amplifier_side)
    v_junction = 1 / ((1 + thevenin) / network_side + 1 / amplifier_side)
    return v_amp, v_amp - 1, v_junction / amplifier_side


def test_return_ratio_ignores_break_loading():
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    true_loop = two_pole(frequency, 3e4, 100, 2e6)
    # R2 with Cf into a 4 pF gate: voltage injection alone reads several times too high up there
    network_side = 1 / (1 / 240e3 + s * 1.5e-12)
    amplifier_side = 1 / (s * 4e-12)
    v_amp, v_net, i_amp = injections(true_loop, network_side, amplifier_side)
    assert np.allclose(loop.return_ratio(v_amp, v_net, i_amp), true_loop, rtol=1e-9)
    assert not np.allclose(-v_net / v_amp, true_loop, rtol=0.1)


def test_return_ratio_current_sign_matters():
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    true_loop = two_pole(frequency, 3e4, 100, 2e6)
    v_amp, v_net, i_amp = injections(true_loop, 1e3 + 0 * s, 1 / (s * 4e-12))
    assert not np.allclose(loop.return_ratio(v_amp, v_net, -i_amp), true_loop, rtol=0.01)


# raw files and bench figures

def test_stability_figures():
    figures = loop.stability_figures(CASES / "loop_stability")
    expected = {
        "a1": (180 - math.degrees(math.atan(1000)) - 45, 1.0),
        "a2": (180 - math.degrees(math.atan(1000 / math.sqrt(3))) - 30, 1 / math.sqrt(3)),
        "a3": (180 - math.degrees(math.atan(1000 * math.sqrt(3))) - 60, math.sqrt(3)),
        "a3_loop": (180 - math.degrees(math.atan(500)) - math.degrees(math.atan(0.5)), 0.5),
    }
    for name, (margin, crossover_mhz) in expected.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"crossover_{name}_mhz"] == pytest.approx(crossover_mhz, rel=0.01)


def test_stability_figures_give_low_frequency_loop_gain():
    figures = loop.stability_figures(CASES / "loop_stability")

    # |T(100 Hz)| = |poles(crossover)| / |poles(100 Hz)|
    def poles(frequency):
        return abs((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))

    for name, crossover in (("a1", 1e6), ("a2", 1e6 / math.sqrt(3)), ("a3", 1e6 * math.sqrt(3)), ("a3_loop", 0.5e6)):
        expected = 20 * math.log10(poles(crossover) / poles(100))
        assert figures[f"loop_gain_{name}_db"] == pytest.approx(expected, abs=0.01)


def test_stability_runs_swept_apart_raise():
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.stability_figures(CASES / "loop_swept_apart")


def test_loop_missing_from_the_run_raises():
    with pytest.raises(loop.LoopError, match="a4_amp"):
        loop.loop_gains(CASES / "loop_stability", ("a1", "a4"))


def test_zero_loop_gain_raises():
    frequency = np.logspace(1, 9, 321)
    loop_gain = two_pole(frequency, 1e4, 1e3, 1e6)
    loop_gain[200] = 0
    with pytest.raises(loop.LoopError, match="exactly zero"):
        loop.phase_margin(frequency, loop_gain)


def test_noise_figures():
    figures = loop.noise_figures(CASES / "loop_noise")
    assert figures == pytest.approx({"noise_pair_nv": 40, "noise_mirror_nv": 30, "noise_rg_nv": 18,
                                     "noise_switch_nv": 20}, rel=1e-6)


def extracted_run(folder, extracted="transfer_extracted.spice"):
    (folder / "noise1.raw").write_text((CASES / "loop_noise_extracted" / "noise1.raw").read_text())
    (folder / "cells.spice").write_text((CASES / extracted).read_text())
    return folder


# The small extracted core of the transfer cases has no choppers, so its runs take every group but the switches.
UNCHOPPED = {group: fragments for group, fragments in loop.NOISE_GROUPS.items() if group != "switch"}


def test_noise_figures_on_extracted_pieces(tmp_path):
    figures = loop.noise_figures(extracted_run(tmp_path), schematic=CASES / "transfer_schematic.spice", wanted=UNCHOPPED)
    assert figures == pytest.approx({"noise_pair_nv": 40, "noise_mirror_nv": 30, "noise_rg_nv": 18}, rel=1e-6)


def test_noise_groups_name_every_piece(tmp_path):
    groups = loop.noise_groups(extracted_run(tmp_path), schematic=CASES / "transfer_schematic.spice", wanted=UNCHOPPED)
    assert groups["pair"] == ("xcore.x0.", "xcore.x1.", "xcore.x2.", "xcore.x3.", "xcore.x12.", "xcore.x13.")
    assert groups["mirror"] == ("xcore.x4.", "xcore.x5.", "xcore.x14.", "xcore.x15.")
    assert groups["rg"] == loop.NOISE_GROUPS["rg"]


def test_noise_on_extracted_pieces_without_their_netlist_raises(tmp_path):
    (tmp_path / "noise1.raw").write_text((CASES / "loop_noise_extracted" / "noise1.raw").read_text())
    with pytest.raises(loop.LoopError, match="expected one"):
        loop.noise_figures(tmp_path, schematic=CASES / "transfer_schematic.spice", wanted=UNCHOPPED)


def test_noise_with_unmapped_piece_raises(tmp_path):
    folder = extracted_run(tmp_path)
    text = (folder / "cells.spice").read_text().replace("X5 OUTP xa1_mir VSS", "X5 OUTN xa1_mir VSS")
    (folder / "cells.spice").write_text(text)
    with pytest.raises(loop.LoopError, match="matches no schematic device"):
        loop.noise_figures(folder, schematic=CASES / "transfer_schematic.spice", wanted=UNCHOPPED)


def test_noise_without_resistor_thermal_raises():
    with pytest.raises(loop.LoopError, match="thermal"):
        loop.noise_figures(CASES / "loop_noise_cold")


@pytest.mark.parametrize("first, second", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_noise_share_adds_powers(first, second):
    totals = {"onoise_n.xdut.xcore.xa1.xm1.nsg13_hv_pmos": np.array([first]),
              "onoise_n.xdut.xcore.xa2.xm1.nsg13_hv_pmos": np.array([second])}
    referred = loop.share(totals, ("xcore.xa1.xm1.", "xcore.xa2.xm1."), -50)
    assert referred == pytest.approx([5e-6 / 50], rel=1e-12)
    assert loop.share(totals, ("xcore.xa2.xm1.",), 50) == pytest.approx([second / 50], rel=1e-12)


def test_noise_share_ambiguous_device_raises():
    totals = {"onoise_n.xdut.xcore.xa1.xm1.nsg13_hv_pmos": np.ones(1),
              "onoise_n.xdut.xcore.xa1.xm1.nsg13_hv_nmos": np.ones(1)}
    with pytest.raises(loop.LoopError, match="2 noise totals"):
        loop.share(totals, ("xcore.xa1.xm1.",), 100)


def test_device_totals_leave_out_parts_and_the_sum():
    names, values = loop.read_raw(CASES / "loop_noise" / "noise1.raw")
    totals = loop.device_totals(names, values)
    assert len(totals) == 26
    assert "onoise_spectrum" not in totals
    assert not any(name.endswith(("_flicker", "_idid")) for name in totals)
    assert totals["onoise_n.xdut.xcore.xa1.xm3.nsg13_hv_nmos"] == pytest.approx([1.5e-6])


def test_noise_at_a_frequency_not_run_raises():
    with pytest.raises(loop.LoopError, match="no point at 2000 Hz"):
        loop.noise_figures(CASES / "loop_noise", frequency=2e3)


def test_noise_without_input_referred_spectrum_raises():
    with pytest.raises(loop.LoopError, match="no gain"):
        loop.noise_figures(CASES / "loop_noise_no_input")


def test_noise_share_missing_device_raises():
    with pytest.raises(loop.LoopError, match="expected one"):
        loop.share({"onoise_n.xdut.xcore.xa1.xm1.nsg13_hv_pmos": np.ones(1)}, ("xcore.xa2.xm1.",), 100)


def test_raw_reads_names_with_spaces():
    names, values = loop.read_raw(CASES / "loop_noise" / "noise1.raw")
    thermal = loop.vector(names, values, "onoise_n.xdut.xnetwork.xrg_0.nr1_body thermal noise")
    assert thermal.real == pytest.approx([0.99 * 1.8e-6])


def test_absent_vector_raises():
    names, values = loop.read_raw(CASES / "loop_noise" / "noise1.raw")
    with pytest.raises(loop.LoopError, match="0 vectors"):
        loop.vector(names, values, "onoise_n.xdut.xa3.xm2.nsg13_hv_pmos")


def test_duplicate_vector_raises():
    names, values = loop.read_raw(CASES / "loop_noise" / "noise1.raw")
    with pytest.raises(loop.LoopError, match="2 vectors"):
        loop.vector(names, values, "onoise_n.xdut.xcore.xa1.xm1.nsg13_hv_pmos_flicker")


@pytest.mark.parametrize("name, message", [("loop_truncated.raw", "numbers for"), ("loop_garbled.raw", "unreadable"),
                                           ("loop_absent.raw", "no such"), ("loop_binary.raw", "no Values"),
                                           ("loop_miscounted.raw", "announced")])
def test_bad_raw_raises(name, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_raw(CASES / name)


def test_missing_folder_raises():
    with pytest.raises(loop.LoopError):
        loop.stability_figures(CASES / "loop_absent")


def test_stale_raw_raises(tmp_path):
    raw = tmp_path / "noise1.raw"
    raw.write_text((CASES / "loop_noise" / "noise1.raw").read_text())
    deck = tmp_path / "run.sp"
    deck.write_text("* newer deck\n")
    stamp = raw.stat().st_mtime
    os.utime(raw, (stamp - 10, stamp - 10))
    with pytest.raises(loop.LoopError, match="older"):
        loop.read_raw(raw)


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "loop_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file())
    assert written == sorted(GENERATED)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} differs from loop_cases.py's output"


def test_core_figures_print_each_margin():
    figures = loop.core_figures(CASES / "loop_stability")
    margins = [value for name, value in figures if name == "pm_deg"]
    assert margins == pytest.approx([180 - math.degrees(math.atan(1000)) - 45,
                                     180 - math.degrees(math.atan(1000 / math.sqrt(3))) - 30], abs=0.1)
    assert dict(figures)["crossover_a2_mhz"] == pytest.approx(1 / math.sqrt(3), rel=0.01)


def test_core_command_prints_pm_deg_twice():
    result = subprocess.run([sys.executable, "-m", "kaoina.loop", "core", str(CASES / "loop_stability")],
                            capture_output=True, text=True, check=True)
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()].count("pm_deg") == 2


@pytest.mark.parametrize("bench, folder", [("stability", "loop_absent"), ("stability", "loop_swept_apart"),
                                           ("noise", "loop_noise_no_input"), ("noise", "loop_noise_cold")])
def test_command_fails_on_a_bad_run(bench, folder):
    result = subprocess.run([sys.executable, "-m", "kaoina.loop", bench, str(CASES / folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("kaoina.loop: ")
    assert " = " not in result.stdout


def test_command_needs_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "kaoina.loop", "noise"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
