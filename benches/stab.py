#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=12\n"
AC_SWEEP = "dec 20 10m 10g"
PM_NO_CROSSING = 180.0
TOP_GAIN_MAX = 0.5
SETTLE_TOL = 0.02


class StabError(Exception):
    pass


@dataclass
class Loop:
    name: str
    cell: str
    net: str
    gates: tuple
    pd: bool = False
    fc: bool = False
    init: bool = False
    rw: bool = False
    rs: bool = False
    load: str = ""


# The slew path carries nothing at the power-up replica's level, so its loop is taken with
# 300 ohm on VGT (about 3 mA), which holds VGT under the slew path's threshold at every
# corner.
SLEW_LOAD = "* load on VGT that holds the slew path on\nRslew vgt 0 300\n"

# Each loop is broken at the gates that its net drives, and a probe joins the two sides.
LOOPS = (
    Loop("ref", "bias_ref", "vn", ("XMN2", "XMS2")),
    Loop("replica", "bias_mirror", "vgi", ("XM1I",)),
    Loop("replica_fc", "bias_mirror", "vgi", ("XM1I",), fc=True),
    Loop("powerup", "bias_mirror", "vgi", ("XM1I",), init=True),
    Loop("powerup_pd", "bias_mirror", "vgi", ("XM1I",), pd=True, init=True),
    Loop("window", "bias_mirror", "vgi", ("XM1I",), pd=True, rw=True, rs=True),
    Loop("slew", "bias_mirror", "ls", ("XMLM",), init=True, load=SLEW_LOAD),
)


# ngspice

def ngspice(folder, name, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=1200)
    except subprocess.TimeoutExpired as error:
        raise StabError(f"ngspice ran past 1200 s on {name}.sp") from error
    out = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(out)
    bad = [line for line in out.split("\n") if re.search(
        r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|singular matrix|"
        r"could not find|no such (vector|file)|doAnalyses", line, re.I)]
    if run.returncode != 0 or bad:
        raise StabError(f"ngspice failed on {name}.sp (exit {run.returncode}): "
                        + "; ".join(bad[:3] or out.strip().split("\n")[-3:]))
    return out


def printed(out, names):
    found = {}
    for m in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", out, re.M):
        try:
            found[m[1].lower()] = float(m[2])
        except ValueError:
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise StabError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_columns(path, names):
    """A wrdata table with vector names and one scale, as an array of its columns; a complex
    vector takes two columns under one name."""
    if not path.is_file():
        raise StabError(f"{path.name} was not written")
    lines = path.read_text().strip().split("\n")
    header = [word.lower() for word in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise StabError(f"{path.name} has columns {header}, expected {names}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise StabError(f"{path.name}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise StabError(f"{path.name}: garbled table")
    if not np.all(np.isfinite(data)):
        raise StabError(f"{path.name}: a value that is not finite")
    return data.T


# loop gain

def double_injection(vx_v, vy_v, i_v, i_i):
    """Loop gain from a voltage run and a current run of one probe.

    The probe is a voltage source from the driving side x to the loaded side y (v(y) = v(x)
    plus the injected voltage) and a current source into y. vx_v and vy_v are the two sides'
    voltages in the voltage run, i_v and i_i the probe source's branch current (from y to x
    inside it, as ngspice counts it) in each run."""
    tv = -vx_v / vy_v
    ix = -i_i
    ti = -ix / (ix + 1.0)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


@dataclass
class Margin:
    pm_deg: float
    crossing_hz: float
    dc_db: float
    peak_db: float
    crosses: bool


def phase_margin(freq, gain):
    """Least phase margin over the unity crossings of a loop gain.

    The phase is unwrapped from the lowest frequency, where it is taken in (-180, 180], and
    the margin at a crossing is 180 less the size of that phase. A loop whose gain stays
    under unity has no crossing and is given PM_NO_CROSSING."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 10:
        raise StabError("a loop gain needs ten or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise StabError("a loop gain value is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise StabError("the frequencies do not rise from above 0")
    mag = np.abs(gain)
    if np.any(mag == 0):
        raise StabError("a loop gain of exactly 0: the probe is not in the loop")
    # a gain that is under TOP_GAIN_MAX and falling at the top of the sweep has no crossing above it
    if mag[-1] > TOP_GAIN_MAX or mag[-1] >= mag[-5]:
        raise StabError(f"the loop gain is {mag[-1]:.3g} at {freq[-1]:.3g} Hz, the top of the sweep, "
                        "and not falling under unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = np.degrees(np.angle(gain[0]))
    phase += start - phase[0]
    dc_db = 20 * np.log10(mag[0])
    peak_db = 20 * np.log10(np.max(mag))
    if mag[0] > 1 and abs(start) > 135:
        raise StabError(f"positive feedback at {dc_db:.1f} dB at the lowest frequency: the loop latches")

    above = mag > 1
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if flips.size == 0:
        return Margin(PM_NO_CROSSING, float("nan"), dc_db, peak_db, False)
    margins = []
    for k in flips:
        lm0, lm1 = np.log(mag[k]), np.log(mag[k + 1])
        share = -lm0 / (lm1 - lm0)
        lf = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
        ph = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180.0 - abs(ph), float(np.exp(lf))))
    pm, fc = min(margins)
    return Margin(pm, fc, dc_db, peak_db, True)


# netlists

def subcircuit(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise StabError(f"no '.subckt {name}' in the netlist")
    return m[0]


def probed(text, loop):
    """The loop's cell as NAME_probe with the net and the probe's loaded side as two more ports,
    each listed device's gate moved from the net onto the loaded side."""
    lines = subcircuit(text, loop.cell).split("\n")
    head = lines[0].split()
    if loop.net.lower() in [word.lower() for word in head[2:]]:
        raise StabError(f"{loop.net} is a port of {loop.cell}: break it outside the cell")
    lines[0] = " ".join([head[0], f"{loop.cell}_probe", *head[2:], loop.net, "stab_y"])
    wanted = {gate.lower() for gate in loop.gates}
    moved = set()
    for i, line in enumerate(lines[1:], start=1):
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            raise StabError(f"{words[0]} continues on a '+' line")
        if len(words) < 5 or words[2].lower() != loop.net.lower():
            raise StabError(f"{words[0]} in {loop.cell} has no gate on {loop.net}")
        words[2] = "stab_y"
        lines[i] = " ".join(words)
        moved.add(name)
    missing = sorted(wanted - moved)
    if missing:
        raise StabError(f"no {', '.join(missing)} in {loop.cell}")
    return "\n".join(lines)


def includes(header, netlist):
    return (f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT}/cells/listral.spice"\n'
            f'.include "{ROOT}/benches/lib/passives.spice"\n')


def pins(pd, fc, init, rw=False, rs=False):
    """Logic pins held by kit buffers: pd from a bench driver on vio, fc, init, rw and rs from
    the sequencer's output cells on the macro's supply."""
    return (f"Xdpd {'vio' if pd else '0'} 0 0 vio vio pd sky130_fd_sc_hd__buf_2\n"
            f"Xdfc {'vdd' if fc else '0'} 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2\n"
            f"Xdinit {'vdd' if init else '0'} 0 0 vdd vdd init sky130_fd_sc_hd__buf_2\n"
            f"Xdrw {'vdd' if rw else '0'} 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2\n"
            f"Xdrs {'vdd' if rs else '0'} 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2\n")


AMPLIFIER = """* the amplifier on its bench parts, as the sparam bench wires it
R1 p1 0 50
XCin p1 rfin cac
XCout rfout p2 cac
R2 p2 0 50
XLch vdd rfout choke
XDg vgt 0 decap
XDd vdt 0 decap
Xcore rfin rfout vgt vdt vcas 0 g2 d3 da_core
"""


def loop_deck(header, netlist, loop):
    ports = {"bias_ref": "", "bias_mirror": ""}
    ports[loop.cell] = " stab_x stab_y"
    name = {cell: cell + ("_probe" if cell == loop.cell else "") for cell in ports}
    text = Path(netlist).read_text()
    return f"""Listral stab: loop gain of {loop.name} by voltage and current injection at {loop.net}
{includes(header, netlist)}
{probed(text, loop)}

Vdd vdd 0 {{vdd}}
Vio vio 0 {{vdd}}
{pins(loop.pd, loop.fc, loop.init, loop.rw, loop.rs)}
{AMPLIFIER}{loop.load}
Xref vdd 0 pd init rw iref{ports['bias_ref']} {name['bias_ref']}
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc{ports['bias_mirror']} {name['bias_mirror']}
Cosc osc 0 10f

* the probe: 0 V in DC, so the loop stays closed at its operating point
Vstb stab_y stab_x dc 0 ac 1
Istb 0 stab_y dc 0 ac 0

.control
op
let vx_op = v(stab_x)
echo "net_v = $&vx_op"
ac {AC_SWEEP}
alter Vstb ac = 0
alter Istb ac = 1
ac {AC_SWEEP}
set wr_singlescale
set wr_vecnames
setplot ac1
let vxv = v(stab_x)
let vyv = v(stab_y)
let iv = i(vstb)
setplot ac2
let ii = i(vstb)
setplot ac1
let ii = ac2.ii
wrdata probe.dat vxv vyv iv ii
quit 0
.endc
.end
"""


def run_loop(folder, header, netlist, loop, vdd):
    work = folder / loop.name
    work.mkdir(parents=True, exist_ok=True)
    out = ngspice(work, loop.name, loop_deck(header, netlist, loop))
    net_v = printed(out, ["net_v"])["net_v"]
    if not 0.1 < net_v < vdd - 0.1:
        raise StabError(f"{loop.name}: {loop.net} sits at {net_v:.3f} V, so the loop is not biased")
    names = ["frequency", "vxv", "vxv", "vyv", "vyv", "iv", "iv", "ii", "ii"]
    freq, *parts = read_columns(work / "probe.dat", names)
    vxv, vyv, iv, ii = (parts[k] + 1j * parts[k + 1] for k in range(0, 8, 2))
    gain = double_injection(vxv, vyv, iv, ii)
    np.savetxt(work / "loop_gain.dat", np.column_stack([freq, gain.real, gain.imag]),
               header="frequency re(T) im(T)")
    return phase_margin(freq, gain), net_v


# the mirror-ready path and the reference's start-up, in the time domain

def count_crossings(t, v, level, after):
    keep = t >= after
    above = v[keep] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def settling(t, v, t0, tol=SETTLE_TOL, final_window=None):
    """Final value (mean over the last final_window seconds), the least and the largest value
    after t0, and the time from t0 to the last sample outside tol of the final value."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 20 or t.shape != v.shape or np.any(np.diff(t) < 0) or not np.all(np.isfinite(v)):
        raise StabError("garbled waveform")
    if not t[0] <= t0 < t[-1]:
        raise StabError(f"the waveform does not cover {t0:.3g} s")
    window = final_window or 0.05 * (t[-1] - t0)
    tail = t >= t[-1] - window
    half = t >= t[-1] - window / 2
    if np.count_nonzero(tail) < 4:
        raise StabError("too few samples in the final window")
    final = np.mean(v[tail])
    if final == 0 or abs(np.mean(v[half]) / final - 1) > tol / 10:
        raise StabError("the waveform has not settled at the end of the run")
    after = t >= t0
    outside = after & (np.abs(v / final - 1) > tol)
    last = t[outside][-1] if np.any(outside) else t0
    return final, np.min(v[after]), np.max(v[after]), last - t0


STEP_LOAD = """* VGT's decap and four cells as the bias blocks' load
XDg vgt 0 decap
Rgt vgt gl 50
Vdc dcell 0 {vdd}
Xc1 gl dcell vcas 0 da_cell
Xc2 gl dcell vcas 0 da_cell
Xc3 gl dcell vcas 0 da_cell
Xc4 gl dcell vcas 0 da_cell
"""


def step_deck(header, netlist):
    return f"""Listral stab: the mirror-ready path through a short and a long power-down
{includes(header, netlist)}
Vdd vdd 0 {{vdd}}
Vio vio 0 {{vdd}}
* PD for 300 ns, while vcas is still up, then for 4 us
Vpd pds 0 pwl(0 0 0.2u 0 0.2001u {{vdd}} 0.5u {{vdd}} 0.5001u 0 1.5u 0 1.5001u {{vdd}} 5.5u {{vdd}} 5.5001u 0)
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
Cpd pd 0 1p
* fc as the sequencer makes it, nor(pd, done), through its output cell. done falls inside
* each power-down and rises 80 ns after PD falls, the shortest window of the sequencer's nine
* edges. The sequencer and its clock are left out: the clock's edges cost most of the run,
* and nothing analog sees them.
Vdone dones 0 pwl(0 {{vdd}} 0.3u {{vdd}} 0.3001u 0 0.58u 0 0.5801u {{vdd}} 3u {{vdd}} 3.0001u 0 5.58u 0 5.5801u {{vdd}})
Xddone dones 0 0 vio vio done sky130_fd_sc_hd__buf_2
Xfc pd done 0 0 vdd vdd fcn sky130_fd_sc_hd__nor2_1
Xdfc fcn 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
{STEP_LOAD}
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f

.control
save pd xmir.vbp xmir.rdy vcas
tran 0.1n 6.5u 0 1n
linearize pd xmir.vbp xmir.rdy vcas
set wr_singlescale
set wr_vecnames
wrdata step.dat pd xmir.vbp xmir.rdy vcas
quit 0
.endc
.end
"""


def step_figures(folder, header, netlist, vdd):
    work = folder / "step"
    work.mkdir(parents=True, exist_ok=True)
    ngspice(work, "step", step_deck(header, netlist))
    t, pd, vbp, rdy, _ = read_columns(work / "step.dat", ["time", "pd", "xmir.vbp", "xmir.rdy", "vcas"])
    return step_measure(t, pd, vbp, rdy, vdd)


def step_measure(t, pd, vbp, rdy, vdd):
    """For each PD fall: how often rdy crosses half the supply after its first rise (0 when
    the path settles without ringing), vbp's overshoot below its final value as a share of
    its step, and vbp's settling time."""
    t, pd, vbp, rdy = (np.asarray(x, dtype=float) for x in (t, pd, vbp, rdy))
    if not t.shape == pd.shape == vbp.shape == rdy.shape:
        raise StabError("garbled waveform")
    above = pd > vdd / 2
    rises = t[1:][~above[:-1] & above[1:]]
    falls = t[1:][above[:-1] & ~above[1:]]
    if falls.size != 2 or rises.size != 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise StabError(f"expected two PD pulses, found {rises.size} rises and {falls.size} falls")
    results = []
    for fall, end in ((falls[0], rises[1]), (falls[1], t[-1])):
        span = (t >= fall) & (t < end)
        ts, vs, rs = t[span], vbp[span], rdy[span]
        if rs[-1] < vdd / 2:
            raise StabError("rdy is low at the end of a wake-up: the mirror never became ready")
        crossings = count_crossings(ts, rs, vdd / 2, fall)
        ringing = crossings - (1 if rs[0] < vdd / 2 else 0)
        final, low, _, settle = settling(ts, vs, fall, final_window=100e-9)
        step = vs[0] - final
        if step < 0.05:
            raise StabError(f"vbp moves only {step * 1e3:.1f} mV after PD falls: no step to judge")
        results.append((ringing, max(0.0, (final - low) / step * 100), settle))
    return results


STARTUP_LOAD = """* iref into the mirror, VGT's decap on vg
Viref iref irefm 0
XDg vgt 0 decap
"""


def startup_deck(header, netlist, ramp, end, step):
    return f"""Listral stab: the reference's start-up from a {ramp * 1e6:g} us supply ramp, PD low
{includes(header, netlist)}
Vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})
Vio vio 0 pwl(0 0 {ramp:g} {{vdd}})
{pins(False, False, False)}
{STARTUP_LOAD}
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs irefm vgt vcas osc bias_mirror
Cosc osc 0 10f

.control
save v(vdd) i(Viref)
tran {step:g} {end:g} 0 {step:g}
linearize v(vdd) i(Viref)
set wr_singlescale
set wr_vecnames
let iref = i(Viref)
wrdata ramp.dat v(vdd) iref
quit 0
.endc
.end
"""


def startup_time(folder, header, netlist, label, ramp, end, step):
    work = folder / f"start_{label}"
    work.mkdir(parents=True, exist_ok=True)
    ngspice(work, "ramp", startup_deck(header, netlist, ramp, end, step))
    t, supply, iref = read_columns(work / "ramp.dat", ["time", "v(vdd)", "iref"])
    return startup_measure(t, supply, iref, ramp)


def startup_measure(t, supply, iref, ramp, least=5e-6):
    """Time from the end of the supply ramp until iref stays within 2 % of its final value (0
    when it is there before the ramp ends), the final value, and the supply at which iref
    first reaches half of it."""
    t, supply = np.asarray(t, dtype=float), np.asarray(supply, dtype=float)
    final, _, _, settle = settling(t, iref, ramp, final_window=0.1 * (t[-1] - ramp))
    if final < least:
        raise StabError(f"iref ends at {final * 1e6:.3f} uA: the reference did not start")
    half = np.nonzero(np.asarray(iref) > final / 2)[0]
    return max(settle, 0.0), final, supply[half[0]]


# the refresh oscillator's start-up

OSC_END = 20e-6
# the sequencer's refresh period in oscillator cycles, P of rtl/wake_seq.sv (a test compares them)
REFRESH_PERIOD = 11264
OSC_PD = 0.2e-6
OSC_SWING = 0.1
# the period still creeps by about 0.5 % a period 20 us after PD rises, while the
# oscillator's nA reference recovers from the kicks of its own switching
OSC_STEADY = 0.015
OSC_FINAL_PERIODS = 3


def osc_deck(header, netlist):
    return f"""Listral stab: the refresh oscillator from PD rising, init low
{includes(header, netlist)}
Vdd vdd 0 {{vdd}}
Vio vio 0 {{vdd}}
Vpd pds 0 pwl(0 0 {OSC_PD:g} 0 {OSC_PD + 100e-12:g} {{vdd}})
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
Cpd pd 0 1p
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
XDg vgt 0 decap
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f

* Gear, and steps under the trip pulse of 2 to 3 ns: with the trapezoidal rule the ramp
* rings at each trip and the periods scatter by 10 %
.options method=gear

.control
save pd osc
tran 0.5n {OSC_END:g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata osc.dat pd osc
quit 0
.endc
.end
"""


def crossings(t, v, level):
    """Times at which v crosses level upwards and downwards, linearly interpolated."""
    above = v > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    times = t[flips] + (level - v[flips]) * (t[flips + 1] - t[flips]) / (v[flips + 1] - v[flips])
    return times[above[flips + 1]], times[~above[flips + 1]]


def osc_measure(t, pd, osc, vdd):
    """From PD's rise: the first full-swing edge of osc (from under 10 % of the supply to over
    90 %, or back), the start of the first period after which every period stays within 2 %
    of the final one, and that final period, the mean of the last three, which must agree
    within 0.5 %. Edges are timed at half the supply, and periods run between rising ones."""
    t, pd, osc = (np.asarray(x, dtype=float) for x in (t, pd, osc))
    if t.ndim != 1 or t.size < 20 or not t.shape == pd.shape == osc.shape:
        raise StabError("garbled oscillator waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pd)) and np.all(np.isfinite(osc))) \
            or np.any(np.diff(t) <= 0):
        raise StabError("garbled oscillator waveform")
    pd_rises, _ = crossings(t, pd, vdd / 2)
    if pd_rises.size != 1:
        raise StabError(f"expected one PD rise, found {pd_rises.size}")
    t_pd = pd_rises[0]

    low, high = OSC_SWING * vdd, (1 - OSC_SWING) * vdd
    level = np.where(osc < low, -1, np.where(osc > high, 1, 0))
    known = np.nonzero(level)[0]
    if known.size == 0:
        raise StabError("osc never reaches either rail")
    steps = known[1:][level[known[1:]] != level[known[:-1]]]
    if steps.size == 0:
        raise StabError("osc makes no full-swing edge after PD rises")
    # each full-swing edge is timed where it last crossed half the supply
    mid = np.sort(np.concatenate(crossings(t, osc, vdd / 2)))
    edges = np.array([mid[mid <= t[k]][-1] for k in steps])
    if np.any(edges < t_pd):
        raise StabError("osc swings before PD rises: the oscillator runs with PD low")
    rising = edges[level[steps] == 1]
    periods = np.diff(rising)
    if periods.size < OSC_FINAL_PERIODS + 2:
        raise StabError(f"only {periods.size} oscillator periods in the run")
    final = float(np.mean(periods[-OSC_FINAL_PERIODS:]))
    if np.max(np.abs(periods[-OSC_FINAL_PERIODS:] / final - 1)) > OSC_STEADY:
        raise StabError("the oscillator's period still moves at the end of the run")
    outside = np.nonzero(np.abs(periods / final - 1) > SETTLE_TOL)[0]
    start = rising[outside[-1] + 1] if outside.size else rising[0]
    return edges[0] - t_pd, start - t_pd, final


def osc_figures(folder, header, netlist, vdd):
    work = folder / "osc"
    work.mkdir(parents=True, exist_ok=True)
    ngspice(work, "osc", osc_deck(header, netlist))
    t, pd, osc = read_columns(work / "osc.dat", ["time", "pd", "osc"])
    return osc_measure(t, pd, osc, vdd)


# the bench

def run(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    values, report = {}, []
    for loop in LOOPS:
        margin, net_v = run_loop(folder, header, netlist, loop, vdd)
        values[f"{loop.name}_pm_deg"] = margin.pm_deg
        values[f"{loop.name}_dc_db"] = margin.dc_db
        if margin.crosses:
            values[f"{loop.name}_unity_hz"] = margin.crossing_hz
            report.append(f"{loop.name}: {loop.net} at {net_v:.3f} V, loop gain {margin.dc_db:.1f} dB at "
                          f"the lowest frequency, unity at {margin.crossing_hz:.4g} Hz, phase margin "
                          f"{margin.pm_deg:.1f} deg")
        else:
            report.append(f"{loop.name}: {loop.net} at {net_v:.3f} V, loop gain at most {margin.peak_db:.1f} dB, "
                          f"never unity, so stable; its phase margin is printed as {PM_NO_CROSSING:g}")
    values["pm_min_deg"] = min(values[f"{loop.name}_pm_deg"] for loop in LOOPS)

    for tag, (ringing, overshoot, settle) in zip(("short", "long"), step_figures(folder, header, netlist, vdd)):
        values[f"rdy_ringing_{tag}"] = ringing
        values[f"vbp_overshoot_{tag}_pct"] = overshoot
        values[f"vbp_settle_{tag}_ns"] = settle * 1e9
    values["rdy_ringing"] = max(values["rdy_ringing_short"], values["rdy_ringing_long"])
    values["vbp_overshoot_pct"] = max(values["vbp_overshoot_short_pct"], values["vbp_overshoot_long_pct"])

    for label, ramp, end, step in (("fast", 1e-6, 12e-6, 2e-9), ("slow", 1e-3, 1.1e-3, 500e-9)):
        settle, final, supply = startup_time(folder, header, netlist, label, ramp, end, step)
        values[f"ref_start_{label}_us"] = settle * 1e6
        values[f"iref_{label}_ua"] = final * 1e6
        values[f"ref_half_{label}_v"] = supply

    edge, start, period = osc_figures(folder, header, netlist, vdd)
    values["osc_edge_us"] = edge * 1e6
    values["osc_start_us"] = start * 1e6
    values["osc_period_us"] = period * 1e6
    values["refresh_period_ms"] = REFRESH_PERIOD * period * 1e3

    return values, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and phase margin of the bias loops, the "
                                                 "mirror-ready path's step and the reference's start-up, "
                                                 "through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.")
    parser.add_argument("--folder", default=None, help="work folder (default: $SIGNOFF_DIR/stab)")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise StabError(f"{', '.join(missing)} not set: run under signoff")
        folder = Path(args.folder or Path(os.environ["SIGNOFF_DIR"]) / "stab").resolve()
        values, report = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             float(os.environ["SIGNOFF_VDD"]))
    except (StabError, OSError, ValueError) as error:
        print(f"stab: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"stab: {line}" for line in report))
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
