import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "touchstone.py"
RUN = "signoff sim signoff/listral.toml sparam --corner ss_cold --samples 0 --out build/touchstone/run/ss_cold"


def known(f):
    """Four unlike S-parameters, each with its own magnitude and delay, so that a swapped
    column, a conjugate or a shifted row shows."""
    w = 2 * np.pi * f
    return np.stack([0.12 * np.exp(-1j * w * 10e-12), 2.4 * np.exp(-1j * w * 95e-12),
                     0.004 * np.exp(1j * w * 30e-12), -0.27 * np.exp(-1j * w * 55e-12)], axis=1)


def write_band(path, f):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    s = known(f)
    header = " frequency" + "".join(f"{name:>18}" * 2 for name in ("s11", "s21", "s12", "s22"))
    rows = [f" {freq: .10e}" + "".join(f" {v.real: .10e} {v.imag: .10e}" for v in row) for freq, row in zip(f, s)]
    path.write_text("\n".join([header] + rows) + "\n")


def bands(folder):
    low = 10e6 * 10 ** (np.arange(136) / 50)
    high = low[-1] * 10 ** (np.arange(121) / 200)
    write_band(folder / "sparam_lo.dat", low)
    write_band(folder / "sparam_hi.dat", high)
    write_band(folder / "sparam_20g.dat", np.array([20e9]))
    return np.concatenate([low, high[1:], [20e9]])


def convert(folder, out, corner="ss_cold"):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out), "--corner", corner, "--run", RUN],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_known_bands_come_back_from_the_s2p(tmp_path):
    f = bands(tmp_path)
    out = tmp_path / "listral_ss_cold.s2p"
    run = convert(tmp_path, out)
    assert run.returncode == 0, run.stdout + run.stderr
    text = out.read_text()
    assert "! corner ss_cold (ss, 1.71 V, -40 C, res high, cap high)" in text, text[:600]
    assert f"! run: {RUN}" in text and "# Hz S RI R 50" in text, text[:600]
    network = skrf.Network(str(out))
    assert len(network.f) == len(f), f"{len(network.f)} points, expected {len(f)} (the shared point once)"
    assert np.allclose(network.f, f, rtol=1e-9)
    expected = known(f)
    for k, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        assert np.allclose(network.s[:, i, j], expected[:, k], rtol=1e-8, atol=1e-12), f"S{i + 1}{j + 1} differs"


def test_garbled_or_missing_data_fails(tmp_path):
    cases = {
        "number": lambda lines: lines.__setitem__(5, lines[5].replace("e-", "x-", 1)),
        "column": lambda lines: lines.__setitem__(7, " ".join(lines[7].split()[:-1])),
        "header": lambda lines: lines.__setitem__(0, lines[0].replace("s21", "s12", 1)),
        "order": lambda lines: lines.__setitem__(slice(3, 5), [lines[4], lines[3]]),
        "nan": lambda lines: lines.__setitem__(9, " ".join(["nan"] + lines[9].split()[1:])),
    }
    says = {"number": "not a number", "column": "columns, expected 9", "header": "expected the header",
            "order": "the grid must rise", "nan": "not finite"}
    for name, damage in cases.items():
        folder = tmp_path / name
        folder.mkdir()
        bands(folder)
        lines = (folder / "sparam_lo.dat").read_text().split("\n")
        damage(lines)
        (folder / "sparam_lo.dat").write_text("\n".join(lines))
        run = convert(folder, folder / "out.s2p")
        assert run.returncode == 1 and says[name] in run.stderr, f"{name}: {run.stdout}{run.stderr}"
        assert not (folder / "out.s2p").exists(), f"{name}: a .s2p was written from garbled data"

    folder = tmp_path / "meeting"
    folder.mkdir()
    bands(folder)
    lines = (folder / "sparam_hi.dat").read_text().split("\n")
    words = lines[1].split()
    lines[1] = " ".join(words[:3] + [f"{float(words[3]) * 1.01:.10e}"] + words[4:])
    (folder / "sparam_hi.dat").write_text("\n".join(lines))
    run = convert(folder, folder / "out.s2p")
    assert run.returncode == 1 and "two different S-parameter sets" in run.stderr, run.stdout + run.stderr

    def drop(name):
        return lambda folder, f: (folder / name).unlink()

    def short_grid(folder, f):
        write_band(folder / "sparam_20g.dat", np.array([f[-2]]))

    for name, damage, said in (("missing", drop("sparam_hi.dat"), "sparam_hi.dat does not exist"),
                               ("no20g", drop("sparam_20g.dat"), "sparam_20g.dat does not exist"),
                               ("end", short_grid, "not at 2e+10 Hz")):
        folder = tmp_path / name
        folder.mkdir()
        damage(folder, bands(folder))
        run = convert(folder, folder / "out.s2p")
        assert run.returncode == 1 and said in run.stderr, f"{name}: {run.stdout}{run.stderr}"

    folder = tmp_path / "corner"
    folder.mkdir()
    bands(folder)
    run = convert(folder, folder / "out.s2p", corner="tt_warm")
    assert run.returncode == 1 and "unknown corner tt_warm" in run.stderr, run.stdout + run.stderr
