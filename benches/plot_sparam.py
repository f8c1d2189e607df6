#!/usr/bin/env python3
"""Plot |S21|, |S11| and |S22| in dB from the sparam bench's data files.

Usage: python3 benches/plot_sparam.py [RUN_DIR] [OUT_PNG]
RUN_DIR holds sparam_lo.dat and sparam_hi.dat as the sparam deck writes them
(default: $SIGNOFF_DIR, else build/signoff/listral.sim.sparam/spec/sparam/tt);
OUT_PNG defaults to doc/plots/sparam_tt.png.
"""
import os
import sys

import numpy as np


def load(path):
    """Columns: frequency, then re/im of S11, S21, S12, S22."""
    d = np.loadtxt(path, skiprows=1)
    f = d[:, 0]
    s = [d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k in range(4)]
    return f, s


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get(
        "SIGNOFF_DIR", "build/signoff/listral.sim.sparam/spec/sparam/tt")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/sparam_tt.png"
    parts = [load(os.path.join(run, n)) for n in ("sparam_lo.dat", "sparam_hi.dat")]
    f = np.concatenate([p[0] for p in parts])
    s = [np.concatenate([p[1][k] for p in parts]) for k in range(4)]
    order = np.argsort(f)
    f = f[order]
    s = [x[order] for x in s]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def db(x):
        return 20 * np.log10(np.abs(x))

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    ax.semilogx(f / 1e9, db(s[1]), label="|S21|")
    ax.semilogx(f / 1e9, db(s[0]), label="|S11|")
    ax.semilogx(f / 1e9, db(s[3]), label="|S22|")
    ax.axvline(3.0, color="grey", lw=0.8, ls=":")
    ax.axhline(-8.0, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_ylim(-50, 15)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    ax.set_title("Listral S-parameters, tt (1.8 V, 27 C)", fontsize=9)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print("wrote", out)


if __name__ == "__main__":
    main()
