#!/usr/bin/env python3
"""PRBS7 stimulus for the prbs bench (--write-pwl FILE), and its bit check."""
import os
import sys

import numpy as np

RATE = 2.5e9
TB = 1.0 / RATE          # 400 ps
T0 = 1e-9                # start of bit 0
NBITS = 127
CYCLES = 3
VPP = 0.2                # EMF, peak to peak
T_EDGE = 100e-12         # 0..100 % ramp: 60 ps 20..80 %
DELAY_MAX = 2e-9         # search range for the amplifier's delay
GRID = 1e-12             # resampling grid for the correlation


def prbs7(n):
    """PRBS7 bits, x^7 + x^6 + 1, seed all ones."""
    state = 0x7F
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return np.array(out, dtype=int)


def stimulus():
    """Breakpoints (t, v) of the stimulus EMF."""
    bits = prbs7(NBITS * CYCLES)
    lev = np.where(bits > 0, VPP / 2, -VPP / 2)
    t, v, prev = [0.0], [0.0], 0.0
    for k, x in enumerate(lev):
        if x != prev:
            tb = T0 + k * TB           # edges centred on the bit boundaries
            t += [tb - T_EDGE / 2, tb + T_EDGE / 2]
            v += [prev, x]
        prev = x
    t.append(T0 + len(lev) * TB + 5e-9)
    v.append(prev)
    return np.array(t), np.array(v), bits


def write_pwl(path):
    t, v, _ = stimulus()
    with open(path, "w") as f:
        for a, b in zip(t, v):
            f.write("%.6e %.6e\n" % (a, b))


def fail(msg):
    print("ERROR: prbs_check: " + msg)
    sys.exit(1)


def check():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "prbs_out.dat")
    if not os.path.exists(path):
        fail("missing " + path)
    try:
        d = np.loadtxt(path, skiprows=1)
    except ValueError as e:
        fail("unreadable %s: %s" % (path, e))
    if d.ndim != 2 or d.shape[1] < 2 or len(d) < 100 or not np.all(np.isfinite(d)):
        fail("no usable waveform in " + path)
    t, y = d[:, 0], d[:, 1]
    ts, vs, bits = stimulus()
    t_end_first = T0 + NBITS * TB
    if t[-1] < t_end_first + DELAY_MAX:
        fail("record ends at %.3g s, before the first cycle and the delay search" % t[-1])

    # delay: cross-correlation of the output with the inverted stimulus, first cycle
    g = np.arange(T0, t_end_first, GRID)
    ref = -np.interp(g, ts, vs)
    ref -= ref.mean()
    lags = np.arange(0.0, DELAY_MAX, GRID)
    best, delay = -np.inf, None
    for lag in lags:
        o = np.interp(g + lag, t, y)
        c = np.dot(o - o.mean(), ref)
        if c > best:
            best, delay = c, lag
    if delay is None or best <= 0:
        fail("no positive correlation with the inverted input")

    # the last two cycles, sampled at the bit centres
    ks = np.arange(NBITS, NBITS * CYCLES)
    tc = T0 + (ks + 0.5) * TB + delay
    have = tc <= t[-1]
    span = (t >= T0 + NBITS * TB + delay) & (t <= T0 + NBITS * CYCLES * TB + delay)
    if not np.any(span):
        fail("record does not reach the compared cycles")
    mid = np.mean(y[span])
    sampled = np.interp(tc[have], t, y)
    got = (sampled > mid).astype(int)
    want = 1 - bits[ks[have]]          # the amplifier inverts
    errors = int(np.sum(got != want)) + int(np.sum(~have))
    swing = np.percentile(sampled, 95) - np.percentile(sampled, 5)
    print("note: delay %.1f ps, midpoint %.4f V, sampled swing %.4f V, compared %d bits"
          % (delay * 1e12, mid, swing, int(np.sum(have))))
    print("bit_errors = %d" % errors)
    if not np.all(have):
        fail("record short: %d bits past its end" % int(np.sum(~have)))


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--write-pwl":
        write_pwl(sys.argv[2])
        return
    if len(sys.argv) != 1:
        fail("usage: prbs_check.py [--write-pwl FILE]")
    check()


if __name__ == "__main__":
    main()
