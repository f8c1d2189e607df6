#!/usr/bin/env python3
"""Output 1-dB compression at 1 GHz from the compress bench's stepped tone."""
import os
import sys

import numpy as np

F0 = 1e9
T0 = 5e-9
TSTEP = 5e-9
STEPS = 28
P_FIRST_DBM = -24.0
FIT_WINDOW = 3e-9
LOAD_OHM = 50.0
REFERENCE_STEPS = 3


class FitError(Exception):
    pass


def fundamental(t, v, f0=F0):
    """Amplitude of the f0 component of v(t), fitted with a DC offset, a linear drift and
    the second and third harmonics, so that a settling bias does not leak into it."""
    if len(t) < 20:
        raise FitError(f"only {len(t)} samples in a fit window")
    w = 2 * np.pi * f0
    tc = t - t.mean()
    columns = [np.ones_like(t), tc]
    for k in (1, 2, 3):
        columns += [np.cos(k * w * t), np.sin(k * w * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def compression_point(p_in_dbm, p_out_dbm, reference_steps=REFERENCE_STEPS):
    """Input and output power where the gain first falls 1 dB under its small-signal value,
    the mean of the first REFERENCE_STEPS steps; linear interpolation between steps."""
    p_in = np.asarray(p_in_dbm, dtype=float)
    gain = np.asarray(p_out_dbm, dtype=float) - p_in
    small = float(np.mean(gain[:reference_steps]))
    if np.ptp(gain[:reference_steps]) > 0.2:
        raise FitError(f"the first {reference_steps} steps are not linear: gain {gain[:reference_steps]} dB")
    below = np.nonzero(gain < small - 1.0)[0]
    if len(below) == 0:
        raise FitError(f"the gain never falls 1 dB (least {gain.min() - small:+.2f} dB at {p_in[-1]:.1f} dBm in)")
    k = int(below[0])
    if k < reference_steps:
        raise FitError("the gain falls 1 dB inside the reference steps")
    share = (gain[k - 1] - (small - 1.0)) / (gain[k - 1] - gain[k])
    p_in_1db = p_in[k - 1] + share * (p_in[k] - p_in[k - 1])
    return p_in_1db, p_in_1db + small - 1.0, small, k


def read_record(path):
    if not os.path.exists(path):
        raise FitError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise FitError(f"unreadable {path}: {error}")
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 1000 or not np.all(np.isfinite(data)):
        raise FitError(f"no usable waveform in {path}")
    if data[-1, 0] < T0 + STEPS * TSTEP - 1e-12:
        raise FitError(f"the record ends at {data[-1, 0]:.4g} s, before the last step")
    return data


def measure(data):
    """Per step: available input power, output power into the load, the drain line's highest
    voltage and the highest voltage from the drain line to vcas."""
    t, load = data[:, 0], data[:, 1]
    drains, vcas = data[:, 2:-1], data[:, -1]
    rows = []
    for k in range(STEPS):
        start, end = T0 + k * TSTEP, T0 + (k + 1) * TSTEP
        window = (t >= end - FIT_WINDOW) & (t <= end)
        whole = (t >= start) & (t <= end)
        amplitude = fundamental(t[window], load[window])
        p_out = 10 * np.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)
        rows.append((P_FIRST_DBM + k, p_out, float(drains[whole].max()),
                     float((drains[whole] - vcas[whole, None]).max())))
    return np.array(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "compress_out.dat")
    try:
        rows = measure(read_record(path))
        p_in_1db, p_out_1db, small, k = compression_point(rows[:, 0], rows[:, 1])
    except FitError as error:
        print(f"ERROR: compress bench: {error}", file=sys.stderr)
        return 1
    # the drain line up to the step that passes the compression point
    upto = rows[:k + 1]
    print(f"note: small-signal gain {small:.2f} dB, compression between {rows[k - 1, 0]:.0f} and {rows[k, 0]:.0f} dBm "
          f"available at the input")
    print(f"p1db_in_dbm = {p_in_1db:.3f}")
    print(f"p1db_out_dbm = {p_out_1db:.3f}")
    print(f"vd_max_v = {upto[:, 2].max():.4f}")
    print(f"vd_vcas_max_v = {upto[:, 3].max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
