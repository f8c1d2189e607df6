import numpy as np

RATE = 2.5e9
BITS = 127
EDGE = 100e-12          # 0..100 % linear ramp: 60 ps from 20 to 80 %, as the prbs bench
SAMPLES_PER_BIT = 32


class EyeError(Exception):
    pass


def prbs7(n):
    """PRBS7 bits, x^7 + x^6 + 1 from all ones, as the prbs bench sends them."""
    state, out = 0x7F, []
    for _ in range(n):
        out.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return np.array(out)


def harmonics(samples_per_bit=SAMPLES_PER_BIT):
    """The frequencies at which a response is needed: DC and every line of the periodic
    PRBS7 stream up to half the sample rate."""
    return np.arange(BITS * samples_per_bit // 2 + 1) * RATE / BITS


def stimulus(samples_per_bit=SAMPLES_PER_BIT, edge=EDGE):
    """One period of the stream, levels -1 and +1, with linear edges centred on the bit
    boundaries; bit n is centred on sample (n + 1/2) * samples_per_bit."""
    bits = prbs7(BITS)
    level = np.where(bits > 0, 1.0, -1.0)
    t = np.arange(BITS * samples_per_bit) / samples_per_bit
    n = np.floor(t).astype(int)
    if edge <= 0:
        return level[n], bits

    # within half a ramp of a boundary the level blends linearly into the next bit's
    ramp, u = edge * RATE, t - n
    wave = level[n].copy()
    early, late = u < ramp / 2, u > 1 - ramp / 2
    wave[early] = level[n[early] - 1] + (level[n[early]] - level[n[early] - 1]) * (u[early] / ramp + 0.5)
    after = (n[late] + 1) % BITS
    wave[late] = level[n[late]] + (level[after] - level[n[late]]) * ((u[late] - 1) / ramp + 0.5)
    return wave, bits


def response(h, samples_per_bit=SAMPLES_PER_BIT, edge=EDGE):
    """The periodic output for a response h given at harmonics(samples_per_bit)."""
    h = np.asarray(h, dtype=complex)
    if h.shape != harmonics(samples_per_bit).shape:
        raise EyeError(f"the response has {h.size} points, expected {harmonics(samples_per_bit).size}")
    if not np.all(np.isfinite(h)):
        raise EyeError("the response holds a value that is not finite")
    wave, bits = stimulus(samples_per_bit, edge)
    return np.fft.irfft(np.fft.rfft(wave) * h, n=wave.size), bits


def decisions(y, samples_per_bit=SAMPLES_PER_BIT):
    """Row k holds the sample of each bit when bit 0 is decided k samples after its centre."""
    centres = np.arange(BITS) * samples_per_bit + samples_per_bit // 2
    return y[(centres[None, :] + np.arange(y.size)[:, None]) % y.size]


def heights(y, bits, samples_per_bit=SAMPLES_PER_BIT):
    """The inner eye height for each decision offset, for the polarity of y as given."""
    samples = decisions(y, samples_per_bit)
    return samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)


def opening(y, bits, samples_per_bit=SAMPLES_PER_BIT):
    """The eye at its best sampling instant: the inner height (lowest one less highest zero)
    and the height without ISI (mean of the ones less mean of the zeros) at that instant.

    Every sample offset over one period is tried as the instant of bit 0's decision, so the
    delay and the phase are found together, with both polarities (the amplifier inverts)."""
    samples = decisions(y, samples_per_bit)
    best = None
    for polarity in (1, -1):
        ones, zeros = polarity * samples[:, bits == 1], polarity * samples[:, bits == 0]
        inner = ones.min(axis=1) - zeros.max(axis=1)
        k = int(np.argmax(inner))
        if best is None or inner[k] > best[0]:
            best = (float(inner[k]), float(ones[k].mean() - zeros[k].mean()), k, polarity)
    return best


def eye_open_pct(h, samples_per_bit=SAMPLES_PER_BIT, edge=EDGE):
    """Vertical eye opening in per cent of the ideal: the inner height at the best sampling
    instant over the height without ISI at that instant. h[0], the DC term, moves every level
    alike and so never changes the figure."""
    y, bits = response(h, samples_per_bit, edge)
    inner, ideal, _, _ = opening(y, bits, samples_per_bit)
    if not ideal > 0:
        raise EyeError("no signal through the response")
    return 100 * inner / ideal
