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


def detector_gain(errors, offset=0.0):
    """Small-signal gain of the detector's sign, d E[2 bb - 1] / d e, in 1/s.

    For a sign of e + s with e spread by the loop's own jitter, the mean output
    moves by 2 p(offset) s for a small s, where p is the density of e. The
    density is a Gaussian kernel estimate, its width from Silverman's rule.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 100 or not np.all(np.isfinite(errors)):
        raise ValueError("the detector gain needs at least 100 finite errors")
    spread = np.std(errors)
    if not spread > 0:
        raise ValueError("the errors do not spread, so the detector gain is unbounded")
    width = 1.06 * spread * errors.size ** -0.2
    density = np.mean(np.exp(-0.5 * ((errors - offset) / width) ** 2)) / (width * math.sqrt(2 * math.pi))
    return 2 * density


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


def spur(trace, carrier, offset, start, stop):
    """Sideband at OFFSET Hz from the carrier, in dBc, from a plant trace between START and STOP.

    The trace's stretches of constant frequency give the DCO's timing error
    against an ideal clock at CARRIER Hz, x(t) = theta(t) / carrier - t, and
    its Fourier component at OFFSET is integrated stretch by stretch.
    """
    times = np.array([item[0] for item in trace])
    phases = np.array([item[1] for item in trace])
    frequencies = np.array([item[2] for item in trace])
    ends = np.append(times[1:], times[-1])
    inside = (times >= start) & (ends <= stop) & (ends > times)
    if inside.sum() < 8:
        raise ValueError("too little of the trace lies between start and stop")
    begin, end = times[inside], ends[inside]
    slope = frequencies[inside] / carrier - 1
    intercept = phases[inside] / carrier - begin - slope * begin
    omega = 2 * math.pi * offset

    def primitive(t):
        turn = np.exp(-1j * omega * t)
        return turn * (1j * (intercept + slope * t) / omega + slope / omega ** 2)
    component = np.sum(primitive(end) - primitive(begin)) / (end[-1] - begin[0])
    amplitude = 2 * math.pi * carrier * abs(component)
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf
