"""The ring's behaviour from the edge times of its transistor runs.

Edge times are the rising zero crossings of a_p - a_n in seconds, increasing.
"""

import math

import numpy as np

# edges dropped after a code change, while the ring's swing recovers
RECOVERY_EDGES = 2


def _edges(edges, length=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < length or not np.all(np.isfinite(edges)):
        raise ValueError(f"at least {length} finite edge times are needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not increase")
    return edges


class Line:
    """Edge times of one window as t = start + period * (count), fitted by least squares."""

    def __init__(self, edges):
        edges = _edges(edges, 3)
        count = np.arange(edges.size, dtype=float)
        self.period, self.start = np.polyfit(count, edges, 1)
        self.first = edges[0]
        self.residual = float(np.max(np.abs(edges - (self.start + self.period * count))))
        if not self.period > 0:
            raise ValueError("edge times do not advance")

    def phase(self, time):
        """Cycles of the ring from its first edge in the window to TIME."""
        return (time - self.start) / self.period


def window_lines(edges, bounds, skip=RECOVERY_EDGES):
    """A Line for each (begin, end) window, from its edges after the first SKIP."""
    edges = _edges(edges)
    lines = []
    for begin, end in bounds:
        inside = edges[(edges >= begin) & (edges <= end)][skip:]
        if inside.size < 3:
            raise ValueError(f"window {begin:.4g} to {end:.4g} s holds {inside.size} edges after the first {skip}")
        lines.append(Line(inside))
    return lines


def kick(before, after, when):
    """Shift in seconds of the ring's edges at a code change at WHEN, positive when they come later.

    Both lines are carried to WHEN, and the phase the ring lost there is
    counted in periods of the ring after the change.
    """
    lost = before.phase(when) - (after.phase(when) + round(before.phase(when) - after.phase(when)))
    return lost * after.period


def kick_steps(edges, kicks, drop=1):
    """Edge shift caused by each charge kick in one transient, in seconds.

    The edges follow one line with a slow cubic drift, and each kick adds a
    step to every edge after it. The first DROP edges after each kick are left
    out while the ring's swing recovers. Returns the steps and the residual rms.
    """
    edges = _edges(edges, 8)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must increase")
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-3]:
        raise ValueError("every kick must fall between edges")
    period = np.median(np.diff(edges))
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise ValueError("an edge is missing or extra")
    scaled = count / count[-1]
    columns = [np.ones_like(count), count, scaled ** 2, scaled ** 3]
    columns += [(edges > when).astype(float) for when in kicks]
    keep = np.ones(edges.size, dtype=bool)
    for when in kicks:
        keep[np.flatnonzero(edges > when)[:drop]] = False
    matrix = np.array(columns).T[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    residual = edges[keep] - matrix @ solution
    return solution[4:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, kicks):
    """Phase of each kick in the ring's cycle, 0 to 1 from the last rising edge before it."""
    edges = _edges(edges)
    period = np.median(np.diff(edges))
    phases = []
    for when in kicks:
        before = edges[edges <= when]
        if not before.size:
            raise ValueError(f"kick at {when:.4g} s comes before the first edge")
        phases.append(((when - before[-1]) / period) % 1.0)
    return np.array(phases)


def fourier_basis(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    return np.array(columns).T


class Sensitivity:
    """Impulse sensitivity of one ring node, edge shift per unit charge (s/C), over the cycle.

    A Fourier series of HARMONICS orders is fitted to the kicks' steps, which
    smooths their scatter and the second-order part that alternate signs of
    charge leave behind.
    """

    def __init__(self, phases, steps, charges, harmonics=5):
        phases = np.asarray(phases, dtype=float)
        values = np.asarray(steps, dtype=float) / np.asarray(charges, dtype=float)
        if phases.size < 2 * harmonics + 3 or phases.shape != values.shape:
            raise ValueError(f"{phases.size} kicks are too few for {harmonics} harmonics")
        if not np.all(np.isfinite(values)):
            raise ValueError("a kick's step is not finite")
        self.harmonics = harmonics
        self.coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)

    def __call__(self, phases):
        return fourier_basis(phases, self.harmonics) @ self.coefficients


def frequency_noise(sensitivity, phases, frequencies, densities, nodes=4):
    """One-sided fractional frequency noise S_y(f) of the ring from its node noise.

    DENSITIES[i, j] is the one-sided noise current density (A^2/Hz) into the
    node held at bias phase PHASES[i], at FREQUENCIES[j], which must run up to
    where it is white. The white part of each phase (its value at the highest
    frequency) enters through the mean square of the sensitivity, and the rest,
    which varies slowly, through the mean of sensitivity times its amplitude,
    as a noise modulated over the cycle does. NODES equal nodes, each the
    others' copy shifted in phase, add their powers.
    """
    phases = np.asarray(phases, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.shape != (phases.size, frequencies.size) or phases.size < 4:
        raise ValueError("densities need one row for each of at least four phases, one column a frequency")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise ValueError("noise densities must be finite and not negative")
    gain = sensitivity(phases)
    white = densities[:, -1]
    slow = np.clip(densities - white[:, None], 0, None)
    return nodes * (np.mean(gain ** 2 * white) + np.mean(gain[:, None] * np.sqrt(slow), axis=0) ** 2)
