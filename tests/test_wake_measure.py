import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import wake_cases as cases  # noqa: E402

SCRIPT = ROOT / "benches" / "wake_measure.py"


def run(tmp_path, case, *options):
    path = tmp_path / "wake.dat"
    cases.write(path, *case())
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def settle(out):
    lines = [l for l in out.stdout.splitlines() if l.startswith("settle_ns = ")]
    assert len(lines) == 1, out.stdout
    return float(lines[0].split("=")[1])


def test_nominal_recovery(tmp_path):
    out = run(tmp_path, cases.nominal)
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(0.98 / 0.05) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_pd_that_never_turns_off_is_an_error(tmp_path):
    out = run(tmp_path, cases.never_off)
    assert out.returncode != 0
    assert "PD does not turn the amplifier off" in out.stderr
    assert "settle_ns" not in out.stdout


def test_measure_that_never_triggers_is_an_error(tmp_path):
    out = run(tmp_path, cases.never_falls)
    assert out.returncode != 0
    assert "PD never falls" in out.stderr
    assert "settle_ns" not in out.stdout


def test_sloping_baseline_settles_at_once(tmp_path):
    out = run(tmp_path, cases.sloping_baseline)
    assert out.returncode == 0, out.stderr
    assert settle(out) <= 2.0


def test_start_in_power_down(tmp_path):
    out = run(tmp_path, cases.starts_in_pd)
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(0.98 / 0.05) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_unsettled_end_is_an_error(tmp_path):
    out = run(tmp_path, cases.unsettled_end)
    assert out.returncode != 0
    assert "not settled" in out.stderr


def test_missing_waveform_is_an_error(tmp_path):
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat")],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr


@pytest.mark.parametrize("writer, mode, start", [
    (cases.short_pulse, "short", 0.30),
    (cases.powerup_pd_high, "pdstart", 0.98),
])
def test_known_settling(tmp_path, writer, mode, start):
    out = run(tmp_path, writer, "--mode", mode)
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(start / 0.05) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_short_pulse_is_not_a_power_down(tmp_path):
    out = run(tmp_path, cases.short_pulse, "--mode", "gap")
    assert out.returncode != 0
    assert "PD does not turn the amplifier off" in out.stderr


def test_second_harmonic_does_not_move_the_tone(tmp_path):
    out = run(tmp_path, cases.short_pulse_second_harmonic, "--mode", "short")
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(0.1 / 0.05) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_tone_read_alike_at_every_window_phase():
    sys.path.insert(0, str(ROOT / "benches"))
    import wake_measure
    t = np.arange(0.0, 200e-9, 20e-12)
    w = 2 * np.pi * cases.F
    v = cases.A * (np.sin(w * t) + 0.013 * np.cos(2 * w * t + 0.7))
    for phase in (0.0, 0.25e-9, 0.85e-9, 1.5e-9):
        _, amps = wake_measure.cycle_amplitudes(t, v, 20e-9 + phase, 120e-9 + phase)
        assert np.all(np.abs(amps / cases.A - 1) < 5e-4), (phase, amps.min() / cases.A, amps.max() / cases.A)


def test_short_pulse_that_never_settles_is_an_error(tmp_path):
    out = run(tmp_path, cases.short_never_settles, "--mode", "short")
    assert out.returncode != 0
    assert "not settled" in out.stderr
    assert "settle_ns" not in out.stdout


def test_short_pulse_garbled_waveform_is_an_error(tmp_path):
    path = tmp_path / "wake.dat"
    cases.write_garbled(path)
    out = subprocess.run([sys.executable, str(SCRIPT), str(path), "--mode", "short"],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "unparsed line" in out.stderr
    assert "settle_ns" not in out.stdout


def test_short_pulse_missing_waveform_is_an_error(tmp_path):
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat"),
                          "--mode", "short"], capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr


def test_power_up_reference_is_not_taken_before_pd_rises(tmp_path):
    out = run(tmp_path, cases.powerup_pd_high, "--mode", "gap")
    assert out.returncode != 0
    assert "less than 100 ns of the on state" in out.stderr
    assert "settle_ns" not in out.stdout


def run_long_gap(tmp_path, ref_writer=cases.on_state, *options):
    ref = tmp_path / "wake_on.dat"
    if ref_writer is not None:
        cases.write(ref, *ref_writer())
    return run(tmp_path, cases.long_gap, "--mode", "pdstart", "--ref", str(ref), *options)


def test_long_gap_is_judged_against_the_earlier_on_state(tmp_path):
    out = run_long_gap(tmp_path)
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(0.95 / 0.02) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_long_gap_against_its_own_end_reads_shorter(tmp_path):
    out = run(tmp_path, cases.long_gap, "--mode", "pdstart")
    assert out.returncode == 0, out.stderr
    expected = cases.TAU * math.log(0.95 / 0.97 / 0.05) * 1e9
    assert expected - 2.5 <= settle(out) <= expected + 2.5


def test_long_gap_missing_reference_is_an_error(tmp_path):
    out = run_long_gap(tmp_path, None)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr
    assert "settle_ns" not in out.stdout


def test_long_gap_unsettled_reference_is_an_error(tmp_path):
    out = run_long_gap(tmp_path, cases.unsettled_end)
    assert out.returncode != 0
    assert "no settled reference" in out.stderr
    assert "settle_ns" not in out.stdout


def test_reference_file_needs_pdstart(tmp_path):
    cases.write(tmp_path / "wake_on.dat", *cases.on_state())
    out = run(tmp_path, cases.nominal, "--ref", str(tmp_path / "wake_on.dat"))
    assert out.returncode != 0
    assert "--ref needs --mode pdstart" in out.stderr


# the wake bench with its window cases

WINDOW_CASES = ("--mode", "windows", "--cases", "start,middle,end")


def figures(out):
    values = {}
    for line in out.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def expected_ns(tau, final=1.0, off=0.02):
    return tau * math.log((final - off) / (final - 0.95)) * 1e9


def test_windows_known_answer(tmp_path):
    taus = (20e-9, 30e-9, 15e-9, 25e-9)
    out = run(tmp_path, lambda: cases.windows(taus), *WINDOW_CASES)
    assert out.returncode == 0, out.stderr
    values = figures(out)
    for name, tau in zip(("ordinary", "start", "middle", "end"), taus):
        assert abs(values[f"settle_{name}_ns"] - expected_ns(tau)) <= 2.5, (name, values)
    assert abs(values["settle_ns"] - expected_ns(30e-9)) <= 2.5


@pytest.mark.parametrize("taus", [
    (15e-9, 40e-9, 15e-9, 20e-9),
    (15e-9, 20e-9, 15e-9, 40e-9),
    (40e-9, 15e-9, 20e-9, 15e-9),
])
def test_windows_take_the_worst_in_any_place(tmp_path, taus):
    out = run(tmp_path, lambda: cases.windows(taus), *WINDOW_CASES)
    assert out.returncode == 0, out.stderr
    assert abs(figures(out)["settle_ns"] - expected_ns(40e-9)) <= 2.5


def test_window_case_is_judged_against_the_ordinary_reference(tmp_path):
    # the middle case comes back to 0.97 of the ordinary amplitude, as a VGT 1 % low would
    writer = lambda: cases.windows((20e-9, 20e-9, 20e-9, 20e-9), finals=(1, 1, 0.97, 1))
    out = run(tmp_path, writer, *WINDOW_CASES)
    assert out.returncode == 0, out.stderr
    values = figures(out)
    assert abs(values["settle_middle_ns"] - expected_ns(20e-9, final=0.97)) <= 2.5
    assert abs(values["settle_start_ns"] - expected_ns(20e-9)) <= 2.5
    assert "middle: power-down amplitude 2.00 %, end of its record -3.00 %" in out.stdout


def test_window_case_that_never_turns_off_is_an_error(tmp_path):
    writer = lambda: cases.windows(offs=(0.02, 0.02, 0.5, 0.02))
    out = run(tmp_path, writer, *WINDOW_CASES)
    assert out.returncode != 0
    assert "middle: PD does not turn the amplifier off" in out.stderr
    assert "settle_ns" not in out.stdout


def test_window_case_that_never_settles_is_an_error(tmp_path):
    out = run(tmp_path, lambda: cases.windows((20e-9, 20e-9, 20e-9, 300e-9)), *WINDOW_CASES)
    assert out.returncode != 0
    assert "end: no settled reference" in out.stderr
    assert "settle_ns" not in out.stdout


def test_windows_with_a_missing_power_down_is_an_error(tmp_path):
    out = run(tmp_path, lambda: cases.windows((20e-9, 20e-9, 20e-9)), *WINDOW_CASES)
    assert out.returncode != 0
    assert "expected 4 PD pulses, found 3 rises and 3 falls" in out.stderr
    assert "settle_ns" not in out.stdout


def test_windows_garbled_or_missing_waveform_is_an_error(tmp_path):
    path = tmp_path / "wake.dat"
    cases.write_garbled(path)
    out = subprocess.run([sys.executable, str(SCRIPT), str(path), *WINDOW_CASES],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "unparsed line" in out.stderr
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat"), *WINDOW_CASES],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr


@pytest.mark.parametrize("options", [
    ("--mode", "windows"),
    ("--mode", "gap", "--cases", "start"),
    ("--mode", "windows", "--cases", "start,start"),
    ("--mode", "windows", "--cases", "start,middle,end", "--deviation-after", "150"),
])
def test_windows_options_that_do_not_fit_are_an_error(tmp_path, options):
    out = run(tmp_path, cases.windows, *options)
    assert out.returncode != 0
    assert "settle_ns" not in out.stdout


# the tone after a long power-down

def run_long_pd(tmp_path, writer, *options):
    ref = tmp_path / "wake_on.dat"
    cases.write(ref, *cases.on_state())
    return run(tmp_path, writer, "--mode", "pdstart", "--ref", str(ref), *options)


def test_long_pd_deviation_known_answer(tmp_path):
    # recovers with tau = 20 ns to 0.97: 3.05 % off 150 ns after the fall, 3.00 % later
    out = run_long_pd(tmp_path, cases.long_gap, "--deviation-after", "150")
    assert out.returncode == 0, out.stderr
    assert 3.0 <= figures(out)["tone_long_pd_pct"] <= 3.1
    assert "from 150 to 800 ns after PD falls" in out.stdout


@pytest.mark.parametrize("early, late", [(0.98, 1.01), (1.01, 0.98), (1.02, 0.99), (0.99, 1.02)])
def test_long_pd_deviation_takes_the_largest_of_either_sign(tmp_path, early, late):
    out = run_long_pd(tmp_path, lambda: cases.long_pd_shaped(early, late), "--deviation-after", "150")
    assert out.returncode == 0, out.stderr
    assert abs(figures(out)["tone_long_pd_pct"] - 2.0) < 0.02


def test_long_pd_deviation_needs_the_reference_run(tmp_path):
    out = run(tmp_path, cases.long_gap, "--mode", "pdstart", "--deviation-after", "150")
    assert out.returncode != 0
    assert "--deviation-after needs --ref" in out.stderr


def test_long_pd_deviation_past_the_end_is_an_error(tmp_path):
    out = run_long_pd(tmp_path, cases.long_gap, "--deviation-after", "700")
    assert out.returncode != 0
    assert "no deviation to read" in out.stderr
    assert "tone_long_pd_pct" not in out.stdout
