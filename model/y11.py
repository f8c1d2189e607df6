#!/usr/bin/env python3
"""Re(Y11) of one Listral gain cell, simulated with ngspice and against Y11 = 1/Zin,
Zin = Rg + Zs + (1 + gm*Zs)/(j*w*Cgs), Zs = Rs || Csrc.

Csrc is every capacitance from M1's source node s to ground, so "without Cs" removes the MIM
alone and M1's junction stays. On an extracted cell, Csrc is the schematic's plus the
difference that a zero-bias .ac of the two netlists finds on s.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class Y11Error(Exception):
    """A failure with a message for the user: exit status 1."""


# the formula

def y11_formula(f, gm, cgs, rs, csrc, rg=0.0):
    """Y11 = 1/Zin with Zin = Rg + Zs + (1 + gm*Zs)/(j*w*Cgs) and Zs = Rs || Csrc."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zs = 1 / (1 / rs + 1j * w * csrc)
    zin = rg + zs + (1 + gm * zs) / (1j * w * cgs)
    return 1 / zin


def x_budget(gm, rs, csrc, cgs):
    """x = gm*Rs*Csrc/Cgs: the share of the degeneration loss that the source capacitance cancels."""
    return gm * rs * csrc / cgs


# netlists

def spice_number(text):
    """A SPICE value such as 128f, 14.4, 50m or 1meg."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise Y11Error(f"not a SPICE value: {text!r}")
    return float(m[1]) * SUFFIX.get(m[2] or "", 1.0)


def read_netlist(path, what):
    path = Path(path)
    if not path.is_file():
        raise Y11Error(f"{what} missing: {path} does not exist")
    return path.read_text()


def element_lines(text):
    """(index, first word, words) for every element line, continuation lines joined."""
    lines = text.split("\n")
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] not in "*.+":
            yield i, words[0].upper(), words


def without_element(text, name, path):
    """The netlist with the line of element NAME removed; exactly one such line must exist."""
    found = [i for i, first, _ in element_lines(text) if first == name]
    if len(found) != 1:
        raise Y11Error(f"{path}: expected one element {name} (the Cs to remove), found {len(found)}")
    lines = text.split("\n")
    if found[0] + 1 < len(lines) and lines[found[0] + 1].lstrip().startswith("+"):
        raise Y11Error(f"{path}: element {name} continues on a '+' line; write it on one line")
    del lines[found[0]]
    return "\n".join(lines)


def small_values(text, path):
    """The known element values of a small-signal netlist: RG, CGS, GM, RS, CS and CJ (0 if absent)."""
    values = {}
    for _, first, words in element_lines(text):
        if first in ("RG", "CGS", "RS", "CS", "CJ"):
            values[first] = spice_number(words[3])
        elif first == "GM":
            values[first] = spice_number(words[5])
    missing = [name for name in ("RG", "CGS", "GM", "RS", "CS") if name not in values]
    if missing:
        raise Y11Error(f"{path}: small-signal netlist lacks {', '.join(missing)}")
    values.setdefault("CJ", 0.0)
    return values


# ngspice

def ngspice(folder, name, deck):
    """Run one deck in batch mode in FOLDER; return its output, or raise on an error."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    out = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(out)
    bad = [line for line in out.split("\n") if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                                                         r"timestep too small|unable to open|singular matrix", line, re.I)]
    if run.returncode != 0 or bad:
        raise Y11Error(f"ngspice failed on {name}.sp (exit {run.returncode}): " + "; ".join(bad[:3] or out.split("\n")[-3:]))
    return out


def ac_currents(out, names, count):
    """The complex AC currents printed as 'i(NAME) = re, im', in print order, COUNT of each name."""
    found = {n: [] for n in names}
    for m in re.finditer(r"^i\((\w+)\)\s*=\s*(\S+)\s*,\s*(\S+)", out, re.M):
        if m[1].lower() in found:
            found[m[1].lower()].append(complex(float(m[2]), float(m[3])))
    for n in names:
        if len(found[n]) != count:
            raise Y11Error(f"expected {count} values of i({n}) from ngspice, got {len(found[n])}")
    return found


def ac_lines(freqs, probes):
    """One .ac point per frequency, each followed by a print of the probe currents."""
    return "".join(f"ac lin 1 {f:.6g} {f:.6g}\nprint {' '.join(f'i({p})' for p in probes)}\n" for f in freqs)


# mode small

def simulate_small(folder, name, netlist, freqs):
    """Y11 of a small-signal netlist (nodes g, d, vss as ports): source at g, d and vss grounded."""
    deck = (f"* Y11 of a small-signal netlist\n{netlist}\n"
            f"Xdut g 0 0 y11_small\nvin g 0 dc 0 ac 1\n"
            f".control\nset numdgt=12\n{ac_lines(freqs, ['vin'])}.endc\n.end\n")
    out = ngspice(folder, name, deck)
    return -np.array(ac_currents(out, ["vin"], len(freqs))["vin"])


def run_small(args, folder):
    path = Path(args.netlist)
    text = read_netlist(path, "small-signal netlist")
    if not re.search(r"^\.subckt\s+y11_small\s+g\s+d\s+vss\b", text, re.M | re.I):
        raise Y11Error(f"{path}: expected '.subckt y11_small g d vss'")
    v = small_values(text, path)
    freqs = np.array(args.freq) * 1e9
    variants = {"with Cs": (text, v["CS"] + v["CJ"]),
                "without Cs": (without_element(text, "CS", path), v["CJ"])}
    print(f"small-signal netlist {path}: Rg {v['RG']:g} ohm, Cgs {v['CGS']*1e15:g} fF, gm {v['GM']*1e3:g} mS, "
          f"Rs {v['RS']:g} ohm, Cs {v['CS']*1e15:g} fF, Cj {v['CJ']*1e15:g} fF")
    failures = []
    for label, (netlist, csrc) in variants.items():
        sim = simulate_small(folder, label.replace(" ", "_"), netlist, freqs)
        formula = y11_formula(freqs, v["GM"], v["CGS"], v["RS"], csrc, v["RG"])
        print(f"{label}: Csrc {csrc*1e15:g} fF, x = {x_budget(v['GM'], v['RS'], csrc, v['CGS']):.3f}")
        for f, s, m in zip(freqs, sim.real, formula.real):
            err = abs(s - m) / max(abs(m), 1e-12)
            print(f"  {f/1e9:5.2f} GHz  Re(Y11) simulated {s*1e6:10.5f} uS  formula {m*1e6:10.5f} uS  differ {err*100:7.3f} %")
            if err > args.tol and not failures:
                failures.append(f"Re(Y11) mismatch {label} at {f/1e9:g} GHz: simulated {s*1e6:.5f} uS, "
                                f"formula {m*1e6:.5f} uS, differ by {err*100:.2f} % > tolerance {args.tol*100:g} %")
    if failures:
        raise Y11Error(failures[0])
    print(f"PASS: simulated Re(Y11) matches the formula within {args.tol*100:g} % with and without Cs")


# mode cell

def corner_table(limits):
    """The corners of the locked limits file: name -> process, vdd, temp, res, cap."""
    data = tomllib.loads(Path(limits).read_text())
    return {c["name"]: c for c in data["corner"]}


def kit_header(corner):
    """The kit's models at a corner, as signoff loads them: the process section of the
    combined library, with the passive corner (res and cap high or low) swapped in."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise Y11Error(f"kit models missing: {lib}")

    def section(path, name):
        body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
        for line in body.split("\n"):
            words = [w.strip("\"'") for w in line.split()]
            if line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield f".include {path.parent / words[1]}"
            elif line.startswith("."):
                yield line

    text = "\n".join(section(lib, corner["process"]))
    passive = corner.get("res", "typ")
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{corner.get('cap', passive)}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{corner.get('cap', passive)}")
    return text + f"\n.temp {corner['temp']}\n"


def m1_name(text):
    """The MOSFET whose source is node s (M1), as ngspice names its inner device."""
    for _, first, words in element_lines(text):
        if first.startswith("X") and len(words) > 5 and words[3] == "s" and "nfet" in words[5]:
            return f"m.xc.{first.lower()}.m{words[5].lower()}"
    raise Y11Error("no MOSFET with its source on node s (M1) in the cell")


def passive_copy(text, path):
    """The cell with its MOSFETs removed and node s brought out as a fifth port (sp)."""
    keep, header = [], 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and any("fet" in w for w in words):
            continue
        if re.match(r"\.subckt\s+da_cell\b", line, re.I):
            line, header = line.rstrip() + " s", header + 1
        keep.append(line)
    if header != 1:
        raise Y11Error(f"{path}: expected one '.subckt da_cell' line, found {header}")
    return "\n".join(keep)


def with_ports(text, path, extra):
    """The da_cell subcircuit with more of its inner nodes brought out as ports."""
    lines, found = text.split("\n"), 0
    for i, line in enumerate(lines):
        if re.match(r"\.subckt\s+da_cell\b", line, re.I):
            lines[i], found = line.rstrip() + " " + " ".join(extra), found + 1
    if found != 1:
        raise Y11Error(f"{path}: expected one '.subckt da_cell' line, found {found}")
    return "\n".join(lines)


def source_capacitance(folder, name, header, netlist, path, f_probe=1e9):
    """All capacitance from s to ground at zero bias: every port, the gates and node x grounded."""
    out = ngspice(folder, name, f"* capacitance on s\n{header}\n{with_ports(netlist, path, ['s', 'x'])}\n"
                  f"Xc 0 0 0 0 sp 0 da_cell\nvp sp 0 dc 0 ac 1\n.control\nset numdgt=10\n{ac_lines([f_probe], ['vp'])}.endc\n.end\n")
    return -ac_currents(out, ["vp"], 1)["vp"][0].imag / (2 * np.pi * f_probe)


def cell_netlist(path):
    """A netlist that holds the da_cell subcircuit, among others (the header of a sign-off run)."""
    text = read_netlist(path, "cell netlist")
    if not re.search(r"^\.subckt\s+da_cell\b", text, re.M | re.I):
        raise Y11Error(f"{path}: no '.subckt da_cell' in it")
    return text


def run_cell(args, folder):
    path = Path(args.netlist)
    text = cell_netlist(path)
    corners = corner_table(args.limits)
    if args.corner not in corners:
        raise Y11Error(f"unknown corner {args.corner}; the limits file has {', '.join(corners)}")
    corner = corners[args.corner]
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER", args.corner) != args.corner:
        raise Y11Error(f"$SIGNOFF_HEADER holds corner {os.environ['SIGNOFF_CORNER']}, not --corner {args.corner}")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
    header = kit_header(corner)
    m1 = m1_name(text)
    no_cs = without_element(text, "XCS", path)
    bias = f"vd d 0 {vdd}\nvc vcas 0 {args.vcas}\n"

    # gate voltage for the drain current
    out = ngspice(folder, "find_vg", f"* vg for Id\n{header}\n{text}\nXc g d vcas 0 da_cell\nvg g 0 0.9\n{bias}"
                  f".control\ndc vg 0.5 1.6 0.002\nwrdata vg_sweep.txt -i(vd)\n.endc\n.end\n")
    sweep = np.loadtxt(folder / "vg_sweep.txt")
    vg_axis, id_axis = sweep[:, 0], sweep[:, 1]
    if not id_axis.min() < args.id < id_axis.max():
        raise Y11Error(f"Id {args.id*1e3:g} mA not reached for vg 0.5 to 1.6 V (at most {id_axis.max()*1e3:.2f} mA)")
    vg = float(np.interp(args.id, id_axis, vg_axis))

    # operating point
    names = ["id", "gm", "gmbs", "gds", "cgs", "cgso", "capbs", "vds", "vdsat"]
    out = ngspice(folder, "op", f"* operating point\n{header}\n{text}\nXc g d vcas 0 da_cell\nvg g 0 {vg}\n{bias}"
                  f".control\nset numdgt=10\nop\nprint v(xc.s) v(xc.x) " + " ".join(f"@{m1}[{n}]" for n in names) +
                  "\n.endc\n.end\n")
    op = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", out, re.M):
        op[m[1].replace(f"@{m1}", "").strip("[]")] = float(m[2])
    missing = [n for n in names + ["v(xc.s)"] if n not in op]
    if missing:
        raise Y11Error(f"the operating point lacks {', '.join(missing)}")
    gm, cgs, junction = op["gm"], -op["cgs"] + op["cgso"], op["capbs"]
    rs = op["v(xc.s)"] / op["id"]

    # passive capacitance on s
    f_probe = 1e9
    passive = {}
    for label, netlist in (("with Cs", text), ("without Cs", no_cs)):
        out = ngspice(folder, "passive_" + label.replace(" ", "_"),
                      f"* passive capacitance on s\n{header}\n{passive_copy(netlist, path)}\n"
                      f"Xc 0 0 0 0 sp da_cell\nvp sp 0 dc 0 ac 1\n.control\nset numdgt=10\n{ac_lines([f_probe], ['vp'])}.endc\n.end\n")
        passive[label] = -ac_currents(out, ["vp"], 1)["vp"][0].imag / (2 * np.pi * f_probe)
    csrc = {label: junction + c for label, c in passive.items()}

    # the transistor's own Y11, for reference
    freqs = np.array(args.freq) * 1e9
    sim = {}
    for label, netlist in (("with Cs", text), ("without Cs", no_cs)):
        out = ngspice(folder, "ac_" + label.replace(" ", "_"),
                      f"* Y11 of the cell\n{header}\n{netlist}\nXc g d vcas 0 da_cell\nvg g 0 {vg} ac 1\n{bias}"
                      f".control\nset numdgt=10\n{ac_lines(freqs, ['vg'])}.endc\n.end\n")
        sim[label] = -np.array(ac_currents(out, ["vg"], len(freqs))["vg"])

    report = [f"cell {path} at {args.corner} ({corner['process']}, {vdd} V, {corner['temp']} C): "
              f"Id {op['id']*1e3:.3f} mA at vg {vg:.4f} V, vcas {args.vcas} V",
              f"M1: gm {gm*1e3:.2f} mS, gmbs {op['gmbs']*1e3:.2f} mS, gds {op['gds']*1e3:.2f} mS, "
              f"Cgs {cgs*1e15:.1f} fF (cgs {-op['cgs']*1e15:.1f} + overlap {op['cgso']*1e15:.1f}), "
              f"Vds {op['vds']:.3f} V, Vdsat {op['vdsat']:.3f} V, v(x) {op['v(xc.x)']:.3f} V",
              f"Rs from v(s)/Id {rs:.3f} ohm, gm*Rs {gm*rs:.3f}",
              f"source node: junction {junction*1e15:.1f} fF, passives with Cs {passive['with Cs']*1e15:.1f} fF, "
              f"without Cs {passive['without Cs']*1e15:.1f} fF (so Cs is {(passive['with Cs']-passive['without Cs'])*1e15:.1f} fF)"]
    for label in csrc:
        report.append(f"{label}: Csrc {csrc[label]*1e15:.1f} fF, x = gm*Rs*Csrc/Cgs = {x_budget(gm, rs, csrc[label], cgs):.3f}")
    report.append(f"{'f':>8} {'formula with Cs':>16} {'without Cs':>11} {'simulated with Cs':>18} {'without Cs':>11}   Re(Y11), uS")
    for k, f in enumerate(freqs):
        row = [y11_formula(f, gm, cgs, rs, csrc[label], args.rg).real for label in csrc]
        row += [sim[label][k].real for label in csrc]
        report.append(f"{f/1e9:6.2f} G " + " ".join(f"{v*1e6:{w}.3f}" for v, w in zip(row, (16, 11, 18, 11))))

    if args.extracted:
        drawn_path = Path(args.extracted)
        drawn = cell_netlist(drawn_path)
        on_schematic = source_capacitance(folder, "s_schematic", header, text, path)
        on_drawn = source_capacitance(folder, "s_extracted", header, drawn, drawn_path)
        wiring = on_drawn - on_schematic
        if not -5e-15 < wiring < 200e-15:
            raise Y11Error(f"{drawn_path}: the extracted cell differs from the schematic by {wiring*1e15:.1f} fF on s, "
                           "which is no wiring; is it the same cell?")
        drawn_csrc = csrc["with Cs"] + wiring
        x_drawn = x_budget(gm, rs, drawn_csrc, cgs)
        report.append(f"extracted {drawn_path}: s carries {on_drawn*1e15:.1f} fF at zero bias against "
                      f"{on_schematic*1e15:.1f} fF on the schematic, so Csrc {drawn_csrc*1e15:.1f} fF and x = {x_drawn:.3f}")
        figures = {"x": x_drawn, "csrc_ff": drawn_csrc * 1e15, "wiring_ff": wiring * 1e15,
                   "x_schematic": x_budget(gm, rs, csrc["with Cs"], cgs)}
    else:
        figures = {"x": x_budget(gm, rs, csrc["with Cs"], cgs), "csrc_ff": csrc["with Cs"] * 1e15}

    if args.figures:
        # sign-off reads every 'name = number' line, so the report goes out with a prefix
        print("\n".join(f"y11: {line}" for line in report))
        print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    else:
        print("\n".join(report))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--keep", metavar="DIR", help="keep the decks and logs in DIR (default: a temporary folder, removed)")
    common.add_argument("--freq", type=float, nargs="+", metavar="GHZ",
                        help="frequencies in GHz (default: 0.5 1 2 3 for small, 0.1 1 2 3 4 for cell)")
    sub = parser.add_subparsers(dest="mode", required=True)
    small = sub.add_parser("small", parents=[common], help="a small-signal netlist of known values, simulated against the formula")
    small.add_argument("netlist", help="small-signal netlist (a .subckt y11_small g d vss)")
    small.add_argument("--tol", type=float, default=0.005, help="largest relative difference of Re(Y11) (default 0.005)")
    cell = sub.add_parser("cell", parents=[common], help="the real cell with the kit's models")
    cell.add_argument("--netlist", default=str(ROOT / "cells/da_cell.spice"))
    cell.add_argument("--limits", default=str(ROOT / "signoff/listral.limits.toml"), help="where the corners are")
    cell.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                      help="a corner of the limits file (default: $SIGNOFF_CORNER, else tt)")
    cell.add_argument("--vdd", type=float, help="drain voltage (default: the corner's supply)")
    cell.add_argument("--vcas", type=float, default=1.45, help="cascode gate voltage (default 1.45 V)")
    cell.add_argument("--id", type=float, default=9e-3, help="drain current in A that sets vg (default 9e-3)")
    cell.add_argument("--rg", type=float, default=0.0, help="gate resistance in ohm for the formula (schematic: 0)")
    cell.add_argument("--extracted", metavar="NETLIST", help="an extracted da_cell, judged by its extra capacitance on s")
    cell.add_argument("--figures", action="store_true", help="print x and Csrc as 'name = number' lines for sign-off")
    args = parser.parse_args(argv)
    if args.freq is None:
        args.freq = [0.5, 1, 2, 3] if args.mode == "small" else [0.1, 1, 2, 3, 4]
    if args.keep:
        folder = Path(args.keep)
        folder.mkdir(parents=True, exist_ok=True)
        cleanup = None
    else:
        cleanup = tempfile.TemporaryDirectory(prefix="y11_")
        folder = Path(cleanup.name)
    try:
        (run_small if args.mode == "small" else run_cell)(args, folder)
    except Y11Error as error:
        print(f"y11: FAIL: {error}", file=sys.stderr)
        return 1
    finally:
        if cleanup:
            cleanup.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
