#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

F_TONE = 500e6          # the bench's tone, Hz
T_CYCLE = 1.0 / F_TONE  # one fitted window
REF_WINDOW = 100e-9     # the reference and tail windows
PD_WINDOW = 200e-9      # the PD-phase window before PD falls
SETTLE_TOL = 0.05       # the specification's 5 %
PD_TOL = 0.10           # PD-phase amplitude bound
TAIL_TOL = 0.01         # end of run against the reference


class MeasureError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}: the simulation did not write it")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise MeasureError(f"unparsed line in {path}: {err}") from err
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[0] < 100:
        raise MeasureError(f"{path} has {data.shape} values, expected time, output, PD columns")
    # ngspice's wrdata repeats the time column before each vector: keep time, out, pd.
    if data.shape[1] >= 4:
        data = data[:, [0, 1, 3]]
    t, v, pd = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(t) <= 0):
        keep = np.concatenate(([True], np.diff(t) > 0))
        t, v, pd = t[keep], v[keep], pd[keep]
    return t, v, pd


def edges(t, pd):
    """Times at which PD crosses half its swing, rising and falling."""
    lo, hi = np.min(pd), np.max(pd)
    if hi - lo < 0.5:
        raise MeasureError(f"PD swings only {hi - lo:.3f} V: no PD edge to measure from")
    mid = 0.5 * (lo + hi)
    above = pd > mid
    flips = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in flips:
        tc = t[i] + (mid - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])
        (rises if above[i + 1] else falls).append(tc)
    return bool(above[0]), rises, falls


def cycle_amplitudes(t, v, t0, t1):
    """Least-squares tone amplitude of each whole 2 ns cycle from t0 to t1."""
    w = 2 * np.pi * F_TONE
    starts = np.arange(t0, t1 - T_CYCLE * 0.999, T_CYCLE)
    amps = np.empty(len(starts))
    for k, ts in enumerate(starts):
        sel = (t >= ts) & (t < ts + T_CYCLE)
        if np.count_nonzero(sel) < 8:
            raise MeasureError(f"only {np.count_nonzero(sel)} samples in the cycle at "
                               f"{ts * 1e9:.1f} ns: the waveform is too coarse")
        tt = t[sel]
        tc = ts + 0.5 * T_CYCLE
        # offset and slope are fitted with the tone, so the drain line's recovery is not
        # read as tone; the second harmonic too, because the slope term is not orthogonal to
        # it and the tone read up to 0.6 % off with the window's phase otherwise
        basis = np.column_stack((np.ones_like(tt), tt - tc, np.sin(w * tt), np.cos(w * tt),
                                 np.sin(2 * w * tt), np.cos(2 * w * tt)))
        coef, *_ = np.linalg.lstsq(basis, v[sel], rcond=None)
        amps[k] = np.hypot(coef[2], coef[3])
    return starts, amps


def mean_amp(t, v, t0, t1):
    _, amps = cycle_amplitudes(t, v, t0, t1)
    if len(amps) == 0:
        raise MeasureError(f"no whole cycle between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
    return float(np.mean(amps))


def reference_from_tail(t, v):
    """Reference from the end of the run, which must itself be settled."""
    t_end = t[-1]
    a_ref = mean_amp(t, v, t_end - REF_WINDOW, t_end)
    a_early = mean_amp(t, v, t_end - 3 * REF_WINDOW, t_end - 2 * REF_WINDOW)
    if abs(a_early / a_ref - 1) > TAIL_TOL:
        raise MeasureError(f"no settled reference: the output amplitude still moves "
                           f"{100 * (a_early / a_ref - 1):.2f} % over the last 300 ns")
    return a_ref


def reference_before_rise(t, v, rises, falls):
    """Reference from the on state before PD first rises, and the PD fall after it."""
    if not rises:
        raise MeasureError("PD never rises: no power-down phase to wake from")
    t_rise = rises[0]
    later = [f for f in falls if f > t_rise]
    if not later:
        raise MeasureError("PD never falls after it rose: the wake-up was not measured")
    if t_rise - REF_WINDOW < t[0]:
        raise MeasureError("less than 100 ns of the on state before PD rises")
    return mean_amp(t, v, t_rise - REF_WINDOW, t_rise), t_rise, later[0]


def reference_from_run(path):
    """Reference from the end of an earlier on-state run, which must itself be settled."""
    t, v, _ = load(path)
    return reference_from_tail(t, v)


def measure(t, v, pd, mode="auto", a_given=None, deviation_after=None):
    starts_high, rises, falls = edges(t, pd)
    t_end = t[-1]
    if mode == "auto":
        mode = "pdstart" if starts_high else "gap"
    if mode == "pdstart":
        # PD high from the start, or rising with the supply: the wake-up is from its last fall
        if not falls:
            raise MeasureError("PD never falls: the wake-up was not measured")
        t_fall = falls[-1]
        if any(r > t_fall for r in rises):
            raise MeasureError("PD rises again after its last fall")
        a_own = reference_from_tail(t, v)
        a_ref = a_own if a_given is None else a_given
        t_pd_start = max([r for r in rises if r < t_fall], default=t[0])
    elif mode in ("gap", "short"):
        if starts_high:
            raise MeasureError("PD is high at the start: no on state to take the reference from")
        a_ref, t_pd_start, t_fall = reference_before_rise(t, v, rises, falls)
    else:
        raise MeasureError(f"unknown mode {mode}")
    if not a_ref > 0:
        raise MeasureError("the reference amplitude is zero: no tone at the output")
    if t_end - t_fall < 2 * REF_WINDOW:
        raise MeasureError("the run ends less than 200 ns after PD falls")

    # the short pulse does not turn the amplifier off, so it has no power-down check
    pd_amp_pct = float("nan")
    if mode != "short":
        pd_from = max(t_pd_start, t_fall - PD_WINDOW)
        _, pd_amps = cycle_amplitudes(t, v, pd_from, t_fall)
        if len(pd_amps) == 0:
            raise MeasureError("no whole cycle in the power-down phase")
        if np.max(pd_amps) >= PD_TOL * a_ref:
            raise MeasureError(f"PD does not turn the amplifier off: the tone is "
                               f"{100 * np.max(pd_amps) / a_ref:.1f} % of its on amplitude "
                               f"before PD falls (bound {100 * PD_TOL:.0f} %)")
        pd_amp_pct = 100 * float(np.max(pd_amps)) / a_ref

    # against an earlier reference the tail need only be steady (checked above), since the
    # gate line may still be relaxing from its hold level
    a_tail = mean_amp(t, v, t_end - REF_WINDOW, t_end)
    if a_given is None and abs(a_tail / a_ref - 1) > TAIL_TOL:
        raise MeasureError(f"the end of the run is {100 * (a_tail / a_ref - 1):+.2f} % off the "
                           f"reference (bound {100 * TAIL_TOL:.0f} %): not settled")

    starts, amps = cycle_amplitudes(t, v, t_fall, t_end)
    outside = np.nonzero(np.abs(amps / a_ref - 1) > SETTLE_TOL)[0]
    if len(outside) == 0:
        settle = 0.0
    else:
        settle = starts[outside[-1]] + T_CYCLE - t_fall
    result = {"settle_ns": settle * 1e9, "ref_amp_mv": a_ref * 1e3, "pd_amp_pct": pd_amp_pct}
    if deviation_after is not None:
        late = starts >= t_fall + deviation_after - 1e-3 * T_CYCLE
        if np.count_nonzero(late) < 2 * REF_WINDOW / T_CYCLE:
            raise MeasureError(f"less than 200 ns of the run lies {deviation_after * 1e9:.0f} ns "
                               f"or more after PD falls: no deviation to read")
        deviation = np.abs(amps[late] / a_ref - 1)
        worst = int(np.argmax(deviation))
        result["deviation_pct"] = 100 * float(deviation[worst])
        result["deviation_span_ns"] = ((starts[late][0] - t_fall) * 1e9, (t_end - t_fall) * 1e9)
        result["deviation_at_ns"] = (starts[late][worst] + 0.5 * T_CYCLE - t_fall) * 1e9
    return result


def measure_windows(t, v, pd, names):
    """An ordinary wake-up followed by one more power-down for each name, each starting at
    the end of the previous wake-up. The first is judged as in gap mode; each later one
    against the first one's reference, with its own power-down check and a steady end. The
    settle time is the worst of all."""
    starts_high, rises, falls = edges(t, pd)
    if starts_high:
        raise MeasureError("PD is high at the start: no on state to take the reference from")
    count = 1 + len(names)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"expected {count} PD pulses, found {len(rises)} rises and "
                           f"{len(falls)} falls")
    if not all(r < f for r, f in zip(rises, falls)) or \
            not all(f < r for f, r in zip(falls[:-1], rises[1:])):
        raise MeasureError("the PD edges do not alternate")

    # each record runs to the next PD rise
    bounds = list(rises[1:]) + [t[-1] + 1.0]
    first = t < bounds[0]
    result = measure(t[first], v[first], pd[first], mode="gap")
    a_ref = result["ref_amp_mv"] * 1e-3
    cases = {"ordinary": result}
    for name, rise, end in zip(names, rises[1:], bounds[1:]):
        part = (t > rise) & (t < end)
        try:
            cases[name] = measure(t[part], v[part], pd[part], mode="pdstart", a_given=a_ref)
        except MeasureError as err:
            raise MeasureError(f"{name}: {err}") from err
        tail = mean_amp(t[part], v[part], t[part][-1] - REF_WINDOW, t[part][-1])
        cases[name]["tail_pct"] = 100 * (tail / a_ref - 1)
    return cases


def main(argv=None):
    ap = argparse.ArgumentParser(description="settle time of the tone after PD falls")
    ap.add_argument("data", nargs="?", help="waveform file (default $SIGNOFF_DIR/wake.dat)")
    ap.add_argument("--prefix", default="", help="prefix for the printed figure names")
    ap.add_argument("--mode", default="auto",
                    choices=("auto", "gap", "pdstart", "short", "windows"),
                    help="gap: reference before PD rises; pdstart: reference from the end of "
                         "the run, PD high from the start; short: a PD pulse too short to "
                         "turn the amplifier off; windows: a gap wake-up followed by one "
                         "power-down for each of --cases, judged against the first "
                         "reference; auto: gap, or pdstart when PD starts high")
    ap.add_argument("--deviation-after", type=float, metavar="NS",
                    help="pdstart with --ref only: also print tone_long_pd_pct, the tone's "
                         "largest deviation from the reference from NS after PD falls to "
                         "the end of the run")
    ap.add_argument("--cases", default="",
                    help="windows only: comma-separated names of the power-downs after the "
                         "first, in order")
    ap.add_argument("--ref", help="pdstart only: take the reference from the end of this "
                                  "earlier on-state run instead of the end of the wake-up")
    args = ap.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat")
    try:
        if args.ref and args.mode != "pdstart":
            raise MeasureError("--ref needs --mode pdstart")
        if args.deviation_after is not None and not args.ref:
            raise MeasureError("--deviation-after needs --ref")
        names = [name for name in args.cases.split(",") if name]
        if (args.mode == "windows") != bool(names):
            raise MeasureError("--cases goes with --mode windows, and windows needs --cases")
        if args.mode == "windows":
            if len(set(names)) != len(names) or "ordinary" in names:
                raise MeasureError(f"case names must differ from each other and from "
                                   f"'ordinary': {args.cases}")
            cases = measure_windows(*load(path), names)
            worst = max(case["settle_ns"] for case in cases.values())
            for name, case in cases.items():
                print(f"{args.prefix}settle_{name}_ns = {case['settle_ns']:.2f}")
            print(f"{args.prefix}settle_ns = {worst:.2f}")
            for name, case in cases.items():
                note = f"# {name}: power-down amplitude {case['pd_amp_pct']:.2f} %"
                if name == "ordinary":
                    note += f", reference amplitude {case['ref_amp_mv']:.3f} mV"
                else:
                    note += f", end of its record {case['tail_pct']:+.2f} % off the reference"
                print(note)
            return 0
        a_given = None
        if args.ref:
            ref_path = args.ref
            if not os.path.isabs(ref_path):
                ref_path = os.path.join(os.path.dirname(path), ref_path)
            a_given = reference_from_run(ref_path)
        after = None if args.deviation_after is None else args.deviation_after * 1e-9
        result = measure(*load(path), mode=args.mode, a_given=a_given, deviation_after=after)
    except MeasureError as err:
        print(f"wake_measure: {err}", file=sys.stderr)
        return 1
    print(f"{args.prefix}settle_ns = {result['settle_ns']:.2f}")
    if "deviation_pct" in result:
        first, last = result["deviation_span_ns"]
        print(f"{args.prefix}tone_long_pd_pct = {result['deviation_pct']:.3f}")
        print(f"# tone against the reference from {first:.0f} to {last:.0f} ns after PD falls, "
              f"largest at {result['deviation_at_ns']:.0f} ns")
    note = f"# reference amplitude {result['ref_amp_mv']:.3f} mV"
    if not np.isnan(result["pd_amp_pct"]):
        note += f", power-down amplitude {result['pd_amp_pct']:.2f} %"
    print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
