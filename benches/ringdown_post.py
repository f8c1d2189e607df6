#!/usr/bin/env python3
"""Ring-down decay of the 5..20 GHz content after the kicks into G2 and D3."""
import os
import sys

import numpy as np
from scipy.signal import butter, sosfilt

T_KICK = 0.5e-9      # kick time in the deck
T_REC = 10e-9        # record after the kick
WIN = 2e-9           # first and last windows
F_LO, F_HI = 5e9, 20e9


def fail(msg):
    print("ERROR: ringdown_post: " + msg)
    sys.exit(1)


def band_energy(t, v):
    """Energy of v in 5..20 GHz in the first and the last window after the kick."""
    dt = t[1] - t[0]
    sel = (t >= T_KICK - 1e-15) & (t <= T_KICK + T_REC + 1e-15)
    ts, vs = t[sel], v[sel]
    if ts[-1] - ts[0] < T_REC * 0.999:
        fail("record shorter than 10 ns after the kick")
    # settled level from the 0.45 ns before the kick (the operating point)
    pre = (t >= 0.05e-9) & (t < T_KICK - 0.01e-9)
    base = np.mean(v[pre])
    x = vs - base
    # causal band-pass from rest (x is zero before the kick)
    sos = butter(4, [F_LO, F_HI], btype="bandpass", fs=1.0 / dt, output="sos")
    y = sosfilt(sos, x)
    tr = ts - ts[0]
    first = tr < WIN
    last = tr > T_REC - WIN
    return np.sum(y[first] ** 2), np.sum(y[last] ** 2)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    decays = []
    for name in ("ringdown_g2.dat", "ringdown_d3.dat"):
        path = os.path.join(run, name)
        if not os.path.exists(path):
            fail("missing " + path)
        try:
            d = np.loadtxt(path, skiprows=1)
        except ValueError as e:
            fail("unreadable %s: %s" % (path, e))
        if d.ndim != 2 or d.shape[1] < 3 or len(d) < 10000:
            fail("short record in " + path)
        if not np.all(np.isfinite(d)):
            fail("non-finite values in " + path)
        t = d[:, 0]
        e_first = e_last = 0.0
        for col in (1, 2):
            a, b = band_energy(t, d[:, col])
            e_first += a
            e_last += b
        if e_first <= 0:
            fail("no 5..20 GHz content after the kick in " + name)
        decay = 10 * np.log10(e_first / max(e_last, 1e-300))
        print("note: %s first %.3e last %.3e V^2 samples" % (name, e_first, e_last))
        decays.append(decay)
    print("decay_db = %.2f" % min(decays))


if __name__ == "__main__":
    main()
