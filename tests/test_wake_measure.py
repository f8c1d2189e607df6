import math
import subprocess
import sys
from pathlib import Path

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
