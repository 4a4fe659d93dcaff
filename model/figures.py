"""Figures of a loop run: jitter, bandwidth, spur and lock time."""

import math

import numpy as np

from model.control import FRACTION_BITS
from model.noise import bandwidth, integrated, welch
from model.plant import REFERENCE_HZ

JITTER_BAND = (10e3, 20e6)
SEGMENT = 1 << 14


def jitter(tie, rate=REFERENCE_HZ, band=JITTER_BAND, segment=SEGMENT):
    """Integrated rms jitter in seconds of a timing-error sequence sampled at RATE."""
    frequencies, density = welch(tie, rate, segment)
    return integrated(frequencies, density, *band)


def detector_gain(errors, offset=0.0, width=0.0):
    """Small-signal gain of the detector, d E[2 bb - 1] / d e, in 1/s.

    The errors e spread by the loop's own jitter are taken as independent
    draws of density p. A plain sign (WIDTH 0) then moves its mean output by
    2 p(offset) s for a small s. With a metastable width the output keeps its
    last decision inside offset +- width / 2, and it is set with probability
    P+ (above the width) and cleared with P- (below it), which gives
    2 (p(top) P- + p(bottom) P+) / (P+ + P-)^2. The density is a Gaussian
    kernel estimate, its width from Silverman's rule.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 100 or not np.all(np.isfinite(errors)):
        raise ValueError("the detector gain needs at least 100 finite errors")
    spread = np.std(errors)
    if not spread > 0:
        raise ValueError("the errors do not spread, so the detector gain is unbounded")
    if not width >= 0:
        raise ValueError(f"metastable width {width!r} is negative")
    kernel = 1.06 * spread * errors.size ** -0.2

    def density(at):
        return np.mean(np.exp(-0.5 * ((errors - at) / kernel) ** 2)) / (kernel * math.sqrt(2 * math.pi))
    top, bottom = offset + width / 2, offset - width / 2
    above, below = np.mean(errors > top), np.mean(errors < bottom)
    if not above + below > 0:
        raise ValueError("every error lies inside the metastable width")
    return 2 * (density(top) * below + density(bottom) * above) / (above + below) ** 2


def loop_transfer(frequencies, step, lsb, ki, gain, period=1 / REFERENCE_HZ):
    """Jitter transfer from reference to output of the loop linearised about lock.

    STEP is the proportional step and LSB the fine step, both as a share of
    the frequency, KI the accumulator's integral step in its own LSBs, and GAIN
    the detector's small-signal gain. The error e[k] moves each cycle by

        e[k+1] - e[k] = -(T step / 4) (u[k] + u[k-1]) + T lsb c[k],   u = gain e

    because u[k-1] holds pb for the first half of the cycle and u[k] for the
    second, and the fine code c[k] holds the accumulator of two edges before.
    """
    z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) * period)
    integral = period * lsb * ki / (1 << FRACTION_BITS) * z ** -2 / (1 - 1 / z)
    forward = gain * ((period * step / 4) * (1 + 1 / z) + integral)
    return forward / (z - 1 + forward)


def loop_bandwidth(step, lsb, ki, gain):
    """-3 dB frequency of loop_transfer and its peak gain."""
    frequencies = np.logspace(4, math.log10(REFERENCE_HZ / 2), 1200)
    transfer = loop_transfer(frequencies, step, lsb, ki, gain)
    return bandwidth(frequencies, transfer), float(np.max(np.abs(transfer)))


def peaking_db(peaks):
    """Largest jitter-transfer magnitude over the runs given, in dB above unity.

    Each peak is the largest |transfer| of one run, 1 or more for a loop that
    passes the reference through at low frequency.
    """
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or not peaks.size or not np.all(np.isfinite(peaks)) or np.any(peaks <= 0):
        raise ValueError(f"peaks {peaks!r} are not positive magnitudes")
    return 20 * math.log10(float(peaks.max()))


def spur(trace, carrier, offset, start, stop, points=16):
    """Sideband at OFFSET Hz from the carrier, in dBc, from a plant trace between START and STOP.

    The trace's stretches of constant frequency give the DCO's timing error
    against an ideal clock at CARRIER Hz, x(t) = theta(t) / carrier - t, which
    is sampled POINTS times a period of OFFSET over a whole number of periods.
    Its straight-line trend is removed, because x holds an arbitrary offset of
    nanoseconds that would otherwise leak into the sideband, and a Hann window
    takes the component at OFFSET.
    """
    times = np.array([item[0] for item in trace])
    phases = np.array([item[1] for item in trace])
    frequencies = np.array([item[2] for item in trace])
    if times.size < 8 or np.any(np.diff(times) < 0):
        raise ValueError("a spur needs a trace of at least 8 stretches in time order")
    periods = math.floor((stop - start) * offset)
    if periods < 8 or start < times[0] or stop > times[-1] + 1 / offset:
        raise ValueError("too little of the trace lies between start and stop")
    sample = start + np.arange(periods * points) / (offset * points)
    index = np.searchsorted(times, sample, side="right") - 1
    if np.any(index < 0):
        raise ValueError("the trace starts after the first sample")
    x = (phases[index] + frequencies[index] * (sample - times[index])) / carrier - sample
    relative = sample - sample[0]
    x = x - np.polyval(np.polyfit(relative, x, 1), relative)
    window = np.hanning(x.size)
    amplitude = 2 * abs(np.sum(window * x * np.exp(-2j * math.pi * offset * relative))) / np.sum(window)
    value = 2 * math.pi * carrier * amplitude / 2
    return 20 * math.log10(value) if value > 0 else -math.inf
