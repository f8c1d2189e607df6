from dataclasses import dataclass

import numpy as np
import skrf as rf
from skrf.circuit import Circuit

Z0 = 50.0
SECTIONS = 4


class ModelError(Exception):
    pass


@dataclass
class Parts:
    """Everything the model is built from, each on the frequency axis f (Hz).

    cell_y and term_y are 2x2 admittance matrices with vss as the common terminal (the cell's
    ports are g and d, the termination's a and b). cell_noise is the correlation matrix of the
    cell's short-circuit noise currents, one-sided, in A^2/Hz, or None. The bench parts are
    impedances: a half-section line coil, the choke to the supply, a coupling capacitor and a
    termination-node decap. kelvin is the temperature of every passive part.
    """
    f: np.ndarray
    cell_y: np.ndarray
    term_y: np.ndarray
    coil_z: np.ndarray
    choke_z: np.ndarray
    cac_z: np.ndarray
    decap_z: np.ndarray
    kelvin: float
    cell_noise: np.ndarray | None = None

    def __post_init__(self):
        self.f = np.asarray(self.f, dtype=float)
        n = self.f.size
        shapes = {"cell_y": (n, 2, 2), "term_y": (n, 2, 2), "coil_z": (n,), "choke_z": (n,),
                  "cac_z": (n,), "decap_z": (n,)}
        if self.cell_noise is not None:
            shapes["cell_noise"] = (n, 2, 2)
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=complex)
            if value.shape != shape:
                raise ModelError(f"{name} has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds a value that is not finite")
            setattr(self, name, value)
        if n == 0 or self.f.ndim != 1 or np.any(np.diff(self.f) <= 0) or self.f[0] <= 0:
            raise ModelError("the frequencies must be positive and rising")
        if not self.kelvin > 0:
            raise ModelError(f"temperature {self.kelvin} K")


# networks

def _frequency(parts):
    return rf.Frequency.from_f(parts.f, unit="Hz")


def one_port(frequency, z, name):
    """An impedance from a node to ground."""
    gamma = (z - Z0) / (z + Z0)
    return rf.Network(frequency=frequency, s=gamma.reshape(-1, 1, 1), z0=Z0, name=name)


def series(frequency, z, name):
    return Circuit.SeriesImpedance(frequency, z, name, z0=Z0)


def chain_matrix(y):
    """ABCD of a two-port from its admittance matrix: A = -1/y21 [[y22, 1], [det y, y11]]."""
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    det = y11 * y22 - y12 * y21
    return -np.stack([np.stack([y22, np.ones_like(y22)], -1), np.stack([det, y11], -1)], -2) / y21[:, None, None]


def chain_noise(y, cy):
    """The chain (input voltage and current) noise correlation of a two-port from that of its
    short-circuit noise currents: C_A = T C_Y T^H with T = [[0, A12], [1, A22]]."""
    a = chain_matrix(y)
    t = np.zeros_like(a)
    t[:, 0, 1] = a[:, 0, 1]
    t[:, 1, 0] = 1
    t[:, 1, 1] = a[:, 1, 1]
    return t @ cy @ t.conj().swapaxes(-1, -2)


def two_port(frequency, y, name, noise=None):
    """A two-port from its admittance matrix, noisy when the noise currents' correlation is given."""
    network = rf.Network(frequency=frequency, s=rf.network.y2s(y, Z0), z0=Z0, name=name)
    if noise is not None:
        network.noise = chain_noise(y, noise)
        network.noise_freq = frequency
    return network


# the amplifier

def section(frequency, parts, k, noisy):
    """Section k: one cell between its gate node and its drain node, with half a line coil on
    either side of each node."""
    cell = two_port(frequency, parts.cell_y, f"cell{k}", parts.cell_noise if noisy else None)
    coils = {f"{line}{side}": series(frequency, parts.coil_z, f"{line}_coil{k}{side}")
             for line in ("gate", "drain") for side in ("in", "out")}
    nodes = [[(coils["gatein"], 1), (cell, 0), (coils["gateout"], 0)],
             [(coils["drainin"], 1), (cell, 1), (coils["drainout"], 0)]]
    return coils, nodes


def amplifier(parts, noisy=False):
    """The four sections between the terminations and the 50 ohm ports, wired as the sparam
    bench wires listral: the coupling capacitors at both ports, the choke from RFOUT to the
    supply, each termination to its decap. Port 0 is RFIN, port 1 RFOUT."""
    if noisy and parts.cell_noise is None:
        raise ModelError("the noise figure needs the cell's noise currents")
    frequency = _frequency(parts)
    rfin = Circuit.Port(frequency, "rfin", z0=Z0)
    rfout = Circuit.Port(frequency, "rfout", z0=Z0)
    cac_in = series(frequency, parts.cac_z, "cac_in")
    cac_out = series(frequency, parts.cac_z, "cac_out")
    choke = one_port(frequency, parts.choke_z, "choke")
    gate_term = two_port(frequency, parts.term_y, "gate_term")
    drain_term = two_port(frequency, parts.term_y, "drain_term")
    gate_decap = one_port(frequency, parts.decap_z, "gate_decap")
    drain_decap = one_port(frequency, parts.decap_z, "drain_decap")

    connections = [[(rfin, 0), (cac_in, 0)]]
    previous = None
    for k in range(1, SECTIONS + 1):
        coils, nodes = section(frequency, parts, k, noisy)
        connections += nodes
        if previous is None:
            connections += [[(cac_in, 1), (coils["gatein"], 0)],
                            [(drain_term, 0), (coils["drainin"], 0)]]
        else:
            connections += [[(previous["gateout"], 1), (coils["gatein"], 0)],
                            [(previous["drainout"], 1), (coils["drainin"], 0)]]
        previous = coils
    connections += [[(previous["gateout"], 1), (gate_term, 0)],
                    [(gate_term, 1), (gate_decap, 0)],
                    [(drain_term, 1), (drain_decap, 0)],
                    [(previous["drainout"], 1), (choke, 0), (cac_out, 0)],
                    [(cac_out, 1), (rfout, 0)]]
    return Circuit(connections, name="listral_model", temperature=parts.kelvin if noisy else None)


def gate_line(parts):
    """The gate line alone, RFIN to the gate termination's node, with each cell's input
    admittance y11 (its drain at AC ground) as the shunt element of a section."""
    frequency = _frequency(parts)
    rfin = Circuit.Port(frequency, "rfin", z0=Z0)
    gt = Circuit.Port(frequency, "gt", z0=Z0)
    connections, previous = [], (rfin, 0)
    for k in range(1, SECTIONS + 1):
        coil_in = series(frequency, parts.coil_z, f"gate_coil{k}in")
        coil_out = series(frequency, parts.coil_z, f"gate_coil{k}out")
        cell = one_port(frequency, 1 / parts.cell_y[:, 0, 0], f"cell{k}_input")
        connections += [[previous, (coil_in, 0)], [(coil_in, 1), (cell, 0), (coil_out, 0)]]
        previous = (coil_out, 1)
    connections.append([previous, (gt, 0)])
    return Circuit(connections, name="gate_line").network


def section_attenuation(coil_z, y11):
    """Attenuation of one gate-line section in nepers: the real part of the image propagation
    constant of the T section (half coil, cell, half coil), cosh(gamma) = 1 + Z*Y/2 with Z the
    section's whole coil. The root with a positive phase is the forward wave, so a negative
    figure is gain."""
    whole = 2 * coil_z
    gamma = np.arccosh(1 + whole * y11 / 2)
    gamma = np.where(gamma.imag < 0, -gamma, gamma)
    return gamma.real


# figures

def s21(network):
    return network.s[:, 1, 0]


def noise_figure(network):
    """Noise figure (a ratio) with a 50 ohm source at 290 K; the load's noise is not counted."""
    return network.nf(Z0)


def db(x):
    return 20 * np.log10(np.abs(x))


def flatness(f, h, f_lo, f_hi, f_ref):
    """Largest |dB(h(f)) - dB(h(f_ref))| for f_lo <= f <= f_hi; f_ref must be a point of f."""
    ref = np.flatnonzero(np.isclose(f, f_ref, rtol=1e-9))
    band = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if len(ref) != 1 or not band.any():
        raise ModelError(f"no point at {f_ref:g} Hz or none in {f_lo:g}..{f_hi:g} Hz")
    return np.max(np.abs(db(h[band]) - db(h[ref[0]])))


def group_delay(f, h):
    """-d(phase)/d(omega), by central differences on the unwrapped phase."""
    if len(f) < 3:
        raise ModelError("group delay needs three frequencies or more")
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * np.asarray(f))


def delay_ripple(f, h, f_lo, f_hi):
    """Peak-to-peak group delay over f_lo..f_hi."""
    band = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if band.sum() < 2:
        raise ModelError(f"fewer than two points in {f_lo:g}..{f_hi:g} Hz")
    tau = group_delay(f, h)[band]
    return tau.max() - tau.min()
