#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

HOLD_F = 20e-9       # VGT's decap and Cin, which hold the gate line between windows
EDGE_LAG = 0.05      # a sequencer output follows its oscillator edge within this share of a cycle
# The oscillator's own current creeps by 10 to 20 % over its first tens of us while its nA
# reference recovers from its switching, so the idle cycles agree only that far. The idle
# current is under 1 uA against a window of tens of nC, so this moves no figure.
IDLE_MATCH = 0.25    # first and last idle cycles before the window
AFTER_MATCH = 0.25   # idle current after the window against before it
STATIC_VG = 1e-4     # the on-state copy's vg over the run


class MeasureError(Exception):
    pass


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}: the simulation did not write it")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unparsed line in {path}: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if data.shape[1] != len(header) or data.shape[0] < 100:
        raise MeasureError(f"{path} holds {data.shape} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    columns = {name: data[:, header.index(name)] for name in names}
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: column[keep] for name, column in columns.items()}


def read_count(path):
    """P, W, A, C and the run's own period, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no count file {path}: the deck did not write it")
    words = path.read_text().split()
    try:
        pairs = dict(zip(words[0::2], (int(word) for word in words[1::2])))
    except ValueError as error:
        raise MeasureError(f"unparsed count file {path}: {error}") from error
    keys = ("period", "window", "settle", "release", "run_period")
    if sorted(pairs) != sorted(keys) or len(words) != 2 * len(keys):
        raise MeasureError(f"count file {path} must give {', '.join(keys)} once each")
    count = {key: pairs[key] for key in keys}
    if not 0 < count["settle"] < count["window"] - count["release"] <= count["window"] < count["run_period"]:
        raise MeasureError(f"inconsistent count {count}")
    return count


def crossings(time, value, level, rising):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, value, t0, t1):
    """Trapezoidal integral of value from t0 to t1, the ends interpolated."""
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"the interval {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us is outside the run")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, value)], value[inside], [np.interp(t1, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, value, t0, t1):
    return integral(time, value, t0, t1) / (t1 - t0)


def edge_index(edges, when, period, name):
    """The oscillator edge that an output edge at `when` follows."""
    lag = when - edges
    hits = np.nonzero((lag >= 0) & (lag < EDGE_LAG * period))[0]
    if len(hits) != 1:
        raise MeasureError(f"{name} at {when * 1e6:.3f} us follows no oscillator edge")
    return int(hits[0])


def window(wave, count, vdd):
    """Oscillator edges and the window's edges, checked against the count."""
    time, half = wave["time"], vdd / 2
    edges = crossings(time, wave["v(osc)"], half, True)
    if len(edges) < count["run_period"] + 1:
        raise MeasureError(f"{len(edges)} oscillator edges, fewer than one period of the run's count")
    t_osc = float(np.mean(np.diff(edges)))
    rw_up = crossings(time, wave["v(rw)"], half, True)
    rw_down = crossings(time, wave["v(rw)"], half, False)
    rs_up = crossings(time, wave["v(rs)"], half, True)
    rs_down = crossings(time, wave["v(rs)"], half, False)
    if len(rw_up) != 2 or len(rw_down) != 1 or len(rs_up) != 1 or len(rs_down) != 1:
        raise MeasureError(f"expected rw up, rs up, rs down, rw down and rw up again; got {len(rw_up)} "
                           f"rw and {len(rs_up)} rs rises, {len(rw_down)} rw and {len(rs_down)} rs falls")
    if not rw_up[0] < rs_up[0] < rs_down[0] < rw_down[0] < rw_up[1]:
        raise MeasureError("rs is not inside the window")
    start = edge_index(edges, rw_up[0], t_osc, "rw rising")
    marks = {"rw falling": (rw_down[0], count["window"]),
             "the next window": (rw_up[1], count["run_period"]),
             "rs rising": (rs_up[0], count["settle"]),
             "rs falling": (rs_down[0], count["window"] - count["release"])}
    for name, (when, cycles) in marks.items():
        found = edge_index(edges, when, t_osc, name) - start
        if found != cycles:
            raise MeasureError(f"{name} came {found} oscillator cycles after the window opened, expected {cycles}")
    if start < 2:
        raise MeasureError(f"only {start} whole oscillator cycles before the window")
    return {"edges": edges, "start": start, "t_osc": t_osc,
            "end": start + count["window"], "next": start + count["run_period"]}


def power_down(wave, count, vdd):
    """Idle current over whole cycles before the window, the window's charge above it, the
    oscillator's period and the period of the full count."""
    time, idd = wave["time"], -wave["i(vdd)"]
    span = window(wave, count, vdd)
    edges, start, end = span["edges"], span["start"], span["end"]
    idle = mean(time, idd, edges[0], edges[start])
    first = mean(time, idd, edges[0], edges[1])
    last = mean(time, idd, edges[start - 1], edges[start])
    if abs(first / last - 1) > IDLE_MATCH:
        raise MeasureError(f"the idle current is not settled before the window: {first * 1e6:.4g} uA in "
                           f"the first cycle, {last * 1e6:.4g} uA in the last")
    # the charge runs to two cycles after the window, where the reference and the replica
    # have stopped; the two cycles after that are idle again
    charge = integral(time, idd - idle, edges[start], edges[end + 2])
    after = mean(time, idd, edges[end + 2], edges[span["next"]])
    if abs(after / idle - 1) > AFTER_MATCH:
        raise MeasureError(f"the idle current after the window ({after * 1e6:.4g} uA) is not that before "
                           f"it ({idle * 1e6:.4g} uA)")
    period = count["period"] * span["t_osc"]
    return {"span": span, "idle": idle, "after": after, "charge": charge, "t_osc": span["t_osc"],
            "period": period, "average": idle + charge / period}


def refresh(wave, count, vdd):
    """The refresh figures: VGT against the on-state vg, the window's vcas and cells' current,
    and the droop between windows from the leakage out of VGT and the gate line."""
    time = wave["time"]
    pdn = power_down(wave, count, vdd)
    span = pdn["span"]
    edges, start, end, nxt = span["edges"], span["start"], span["end"], span["next"]
    vg_on = wave["v(vgon)"]
    if np.ptp(vg_on) > STATIC_VG * np.mean(vg_on) or np.mean(vg_on) < 0.3:
        raise MeasureError(f"the on-state copy's vg is not a steady level ({np.min(vg_on):.5f} to {np.max(vg_on):.5f} V)")
    vg_on = float(np.mean(vg_on))

    vgt = wave["v(vgtc)"]
    vgt_start = mean(time, vgt, edges[0], edges[start])
    vgt_end = mean(time, vgt, edges[end + 2], edges[nxt])

    busy = (time >= edges[start]) & (time <= edges[end + 1])
    vcas_max = float(np.max(np.abs(wave["v(xdut.vcas)"][busy])))
    icell_max = float(np.max(np.abs(wave["i(vch)"][busy])))

    # current leaving the hold net: the macro's vgt and rfin pins and the two insulation
    # resistances (Cin's runs from its chip side to the source side, against the data's sign)
    leak = wave["i(vpvg)"] + wave["i(vprf)"] + wave["@r.xdg.rins[i]"] - wave["@r.xcin.rins[i]"]
    leak_mean = mean(time, leak, edges[end + 2], edges[nxt])
    droop = leak_mean * pdn["period"] / HOLD_F
    return {**pdn, "vg_on": vg_on, "vgt_start": vgt_start, "vgt_end": vgt_end,
            "vcas_max": vcas_max, "icell_max": icell_max, "leak": leak_mean, "droop": droop}


COLUMNS = ("time", "v(vgtc)", "v(vgon)", "v(rfin)", "v(osc)", "v(rw)", "v(rs)", "v(xdut.vcas)", "i(vdd)",
           "i(vch)", "i(vpvg)", "i(vprf)", "@r.xdg.rins[i]", "@r.xcin.rins[i]")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The refresh bench's post step: one refresh window "
                                                 "late in a power-down, from the deck's refresh.dat.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder")
    parser.add_argument("--vdd", type=float, default=None, help="supply, V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no run folder: give --dir or run under signoff")
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("no supply voltage: give --vdd or run under signoff")
        folder = Path(args.dir)
        result = refresh(load(folder / "refresh.dat", COLUMNS), read_count(folder / "count.txt"), vdd)
    except MeasureError as error:
        print(f"refresh: FAIL: {error}", file=sys.stderr)
        return 1
    vg_on = result["vg_on"]
    err = (result["vgt_end"] / vg_on - 1) * 100
    start_err = (result["vgt_start"] / vg_on - 1) * 100
    droop = result["droop"] / vg_on * 100
    print(f"note: VGT ends {err:+.4f} % from the on-state vg of {vg_on:.5f} V; the leakage of "
          f"{result['leak'] * 1e9:+.4g} nA out of the hold net moves it {-droop:+.4f} % in a period")
    print(f"vg_on_v = {vg_on:.6g}")
    print(f"vgt_err_pct = {abs(err):.4g}")
    print(f"vgt_start_err_pct = {start_err:.4g}")
    print(f"vcas_win_max_v = {result['vcas_max']:.4g}")
    print(f"icell_win_max_ua = {result['icell_max'] * 1e6:.4g}")
    print(f"q_win_nc = {result['charge'] * 1e9:.4g}")
    print(f"idle_ua = {result['idle'] * 1e6:.4g}")
    print(f"t_osc_us = {result['t_osc'] * 1e6:.4g}")
    print(f"period_ms = {result['period'] * 1e3:.4g}")
    print(f"droop_pct = {abs(droop):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
