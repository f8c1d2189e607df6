import os
import re
import tomllib
from pathlib import Path

import numpy as np

from y11_extended import DEVICE_VALUES, TERMS, cascode_load, term_table, y11_extended
from y11_formula import (Y11Error, ac_currents, ac_lines, element_lines, ngspice, read_netlist, without_element,
                         x_budget, y11_formula)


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


# ports of the bias blocks as the amplifier ties them with PD, SB, fc and init low
BIAS_NETS = {"vdd": "vdd", "vss": "0", "pd": "0", "sb": "0", "fc": "0", "init": "0", "iref": "iref", "vg": "vg",
             "vcas": "vcas", "en": "en", "rw": "0", "rs": "0", "osc": "osc"}


def subckt_ports(text, name, path):
    """The port names of subcircuit NAME, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.M | re.I)
    if len(found) != 1:
        raise Y11Error(f"{path}: expected one '.subckt {name}', found {len(found)}")
    ports = [w for w in found[0].split() if "=" not in w]
    unknown = [p for p in ports if p.lower() not in BIAS_NETS]
    if unknown:
        raise Y11Error(f"{path}: {name} has ports {', '.join(unknown)} that the bias deck cannot tie")
    return " ".join(BIAS_NETS[p.lower()] for p in ports)


def corner_bias(folder, header, text, vdd, reference, mirror):
    """vg and vcas from bias_ref and bias_mirror at the corner, four cells as their load."""
    blocks = {}
    for name, path in (("bias_ref", reference), ("bias_mirror", mirror)):
        blocks[name] = read_netlist(path, f"{name} netlist")
        blocks[name + " ports"] = subckt_ports(blocks[name], name, path)
    cells = "".join(f"Xc{k} vg vdd vcas 0 da_cell\n" for k in range(1, 5))
    out = ngspice(folder, "bias", f"* the corner's own bias\n{header}\n{text}\n{blocks['bias_ref']}\n{blocks['bias_mirror']}\n"
                  f"vsup vdd 0 {vdd}\nXref {blocks['bias_ref ports']} bias_ref\nXmir {blocks['bias_mirror ports']} bias_mirror\n"
                  f"{cells}.control\nset numdgt=10\nop\nprint v(vg) v(vcas) i(vsup)\n.endc\n.end\n")
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(v\(vg\)|v\(vcas\)|i\(vsup\))\s*=\s*(\S+)\s*$", out, re.M)}
    if len(values) != 3:
        raise Y11Error("the bias deck printed no operating point")
    vg, vcas = values["v(vg)"], values["v(vcas)"]
    if not (0.3 < vg < vdd and 0.3 < vcas < vdd):
        raise Y11Error(f"the bias deck gives vg {vg:.4f} V and vcas {vcas:.4f} V, which bias no cell")
    return vg, vcas


def find_vg(folder, header, text, bias, drain_current):
    """The gate voltage at which the cell carries DRAIN_CURRENT."""
    ngspice(folder, "find_vg", f"* vg for Id\n{header}\n{text}\nXc g d vcas 0 da_cell\nvg g 0 0.9\n{bias}"
            f".control\ndc vg 0.5 1.6 0.002\nwrdata vg_sweep.txt -i(vd)\n.endc\n.end\n")
    sweep = np.loadtxt(folder / "vg_sweep.txt")
    vg_axis, id_axis = sweep[:, 0], sweep[:, 1]
    if not id_axis.min() < drain_current < id_axis.max():
        raise Y11Error(f"Id {drain_current*1e3:g} mA not reached for vg 0.5 to 1.6 V (at most {id_axis.max()*1e3:.2f} mA)")
    return float(np.interp(drain_current, id_axis, vg_axis))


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
    if args.bias:
        vg, args.vcas = corner_bias(folder, header, text, vdd, *args.bias)
    bias = f"vd d 0 {vdd}\nvc vcas 0 {args.vcas}\n"

    # gate voltage for the drain current
    if not args.bias:
        vg = find_vg(folder, header, text, bias, args.id)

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
              f"Id {op['id']*1e3:.3f} mA at vg {vg:.4f} V, vcas {args.vcas:.4f} V"
              + (" from bias_ref and bias_mirror at this corner" if args.bias else ""),
              f"M1: gm {gm*1e3:.2f} mS, gmbs {op['gmbs']*1e3:.2f} mS, gds {op['gds']*1e3:.2f} mS, "
              f"Cgs {cgs*1e15:.1f} fF (cgs {-op['cgs']*1e15:.1f} + overlap {op['cgso']*1e15:.1f}), "
              f"Vds {op['vds']:.3f} V, Vdsat {op['vdsat']:.3f} V (margin {op['vds'] - op['vdsat']:.3f} V), v(x) {op['v(xc.x)']:.3f} V",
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
    figures.update(id_ma=op["id"] * 1e3, vg_v=vg, vcas_v=args.vcas, margin_v=op["vds"] - op["vdsat"],
                   gm_ms=gm * 1e3, cgs_ff=cgs * 1e15)

    if args.figures:
        # sign-off reads every 'name = number' line, so the report goes out with a prefix
        print("\n".join(f"y11: {line}" for line in report))
        print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    else:
        print("\n".join(report))
    if args.within is not None and worst > args.within:
        raise Y11Error(f"the extended formula misses the cell's .ac by {worst*100:.2f} % (limit {args.within*100:g} %)")
