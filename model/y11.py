#!/usr/bin/env python3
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


# the extended formula

# terms that the formula leaves out, in the order in which they are added to it
TERMS = {
    "cascode": "Cgd into the cascode node",
    "gmbs": "gmbs of M1",
    "gds": "gds of M1",
    "body": "Cgb and the body resistors",
    "charge": "M1's transcapacitances",
    "m2": "M2 in full",
    "diffusion": "diffusion resistance",
}

# what the extended formula reads of each transistor: ngspice's BSIM4 operating point,
# with rd and rs the drain and source diffusion resistance (rsh*nrd, rsh*nrs)
DEVICE_VALUES = ("gm", "gmbs", "gds", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
                 "cgso", "cgdo", "cgbo", "capbs", "capbd", "rbpb", "rbps", "rbpd", "rbsb", "rbdb", "rd", "rs")


class Network:
    """Nodal admittances at one frequency; node "0" is AC ground."""

    def __init__(self, f):
        self.w = 2 * np.pi * f
        self.entries = {}

    def add(self, row, col, y):
        if row != "0" and col != "0":
            self.entries[row, col] = self.entries.get((row, col), 0) + y

    def branch(self, a, b, y):
        for row, col, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self.add(row, col, sign * y)

    def vccs(self, source, sink, plus, minus, g):
        """g*(v(plus) - v(minus)) flowing out of node SOURCE and into node SINK."""
        for row, sign in ((source, 1), (sink, -1)):
            self.add(row, plus, sign * g)
            self.add(row, minus, -sign * g)

    def driving_point(self, node):
        """The admittance into NODE with every other node left to the network."""
        nodes = sorted({row for row, _ in self.entries}, key=lambda n: n != node)
        if not nodes or nodes[0] != node:
            raise Y11Error(f"node {node} is not in the network")
        index = {n: i for i, n in enumerate(nodes)}
        y = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for (row, col), value in self.entries.items():
            y[index[row], index[col]] += value
        if len(nodes) == 1:
            return y[0, 0]
        return y[0, 0] - y[0, 1:] @ np.linalg.solve(y[1:, 1:], y[1:, 0])


def charge_matrix(dev):
    """BSIM4's intrinsic dQ/dV in rows and columns g, d, s, b; the s row and b column
    follow from charge conservation."""
    rows = {"g": [dev["cgg"], dev["cgd"], dev["cgs"]],
            "d": [dev["cdg"], dev["cdd"], dev["cds"]],
            "b": [dev["cbg"], dev["cbd"], dev["cbs"]]}
    rows["s"] = [-(rows["g"][k] + rows["d"][k] + rows["b"][k]) for k in range(3)]
    return {row: values + [-sum(values)] for row, values in rows.items()}


def stamp_mosfet(net, dev, d, g, s, b, name, parts):
    """One transistor's small-signal model. The formula's part is gm and Cgs; PARTS adds
    gmbs, gds, cgd, cgb, charge (the whole charge matrix), body (the five body resistors,
    the junctions behind them) and diffusion."""
    jw = 1j * net.w
    if "diffusion" in parts:
        net.branch(d, f"{name}.d", 1 / dev["rd"])
        net.branch(s, f"{name}.s", 1 / dev["rs"])
        d, s = f"{name}.d", f"{name}.s"
    bp = sb = db = b
    if "body" in parts:
        bp, sb, db = f"{name}.bp", f"{name}.sb", f"{name}.db"
        for one, other, key in ((bp, b, "rbpb"), (bp, sb, "rbps"), (bp, db, "rbpd"), (sb, b, "rbsb"), (db, b, "rbdb")):
            net.branch(one, other, 1 / dev[key])

    net.vccs(d, s, g, s, dev["gm"])
    if "gmbs" in parts:
        net.vccs(d, s, bp, s, dev["gmbs"])
    if "gds" in parts:
        net.branch(d, s, dev["gds"])

    net.branch(s, sb, jw * dev["capbs"])
    net.branch(g, s, jw * dev["cgso"])
    if "cgd" in parts:
        net.branch(d, db, jw * dev["capbd"])
        net.branch(g, d, jw * dev["cgdo"])
    if "cgb" in parts:
        net.branch(g, bp, jw * dev["cgbo"])

    if "charge" in parts:
        matrix = charge_matrix(dev)
        terminals = {"g": g, "d": d, "s": s, "b": bp}
        for row, values in matrix.items():
            for col, value in zip("gdsb", values):
                net.add(terminals[row], terminals[col], jw * value)
    else:
        net.branch(g, s, -jw * dev["cgs"])
        if "cgd" in parts:
            net.branch(g, d, -jw * dev["cgd"])
        if "cgb" in parts:
            net.branch(g, bp, jw * (dev["cgg"] + dev["cgd"] + dev["cgs"]))


def cascode_load(dev):
    """M2 seen from its source with gate, drain and body at AC ground: its gm + gmbs + gds,
    and the capacitance of its source row (junction, overlap and intrinsic)."""
    css = charge_matrix(dev)["s"][2]
    return dev["gm"] + dev["gmbs"] + dev["gds"], dev["capbs"] + dev["cgso"] + css


def y11_extended(f, cell, terms=tuple(TERMS)):
    """Y11 of the cell's small-signal network: the formula's Rg, Cgs, gm and Rs || Csrc,
    with TERMS added. CELL holds rg, rs, cpass (the passives' capacitance on s) and the
    transistors m1 and m2 (DEVICE_VALUES each). With no terms it is the formula itself."""
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise Y11Error(f"unknown terms {', '.join(sorted(unknown))}")
    m1_parts = {"cascode": {"cgd"}, "gmbs": {"gmbs"}, "gds": {"gds"}, "body": {"cgb", "body"},
                "charge": {"charge"}, "diffusion": {"diffusion"}}
    parts = set().union(*(m1_parts.get(t, set()) for t in terms))
    result = []
    for one in np.atleast_1d(np.asarray(f, dtype=float)):
        net = Network(one)
        gate = "g"
        if cell["rg"]:
            net.branch("g", "gi", 1 / cell["rg"])
            gate = "gi"
        net.branch("s", "0", 1 / cell["rs"] + 1j * net.w * cell["cpass"])
        drain = "x" if "cascode" in terms else "0"
        stamp_mosfet(net, cell["m1"], drain, gate, "s", "0", "m1", parts)
        if "cascode" in terms and "m2" in terms:
            stamp_mosfet(net, cell["m2"], "0", "0", "x", "0", "m2",
                         {"gmbs", "gds", "cgd", "cgb", "charge", "body"} | (parts & {"diffusion"}))
        elif "cascode" in terms:
            g_x, c_x = cascode_load(cell["m2"])
            net.branch("x", "0", g_x + 1j * net.w * c_x)
        result.append(net.driving_point("g"))
    return np.array(result) if np.ndim(f) else result[0]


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


CASCODE_ELEMENTS = ("RG", "CGS", "CGD", "CGB", "GM", "GMB", "GDS", "CCM", "RSS", "RDD", "RS", "CS",
                    "CJ", "CJD", "RBPB", "RBPS", "RBPD", "RBSB", "RBDB", "GX", "CX")

# the known-value netlist has M2 as a plain load on x, so its one term left out is M2 in full
CASCODE_TERMS = tuple(term for term in TERMS if term != "m2")


def cascode_values(text, path):
    """The known values of a small-signal cascode netlist, as a cell for y11_extended."""
    v = {}
    for _, first, words in element_lines(text):
        if first not in CASCODE_ELEMENTS:
            continue
        position = 5 if first[0] == "G" else 3
        if len(words) <= position:
            raise Y11Error(f"{path}: element {first} has no value: {' '.join(words)}")
        if first in v:
            raise Y11Error(f"{path}: element {first} appears twice")
        v[first] = spice_number(words[position])
    missing = [name for name in CASCODE_ELEMENTS if name not in v]
    if missing:
        raise Y11Error(f"{path}: small-signal netlist lacks {', '.join(missing)}")

    m1 = {"gm": v["GM"], "gmbs": v["GMB"], "gds": v["GDS"],
          "cgg": v["CGS"] + v["CGD"] + v["CGB"], "cgd": -v["CGD"], "cgs": -v["CGS"],
          "cdg": -v["CGD"] - v["CCM"], "cdd": v["CGD"], "cds": v["CCM"],
          "cbg": -v["CGB"], "cbd": 0.0, "cbs": 0.0, "cgso": 0.0, "cgdo": 0.0, "cgbo": 0.0,
          "capbs": v["CJ"], "capbd": v["CJD"], "rbpb": v["RBPB"], "rbps": v["RBPS"], "rbpd": v["RBPD"],
          "rbsb": v["RBSB"], "rbdb": v["RBDB"], "rd": v["RDD"], "rs": v["RSS"]}
    m2 = dict.fromkeys(DEVICE_VALUES, 0.0)
    m2.update(gm=v["GX"], capbs=v["CX"])
    return {"rg": v["RG"], "rs": v["RS"], "cpass": v["CS"], "m1": m1, "m2": m2}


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

def simulate_small(folder, name, netlist, freqs, subckt="y11_small"):
    """Y11 of a small-signal netlist (nodes g, d, vss as ports): source at g, d and vss grounded."""
    deck = (f"* Y11 of a small-signal netlist\n{netlist}\n"
            f"Xdut g 0 0 {subckt}\nvin g 0 dc 0 ac 1\n"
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


# mode extended

def term_table(freqs, cell, simulated, terms):
    """Re(Y11) after each term is added to the formula, and the share of the gap to the
    simulated Re(Y11) that the term closes."""
    steps = [("formula", ())] + [(TERMS[t], tuple(terms[:k + 1])) for k, t in enumerate(terms)]
    lines = [f"{'Re(Y11), uS':36}" + "  ".join(f"{f / 1e9:>9.2f} GHz{'':5}" for f in freqs)]
    base = y11_extended(freqs, cell, ()).real
    gap = simulated.real - base
    previous = base
    for label, added in steps:
        now = y11_extended(freqs, cell, added).real
        shares = [f"{(now[k] - previous[k]) / gap[k] * 100:+6.1f} %" if added else "" for k in range(len(freqs))]
        lines.append(f"{('+ ' if added else '') + label:36}"
                     + "  ".join(f"{now[k] * 1e6:9.3f} {shares[k]:8}" for k in range(len(freqs))))
        previous = now
    lines.append(f"{'simulated':36}" + "  ".join(f"{s * 1e6:9.3f}{'':9}" for s in simulated.real))
    return lines


def run_extended(args, folder):
    path = Path(args.netlist)
    text = read_netlist(path, "small-signal netlist")
    if not re.search(r"^\.subckt\s+y11_cascode\s+g\s+d\s+vss\b", text, re.M | re.I):
        raise Y11Error(f"{path}: expected '.subckt y11_cascode g d vss'")
    cell = cascode_values(text, path)
    freqs = np.array(args.freq) * 1e9
    sim = simulate_small(folder, "cascode", text, freqs, "y11_cascode")
    model = y11_extended(freqs, cell, CASCODE_TERMS)
    print(f"small-signal cascode {path}: every term but {TERMS['m2']}")
    print("\n".join(term_table(freqs, cell, sim, list(CASCODE_TERMS))))
    failures = []
    for f, s, m in zip(freqs, sim, model):
        errors = [abs(s.real - m.real) / max(abs(m.real), 1e-12), abs(s.imag - m.imag) / max(abs(m.imag), 1e-12)]
        print(f"  {f/1e9:5.2f} GHz  Y11 simulated {s.real*1e6:10.5f} {s.imag*1e6:+11.4f}j uS  "
              f"extended {m.real*1e6:10.5f} {m.imag*1e6:+11.4f}j uS  differ {errors[0]*100:6.3f} %, {errors[1]*100:6.3f} %")
        if max(errors) > args.tol and not failures:
            part = "Re" if errors[0] > args.tol else "Im"
            failures.append(f"{part}(Y11) mismatch of the extended formula at {f/1e9:g} GHz: simulated "
                            f"{s.real*1e6:.5f}{s.imag*1e6:+.4f}j uS, extended {m.real*1e6:.5f}{m.imag*1e6:+.4f}j uS, "
                            f"differ by {max(errors)*100:.3f} % > tolerance {args.tol*100:g} %")
    if failures:
        raise Y11Error(failures[0])
    print(f"PASS: the extended formula matches the simulated Y11 within {args.tol*100:g} %")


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
    return mosfet_name(text, "s", "M1")


def mosfet_name(text, source, label):
    """The MOSFET whose source is node SOURCE, as ngspice names its inner device."""
    for _, first, words in element_lines(text):
        if first.startswith("X") and len(words) > 5 and words[3] == source and "nfet" in words[5]:
            return f"m.xc.{first.lower()}.m{words[5].lower()}"
    raise Y11Error(f"no MOSFET with its source on node {source} ({label}) in the cell")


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

    # operating point of both transistors
    m2 = mosfet_name(text, "x", "M2")
    device_names = [n for n in DEVICE_VALUES if n not in ("rd", "rs")] + ["nrd", "nrs"]
    names = ["id", "vds", "vdsat", "vgs"] + device_names
    probes = [f"@{m1}[{n}]" for n in names] + [f"@{m2}[{n}]" for n in names]
    out = ngspice(folder, "op", f"* operating point\n{header}\n{text}\nXc g d vcas 0 da_cell\nvg g 0 {vg}\n{bias}"
                  f".control\nset numdgt=10\nop\nprint v(xc.s) v(xc.x) {' '.join(probes)}\n"
                  f"showmod {m1} : rsh\nshowmod {m2} : rsh\n.endc\n.end\n")
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", out, re.M)}
    sheet = [float(v) for v in re.findall(r"^\s*rsh\s+(\S+)\s*$", out, re.M)]
    missing = [n for n in probes + ["v(xc.s)", "v(xc.x)"] if n not in values]
    if missing or len(sheet) != 2:
        raise Y11Error(f"the operating point lacks {', '.join(missing) or 'the diffusion sheet resistance'}")
    devices = []
    for name, rsh in zip((m1, m2), sheet):
        device = {n: values[f"@{name}[{n}]"] for n in names}
        device["rd"], device["rs"] = rsh * device["nrd"], rsh * device["nrs"]
        devices.append(device)
    op, op2 = devices
    op["v(xc.s)"], op["v(xc.x)"] = values["v(xc.s)"], values["v(xc.x)"]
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
    # Csrc keeps M1's junction without Cs: only the MIM is removed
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

    # the extended formula, term by term
    cells = {label: {"rg": args.rg, "rs": rs, "cpass": passive[label], "m1": op, "m2": op2} for label in csrc}
    extended = {label: y11_extended(freqs, cell, tuple(TERMS)) for label, cell in cells.items()}
    g_x, c_x = cascode_load(op2)
    report += [f"M1: Cgd {(op['cgdo'] - op['cgd'])*1e15:.1f} fF (overlap {op['cgdo']*1e15:.1f}), "
               f"Cgb {(op['cgbo'] + op['cgg'] + op['cgd'] + op['cgs'])*1e15:.1f} fF, drain junction {op['capbd']*1e15:.1f} fF, "
               f"transcapacitance Cdg - Cgd {(op['cdg'] - op['cgd'])*1e15:.1f} fF, diffusion {op['rs']:.3f} ohm",
               f"M2: gm {op2['gm']*1e3:.2f} mS, gmbs {op2['gmbs']*1e3:.2f} mS, gds {op2['gds']*1e3:.2f} mS, Vgs {op2['vgs']:.3f} V, "
               f"so x is {1/g_x:.2f} ohm with {c_x*1e15:.1f} fF of M2's and {op['capbd']*1e15:.1f} fF of M1's",
               f"body resistors (rbodymod 1) M1 {', '.join(f'{op[k]:g}' for k in ('rbpb', 'rbps', 'rbpd', 'rbsb', 'rbdb'))} ohm; "
               f"no gate resistance (rgatemod {'0' if args.rg == 0 else 'given'})"]
    report.append(f"{'f':>8} {'formula with Cs':>16} {'without Cs':>11} {'extended with Cs':>17} {'without Cs':>11} "
                  f"{'simulated with Cs':>18} {'without Cs':>11}   Re(Y11), uS")
    for k, f in enumerate(freqs):
        row = [y11_formula(f, gm, cgs, rs, csrc[label], args.rg).real for label in csrc]
        row += [extended[label][k].real for label in csrc]
        row += [sim[label][k].real for label in csrc]
        report.append(f"{f/1e9:6.2f} G " + " ".join(f"{v*1e6:{w}.3f}" for v, w in zip(row, (16, 11, 17, 11, 18, 11))))
    report.append("with Cs, each term added in turn (Re(Y11) and the share of the gap that it closes):")
    report += term_table(freqs, cells["with Cs"], sim["with Cs"], list(TERMS))
    worst = max(abs(extended[label][k].real / sim[label][k].real - 1) for label in csrc for k in range(len(freqs)))
    report.append(f"the extended formula meets the .ac within {worst*100:.3f} % with and without Cs")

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
    if args.within is not None and worst > args.within:
        raise Y11Error(f"the extended formula misses the cell's .ac by {worst*100:.2f} % (limit {args.within*100:g} %)")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Re(Y11) of one Listral gain cell against the formula Y11 = 1/Zin "
                                     "and its extended form")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--keep", metavar="DIR", help="keep the decks and logs in DIR (default: a temporary folder, removed)")
    common.add_argument("--freq", type=float, nargs="+", metavar="GHZ",
                        help="frequencies in GHz (default: 0.5 1 2 3 for small, 0.1 1 2 3 4 for cell)")
    sub = parser.add_subparsers(dest="mode", required=True)
    small = sub.add_parser("small", parents=[common], help="a small-signal netlist of known values, simulated against the formula")
    small.add_argument("netlist", help="small-signal netlist (a .subckt y11_small g d vss)")
    small.add_argument("--tol", type=float, default=0.005, help="largest relative difference of Re(Y11) (default 0.005)")
    extended = sub.add_parser("extended", parents=[common],
                              help="a small-signal cascode of known values, simulated against the extended formula")
    extended.add_argument("netlist", help="small-signal netlist (a .subckt y11_cascode g d vss)")
    extended.add_argument("--tol", type=float, default=0.001, help="largest relative difference of Re and Im(Y11) (default 0.001)")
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
    cell.add_argument("--within", type=float, metavar="FRACTION",
                      help="fail if the extended formula's Re(Y11) differs from the .ac by more than this")
    cell.add_argument("--figures", action="store_true", help="print x and Csrc as 'name = number' lines for sign-off")
    args = parser.parse_args(argv)
    if args.freq is None:
        args.freq = {"small": [0.5, 1, 2, 3], "extended": [0.5, 1, 3, 10]}.get(args.mode, [0.1, 1, 2, 3, 4])
    if args.keep:
        folder = Path(args.keep)
        folder.mkdir(parents=True, exist_ok=True)
        cleanup = None
    else:
        cleanup = tempfile.TemporaryDirectory(prefix="y11_")
        folder = Path(cleanup.name)
    try:
        {"small": run_small, "extended": run_extended, "cell": run_cell}[args.mode](args, folder)
    except Y11Error as error:
        print(f"y11: FAIL: {error}", file=sys.stderr)
        return 1
    finally:
        if cleanup:
            cleanup.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
