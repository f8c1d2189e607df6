"""Synthetic waveforms for the wake measurement (benches/wake_measure.py).

Each case is a deterministic function of time, written by the test into a temporary file
in the three-column form the wake deck writes (time, output, PD). Design review R6 names
the first three; the others guard the measurement's own error paths.
"""
import numpy as np

F = 500e6            # tone, as in the bench
A = 0.125            # on amplitude at the load, V (about 8 dB on 50 mV of EMF amplitude)
STEP = 50e-12        # 40 samples a cycle
T_RISE, T_FALL, T_END = 200e-9, 600e-9, 1000e-9
TAU = 20e-9          # recovery time constant of the nominal case


def _time(t_end=T_END):
    return np.arange(0.0, t_end, STEP)


def _pd(t, rise=T_RISE, fall=T_FALL, vdd=1.8):
    return np.where((t >= rise) & (t < fall), vdd, 0.0)


def _env(t, rise=T_RISE, fall=T_FALL, off=0.02, tau=TAU):
    """Amplitude envelope: on, down to `off` during PD, exponential recovery after."""
    env = np.ones_like(t)
    env[(t >= rise) & (t < fall)] = off
    after = t >= fall
    env[after] = 1 - (1 - off) * np.exp(-(t[after] - fall) / tau)
    return env


def nominal():
    """Recovers with tau = 20 ns: outside 5 % until tau*ln(0.98/0.05) = 59.5 ns."""
    t = _time()
    return t, A * _env(t) * np.sin(2 * np.pi * F * t), _pd(t)


def never_off():
    """PD that never turns the cells off: the tone runs on at full amplitude."""
    t = _time()
    return t, A * np.sin(2 * np.pi * F * t), _pd(t)


def never_falls():
    """PD rises and stays high: the wake-up measure never triggers."""
    t = _time()
    pd = np.where(t >= T_RISE, 1.8, 0.0)
    return t, A * _env(t, fall=2 * T_END) * np.sin(2 * np.pi * F * t), pd


def sloping_baseline():
    """A steady tone from the PD fall on, over a baseline that sags 0.3 V and recovers
    linearly over 150 ns: the tone is settled at once, whatever the baseline does."""
    t = _time()
    env = np.where((t >= T_RISE) & (t < T_FALL), 0.02, 1.0)
    after = (t >= T_FALL) & (t < T_FALL + 150e-9)
    base = np.zeros_like(t)
    base[after] = -0.3 * (1 - (t[after] - T_FALL) / 150e-9)
    return t, base + A * env * np.sin(2 * np.pi * F * t), _pd(t)


def starts_in_pd():
    """PD high from t = 0 (a power-up with PD high), falls at 400 ns, tau = 20 ns."""
    t = _time(1200e-9)
    fall = 400e-9
    env = _env(t, rise=-1.0, fall=fall)
    return t, A * env * np.sin(2 * np.pi * F * t), np.where(t < fall, 1.8, 0.0)


def unsettled_end():
    """Recovers with tau = 200 ns: the end of the run is off the reference by over 1 %."""
    t = _time()
    return t, A * _env(t, tau=200e-9) * np.sin(2 * np.pi * F * t), _pd(t)


def write(path, t, v, pd):
    np.savetxt(path, np.column_stack((t, v, pd)), fmt="%.6e")
