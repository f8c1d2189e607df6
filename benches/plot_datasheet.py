#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from touchstone import commit, views

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(Exception):
    pass


def read_columns(path, names):
    """The named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in '{lines[0].strip()}'")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not a table of {len(header)} finite columns")
    return [data[:, header.index(n)] for n in names]


def corner_runs(pairs):
    """CORNER=FOLDER pairs, in the order given."""
    runs = []
    for pair in pairs:
        corner, _, folder = pair.partition("=")
        if not folder:
            raise PlotError(f"expected CORNER=FOLDER, got {pair!r}")
        runs.append((corner, Path(folder)))
    return runs


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6.5, color="dimgrey", ha="left", va="bottom")


def save(fig, out):
    from PIL import Image
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.set_dpi(100)
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    # a palette of 64 colours keeps the curves and the file under 100 kB
    image.quantize(64).save(out, optimize=True)
    print(f"plot: wrote {out}")


def plot_sparam(args):
    import skrf
    plt = figure()
    fig, (gain, match) = plt.subplots(1, 2, figsize=(8, 5))
    sources = set()
    for corner, path in corner_runs(args.runs):
        if not path.is_file():
            raise PlotError(f"{path} does not exist")
        network = skrf.Network(str(path))
        sources.update(line.strip() for line in network.comments.split("\n")
                       if line.strip().startswith(("extracted", "commit")))
        f = network.f / 1e9
        colour = COLOURS.get(corner)
        gain.semilogx(f, network.s_db[:, 1, 0], color=colour, lw=1, label=corner)
        match.semilogx(f, network.s_db[:, 0, 0], color=colour, lw=1, label=f"S11 {corner}")
        match.semilogx(f, network.s_db[:, 1, 1], color=colour, lw=1, ls="--", label=f"S22 {corner}")
    gain.set_ylim(0, 12)
    gain.set_title("S21")
    match.set_ylim(-45, 0)
    match.set_title("S11 (solid) and S22 (dashed)")
    match.axhline(-8, color="grey", lw=0.6, ls=":")
    for ax in (gain, match):
        ax.axvline(3, color="grey", lw=0.6, ls=":")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("dB")
        ax.grid(True, which="both", lw=0.3)
    gain.legend(loc="lower left", fontsize=7)
    fig.suptitle("Listral S-parameters at the five corners: sparam bench, extracted core (make touchstone)")
    footer(fig, f"files {path.parent}/listral_CORNER.s2p; " + "; ".join(sorted(sources))
           + "; dotted: 3 GHz, -8 dB")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, args.out)


def plot_nf(args):
    plt = figure()
    fig, ax = plt.subplots(figsize=(8, 5))
    sources = set()
    for corner, folder in corner_runs(args.runs):
        f, nf = read_columns(folder / "nf_sweep.dat", ["frequency", "nf_db"])
        sources.add(views(folder) or "views not recorded")
        ax.semilogx(f / 1e9, nf, color=COLOURS.get(corner), lw=1, label=corner)
    ax.axhline(9, color="grey", lw=0.6, ls=":")
    ax.axvline(1, color="grey", lw=0.6, ls=":")
    ax.set_ylim(0, 27)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="upper right", fontsize=7)
    ax.set_title("Listral noise figure at the five corners: noise bench (.noise, 50 ohm source at 290 K)")
    footer(fig, f"runs {folder.parents[2].parent}/CORNER; {'; '.join(sorted(sources))}; commit {commit()}; "
                "dotted: the 9 dB limit at 1 GHz")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, args.out)


def plot_powerup(args):
    folder = Path(args.run)
    time, vdd, iref, vcas, vgt = read_columns(folder / "powerup_wave.dat", ["time", "v(vdd)", "ir", "vc_t", "vg_t"])
    plt = figure()
    fig, ax = plt.subplots(figsize=(8, 5))
    t = time * 1e6
    ax.plot(t, vdd, color="black", lw=1, label="supply")
    ax.plot(t, vcas, color="tab:blue", lw=1, label="vcas")
    ax.plot(t, vgt, color="tab:green", lw=1, label="VGT")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_ylim(0, 2)
    current = ax.twinx()
    current.plot(t, iref * 1e6, color="tab:red", lw=1, label="iref")
    current.set_ylabel("iref (uA)")
    current.set_ylim(0, max(200, 1.2 * iref.max() * 1e6))
    lines = ax.get_lines() + current.get_lines()
    ax.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=7)
    startup = [float(line.split("=")[1]) for line in (folder / "run.log").read_text().split("\n")
               if line.startswith("startup_us = ")] if (folder / "run.log").is_file() else []
    if len(startup) == 1 and np.any(vdd >= 1.71):
        ready = t[np.argmax(vdd >= 1.71)] + startup[0]
        ax.axvline(ready, color="grey", lw=0.6, ls=":")
        ax.annotate(f"bias settled {startup[0]:.1f} us after the supply reaches 1.71 V", (ready, 0.3),
                    xytext=(4, 0), textcoords="offset points", fontsize=7, color="dimgrey")
    ax.grid(True, lw=0.3)
    ax.set_title(f"Listral power-up at {args.corner}, PD low: powerup bench (supply ramp over 10 us, rst_n at 11 us)")
    footer(fig, f"run {folder}; {views(folder) or 'views not recorded'}; commit {commit()}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from named runs")
    sub = parser.add_subparsers(dest="plot", required=True)
    sparam = sub.add_parser("sparam", help="S21, S11 and S22 from .s2p files")
    sparam.add_argument("runs", nargs="+", metavar="CORNER=S2P")
    noise = sub.add_parser("nf", help="NF against frequency from noise runs")
    noise.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    powerup = sub.add_parser("powerup", help="supply, iref, vcas and VGT from a powerup run")
    powerup.add_argument("run", metavar="FOLDER")
    powerup.add_argument("--corner", default="tt")
    for one in (sparam, noise, powerup):
        one.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        {"sparam": plot_sparam, "nf": plot_nf, "powerup": plot_powerup}[args.plot](args)
    except (PlotError, OSError) as error:
        print(f"plot: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
