import numpy as np

COLUMNS = ("time", "v(vgtc)", "v(vgon)", "v(rfin)", "v(osc)", "v(rw)", "v(rs)", "v(xdut.vcas)", "i(vdd)",
           "i(vch)", "i(vpvg)", "i(vprf)", "@r.xdg.rins[i]", "@r.xcin.rins[i]")

VDD = 1.8
T_OSC = 1.2e-6
FIRST_EDGE = 0.7e-6
LAG = 1e-9
RAMP = 1e-9
DT = 2e-9

NOMINAL = dict(period=16384, window=8, settle=2, release=1, run_period=12,
               idle=1.5e-6, window_current=4e-3, vg_on=0.9, start=-0.02, end=-0.0015,
               pin_vgt=0.2e-9, pin_rfin=0.1e-9, ins_vgt=0.9e-9, ins_cin=0.9e-9,
               vcas_spike=0.0, icell_spike=0.0, rw_cycles=None, rs_cycles=None)


def step(time, at, level):
    """0 before at, level after a linear ramp of RAMP."""
    return level * np.clip((time - at) / RAMP, 0, 1)


def pulse(time, start, stop, level):
    return step(time, start, level) - step(time, stop, level)


def waves(**changes):
    """A refresh run as the deck writes it: an oscillator, the count's rw and rs, and the
    currents and voltages that the post step reads. Returns the columns and the count."""
    case = {**NOMINAL, **changes}
    first = case["run_period"] - case["window"] - 1
    rw_cycles = case["rw_cycles"] or case["window"]
    rs_cycles = case["rs_cycles"] or (case["settle"], case["window"] - case["release"])
    edges = FIRST_EDGE + T_OSC * np.arange(first + case["run_period"] + 2)
    stop = edges[first + case["run_period"]] + LAG + 2 * RAMP
    time = np.arange(0, stop, DT)

    osc = np.zeros_like(time)
    for edge in edges:
        osc += pulse(time, edge - RAMP / 2, edge + T_OSC / 2 - RAMP / 2, VDD)
    rw_up = edges[first] + LAG
    rw_down = edges[first + rw_cycles] + LAG
    rs_up = edges[first + rs_cycles[0]] + LAG
    rs_down = edges[first + rs_cycles[1]] + LAG
    rw = pulse(time, rw_up, rw_down, VDD) + step(time, edges[first + case["run_period"]] + LAG, VDD)
    rs = pulse(time, rs_up, rs_down, VDD)

    window = pulse(time, rw_up, rw_down, 1.0)
    idd = case["idle"] + case["window_current"] * window
    vg_on = case["vg_on"]
    start, end = vg_on * (1 + case["start"]), vg_on * (1 + case["end"])
    ramp = np.clip((time - rs_up) / (rs_down - rs_up), 0, 1)
    vgt = start + (end - start) * ramp

    mid = 0.5 * (rw_up + rw_down)
    columns = {
        "time": time, "v(vgtc)": vgt, "v(vgon)": np.full_like(time, vg_on), "v(rfin)": vgt, "v(osc)": osc,
        "v(rw)": rw, "v(rs)": rs, "v(xdut.vcas)": case["vcas_spike"] * pulse(time, mid, mid + 50e-9, 1.0),
        "i(vdd)": -idd, "i(vch)": case["icell_spike"] * pulse(time, mid, mid + 50e-9, 1.0),
        "i(vpvg)": np.full_like(time, case["pin_vgt"]), "i(vprf)": np.full_like(time, case["pin_rfin"]),
        "@r.xdg.rins[i]": np.full_like(time, case["ins_vgt"]),
        "@r.xcin.rins[i]": np.full_like(time, -case["ins_cin"]),
    }
    count = {key: case[key] for key in ("period", "window", "settle", "release", "run_period")}
    return columns, count, case


def write(folder, columns, count, names=COLUMNS, file="refresh.dat"):
    with open(folder / file, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    (folder / "count.txt").write_text(" ".join(f"{key} {value}" for key, value in count.items()) + "\n")
