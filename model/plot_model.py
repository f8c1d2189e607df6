#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402


def table(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        sys.exit(f"plot_model: {path} missing; run the model bench first")
    return np.loadtxt(path, delimiter=",")


def cs_effect(folder, out, caption):
    import matplotlib.pyplot as plt

    data = table(folder, "model_cs.csv")
    f = data[:, 0]
    keep = (f >= 50e6) & (f <= 20e9)
    f = f[keep] / 1e9
    s21 = {"with Cs": data[keep, 1] + 1j * data[keep, 2], "without Cs": data[keep, 3] + 1j * data[keep, 4]}
    alpha = {"with Cs": data[keep, 5], "without Cs": data[keep, 6]}
    cells = {"with Cs": data[keep, 7], "without Cs": data[keep, 8]}

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=90, sharex=True)
    for label, style in (("with Cs", "-"), ("without Cs", "--")):
        top.semilogx(f, 20 * np.log10(np.abs(s21[label])), style, label=label)
        bottom.semilogx(f, 1e3 * alpha[label], style, color="tab:blue", label=f"section, {label}")
        bottom.semilogx(f, 1e3 * cells[label], style, color="tab:orange", label=f"cell's share, {label}")
    for axis in (top, bottom):
        axis.axvline(3.0, color="grey", lw=0.8, ls=":")
        axis.grid(True, which="both", lw=0.3)
        axis.legend(loc="lower left", fontsize=8)
    top.set_ylabel("|S21| (dB)")
    top.set_ylim(0, 12)
    bottom.legend(loc="upper left", fontsize=8)
    bottom.set_ylabel("gate line, mNp a section")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(f"Effect of Cs, scikit-rf model\n{caption}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("wrote", out)


def eye_diagram(folder, out, caption):
    import matplotlib.pyplot as plt

    data = table(folder, "model_eye.csv")
    h = data[:, 1] + 1j * data[:, 2]
    y, bits = eye.response(h)
    inner, ideal, offset, polarity = eye.opening(y, bits)
    spb = eye.SAMPLES_PER_BIT
    y = polarity * y / (ideal / 2)

    # centre the picture on the middle of the open stretch around the sampling instant
    heights = eye.heights(y, bits)
    span = np.arange(offset - spb // 2, offset + spb // 2 + 1)
    open_span = span[heights[span % y.size] > 0.9 * heights[offset]]
    centre_offset = int(round(open_span.mean()))
    window = np.arange(-spb, spb + 1)
    t = window / spb / eye.RATE * 1e12

    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for n in range(eye.BITS):
        centre = n * spb + spb // 2 + centre_offset
        axis.plot(t, y[(centre + window) % y.size], color="tab:blue", lw=0.5, alpha=0.5)
    axis.axvline((offset - centre_offset) / spb / eye.RATE * 1e12, color="grey", lw=0.8, ls=":")
    axis.set_xlabel("time (ps); dotted: the sampling instant")
    axis.set_ylabel("output / half the height without ISI")
    axis.grid(True, lw=0.3)
    axis.set_title(f"Eye of 2.5 Gb/s PRBS7, 60 ps edges, scikit-rf model\n{caption}\n"
                   f"opening {100 * inner / ideal:.1f} % (output inverted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("wrote", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench's plots: the effect of Cs and the eye.")
    parser.add_argument("folder", help="the model bench's work folder at one corner")
    parser.add_argument("--caption", default="model bench, tt", help="names the run in each title")
    parser.add_argument("--cs", help="PNG of S21 and the gate line's attenuation with and without Cs")
    parser.add_argument("--eye", help="PNG of the eye diagram")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    if args.cs:
        cs_effect(args.folder, args.cs, args.caption)
    if args.eye:
        eye_diagram(args.folder, args.eye, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
