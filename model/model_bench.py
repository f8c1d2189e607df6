#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import da_model  # noqa: E402
import eye  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=12\n"
LEAVES = ("da_cell", "da_term", "bias_ref", "bias_mirror")

# frequency grids: the sparam bench's low band, the 2 GHz point, and the eye's harmonics
BAND = "dec 50 10meg 5.01187234g"
POINT = "lin 1 2g 2g"
EYE_COUNT = eye.harmonics().size - 1
EYE = f"lin {EYE_COUNT} {eye.RATE / eye.BITS:.10g} {EYE_COUNT * eye.RATE / eye.BITS:.10g}"
F_REF, F_FLAT, F_DELAY_LO, F_NF = 100e6, 3e9, 100e6, 1e9
NOISE_L = 1 / (2 * np.pi * 1e9)
K_BOLTZMANN = 1.380649e-23

# g2 and d3 are ports of da_core, so they are named in listral
OP_NODES = {"vg": "v(vgt)", "vcas": "v(xdut.vcas)",
            **{f"{line}{k}": f"v(xdut.{'' if (line, k) in (('g', 2), ('d', 3)) else 'xcore.'}{line}{k})"
               for line in "gd" for k in range(1, 5)}}


class BenchError(Exception):
    pass


# ngspice

def ngspice(folder, name, deck):
    """Run a deck in batch mode in FOLDER and return its output; any error raises."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=600)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past 600 s on {name}.sp") from error
    out = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(out)
    bad = [line for line in out.split("\n") if re.search(
        r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|singular matrix|"
        r"could not find|no such (vector|file)|doAnalyses", line, re.I)]
    if run.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}.sp (exit {run.returncode}): "
                         + "; ".join(bad[:3] or out.strip().split("\n")[-3:]))
    return out


def read_table(path, columns):
    """A wrdata file (single scale, vector names): the frequency and one complex or real
    column for each name in COLUMNS, which must match the header."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().strip().split("\n")
    header = lines[0].split()
    expected = ["frequency"] + [name for name, kind in columns for _ in range(2 if kind == "complex" else 1)]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise BenchError(f"{path.name} has columns {header}, expected {expected}")
    rows = [line.split() for line in lines[1:]]
    if not rows or any(len(row) != len(expected) for row in rows):
        raise BenchError(f"{path.name}: garbled table, rows of other than {len(expected)} values")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value that is not finite")
    result, column = {"frequency": data[:, 0]}, 1
    for name, kind in columns:
        if kind == "complex":
            result[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            result[name] = data[:, column]
            column += 1
    return result


def printed(out, names):
    """Scalars printed by ngspice as 'name = value'."""
    found = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", out, re.M):
        try:
            found[m[1].lower()] = float(m[2])
        except ValueError:
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# netlists

def subcircuit(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"no '.subckt {name}' in the netlist")
    return m[0]


def without_cs(cell):
    """da_cell with its source capacitor removed: the one cap_mim_m3_1 with a plate on node s
    (XCS in the schematic). Wiring capacitance on s stays."""
    lines = cell.split("\n")
    found = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0][0] in "xX"
             and "cap_mim_m3_1" in line.lower() and "s" in [w.lower() for w in line.split()[1:3]]]
    if len(found) != 1:
        raise BenchError(f"expected one cap_mim_m3_1 on node s in da_cell, found {len(found)}")
    if found[0] + 1 < len(lines) and lines[found[0] + 1].lstrip().startswith("+"):
        raise BenchError("the Cs line continues on a '+' line")
    del lines[found[0]]
    return re.sub(r"^(\.subckt\s+)da_cell\b", r"\1da_cell_nocs", "\n".join(lines), count=1, flags=re.M | re.I)


def line_section_inductance():
    text = (ROOT / "cells/listral.spice").read_text()
    m = re.search(r"^\.param\s+lsec\s*=\s*([0-9.]+)p\s*$", text, re.M)
    if not m:
        raise BenchError("no '.param lsec = ...p' in cells/listral.spice")
    return float(m[1]) * 1e-12


def includes(header, netlist):
    return (f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT}/cells/listral.spice"\n'
            f'.include "{ROOT}/benches/lib/passives.spice"\n.options sparse\n')


# the transistors: listral wired as the sparam and noise benches wire it

def amplifier_deck(header, netlist):
    return f"""Listral model bench: the amplifier's operating point, S21 and noise figure
{includes(header, netlist)}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Vfc fc 0 0
V1 s1 0 dc 0 ac 1
R1 s1 p1 50
XCin p1 rfin cac
XCout rfout p2 cac
R2 p2 0 50 noisy=0
XLch vdd rfout choke
XDg vgt 0 decap
XDd vdt 0 decap
Xdut rfin rfout vgt vdt vdd 0 pd fc 0 0 0 osc listral

* replica of the source resistor for the 290 K check
Vchk cin 0 dc 0 ac 1
Gr 0 nr cin 0 1m
Rchk nr 0 50

.control
set wr_singlescale
set wr_vecnames
op
print {' '.join(OP_NODES.values())}
let tcv = @R1[temp]
set pl = $curplot
setplot const
let tc = {{$pl}}.tcv
setplot $pl
* the source at 290 K, as in the noise bench
alter R1 dtemp = 16.85 - tc
alter Rchk dtemp = 16.85 - tc
ac {BAND}
wrdata amp_band.dat v(p2)
ac {POINT}
wrdata amp_point.dat v(p2)
noise v(nr) Vchk {BAND}
setplot previous
wrdata amp_source.dat onoise_spectrum
noise v(p2) V1 {BAND}
setplot previous
wrdata amp_noise.dat inoise_spectrum
.endc
.end
"""


def simulate_amplifier(folder, header, netlist):
    out = ngspice(folder, "amplifier", amplifier_deck(header, netlist))
    nodes = printed(out, list(OP_NODES.values()))
    source = read_table(folder / "amp_source.dat", [("onoise_spectrum", "real")])
    ratio = source["onoise_spectrum"] ** 2 / (4 * K_BOLTZMANN * 290 * 50)
    if np.max(np.abs(ratio - 1)) > 0.01:
        raise BenchError(f"the source resistor's noise is {ratio.min():.4f} to {ratio.max():.4f} of 50 ohm at 290 K")
    band = read_table(folder / "amp_band.dat", [("v(p2)", "complex")])
    point = read_table(folder / "amp_point.dat", [("v(p2)", "complex")])
    noise = read_table(folder / "amp_noise.dat", [("inoise_spectrum", "real")])
    if not np.allclose(noise["frequency"], band["frequency"], rtol=1e-6):
        raise BenchError("the noise and S21 grids differ")
    nf = noise["inoise_spectrum"] ** 2 / (4 * K_BOLTZMANN * 290 * 50)
    return {"vg": nodes[OP_NODES["vg"]], "vcas": nodes[OP_NODES["vcas"]],
            "gates": [nodes[OP_NODES[f"g{k}"]] for k in range(1, 5)],
            "drains": [nodes[OP_NODES[f"d{k}"]] for k in range(1, 5)],
            "f": band["frequency"], "s21": 2 * band["v(p2)"], "s21_2g": 2 * point["v(p2)"][0], "nf": nf}


# the blocks: one cell at the amplifier's operating point, the termination, the bench parts

def sweeps(drive, vectors):
    return "\n".join(f"ac {sweep}\nwrdata {drive}_{grid}.dat {vectors}"
                     for grid, sweep in (("band", BAND), ("point", POINT), ("eye", EYE)))


def blocks_deck(header, netlist, bias, lsec, cell_nocs):
    return f"""Listral model bench: one cell's Y-parameters and noise currents, the termination, the bench parts
{includes(header, netlist)}
{cell_nocs}

* the cell at its operating point: each port through a 0 V source that carries the AC drive
Vgb gb 0 {bias['vg']:.6f}
Vcas vcas 0 {bias['vcas']:.6f}
Vdb db 0 {bias['vd']:.6f}
Vg g gb dc 0 ac 1
Vd d db dc 0 ac 0
Xc g d vcas 0 da_cell
Vg2 g2 gb dc 0 ac 1
Vd2 d2 db dc 0 ac 0
Xc2 g2 d2 vcas 0 da_cell_nocs

* the termination, port a and port b
Vta ta 0 dc 0 ac 1
Vtb tb 0 dc 0 ac 0
Xt ta tb da_term

* the bench parts, each across a 1 V source
Vch nch 0 dc 0 ac 1
XLch nch 0 choke
Vca nca 0 dc 0 ac 1
XCa nca 0 cac
Vde nde 0 dc 0 ac 1
XDe nde 0 decap
Vlc nlc 0 dc 0 ac 1
XLc nlc 0 line_coil l={lsec / 2:.6g}

* the cell's short-circuit noise currents: i(Vg), i(Vd), their sum, and i(Vg) + j*w*Lq*i(Vd)
Hg ng 0 Vg 1
Hd nd 0 Vd 1
Hs ns ng Vd 1
Fq 0 nq Vd 1
Lq nq 0 {NOISE_L:.10g}
Eq nj ng nq 0 1

.control
set wr_singlescale
set wr_vecnames
{sweeps('gate', 'i(vg) i(vd) i(vg2) i(vd2) i(vta) i(vtb) i(vch) i(vca) i(vde) i(vlc)')}
alter Vg ac = 0
alter Vg2 ac = 0
alter Vta ac = 0
alter Vd ac = 1
alter Vd2 ac = 1
alter Vtb ac = 1
{sweeps('drain', 'i(vg) i(vd) i(vg2) i(vd2) i(vta) i(vtb)')}
noise v(ng) Vg {BAND}
setplot previous
wrdata noise_g.dat onoise_spectrum
noise v(nd) Vg {BAND}
setplot previous
wrdata noise_d.dat onoise_spectrum
noise v(ns) Vg {BAND}
setplot previous
wrdata noise_s.dat onoise_spectrum
noise v(nj) Vg {BAND}
setplot previous
wrdata noise_j.dat onoise_spectrum
.endc
.end
"""


def noise_correlation(f, psd_g, psd_d, psd_sum, psd_quadrature):
    """The 2x2 correlation of the short-circuit noise currents (i_g, i_d) from the power
    spectra of i_g, i_d, i_g + i_d and i_g + j*w*Lq*i_d:
    Re<i_g i_d*> = (P_sum - P_g - P_d)/2 and Im<i_g i_d*> = (P_quad - P_g - (w*Lq)^2 P_d)/(2*w*Lq)."""
    wl = 2 * np.pi * np.asarray(f) * NOISE_L
    cross = (psd_sum - psd_g - psd_d) / 2 + 1j * (psd_quadrature - psd_g - wl ** 2 * psd_d) / (2 * wl)
    c = np.empty((len(f), 2, 2), dtype=complex)
    c[:, 0, 0], c[:, 1, 1] = psd_g, psd_d
    c[:, 0, 1], c[:, 1, 0] = cross, cross.conj()
    return c


def admittances(gate, drain, first, second):
    """A 2x2 admittance matrix from the currents of the sources at the two ports: the current
    into the block is minus the source's branch current."""
    y = np.empty((len(gate["frequency"]), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = -gate[first], -gate[second]
    y[:, 0, 1], y[:, 1, 1] = -drain[first], -drain[second]
    return y


def simulate_blocks(folder, header, netlist, bias):
    text = Path(netlist).read_text()
    cell_nocs = without_cs(subcircuit(text, "da_cell"))
    ngspice(folder, "blocks", blocks_deck(header, netlist, bias, line_section_inductance(), cell_nocs))
    return read_blocks(folder)


def read_blocks(folder):
    gate_columns = [(n, "complex") for n in ("i(vg)", "i(vd)", "i(vg2)", "i(vd2)", "i(vta)", "i(vtb)",
                                             "i(vch)", "i(vca)", "i(vde)", "i(vlc)")]
    grids = {}
    for grid in ("band", "point", "eye"):
        gate = read_table(folder / f"gate_{grid}.dat", gate_columns)
        drain = read_table(folder / f"drain_{grid}.dat", gate_columns[:6])
        if not np.allclose(gate["frequency"], drain["frequency"], rtol=1e-6):
            raise BenchError(f"the two {grid} sweeps differ in frequency")
        grids[grid] = {"f": gate["frequency"],
                       "cell_y": admittances(gate, drain, "i(vg)", "i(vd)"),
                       "cell_y_nocs": admittances(gate, drain, "i(vg2)", "i(vd2)"),
                       "term_y": admittances(gate, drain, "i(vta)", "i(vtb)"),
                       "choke_z": -1 / gate["i(vch)"], "cac_z": -1 / gate["i(vca)"],
                       "decap_z": -1 / gate["i(vde)"], "coil_z": -1 / gate["i(vlc)"]}
    psd = {}
    for name in "gdsj":
        table = read_table(folder / f"noise_{name}.dat", [("onoise_spectrum", "real")])
        if not np.allclose(table["frequency"], grids["band"]["f"], rtol=1e-6):
            raise BenchError(f"noise_{name}.dat is not on the band grid")
        psd[name] = table["onoise_spectrum"] ** 2
    grids["band"]["cell_noise"] = noise_correlation(grids["band"]["f"], psd["g"], psd["d"], psd["s"], psd["j"])
    return grids


def parts(grid, kelvin, with_cs=True, noisy=False):
    return da_model.Parts(f=grid["f"], cell_y=grid["cell_y"] if with_cs else grid["cell_y_nocs"],
                          term_y=grid["term_y"], coil_z=grid["coil_z"], choke_z=grid["choke_z"],
                          cac_z=grid["cac_z"], decap_z=grid["decap_z"], kelvin=kelvin,
                          cell_noise=grid["cell_noise"] if noisy else None)


# figures

def figures(amp, grids, kelvin):
    band = da_model.amplifier(parts(grids["band"], kelvin, noisy=True), noisy=True).network
    point = da_model.amplifier(parts(grids["point"], kelvin)).network
    eye_grid = da_model.amplifier(parts(grids["eye"], kelvin)).network
    f = grids["band"]["f"]
    if not np.allclose(f, amp["f"], rtol=1e-6):
        raise BenchError("the model's and the transistors' grids differ")
    model_s21, tr_s21 = da_model.s21(band), amp["s21"]
    model_nf = da_model.noise_figure(band)
    k1g = int(np.argmin(np.abs(f - F_NF)))
    if abs(f[k1g] / F_NF - 1) > 1e-6:
        raise BenchError("no 1 GHz point on the band grid")
    k100 = int(np.argmin(np.abs(f - F_REF)))

    # the eye: S21 at the stream's harmonics; the coupling capacitors block DC
    h = np.concatenate(([0], da_model.s21(eye_grid)))
    eye_pct = eye.eye_open_pct(h)

    values = {
        "s21_2g_db": float(da_model.db(da_model.s21(point))[0]),
        "s21_2g_tr_db": float(da_model.db(amp["s21_2g"])),
        "s21_100m_db": float(da_model.db(model_s21[k100])),
        "s21_100m_tr_db": float(da_model.db(tr_s21[k100])),
        "flat_3g_db": da_model.flatness(f, model_s21, f[0], F_FLAT, f[k100]),
        "flat_3g_tr_db": da_model.flatness(f, tr_s21, f[0], F_FLAT, f[k100]),
        "gd_1g_ps": 1e12 * da_model.group_delay(f, model_s21)[k1g],
        "gd_1g_tr_ps": 1e12 * da_model.group_delay(f, tr_s21)[k1g],
        "gd_ripple_3g_ps": 1e12 * da_model.delay_ripple(f, model_s21, F_DELAY_LO, F_FLAT),
        "gd_ripple_3g_tr_ps": 1e12 * da_model.delay_ripple(f, tr_s21, F_DELAY_LO, F_FLAT),
        "nf_1g_db": float(10 * np.log10(model_nf[k1g])),
        "nf_1g_tr_db": float(10 * np.log10(amp["nf"][k1g])),
        "eye_open_pct": eye_pct,
    }
    values["s21_2g_err_db"] = abs(values["s21_2g_db"] - values["s21_2g_tr_db"])
    curves = {"band": {"f": f, "s21_model": model_s21, "s21_transistors": tr_s21, "nf_model": model_nf,
                       "nf_transistors": amp["nf"]},
              "eye": {"h": h}}
    return values, curves


def cs_effect(grids, kelvin):
    """S21 and the gate line's attenuation per section with and without Cs, on the eye grid.
    The cells' share is the attenuation less that of the same section with Re(Y11) set to 0."""
    grid = grids["eye"]
    result = {"f": grid["f"]}
    for label, with_cs in (("cs", True), ("nocs", False)):
        model = parts(grid, kelvin, with_cs=with_cs)
        y11 = model.cell_y[:, 0, 0]
        alpha = da_model.section_attenuation(model.coil_z, y11)
        result[f"s21_{label}"] = da_model.s21(da_model.amplifier(model).network)
        result[f"alpha_{label}"] = alpha
        result[f"cells_{label}"] = alpha - da_model.section_attenuation(model.coil_z, 1j * y11.imag)
    return result


def save(folder, values, curves, cs, bias):
    band = curves["band"]
    np.savetxt(folder / "model_band.csv",
               np.column_stack([band["f"], band["s21_model"].real, band["s21_model"].imag,
                                band["s21_transistors"].real, band["s21_transistors"].imag,
                                band["nf_model"], band["nf_transistors"]]),
               delimiter=",", header="f_hz,s21_model_re,s21_model_im,s21_tr_re,s21_tr_im,nf_model,nf_tr")
    np.savetxt(folder / "model_cs.csv",
               np.column_stack([cs["f"], cs["s21_cs"].real, cs["s21_cs"].imag, cs["s21_nocs"].real,
                                cs["s21_nocs"].imag, cs["alpha_cs"], cs["alpha_nocs"], cs["cells_cs"],
                                cs["cells_nocs"]]),
               delimiter=",", header="f_hz,s21_cs_re,s21_cs_im,s21_nocs_re,s21_nocs_im,alpha_cs_np,alpha_nocs_np,"
                                     "cells_cs_np,cells_nocs_np")
    h = curves["eye"]["h"]
    np.savetxt(folder / "model_eye.csv", np.column_stack([eye.harmonics(), h.real, h.imag]),
               delimiter=",", header="f_hz,s21_re,s21_im")
    (folder / "model_values.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in {**values, **bias}.items()))


def run(folder, header, netlist, kelvin):
    start = time.monotonic()
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise BenchError(f"netlist {netlist} missing")
    for leaf in LEAVES:
        subcircuit(text, leaf)
    if not Path(header).is_file():
        raise BenchError(f"header {header} missing")
    folder.mkdir(parents=True, exist_ok=True)

    amp = simulate_amplifier(folder, header, netlist)
    bias = {"vg": amp["vg"], "vcas": amp["vcas"], "vd": float(np.mean(amp["drains"]))}
    if np.ptp(amp["gates"]) > 1e-3:
        raise BenchError(f"the four gates differ at DC: {amp['gates']}")
    grids = simulate_blocks(folder, header, netlist, bias)
    values, curves = figures(amp, grids, kelvin)
    cs = cs_effect(grids, kelvin)
    save(folder, values, curves, cs, bias)
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {', '.join(bad)}")

    report = [f"operating point from the amplifier's .op: vg {bias['vg']:.4f} V, vcas {bias['vcas']:.4f} V, "
              f"drains {min(amp['drains']):.4f} to {max(amp['drains']):.4f} V (cell at {bias['vd']:.4f} V)",
              f"S21 at 2 GHz: model {values['s21_2g_db']:.3f} dB, transistors {values['s21_2g_tr_db']:.3f} dB",
              f"run time {time.monotonic() - start:.1f} s"]
    return values, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench: the scikit-rf model against the transistors "
                                                 "at one corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.")
    parser.add_argument("--folder", default=None, help="work folder (default: $SIGNOFF_DIR/model)")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run under signoff")
        folder = Path(args.folder or Path(os.environ["SIGNOFF_DIR"]) / "model").resolve()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        values, report = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kelvin)
    except (BenchError, da_model.ModelError, eye.EyeError, OSError, ValueError) as error:
        print(f"model: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"model: {line}" for line in report))
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
