import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stab  # noqa: E402

CASES = ROOT / "tests" / "cases"


def integrator_and_pole(freq, f_pole):
    """f0/(jf) with a pole at f_pole and f0 = sqrt(2)*f_pole: unity at f_pole, 45 degrees."""
    f0 = np.sqrt(2) * f_pole
    return (f0 / (1j * freq)) / (1 + 1j * freq / f_pole)


def shaped(freq, mags, phases):
    """A loop gain through given magnitudes and phases (degrees), log-interpolated."""
    nodes = np.logspace(0, 6, len(mags))
    mag = np.exp(np.interp(np.log(freq), np.log(nodes), np.log(mags)))
    phase = np.interp(np.log(freq), np.log(nodes), phases)
    return mag * np.exp(1j * np.radians(phase))


FREQ = np.logspace(0, 6, 601)


# double injection on a circuit of known loop gain

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_double_injection_matches_a_known_loop(tmp_path):
    shutil.copy(CASES / "stab_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "stab_loop.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    freq, *parts = stab.read_columns(tmp_path / "probe.dat", ["frequency"] + [n for n in ("vxv", "vyv", "iv", "ii")
                                                                          for _ in (0, 1)])
    vxv, vyv, iv, ii = (parts[k] + 1j * parts[k + 1] for k in range(0, 8, 2))
    gain = stab.double_injection(vxv, vyv, iv, ii)
    s = 2j * np.pi * freq
    expected = 1e-3 / (1 / 10e3 + s * 1e-9 + 1 / 10e3 + s * 3e-9)
    assert np.max(np.abs(gain / expected - 1)) < 1e-4
    # the voltage run alone reads 11 against 5, because it leaves out the load on y
    assert abs(abs(-vxv[0] / vyv[0]) - 11) < 1e-3


# phase margin

def test_phase_margin_of_a_known_loop():
    margin = stab.phase_margin(FREQ, integrator_and_pole(FREQ, 1e3))
    assert margin.crosses
    assert abs(margin.pm_deg - 45) < 0.2
    assert abs(margin.crossing_hz / 1e3 - 1) < 0.01


def test_phase_margin_follows_the_pole():
    # a pole at twice the crossing frequency leaves 90 - atan(1/2) at the same f0
    f_pole = 1e3
    f0 = np.sqrt(2) * f_pole
    gain = (f0 / (1j * FREQ)) / (1 + 1j * FREQ / (2 * f_pole))
    margin = stab.phase_margin(FREQ, gain)
    fc = np.sqrt((np.sqrt(1 + 4 * (f0 / (2 * f_pole)) ** 2) - 1) / 2) * 2 * f_pole
    assert abs(margin.crossing_hz / fc - 1) < 0.01
    assert abs(margin.pm_deg - (90 - np.degrees(np.arctan(fc / (2 * f_pole))))) < 0.2


def test_a_gain_under_unity_has_no_crossing():
    gain = -0.5 / (1 + 1j * FREQ / 1e4)
    margin = stab.phase_margin(FREQ, gain)
    assert not margin.crosses
    assert margin.pm_deg == stab.PM_NO_CROSSING
    assert abs(margin.dc_db - 20 * np.log10(0.5)) < 0.01


def test_positive_feedback_above_unity_is_an_error():
    with pytest.raises(stab.StabError, match="latches"):
        stab.phase_margin(FREQ, -3 / (1 + 1j * FREQ / 1e4))


def test_the_least_margin_is_taken_in_either_order():
    # three crossings: 80, 30 and 60 degrees of margin, then the same with 30 last
    first = shaped(FREQ, [3, 0.3, 3, 0.3, 3, 0.01], [-60, -100, -150, -150, -120, -120])
    last = shaped(FREQ, [3, 0.3, 3, 0.3, 3, 0.01], [-60, -100, -120, -120, -150, -150])
    a, b = stab.phase_margin(FREQ, first), stab.phase_margin(FREQ, last)
    assert 25 < a.pm_deg < 35 and 25 < b.pm_deg < 35
    assert a.crossing_hz < b.crossing_hz


def test_a_phase_past_180_gives_a_negative_margin():
    gain = shaped(FREQ, [10, 1, 0.01], [-90, -200, -260])
    assert stab.phase_margin(FREQ, gain).pm_deg < 0


def test_a_sweep_that_stops_above_unity_is_an_error():
    with pytest.raises(stab.StabError, match="top of the sweep"):
        stab.phase_margin(FREQ, integrator_and_pole(FREQ, 1e7))


def test_garbled_loop_gain_is_an_error():
    gain = integrator_and_pole(FREQ, 1e3)
    gain[100] = np.nan
    with pytest.raises(stab.StabError):
        stab.phase_margin(FREQ, gain)
    with pytest.raises(stab.StabError):
        stab.phase_margin(FREQ[::-1], integrator_and_pole(FREQ[::-1], 1e3))


def test_garbled_or_missing_table_is_an_error(tmp_path):
    with pytest.raises(stab.StabError, match="was not written"):
        stab.read_columns(tmp_path / "probe.dat", ["frequency", "a"])
    path = tmp_path / "probe.dat"
    path.write_text("frequency a\n1 2\n2 x\n")
    with pytest.raises(stab.StabError, match="unreadable"):
        stab.read_columns(path, ["frequency", "a"])
    path.write_text("frequency b\n1 2\n2 3\n")
    with pytest.raises(stab.StabError, match="columns"):
        stab.read_columns(path, ["frequency", "a"])


# the probe in the netlist

NETLIST = """.subckt blk vdd vss out
XMA n n vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
XMB out n vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
XMC n out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1
.ends blk
"""


def test_probe_moves_the_named_gates_only():
    text = stab.probed(NETLIST, stab.Loop("t", "blk", "n", ("XMB",)))
    lines = text.split("\n")
    assert lines[0] == ".subckt blk_probe vdd vss out n stab_y"
    assert "XMA n n vss vss" in text
    assert "XMB out stab_y vss vss" in text


def test_probe_on_a_missing_device_or_net_is_an_error():
    with pytest.raises(stab.StabError, match="no xmz"):
        stab.probed(NETLIST, stab.Loop("t", "blk", "n", ("XMZ",)))
    with pytest.raises(stab.StabError, match="has no gate on n"):
        stab.probed(NETLIST, stab.Loop("t", "blk", "n", ("XMC",)))
    with pytest.raises(stab.StabError, match="no '.subckt other'"):
        stab.probed(NETLIST, stab.Loop("t", "other", "n", ("XMB",)))
    with pytest.raises(stab.StabError, match="is a port"):
        stab.probed(NETLIST, stab.Loop("t", "blk", "out", ("XMC",)))


# the mirror-ready step and the start-up

def step_waves(ringing_pulses=0, overshoot=0.0):
    """Two PD pulses; after each, vbp falls from 1.8 to 0.6 V as a second-order step with the
    given overshoot (0: a plain exponential), and rdy rises with optional low glitches."""
    t = np.linspace(0, 3e-6, 30001)
    pd = np.where(((t > 0.2e-6) & (t < 0.5e-6)) | ((t > 1.5e-6) & (t < 2e-6)), 1.8, 0.0)
    final, top, tau = 0.6, 1.8, 5e-9
    vbp = np.full_like(t, final)
    rdy = np.full_like(t, 1.8)
    for rise, fall in ((0.2e-6, 0.5e-6), (1.5e-6, 2e-6)):
        on = (t > rise) & (t < fall + 10e-9)
        vbp[on], rdy[on] = top, 0.0
        after = (t >= fall + 10e-9) & (t < fall + 0.5e-6)
        x = (t[after] - fall - 10e-9) / tau
        if overshoot > 0:
            zeta = -np.log(overshoot) / np.sqrt(np.pi ** 2 + np.log(overshoot) ** 2)
            wd = np.sqrt(1 - zeta ** 2)
            shape = np.exp(-zeta * x) * (np.cos(wd * x) + zeta / wd * np.sin(wd * x))
        else:
            shape = np.exp(-x)
        vbp[after] = final + (top - final) * shape
        for k in range(ringing_pulses):
            glitch = (t > fall + (40 + 20 * k) * 1e-9) & (t < fall + (45 + 20 * k) * 1e-9)
            rdy[glitch] = 0.0
    return t, pd, vbp, rdy


def test_clean_step_has_no_ringing():
    results = stab.step_measure(*step_waves(), 1.8)
    assert [r[0] for r in results] == [0, 0]


def test_rdy_glitches_are_counted():
    results = stab.step_measure(*step_waves(ringing_pulses=2), 1.8)
    assert [r[0] for r in results] == [4, 4]


def test_vbp_overshoot_is_read():
    results = stab.step_measure(*step_waves(overshoot=0.1), 1.8)
    for _, overshoot, _ in results:
        assert abs(overshoot - 10) < 0.2
    for _, overshoot, _ in stab.step_measure(*step_waves(), 1.8):
        assert overshoot < 0.01


def test_step_without_two_pulses_is_an_error():
    t, pd, vbp, rdy = step_waves()
    pd[t > 1e-6] = 0.0
    with pytest.raises(stab.StabError, match="two PD pulses"):
        stab.step_measure(t, pd, vbp, rdy, 1.8)


def test_startup_time_of_a_known_settling():
    t = np.linspace(0, 50e-6, 50001)
    ramp, tau, final = 1e-6, 2e-6, 100e-6
    supply = np.minimum(t / ramp, 1) * 1.8
    iref = np.where(t < ramp, 0.0, final * (1 - np.exp(-(t - ramp) / tau)))
    settle, value, _ = stab.startup_measure(t, supply, iref, ramp)
    assert abs(settle / (tau * np.log(50)) - 1) < 0.01
    assert abs(value / final - 1) < 1e-3


def test_a_reference_that_does_not_start_is_an_error():
    t = np.linspace(0, 50e-6, 50001)
    supply = np.minimum(t / 1e-6, 1) * 1.8
    with pytest.raises(stab.StabError, match="did not start"):
        stab.startup_measure(t, supply, np.full_like(t, 1e-9), 1e-6)


# the refresh oscillator's start-up

def osc_waves(periods, first=0.7e-6, t_pd=0.2e-6, end=20e-6, edge=10e-9, vdd=1.8):
    """osc low until `first`, then rising edges of `edge` at the starts of the given periods
    (the last repeated to the end of the run), each high for half its period; PD rises at
    t_pd."""
    t = np.arange(0.0, end, 1e-9)
    osc = np.zeros_like(t)
    start, k = first, 0
    while start < end:
        period = periods[min(k, len(periods) - 1)]
        for t0, t1, v0, v1 in ((start, start + edge, 0, vdd),
                               (start + period / 2, start + period / 2 + edge, vdd, 0)):
            ramp = (t >= t0) & (t < t1)
            osc[ramp] = v0 + (v1 - v0) * (t[ramp] - t0) / edge
        osc[(t >= start + edge) & (t < start + period / 2)] = vdd
        start += period
        k += 1
    pd = np.where(t > t_pd, vdd, 0.0)
    return t, pd, osc


def rising_starts(periods, first=0.7e-6):
    return first + np.concatenate(([0.0], np.cumsum(periods)))


def test_osc_start_of_a_known_oscillator():
    periods = [1.5e-6, 1.3e-6, 1.22e-6, 1.2e-6]
    edge, start, final = stab.osc_measure(*osc_waves(periods), 1.8)
    # edges are timed at half the supply, 5 ns into their ramps
    assert abs(edge - (0.7e-6 + 5e-9 - 0.2e-6)) < 2e-9
    # 1.22 us is within 2 % of 1.2 us, so the third period is the first that counts
    expected = rising_starts(periods)[2] + 5e-9 - 0.2e-6
    assert abs(start - expected) < 2e-9
    assert abs(final / 1.2e-6 - 1) < 1e-3


@pytest.mark.parametrize("periods, good", [
    ([1.25e-6, 1.2e-6, 1.2e-6, 1.2e-6, 1.2e-6, 1.2e-6], 1),
    ([1.2e-6, 1.2e-6, 1.2e-6, 1.25e-6, 1.2e-6, 1.2e-6], 4),
    ([1.15e-6, 1.2e-6, 1.2e-6, 1.25e-6, 1.2e-6, 1.2e-6], 4),
])
def test_osc_start_follows_the_last_period_outside(periods, good):
    _, start, _ = stab.osc_measure(*osc_waves(periods), 1.8)
    assert abs(start - (rising_starts(periods)[good] + 5e-9 - 0.2e-6)) < 2e-9


def test_osc_that_runs_before_pd_is_an_error():
    with pytest.raises(stab.StabError, match="runs with PD low"):
        stab.osc_measure(*osc_waves([1.2e-6], first=0.1e-6, t_pd=2e-6), 1.8)


def test_osc_that_never_swings_is_an_error():
    t, pd, osc = osc_waves([1.2e-6])
    with pytest.raises(stab.StabError, match="no full-swing edge"):
        stab.osc_measure(t, pd, 0.05 * (osc > 0.9), 1.8)
    with pytest.raises(stab.StabError, match="either rail"):
        stab.osc_measure(t, pd, 0.5 * osc + 0.45, 1.8)


def test_osc_too_slow_or_unsettled_is_an_error():
    with pytest.raises(stab.StabError, match="oscillator periods in the run"):
        stab.osc_measure(*osc_waves([5e-6]), 1.8)
    drifting = list(np.linspace(1.0e-6, 1.4e-6, 15))
    with pytest.raises(stab.StabError, match="still moves"):
        stab.osc_measure(*osc_waves(drifting), 1.8)


def test_garbled_osc_waveform_is_an_error():
    t, pd, osc = osc_waves([1.2e-6])
    bad = osc.copy()
    bad[500] = np.nan
    with pytest.raises(stab.StabError, match="garbled"):
        stab.osc_measure(t, pd, bad, 1.8)
    with pytest.raises(stab.StabError, match="garbled"):
        stab.osc_measure(t[::-1], pd, osc, 1.8)
    with pytest.raises(stab.StabError, match="garbled"):
        stab.osc_measure(t, pd[:-1], osc, 1.8)
    with pytest.raises(stab.StabError, match="one PD rise"):
        stab.osc_measure(t, np.zeros_like(t), osc, 1.8)


def test_refresh_period_is_the_rtls_default():
    rtl = (Path(stab.ROOT) / "rtl" / "wake_seq.sv").read_text()
    found = re.findall(r"parameter\s+int\s+P\s*=\s*(\d+)", rtl)
    assert found == [str(stab.REFRESH_PERIOD)]
