#!/usr/bin/env python3
"""Plot of the wake bench: tone amplitude per cycle and the drain line at RFOUT.

Usage: plot_wake.py RUN_DIR OUT_PNG
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wake_measure as wm  # noqa: E402


def main(run_dir, out_png):
    data = np.loadtxt(Path(run_dir) / "wake.dat")
    if data.shape[1] < 6:
        sys.exit("plot_wake: wake.dat has no RFOUT column")
    t, v, pd, vd = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    _, rises, falls = wm.edges(t, pd)
    if not rises or not falls:
        sys.exit("plot_wake: no PD pulse in wake.dat")
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)

    # the ordinary wake-up alone, up to the next PD rise; the tone is gated off from 2.5 us
    # after PD rises to 300 ns before it falls
    t0 = max(rises[0] - 0.3e-6, t[0])
    t_end = rises[1] if len(rises) > 1 else t[-1]
    for t1, t2 in ((t0, rises[0] + 2.5e-6), (falls[0] - 0.3e-6, t_end)):
        starts, amps = wm.cycle_amplitudes(t, v, t1, t2)
        ax1.plot((starts + wm.T_CYCLE / 2) * 1e6, amps * 1e3, color="C0")
    ax1.set_ylabel("tone at load (mV)")
    ax1.set_title(f"Listral wake bench at tt: PD high from {rises[0] * 1e6:.1f} to "
                  f"{falls[0] * 1e6:.1f} us, 500 MHz tone")
    sel = (t >= t0) & (t <= t_end)
    ax2.plot(t[sel] * 1e6, vd[sel])
    ax2.set_ylabel("drain line at RFOUT (V)")
    ax2.set_xlabel("time (us)")
    for ax in (ax1, ax2):
        for edge in (rises[0], falls[0]):
            ax.axvline(edge * 1e6, color="grey", lw=0.6, ls=":")
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
