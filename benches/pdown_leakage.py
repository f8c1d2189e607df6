#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import refresh_measure as refresh

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
DONT_USE = ("*lpflow*", "*probe*")
UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
COLUMNS = ("time", "v(osc)", "v(rw)", "v(rs)", "i(vdd)", "i(vch)")


class LeakageError(Exception):
    pass


def liberty_view(names, process, temp):
    """The sky130_fd_sc_hd view for a corner: same process, the temperature nearest the
    corner's (the hotter on a tie), and of those the highest supply, since leakage grows with
    both."""
    views = []
    for name in names:
        m = re.fullmatch(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib", name)
        if m and m[1] == process:
            views.append((int(m[3]) * (-1 if m[2] else 1), int(m[4]) + int(m[5]) / 100, name))
    if not views:
        raise LeakageError(f"no sky130_fd_sc_hd Liberty view for process {process}")
    nearest = min(abs(t - temp) for t, _, _ in views)
    close = [view for view in views if abs(view[0] - temp) == nearest]
    return max(close)[2]


def cell_leakage(text, cells):
    """cell_leakage_power of each named cell, in W, and the view's nominal supply."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*(pW|nW|uW|mW|W)"?\s*;', text)
    volts = re.search(r"\bnom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text)
    if not unit or not volts:
        raise LeakageError("the Liberty view has no leakage_power_unit or nom_voltage")
    scale = float(unit[1]) * UNITS[unit[2]]
    starts = [(m.start(), m[1]) for m in re.finditer(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', text)]
    bounds = {name: (start, nxt) for (start, name), (nxt, _) in zip(starts, starts[1:] + [(len(text), "")])}
    leakage = {}
    for cell in cells:
        if cell not in bounds:
            raise LeakageError(f"{cell} is not in the Liberty view")
        body = text[bounds[cell][0]:bounds[cell][1]]
        m = re.search(r"\bcell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", body)
        if not m:
            raise LeakageError(f"{cell} has no cell_leakage_power")
        leakage[cell] = float(m[1]) * scale
    return leakage, float(volts[1])


def synthesised_cells(rtl, liberty, folder):
    """Cell counts of wake_seq from a quick Yosys synthesis against the view."""
    stat = folder / "wake_seq_stat.json"
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = (f"read_verilog -sv {rtl}; synth -top wake_seq -flatten; "
              f"dfflibmap -liberty {liberty} {dont_use}; abc -liberty {liberty} {dont_use}; opt_clean; "
              f"tee -q -o {stat} stat -json")
    try:
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LeakageError(f"yosys did not run: {error}") from error
    (folder / "wake_seq_yosys.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not stat.is_file():
        raise LeakageError(f"yosys failed (exit {run.returncode}): {(run.stderr or run.stdout).strip()[-300:]}")
    try:
        counts = json.loads(stat.read_text())["modules"]["\\wake_seq"]["num_cells_by_type"]
    except (ValueError, KeyError) as error:
        raise LeakageError(f"unreadable Yosys statistics: {error}") from error
    if not counts or any(not name.startswith("sky130_fd_sc_hd__") for name in counts):
        raise LeakageError(f"the synthesised netlist holds cells that are not the kit's: {sorted(counts)}")
    return counts


def sequencer_leakage(counts, leakage, volts):
    return sum(count * leakage[cell] for cell, count in counts.items()) / volts


def main(argv=None):
    parser = argparse.ArgumentParser(description="The pdown bench's post step: the current between refresh "
                                                 "windows, one window's charge over the refresh period, and "
                                                 "the sequencer's leakage from sky130_fd_sc_hd's Liberty.")
    parser.add_argument("--dir", default=None, help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise LeakageError(f"{', '.join(missing)} not set: run under signoff")
        folder = Path(args.dir or os.environ["SIGNOFF_DIR"])
        wave = refresh.load(folder / "pdown.dat", COLUMNS)
        result = refresh.power_down(wave, refresh.read_count(folder / "count.txt"),
                                    float(os.environ["SIGNOFF_VDD"]))
        edges, start = result["span"]["edges"], result["span"]["start"]
        icells = refresh.mean(wave["time"], wave["i(vch)"], edges[0], edges[start])
        libraries = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY_DIR
        view = liberty_view([p.name for p in libraries.glob("*.lib")], os.environ["SIGNOFF_PROCESS"],
                            float(os.environ["SIGNOFF_TEMP"]))
        work = folder / "seq_synth"
        work.mkdir(exist_ok=True)
        counts = synthesised_cells(ROOT / "rtl/wake_seq.sv", libraries / view, work)
        leakage, volts = cell_leakage((libraries / view).read_text(), counts)
        sequencer = sequencer_leakage(counts, leakage, volts)
    except (LeakageError, refresh.MeasureError, OSError, ValueError) as error:
        print(f"pdown: FAIL: {error}", file=sys.stderr)
        return 1
    windows = result["charge"] / result["period"]
    print(f"pdown: sequencer of {sum(counts.values())} cells, leakage from {view} at its {volts:g} V")
    print("note: idd_ua = idle_ua + win_avg_ua + seq_leak_ua, where win_avg_ua is q_win_nc over period_ms")
    print(f"idle_ua = {result['idle'] * 1e6:.6g}")
    print(f"icells_ua = {icells * 1e6:.6g}")
    print(f"ibias_ua = {(result['idle'] - icells) * 1e6:.6g}")
    print(f"q_win_nc = {result['charge'] * 1e9:.6g}")
    print(f"t_osc_us = {result['t_osc'] * 1e6:.6g}")
    print(f"period_ms = {result['period'] * 1e3:.6g}")
    print(f"win_avg_ua = {windows * 1e6:.6g}")
    print(f"seq_leak_ua = {sequencer * 1e6:.6g}")
    print(f"idd_ua = {(result['idle'] + windows + sequencer) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
