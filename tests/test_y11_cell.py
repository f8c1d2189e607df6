import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_extended_formula_meets_the_cell_at_tt():
    run = subprocess.run([sys.executable, str(ROOT / "model" / "y11.py"), "cell", "--corner", "tt", "--freq", "1", "3",
                          "--within", "0.1"], capture_output=True, text=True, cwd=ROOT, timeout=300)
    out = run.stdout + run.stderr
    assert run.returncode == 0, f"y11.py cell exited {run.returncode}:\n{out}"
    assert "+ Cgd into the cascode node" in out and "the extended formula meets the .ac within" in out, out
