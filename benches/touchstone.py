#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["frequency", "s11", "s11", "s21", "s21", "s12", "s12", "s22", "s22"]
BANDS = ("sparam_lo.dat", "sparam_hi.dat", "sparam_20g.dat")
LEAST_POINTS = (2, 2, 1)  # the 20 GHz file is one point
F_STOP = 20e9            # the sparam bench's last point, where the stability row ends


class DataError(Exception):
    pass


def read_band(path, least=2):
    """Frequency and S11, S21, S12, S22 from one wrdata file of the sparam bench."""
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    if lines[0].split() != COLUMNS:
        raise DataError(f"{path}: expected the header '{' '.join(COLUMNS)}', found '{lines[0].strip()}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise DataError(f"{path} line {number}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{path} line {number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if len(rows) < least:
        raise DataError(f"{path}: {len(rows)} frequency points")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def merge(bands):
    """One grid from both bands; the point where they meet is written once."""
    f = np.concatenate([band[0] for band in bands])
    s = np.concatenate([band[1] for band in bands])
    keep = [0]
    for k in range(1, len(f)):
        last = keep[-1]
        if abs(f[k] - f[last]) <= 1e-9 * f[last]:
            if not np.allclose(s[k], s[last], rtol=1e-6, atol=1e-12):
                raise DataError(f"two different S-parameter sets at {f[k]:.6g} Hz")
            continue
        if f[k] < f[last] or f[k] <= 0:
            raise DataError(f"frequency {f[k]:.6g} Hz follows {f[last]:.6g} Hz: the grid must rise")
        keep.append(k)
    if abs(f[keep[-1]] / F_STOP - 1) > 1e-6:
        raise DataError(f"the grid ends at {f[keep[-1]]:.6g} Hz, not at {F_STOP:.6g} Hz")
    return f[keep], s[keep]


def corner_text(name, limits):
    corners = {c["name"]: c for c in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise DataError(f"unknown corner {name}; the limits file has {', '.join(corners)}")
    c = corners[name]
    return (f"{name} ({c['process']}, {c['vdd']} V, {c['temp']} C, res {c.get('res', 'typical')}, "
            f"cap {c.get('cap', 'typical')})")


def views(folder):
    """How each leaf block was simulated, from the cells file that sign-off writes beside the deck."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return None
    extracted = [line.split()[1].rstrip(",") for line in cells.read_text().split("\n")
                 if line.startswith("* ") and ", extracted by" in line]
    return f"extracted: {', '.join(extracted) or 'none'}; every other block from its schematic"


def commit():
    """The commit of the design, marked when its circuits or benches differ from it."""
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        return None
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "benches", "layout", "rtl", "signoff"],
                             cwd=ROOT, capture_output=True).returncode
    return run.stdout.strip() + (" with local changes" if changed else "")


def write_touchstone(path, f, s, comments):
    lines = [f"! {comment}" for comment in comments] + ["# Hz S RI R 50"]
    for freq, row in zip(f, s):
        lines.append(f"{freq:.10e} " + " ".join(f"{v.real:.10e} {v.imag:.10e}" for v in row))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="A .s2p file from the sparam bench's three wrdata files")
    parser.add_argument("folder", help="the run folder that holds sparam_lo.dat, sparam_hi.dat and sparam_20g.dat")
    parser.add_argument("out", help="the .s2p file to write")
    parser.add_argument("--corner", required=True, help="the run's corner, a corner of the limits file")
    parser.add_argument("--run", required=True, help="the command that made the run")
    parser.add_argument("--limits", default=str(ROOT / "signoff/listral.limits.toml"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        f, s = merge([read_band(folder / name, least) for name, least in zip(BANDS, LEAST_POINTS)])
        comments = ["Listral S-parameters, 50 ohm ports at RFIN and RFOUT, with the sparam bench's coupling, choke and decaps",
                    f"corner {corner_text(args.corner, args.limits)}",
                    f"run: {args.run}",
                    f"data: {folder}/{{{','.join(BANDS)}}}"]
        for extra in (views(folder), commit() and f"commit {commit()}"):
            if extra:
                comments.append(extra)
        write_touchstone(Path(args.out), f, s, comments)
    except (DataError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"touchstone: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"touchstone: wrote {args.out}, {len(f)} points from {f[0]/1e6:g} MHz to {f[-1]/1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
