"""model/y11.py on a small-signal cell of known values: the ngspice .ac Re(Y11) must match
the formula Y11 = 1/Zin, Zin = Rg + Zs + (1 + gm*Zs)/(j*w*Cgs), Zs = Rs || Csrc, with Cs and
without it (the script's own netlist copy, in which the junction CJ stays).
Run: python3 -m pytest -q tests/test_y11.py   (a few seconds; needs ngspice on PATH)
"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "y11.py"
NETLIST = ROOT / "tests" / "cases" / "y11_small.spice"
TOL = 0.005  # relative, on Re(Y11): ngspice solves this linear circuit to about 1e-9


def y11_module():
    spec = importlib.util.spec_from_file_location("y11", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_small(netlist):
    return subprocess.run([sys.executable, str(SCRIPT), "small", str(netlist), "--tol", str(TOL)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def netlist_text():
    assert NETLIST.is_file(), f"small-signal netlist missing: {NETLIST.relative_to(ROOT)} does not exist"
    return NETLIST.read_text()


def test_simulated_re_y11_matches_formula_with_and_without_cs():
    netlist_text()
    run = run_small(NETLIST)
    out = run.stdout + run.stderr
    reason = (run.stderr.strip().split("\n") or [""])[-1]
    assert run.returncode == 0, f"{reason}\n(y11.py small exited {run.returncode}; its output:)\n{out}"
    assert "with Cs: Csrc 80 fF" in out and "without Cs: Csrc 60 fF" in out, \
        f"expected Csrc = CS + CJ = 80 fF with Cs and CJ = 60 fF without:\n{out}"
    assert out.count("Re(Y11) simulated") == 8, f"expected 4 frequencies with and 4 without Cs:\n{out}"


def test_formula_real_part_is_the_degeneration_identity():
    """Re(Zin) = Rg + Rs*(1 - x)/(1 + (w*Rs*Csrc)^2), x = gm*Rs*Csrc/Cgs: a check of the formula
    code that needs no simulator, on the same known values."""
    text = netlist_text()
    y11 = y11_module()
    v = y11.small_values(text, NETLIST)
    f = np.array([0.5e9, 1e9, 2e9, 3e9])
    w = 2 * np.pi * f
    for label, csrc in (("with Cs", v["CS"] + v["CJ"]), ("without Cs", v["CJ"])):
        x = y11.x_budget(v["GM"], v["RS"], csrc, v["CGS"])
        expected = v["RG"] + v["RS"] * (1 - x) / (1 + (w * v["RS"] * csrc) ** 2)
        got = (1 / y11.y11_formula(f, v["GM"], v["CGS"], v["RS"], csrc, v["RG"])).real
        assert np.allclose(got, expected, rtol=1e-9), \
            f"Re(Zin) of the formula code {label} is {got} ohm, the identity gives {expected} ohm"


def test_checker_fails_on_a_cell_unlike_its_formula(tmp_path):
    """The comparison can fail: a VCCS controlled by the outer gate node (before RG) is not the
    circuit of the formula, and y11.py must exit 1 naming the mismatch."""
    text = netlist_text()
    wrong = tmp_path / "y11_wrong.spice"
    wrong.write_text(text.replace("GM d s gi s", "GM d s g s"))
    assert wrong.read_text() != text, "the netlist has no line 'GM d s gi s' to alter"
    run = run_small(wrong)
    assert run.returncode == 1, f"y11.py passed a circuit unlike its formula:\n{run.stdout}{run.stderr}"
    assert "Re(Y11) mismatch" in run.stderr, run.stderr
