import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf as rf
from skrf.circuit import Circuit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import da_model  # noqa: E402
import eye  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
K = 1.380649e-23
Z0 = 50.0


def ideal_parts(f, gm, c_section=200e-15, coil_r=0.0, gate_g=0.0, cell_noise=None, kelvin=290.0):
    """Constant-k lines of 50 ohm with cells of transconductance gm, matched terminations,
    coupling and decaps of no impedance, and an open choke."""
    w = 2 * np.pi * f
    y = np.zeros((f.size, 2, 2), dtype=complex)
    y[:, 0, 0] = gate_g + 1j * w * c_section
    y[:, 1, 1] = 1j * w * c_section
    y[:, 1, 0] = gm
    term = np.array([[1, -1], [-1, 1]]) / Z0 * np.ones((f.size, 1, 1))
    half_coil = coil_r / 2 + 1j * w * Z0 ** 2 * c_section / 2
    return da_model.Parts(f=f, cell_y=y, term_y=term, coil_z=half_coil, choke_z=np.full(f.size, 1e12 + 0j),
                          cac_z=np.full(f.size, 1e-9 + 0j), decap_z=np.full(f.size, 1e-9 + 0j),
                          kelvin=kelvin, cell_noise=cell_noise)


# lines and gain

def test_lossless_lines_without_gain_pass_the_gate_line_whole():
    f = np.array([10e6, 100e6, 1e9, 2e9])
    parts = ideal_parts(f, gm=0.0)
    amplifier = da_model.amplifier(parts).network
    assert np.all(np.abs(amplifier.s[:, 0, 0]) < 1e-3), "S11 of matched lossless lines"
    assert np.all(np.abs(amplifier.s[:, 1, 1]) < 1e-3), "S22 of matched lossless lines"
    assert np.all(np.abs(da_model.s21(amplifier)) < 1e-9), "no gain without gm"
    line = da_model.gate_line(parts)
    assert np.allclose(np.abs(line.s[:, 1, 0]), 1, atol=1e-6)
    assert np.allclose(np.abs(line.s[:, 0, 0]) ** 2 + np.abs(line.s[:, 1, 0]) ** 2, 1, atol=1e-12), "lossless"


@pytest.mark.parametrize("gm", [25e-3, 50e-3])
def test_cells_of_known_gm_give_n_gm_z0_over_2(gm):
    f = np.array([10e6])
    s21 = da_model.s21(da_model.amplifier(ideal_parts(f, gm)).network)[0]
    assert abs(s21) == pytest.approx(da_model.SECTIONS * gm * Z0 / 2, rel=1e-3)
    assert abs(np.angle(-s21)) < 0.01, "the cells invert"


def test_coil_loss_and_input_loss_per_section():
    """Far below the cut-off (32 GHz here), a small series resistance R per section loses
    R/(2 Z0) and a small shunt conductance G loses G Z0/2; a negative G gains as much."""
    f = np.array([1e9])
    w = 2 * np.pi * f
    c = 200e-15
    lossless = 1j * w * Z0 ** 2 * c / 2
    assert da_model.section_attenuation(lossless, 1j * w * c)[0] == pytest.approx(0, abs=1e-12)
    assert da_model.section_attenuation(lossless + 0.01, 1j * w * c)[0] == pytest.approx(0.02 / (2 * Z0), rel=1e-2)
    assert da_model.section_attenuation(lossless, 1e-5 + 1j * w * c)[0] == pytest.approx(1e-5 * Z0 / 2, rel=1e-2)
    assert da_model.section_attenuation(lossless, -1e-5 + 1j * w * c)[0] == pytest.approx(-1e-5 * Z0 / 2, rel=1e-2)


# noise

def attenuator(loss_db):
    """A matched resistive pi attenuator: shunt and series resistances."""
    k = 10 ** (loss_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


@pytest.mark.parametrize("kelvin", [290.0, 580.0])
def test_noise_figure_of_a_passive_attenuator(kelvin):
    f = np.array([1e9])
    frequency = rf.Frequency.from_f(f, unit="Hz")
    shunt, through = attenuator(6.0)
    loss = 10 ** 0.6
    expected = 1 + (loss - 1) * kelvin / 290

    # as the cells are given: an admittance matrix and its noise currents, 4kT Re(Y)
    y = np.array([[1 / shunt + 1 / through, -1 / through], [-1 / through, 1 / shunt + 1 / through]]) * np.ones((1, 1, 1))
    noisy = da_model.two_port(frequency, y.astype(complex), "pad", 4 * K * kelvin * y.real.astype(complex))
    ports = Circuit.Port(frequency, "p1", z0=Z0), Circuit.Port(frequency, "p2", z0=Z0)
    network = Circuit([[(ports[0], 0), (noisy, 0)], [(noisy, 1), (ports[1], 0)]]).network
    assert da_model.noise_figure(network)[0] == pytest.approx(expected, rel=1e-3)

    # as the passive parts are given: by their temperature
    parts = [da_model.one_port(frequency, np.array([shunt + 0j]), "shunt_in"),
             da_model.series(frequency, np.array([through + 0j]), "through"),
             da_model.one_port(frequency, np.array([shunt + 0j]), "shunt_out")]
    network = Circuit([[(ports[0], 0), (parts[0], 0), (parts[1], 0)], [(parts[1], 1), (parts[2], 0), (ports[1], 0)]],
                      temperature=kelvin).network
    assert da_model.noise_figure(network)[0] == pytest.approx(expected, rel=1e-3)


def test_noise_figure_of_noiseless_cells_on_ideal_lines():
    """At low frequency the gate termination adds the source's own noise, and the drain
    termination 4/(N gm Z0)^2 of it: F = 2 + 4/(N gm Z0)^2."""
    f = np.array([10e6])
    gm = 25e-3
    parts = ideal_parts(f, gm, cell_noise=np.zeros((1, 2, 2), dtype=complex))
    network = da_model.amplifier(parts, noisy=True).network
    expected = 2 + 4 / (da_model.SECTIONS * gm * Z0) ** 2
    assert da_model.noise_figure(network)[0] == pytest.approx(expected, rel=2e-3)


def test_noise_figure_needs_the_cells_noise():
    with pytest.raises(da_model.ModelError, match="noise currents"):
        da_model.amplifier(ideal_parts(np.array([1e9]), 25e-3), noisy=True)


# figures that pick a worst

def test_flatness_takes_the_larger_of_a_peak_and_a_dip_in_either_order():
    f = np.array([10e6, 100e6, 1e9, 2e9, 3e9, 4e9])
    for peak, dip in ((0.8, -0.5), (0.5, -0.8)):
        for order in ((2, 4), (4, 2)):
            gain_db = np.zeros(f.size)
            gain_db[order[0]], gain_db[order[1]] = peak, dip
            h = 10 ** (gain_db / 20)
            assert da_model.flatness(f, h, 10e6, 3e9, 100e6) == pytest.approx(0.8)
    h = np.ones(f.size)
    h[5] = 10  # 4 GHz lies outside the band
    assert da_model.flatness(f, h, 10e6, 3e9, 100e6) == pytest.approx(0)


def test_delay_ripple_is_peak_to_peak_in_either_order():
    f = np.linspace(100e6, 3e9, 300)
    for first, second in ((100e-12, 130e-12), (130e-12, 100e-12)):
        delay = np.where(f < 1.5e9, first, second)
        phase = -np.cumsum(np.concatenate(([0], np.diff(2 * np.pi * f) * delay[1:])))
        ripple = da_model.delay_ripple(f, np.exp(1j * phase), 100e6, 3e9)
        assert ripple == pytest.approx(30e-12, rel=0.02)


def test_parts_refuse_missing_or_garbled_values():
    f = np.array([1e9, 2e9])
    good = ideal_parts(f, 25e-3)
    with pytest.raises(da_model.ModelError, match="shape"):
        da_model.Parts(**{**good.__dict__, "cell_y": good.cell_y[:1]})
    bad = good.coil_z.copy()
    bad[1] = np.nan
    with pytest.raises(da_model.ModelError, match="not finite"):
        da_model.Parts(**{**good.__dict__, "coil_z": bad})
    with pytest.raises(da_model.ModelError, match="rising"):
        da_model.Parts(**{**good.__dict__, "f": f[::-1].copy()})


# the eye

def test_flat_response_gives_a_whole_eye():
    h = np.ones(eye.harmonics().size)
    assert eye.eye_open_pct(h) == pytest.approx(100, abs=1e-9)
    h[0] = 5.0
    assert eye.eye_open_pct(h) == pytest.approx(100, abs=1e-9), "the DC term must not change the figure"


def test_single_pole_matches_the_hand_figure():
    """Ideal edges through a pole of T/3, sampled at the end of the bit: the lowest one follows
    six zeros, (1 - 2a) with a = exp(-3); PRBS7 makes the mean one (1 - a) and the mean zero
    -(1 - a) + a/63, so the opening is (1 - 2a)/(1 - a - a/126) = 94.80 %."""
    spb = 256
    f = eye.harmonics(spb)
    tau = 1 / eye.RATE / 3
    a = np.exp(-3)
    expected = 100 * (1 - 2 * a) / (1 - a - a / 126)
    got = eye.eye_open_pct(1 / (1 + 2j * np.pi * f * tau), samples_per_bit=spb, edge=0)
    assert got == pytest.approx(expected, abs=0.3)
    slower = eye.eye_open_pct(1 / (1 + 4j * np.pi * f * tau), samples_per_bit=spb, edge=0)
    assert slower < expected - 10


@pytest.mark.parametrize("taps", [(1.0, 0.2), (0.2, 1.0)])
def test_two_taps_in_either_order(taps):
    """A main cursor and a cursor one bit away, before or after it: at the bit centre the
    60 ps edges are over, so the opening is (c0 - c1)/(c0 - c1/126)."""
    f = eye.harmonics()
    h = taps[0] + taps[1] * np.exp(-2j * np.pi * f / eye.RATE)
    expected = 100 * (1.0 - 0.2) / (1.0 - 0.2 / 126)
    assert eye.eye_open_pct(h) == pytest.approx(expected, abs=1e-6)
    assert eye.eye_open_pct(-h) == pytest.approx(expected, abs=1e-6), "an inverting response"


def test_eye_refuses_garbled_responses():
    h = np.ones(eye.harmonics().size, dtype=complex)
    with pytest.raises(eye.EyeError, match="points"):
        eye.eye_open_pct(h[:-1])
    h[10] = np.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        eye.eye_open_pct(h)
    with pytest.raises(eye.EyeError, match="no signal"):
        eye.eye_open_pct(np.zeros(eye.harmonics().size))


# the bench's block simulation on a cell of known values

@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    bias = {"vg": 0.5, "vcas": 1.0, "vd": 1.0}
    return model_bench.simulate_blocks(folder, str(CASES / "model_header.spice"),
                                       str(CASES / "model_cell_small.spice"), bias)


def test_blocks_give_the_known_cell_and_parts(blocks):
    band = blocks["band"]
    w = 2 * np.pi * band["f"]
    c1, g1, g2, gm = 1e-12, 1e-3, 2e-3, 20e-3
    node = 1j * w * c1 + g1 + g2
    assert np.allclose(band["cell_y"][:, 0, 0], 1j * w * c1 * (g1 + g2) / node, rtol=1e-5)
    assert np.allclose(band["cell_y"][:, 1, 0], gm - g2 * 1j * w * c1 / node, rtol=1e-5)
    assert np.allclose(band["cell_y"][:, 0, 1], -1j * w * c1 * g2 / node, rtol=1e-5)
    assert np.allclose(band["cell_y"][:, 1, 1], g2 * (1j * w * c1 + g1) / node, rtol=1e-5)
    assert np.allclose(band["term_y"], np.array([[1, -1], [-1, 1]]) / 50, rtol=1e-6)

    # the bench parts as benches/lib/passives.spice gives them, half a section of cells/listral.spice
    half = model_bench.line_section_inductance() / 2
    assert 100e-12 < half < 1e-9
    assert np.allclose(band["coil_z"], 2 * np.pi * 2e9 * half / 10 + 1j * w * half, rtol=1e-5)
    cap = 0.1 + 1j * w * 0.1e-9 + 1 / (1j * w * 10e-9)
    assert np.allclose(band["cac_z"], cap, rtol=1e-5)
    assert np.allclose(band["decap_z"], cap, rtol=1e-5)
    choke = 1 / (1 / (1 + 1j * w * 1.5e-6) + 1 / 2e3 + 1j * w * 50e-15)
    assert np.allclose(band["choke_z"], choke, rtol=1e-5)


def test_blocks_give_the_known_noise_correlation(blocks):
    """Only R1 is noisy: its current into node m reaches g through C1 and d through R2, so the
    cross term <i_g i_d*> is imaginary and positive."""
    band = blocks["band"]
    w = 2 * np.pi * band["f"]
    c1, g1, g2 = 1e-12, 1e-3, 2e-3
    psd_m = 4 * K * 300.15 * g1 / np.abs(1j * w * c1 + g1 + g2) ** 2
    expected = np.empty((w.size, 2, 2), dtype=complex)
    expected[:, 0, 0] = (w * c1) ** 2 * psd_m
    expected[:, 1, 1] = g2 ** 2 * psd_m
    expected[:, 0, 1] = 1j * w * c1 * g2 * psd_m
    expected[:, 1, 0] = expected[:, 0, 1].conj()
    scale = np.sqrt(expected[:, 0, 0].real * expected[:, 1, 1].real)
    assert np.allclose(band["cell_noise"][:, 0, 0], expected[:, 0, 0], rtol=1e-3)
    assert np.allclose(band["cell_noise"][:, 1, 1], expected[:, 1, 1], rtol=1e-3)
    assert np.all(np.abs(band["cell_noise"][:, 0, 1] - expected[:, 0, 1]) < 2e-3 * scale)


def test_blocks_remove_only_cs(blocks):
    eye_grid = blocks["eye"]
    # Cs sits on a node of its own in the test cell, so removing it leaves the ports alone
    assert np.allclose(eye_grid["cell_y_nocs"], eye_grid["cell_y"], rtol=1e-6, atol=1e-12)
    assert eye_grid["f"].size == eye.harmonics().size - 1
    assert np.allclose(eye_grid["f"], eye.harmonics()[1:], rtol=1e-6)


# missing or garbled inputs

def test_cs_must_be_found_exactly_once():
    cell = (CASES / "model_cell_small.spice").read_text()
    with pytest.raises(model_bench.BenchError, match="found 0"):
        model_bench.without_cs(cell.replace("XCS s vss", "XCS n vss"))
    doubled = cell.replace("R3 s vss", "XCS2 s vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1\nR3 s vss")
    with pytest.raises(model_bench.BenchError, match="found 2"):
        model_bench.without_cs(doubled)


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.run(tmp_path / "work", str(CASES / "model_header.spice"), str(tmp_path / "none.spice"), 300.15)
    partial = tmp_path / "cells.spice"
    partial.write_text((CASES / "model_cell_small.spice").read_text().replace(".subckt da_term", ".subckt other"))
    with pytest.raises(model_bench.BenchError, match="da_term"):
        model_bench.run(tmp_path / "work", str(CASES / "model_header.spice"), str(partial), 300.15)


def test_garbled_tables_fail(tmp_path):
    good = " frequency v(p2) v(p2)\n 1e9 0.5 0.1\n 2e9 0.4 0.2\n"
    (tmp_path / "good.dat").write_text(good)
    table = model_bench.read_table(tmp_path / "good.dat", [("v(p2)", "complex")])
    assert table["v(p2)"][1] == 0.4 + 0.2j
    (tmp_path / "names.dat").write_text(good.replace("v(p2) v(p2)", "v(p1) v(p1)"))
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.read_table(tmp_path / "names.dat", [("v(p2)", "complex")])
    (tmp_path / "number.dat").write_text(good.replace("0.4", "0.4x"))
    with pytest.raises(model_bench.BenchError, match="unreadable"):
        model_bench.read_table(tmp_path / "number.dat", [("v(p2)", "complex")])
    (tmp_path / "short.dat").write_text(good + " 3e9 0.3\n")
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.read_table(tmp_path / "short.dat", [("v(p2)", "complex")])
    with pytest.raises(model_bench.BenchError, match="not written"):
        model_bench.read_table(tmp_path / "absent.dat", [("v(p2)", "complex")])
    with pytest.raises(model_bench.BenchError, match="no value for v\\(vgt\\)"):
        model_bench.printed("v(other) = 1.0\n", ["v(vgt)"])


def test_bench_outside_signoff_exits_non_zero():
    env = {"PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], capture_output=True, text=True,
                         env=env, timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_HEADER" in run.stderr
