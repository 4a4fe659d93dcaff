"""Noise sequences for the loop and the spectra taken from its runs.

Spectra are one-sided. Timing sequences are in seconds, positive late.
"""

import math

import numpy as np

# Assumed reference: a 48 MHz crystal oscillator of ordinary quality, as
# (offset Hz, dBc/Hz). It is an assumption of the model, not a measurement.
CRYSTAL = ((1e2, -110.0), (1e3, -135.0), (1e4, -150.0), (1e5, -157.0), (1e6, -160.0), (1e8, -160.0))


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def loglog(frequencies, values):
    """A function of frequency, interpolated on log scales and held flat beyond the ends."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != values.shape:
        raise ValueError("a spectrum needs matching arrays of at least two points")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(values)):
        raise ValueError("a spectrum holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(values <= 0):
        raise ValueError("a spectrum needs increasing positive frequencies and positive values")
    x, y = np.log(frequencies), np.log(values)

    def spectrum(frequency):
        return np.exp(np.interp(np.log(np.asarray(frequency, dtype=float)), x, y))
    return spectrum


def shaped(spectrum, rate, count, rng):
    """COUNT Gaussian samples at RATE whose one-sided PSD follows SPECTRUM (units squared per Hz)."""
    rate = _positive("rate", rate)
    if count < 2:
        raise ValueError(f"{count} samples, at least 2 needed")
    size = 2 * count
    frequencies = np.fft.rfftfreq(size, 1 / rate)
    density = np.zeros_like(frequencies)
    density[1:] = spectrum(frequencies[1:])
    # a white sequence of variance rate / 2 has a one-sided PSD of 1
    white = rng.standard_normal(size) * math.sqrt(rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(density), size)[:count]


def crystal_jitter(cycles, reference_hz, rng, profile=CRYSTAL):
    """Reference edge times against an ideal clock, from the assumed crystal's phase noise."""
    offsets, levels = zip(*profile)
    phase = loglog(offsets, [10 ** (level / 10) for level in levels])

    def timing(frequency):
        return 2 * phase(frequency) / (2 * math.pi * reference_hz) ** 2
    return shaped(timing, reference_hz, cycles, rng)


class DcoNoise:
    """Fractional frequency noise of the free-running DCO, S_y(f) one-sided.

    FREQUENCIES and DENSITY give S_y(f); beyond the last point S_y holds its
    value, which is the white part.
    """

    def __init__(self, frequencies, density):
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.density = np.asarray(density, dtype=float)
        self.spectrum = loglog(self.frequencies, self.density)

    def phase_noise(self, carrier, offsets):
        """L(f) in dBc/Hz of the free-running DCO."""
        offsets = np.asarray(offsets, dtype=float)
        return 10 * np.log10(carrier ** 2 * self.spectrum(offsets) / (2 * offsets ** 2))

    def increments(self, half_cycles, reference_hz, rng):
        """DCO timing increments over each half reference cycle, in seconds."""
        rate = 2 * reference_hz
        frequency_error = shaped(self.spectrum, rate, half_cycles, rng)
        return frequency_error / rate


def welch(x, rate, segment):
    """One-sided PSD of X by Welch's method, Hann windows overlapping by half."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("the sequence must be one-dimensional and finite")
    if segment < 16 or x.size < segment:
        raise ValueError(f"{x.size} samples for segments of {segment}")
    window = np.hanning(segment)
    scale = 2 / (rate * np.sum(window ** 2))
    starts = range(0, x.size - segment + 1, segment // 2)
    spectra = []
    for start in starts:
        piece = x[start:start + segment]
        piece = piece - piece.mean()
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * scale)
    density = np.mean(spectra, axis=0)
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def integrated(frequencies, density, low, high):
    """Square root of the PSD integrated from LOW to HIGH, by the trapezoid rule."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"band {low} to {high} Hz lies outside the spectrum")
    grid = np.concatenate(([low], frequencies[(frequencies > low) & (frequencies < high)], [high]))
    values = np.interp(grid, frequencies, density)
    return math.sqrt(np.trapezoid(values, grid))


def tone(x, rate, frequency):
    """Complex amplitude of the sinusoid at FREQUENCY in X (peak, with its phase)."""
    x = np.asarray(x, dtype=float)
    time = np.arange(x.size) / rate
    return 2 * np.mean(x * np.exp(-2j * math.pi * frequency * time))


def bin_frequencies(rate, count, wanted):
    """The FFT bin frequencies of COUNT samples nearest each wanted frequency, without repeats."""
    step = rate / count
    bins = sorted({max(1, round(frequency / step)) for frequency in wanted})
    return [index * step for index in bins]


def bandwidth(frequencies, gains):
    """Highest frequency at which |gain| is still at or above 1/sqrt(2), by log interpolation.

    The gains are those of a jitter transfer, 1 at low frequency. The crossing
    must lie between two measured frequencies.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.size < 2 or frequencies.shape != gains.shape or np.any(np.diff(frequencies) <= 0):
        raise ValueError("bandwidth needs increasing frequencies with one gain each")
    level = 1 / math.sqrt(2)
    above = np.flatnonzero(gains >= level)
    if not above.size:
        raise ValueError("the transfer is below -3 dB at every frequency")
    last = above[-1]
    if last == frequencies.size - 1:
        raise ValueError("the transfer is still above -3 dB at the highest frequency")
    f0, f1 = np.log(frequencies[last]), np.log(frequencies[last + 1])
    g0, g1 = np.log(gains[last]), np.log(gains[last + 1])
    return float(np.exp(f0 + (np.log(level) - g0) * (f1 - f0) / (g1 - g0)))
