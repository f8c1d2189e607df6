import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import refresh_cases as cases  # noqa: E402
import refresh_measure as measure  # noqa: E402

SCRIPT = ROOT / "benches" / "refresh_measure.py"
DECK_PARAMS = {"refresh_period": "P", "refresh_window": "W", "refresh_settle": "A", "refresh_release": "C"}


def run(folder, **changes):
    columns, count, case = cases.waves(**changes)
    cases.write(folder, columns, count)
    out = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--vdd", str(cases.VDD)],
                         capture_output=True, text=True, timeout=120)
    return out, case


def figures(out):
    values = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


def test_count_of_the_decks_is_the_rtls_default():
    rtl = (ROOT / "rtl" / "wake_seq.sv").read_text()
    defaults = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", rtl))
    for deck in ("refresh.sp", "pdown.sp"):
        text = (ROOT / "benches" / deck).read_text()
        for param, name in DECK_PARAMS.items():
            found = re.findall(rf"^\.param {param} = (\d+)$", text, re.M)
            assert len(found) == 1, f"{deck} sets {param} {len(found)} times"
            assert name in defaults, f"rtl/wake_seq.sv has no parameter {name}"
            assert found[0] == defaults[name], f"{deck}: {param} = {found[0]}, the RTL's {name} = {defaults[name]}"


def test_nominal_window(tmp_path):
    out, case = run(tmp_path)
    assert out.returncode == 0, out.stderr
    got = figures(out)
    period = case["period"] * cases.T_OSC
    assert got["t_osc_us"] == pytest.approx(cases.T_OSC * 1e6, rel=1e-3)
    assert got["period_ms"] == pytest.approx(period * 1e3, rel=1e-3)
    assert got["idle_ua"] == pytest.approx(case["idle"] * 1e6, rel=1e-3)
    charge = case["window_current"] * case["window"] * cases.T_OSC
    assert got["q_win_nc"] == pytest.approx(charge * 1e9, rel=0.01)
    assert got["vgt_err_pct"] == pytest.approx(0.15, rel=1e-3)
    assert got["vgt_start_err_pct"] == pytest.approx(-2.0, rel=1e-3)
    leak = case["pin_vgt"] + case["pin_rfin"] + case["ins_vgt"] + case["ins_cin"]
    droop = leak * period / measure.HOLD_F / case["vg_on"] * 100
    assert got["droop_pct"] == pytest.approx(droop, rel=1e-3)
    assert "moves it -" in out.stdout


def test_errors_above_and_below_read_alike(tmp_path):
    out, _ = run(tmp_path, end=0.0015, pin_vgt=-2.1e-9)
    assert out.returncode == 0, out.stderr
    got = figures(out)
    assert got["vgt_err_pct"] == pytest.approx(0.15, rel=1e-3)
    assert "VGT ends +0.15" in out.stdout
    assert "moves it +" in out.stdout


@pytest.mark.parametrize("spikes", [(0.02, 5e-6), (-0.05, -8e-6)])
def test_window_maxima_take_the_larger_swing(tmp_path, spikes):
    out, _ = run(tmp_path, vcas_spike=spikes[0], icell_spike=spikes[1])
    assert out.returncode == 0, out.stderr
    got = figures(out)
    assert got["vcas_win_max_v"] == pytest.approx(abs(spikes[0]), rel=1e-6)
    assert got["icell_win_max_ua"] == pytest.approx(abs(spikes[1]) * 1e6, rel=1e-6)


def test_window_of_the_wrong_length_fails(tmp_path):
    out, _ = run(tmp_path, rw_cycles=7, rs_cycles=(2, 6))
    assert out.returncode != 0
    assert "rw falling came 7 oscillator cycles after the window opened, expected 8" in out.stderr
    assert "vgt_err_pct" not in out.stdout


def test_strong_path_outside_its_cycles_fails(tmp_path):
    out, _ = run(tmp_path, rs_cycles=(1, 7))
    assert out.returncode != 0
    assert "rs rising came 1 oscillator cycles" in out.stderr


def test_count_file_that_disagrees_fails(tmp_path):
    columns, count, _ = cases.waves()
    cases.write(tmp_path, columns, {**count, "window": 9})
    out = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), "--vdd", str(cases.VDD)],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0
    assert "rw falling came 8 oscillator cycles after the window opened, expected 9" in out.stderr


def test_missing_garbled_or_short_input_fails(tmp_path):
    columns, count, _ = cases.waves()
    cases.write(tmp_path, columns, count, names=cases.COLUMNS[:-1])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.load(tmp_path / "refresh.dat", measure.COLUMNS)
    cases.write(tmp_path, columns, count)
    text = (tmp_path / "refresh.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "refresh.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.load(tmp_path / "refresh.dat", measure.COLUMNS)
    (tmp_path / "count.txt").write_text("period 16384 window eight\n")
    with pytest.raises(measure.MeasureError, match="count"):
        measure.read_count(tmp_path / "count.txt")
    out = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path / "none"), "--vdd", "1.8"],
                         capture_output=True, text=True, timeout=120)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr
    assert " = " not in out.stdout
