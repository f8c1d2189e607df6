"""The wake measurement on synthetic waveforms (design review R6).

Each case is written in the deck's file form and run through benches/wake_measure.py as
the post script is run, so the test sees its printed figure and its exit code."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import wake_cases as cases  # noqa: E402

SCRIPT = ROOT / "benches" / "wake_measure.py"


def run(tmp_path, case):
    path = tmp_path / "wake.dat"
    cases.write(path, *case())
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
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
