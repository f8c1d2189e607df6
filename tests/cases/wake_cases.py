import numpy as np

F = 500e6            # tone, as in the bench
A = 0.125            # on amplitude at the load, V (about 8 dB on 50 mV of EMF amplitude)
STEP = 50e-12        # 40 samples a cycle
T_RISE, T_FALL, T_END = 200e-9, 600e-9, 1000e-9
TAU = 20e-9          # recovery time constant of the nominal case
SHORT_PULSE = 300e-9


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


def short_pulse():
    """A 300 ns PD pulse that takes the tone down to 70 %; after the fall it recovers with
    tau = 20 ns, outside 5 % until tau*ln(0.30/0.05) = 35.8 ns."""
    t = _time()
    fall = T_RISE + SHORT_PULSE
    return t, A * _env(t, fall=fall, off=0.70) * np.sin(2 * np.pi * F * t), _pd(t, fall=fall)


def short_pulse_second_harmonic():
    """The short pulse with a 1.3 % second harmonic and the PD edges off the tone's cycle
    grid, so that the reference and tail windows start at different phases: recovers as
    nominal, and the end of the run is on the reference."""
    rise, fall = T_RISE + 0.85e-9, T_RISE + 0.85e-9 + SHORT_PULSE
    t = _time()
    env = _env(t, rise=rise, fall=fall, off=0.9)
    w = 2 * np.pi * F
    return t, A * env * (np.sin(w * t) + 0.013 * np.cos(2 * w * t + 0.7)), _pd(t, rise=rise, fall=fall)


def short_never_settles():
    """A 300 ns PD pulse after which the tone comes back to 90 % of its amplitude and stays."""
    t = _time()
    fall = T_RISE + SHORT_PULSE
    env = _env(t, fall=fall, off=0.70)
    env[t >= fall] = 0.90 - 0.20 * np.exp(-(t[t >= fall] - fall) / TAU)
    return t, A * env * np.sin(2 * np.pi * F * t), _pd(t, fall=fall)


def powerup_pd_high():
    """PD rises with the supply over the first 100 ns and falls at 600 ns; the tone is gated
    on 300 ns before the fall, the cells being off, and recovers with tau = 20 ns as in
    nominal: outside 5 % until 59.5 ns."""
    t = _time(1400e-9)
    fall = 600e-9
    pd = np.where(t < fall, 1.8 * np.minimum(t / 100e-9, 1.0), 0.0)
    env = _env(t, rise=-1.0, fall=fall)
    env[t < fall - 300e-9] = 0.0
    return t, A * env * np.sin(2 * np.pi * F * t), pd


def on_state():
    """A steady tone at the on amplitude with PD low, as the first run of a long-gap deck."""
    t = _time(400e-9)
    return t, A * np.sin(2 * np.pi * F * t), np.zeros_like(t)


def long_gap():
    """PD high from t = 0, falling at 400 ns; the tone recovers with tau = 20 ns to 0.97 of
    the on amplitude, as with a hold bias 1.5 % off. Against the on state it is outside 5 %
    until tau*ln(0.95/0.02) = 77.2 ns; against its own end, until tau*ln(0.95/0.97/0.05)."""
    t = _time(1200e-9)
    fall = 400e-9
    env = np.full_like(t, 0.02)
    after = t >= fall
    env[after] = 0.97 - 0.95 * np.exp(-(t[after] - fall) / TAU)
    return t, A * env * np.sin(2 * np.pi * F * t), np.where(t < fall, 1.8, 0.0)


def write_garbled(path):
    """A waveform file cut off in the middle of a line, as a run killed while writing."""
    t, v, pd = nominal()
    lines = [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t[:500], v[:500], pd[:500])]
    path.write_text("\n".join(lines) + "\n1.000000e-07 3.2e")


def write(path, t, v, pd):
    np.savetxt(path, np.column_stack((t, v, pd)), fmt="%.6e")


WINDOW_PD = 400e-9   # each power-down after the first
WINDOW_ON = 600e-9   # from a PD fall to the next PD rise


def windows(taus=(20e-9, 30e-9, 15e-9, 25e-9), finals=None, offs=None):
    """The wake bench with its window cases: an ordinary power-down from 200 to 600 ns, then
    one more power-down of 400 ns for each further tau, each rising 600 ns after the previous
    fall. The tone is 2 % of its amplitude in each power-down (or offs) and recovers after
    each fall with its own tau to its own final (1 unless finals), against the ordinary
    on amplitude A: outside 5 % until tau*ln(0.98/0.05) for a final of 1."""
    count = len(taus)
    finals = finals or (1.0,) * count
    offs = offs or (0.02,) * count
    rises, falls = [T_RISE], [T_FALL]
    for _ in range(count - 1):
        rises.append(falls[-1] + WINDOW_ON)
        falls.append(rises[-1] + WINDOW_PD)
    t = _time(falls[-1] + WINDOW_ON)
    env = np.ones_like(t)
    pd = np.zeros_like(t)
    for k in range(count):
        inside = (t >= rises[k]) & (t < falls[k])
        env[inside] = offs[k]
        pd[inside] = 1.8
        end = rises[k + 1] if k + 1 < count else t[-1] + 1
        after = (t >= falls[k]) & (t < end)
        env[after] = finals[k] - (finals[k] - offs[k]) * np.exp(-(t[after] - falls[k]) / taus[k])
    return t, A * env * np.sin(2 * np.pi * F * t), pd


def long_pd_shaped(early, late):
    """PD high from t = 0, falling at 400 ns; the tone comes back at once to `early` of the on
    amplitude, and from 300 ns after the fall it is `late`."""
    t = _time(1400e-9)
    fall = 400e-9
    env = np.full_like(t, 0.02)
    env[t >= fall] = early
    env[t >= fall + 300e-9] = late
    return t, A * env * np.sin(2 * np.pi * F * t), np.where(t < fall, 1.8, 0.0)
