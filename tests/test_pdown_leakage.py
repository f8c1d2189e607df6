import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import pdown_leakage as leak  # noqa: E402
import refresh_cases as cases  # noqa: E402

SMALL = (ROOT / "tests" / "cases" / "leakage_small.lib").read_text()
VIEWS = ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib",
         "sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib",
         "sky130_fd_sc_hd__ss_n40C_1v76.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib",
         "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_100C_1v80.lib",
         "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"]


def test_leakage_of_known_cells():
    leakage, volts = leak.cell_leakage(SMALL, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"])
    assert volts == 2.0
    # cell_leakage_power, not the first state's value
    assert leakage["sky130_fd_sc_hd__inv_1"] == pytest.approx(2e-9)
    current = leak.sequencer_leakage({"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__dfrtp_1": 2}, leakage, volts)
    assert current == pytest.approx((3 * 2 + 2 * 30) * 1e-9 / 2.0)


def test_unit_prefix_is_read():
    leakage, _ = leak.cell_leakage(SMALL.replace('"1nW"', '"1pW"'), ["sky130_fd_sc_hd__dfrtp_1"])
    assert leakage["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(30e-12)


def test_missing_cell_or_leakage_is_an_error():
    with pytest.raises(leak.LeakageError, match="not in the Liberty"):
        leak.cell_leakage(SMALL, ["sky130_fd_sc_hd__buf_2"])
    with pytest.raises(leak.LeakageError, match="no cell_leakage_power"):
        leak.cell_leakage(SMALL, ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(leak.LeakageError, match="leakage_power_unit"):
        leak.cell_leakage(SMALL.replace("leakage_power_unit", "power_unit"), ["sky130_fd_sc_hd__inv_1"])


def test_view_for_each_corner():
    assert leak.liberty_view(VIEWS, "ff", 85) == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert leak.liberty_view(VIEWS, "ff", -40) == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert leak.liberty_view(VIEWS, "ss", -40) == "sky130_fd_sc_hd__ss_n40C_1v76.lib"
    assert leak.liberty_view(VIEWS, "ss", 85) == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert leak.liberty_view(VIEWS, "tt", 27) == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert leak.liberty_view(list(reversed(VIEWS)), "ff", 85) == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    with pytest.raises(leak.LeakageError):
        leak.liberty_view(VIEWS, "sf", 27)


def test_parts_add_up(tmp_path, monkeypatch, capsys):
    columns, count, case = cases.waves(icell_spike=0.0)
    columns["i(vch)"] = columns["i(vch)"] + 0.25e-6
    cases.write(tmp_path, columns, count, names=leak.COLUMNS, file="pdown.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", str(cases.VDD))
    monkeypatch.setattr(leak, "liberty_view", lambda names, process, temp: "view.lib")
    monkeypatch.setattr(leak, "synthesised_cells", lambda rtl, liberty, folder: {"sky130_fd_sc_hd__inv_1": 3})
    monkeypatch.setattr(leak, "cell_leakage", lambda text, cells: ({"sky130_fd_sc_hd__inv_1": 0.2e-6}, 2.0))
    views = tmp_path / "pdk" / leak.LIBERTY_DIR
    views.mkdir(parents=True)
    (views / "view.lib").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert leak.main([]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    charge = case["window_current"] * case["window"] * cases.T_OSC
    windows = charge / (case["period"] * cases.T_OSC)
    assert float(lines["idle_ua"]) == pytest.approx(case["idle"] * 1e6, rel=1e-3)
    assert float(lines["icells_ua"]) == pytest.approx(0.25, rel=1e-3)
    assert float(lines["win_avg_ua"]) == pytest.approx(windows * 1e6, rel=0.01)
    assert float(lines["seq_leak_ua"]) == pytest.approx(0.3, rel=1e-6)
    assert float(lines["idd_ua"]) == pytest.approx((case["idle"] + windows) * 1e6 + 0.3, rel=1e-3)


def test_missing_deck_output_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="ff", SIGNOFF_TEMP="85", SIGNOFF_VDD="1.89")
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "pdown_leakage.py")], env=env,
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
    assert "no waveform file" in out.stderr
    assert "idd_ua" not in out.stdout
