"""Supply currents in power-down: running means, the settled level, the entry time, and stimulus
waveforms shortened for a PWL source."""
import numpy as np

from .spectrum import MeasurementError


def charge(time, current):
    """Charge drawn since the first sample, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    steps = np.diff(time)
    if len(time) < 2 or np.any(steps <= 0):
        raise MeasurementError("a current record needs two or more samples in increasing time")
    return np.concatenate(([0.0], np.cumsum(steps * (current[1:] + current[:-1]) / 2)))


def running_mean(time, total, window, ends):
    """Mean current over the window ending at each time in ends, from the charge total drawn."""
    ends = np.asarray(ends, float)
    if np.any(ends - window < time[0] - 1e-18) or np.any(ends > time[-1] + 1e-18):
        raise MeasurementError("a window reaches outside the record")
    return (np.interp(ends, time, total) - np.interp(ends - window, time, total)) / window


def entry_time(times, means, settled, tolerance, start):
    """Time after start from which every mean stays within tolerance of the settled level.

    A mean that is off before start counts from start, so the result is never negative.
    """
    off = np.nonzero(np.abs(np.asarray(means) - settled) > tolerance)[0]
    if len(off) == 0:
        return 0.0
    return max(float(times[off[-1]]) - start, 0.0)


def simplify(time, values, tolerance):
    """Indices of the samples that a PWL source keeps so that no sample is more than tolerance
    off the straight lines between them (Ramer, Douglas and Peucker)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    keep = np.zeros(len(time), bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        off = np.abs(values[inner] - line)
        worst = int(np.argmax(off))
        if off[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


def pwl_source(node, time, values, tolerance):
    """A voltage source named v<node> that replays values at node, kept within tolerance."""
    kept = simplify(time, values, tolerance)
    points = " ".join(f"{time[i]:.6e} {values[i]:.6f}" for i in kept)
    return f"v{node} {node} 0 pwl({points})"
