import math
from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.interpolate import CubicSpline

LOAD_OHMS = 50.0
POINTS_PER_PERIOD = 256  # 64 per 4f0 period


class MeasurementError(ValueError):
    """A record that cannot give the requested measurement."""


# CONVERSIONS
def to_dbm(amplitude, load=LOAD_OHMS):
    """Power in dBm of a sine of the given peak amplitude across the load."""
    watts = np.abs(amplitude) ** 2 / (2.0 * load)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(watts / 1e-3)


def wrap_degrees(angle):
    """Wrap into (-180, 180]."""
    return -((180.0 - np.asarray(angle, dtype=float)) % 360.0 - 180.0)


def relative_phase_deg(phasor_out, phasor_in, order=4):
    """Phase of the output harmonic less order times the input phase."""
    product = np.asarray(phasor_out) * np.conj(np.asarray(phasor_in)) ** order
    return wrap_degrees(np.degrees(np.angle(product)))


# RESAMPLING
def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be 1-D arrays of one length")
    if len(time) < 4:
        raise MeasurementError(f"record has {len(time)} points, at least 4 needed")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("record time must increase strictly")
    return time, values


def whole_periods(t_start, t_stop, f0):
    """Whole input periods between t_start and t_stop."""
    return max(int(math.floor((t_stop - t_start) * f0 + 1e-6)), 0)


def uniform_samples(time, values, f0, t_start, periods,
                    points_per_period=POINTS_PER_PERIOD):
    """Resample onto t_start + n/(f0*points_per_period) over whole periods.

    Returns the uniform grid and the samples on it. The grid excludes the
    window end, so an FFT over it sees exactly `periods` input periods.
    """
    time, values = _check_record(time, values)
    if f0 <= 0:
        raise MeasurementError(f"input frequency must be positive, got {f0}")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a positive whole number, got {periods}")
    periods = int(periods)
    period = 1.0 / f0
    step = period / points_per_period
    if t_start < time[0] - 0.5 * step:
        raise MeasurementError(
            f"window start {t_start:.6g} s lies before the record start {time[0]:.6g} s"
        )
    if t_start + periods * period > time[-1] + 0.5 * step:
        held = (time[-1] - t_start) * f0
        raise MeasurementError(
            f"record holds {max(held, 0.0):.3f} input periods after "
            f"t_start = {t_start:.6g} s, {periods} needed"
        )

    grid = t_start + np.arange(periods * points_per_period) * step

    # Fit the spline to the window and a few points either side only, because
    # long records would otherwise cost a full-length solve per window.
    low = max(int(np.searchsorted(time, grid[0])) - 4, 0)
    high = min(int(np.searchsorted(time, grid[-1])) + 5, len(time))
    spline = CubicSpline(time[low:high], values[low:high])
    return grid, spline(grid)


# HARMONICS
@dataclass
class Harmonics:
    f0: float
    t_start: float
    periods: int
    load: float
    phasors: dict  # order -> complex peak phasor, phase referred to t = 0

    def amplitude(self, order):
        return abs(self.phasors[order])

    def power_dbm(self, order):
        return float(to_dbm(self.phasors[order], self.load))

    def phase_deg(self, order):
        return float(wrap_degrees(np.degrees(np.angle(self.phasors[order]))))

    @property
    def dc(self):
        return self.phasors[0].real


def harmonics(time, values, f0, t_start, periods, orders=5,
              points_per_period=POINTS_PER_PERIOD, load=LOAD_OHMS):
    """Harmonics 0..orders of f0 over exactly `periods` periods from t_start.

    A cosine A*cos(2*pi*k*f0*t + phi) gives the phasor A*exp(j*phi).
    """
    if 2 * orders >= points_per_period:
        raise MeasurementError(
            f"{points_per_period} points per period cannot resolve order {orders}"
        )
    grid, samples = uniform_samples(time, values, f0, t_start, periods,
                                    points_per_period)
    periods = int(periods)
    spectrum = np.fft.rfft(samples) / len(samples)

    phasors = {0: complex(spectrum[0].real, 0.0)}
    for order in range(1, orders + 1):
        rotation = np.exp(-2j * np.pi * order * f0 * grid[0])
        phasors[order] = complex(2.0 * spectrum[order * periods] * rotation)
    return Harmonics(f0=f0, t_start=float(grid[0]), periods=periods, load=load,
                     phasors=phasors)


def rejection_dbc(result, wanted=4, others=(1, 2, 3, 5)):
    """Wanted harmonic power less each other harmonic power, positive = below."""
    reference = result.power_dbm(wanted)
    return {order: reference - result.power_dbm(order) for order in others}


def worst_rejection(rejections):
    """The (order, dBc) pair with the least rejection."""
    if not rejections:
        raise MeasurementError("no rejection values to compare")
    order = min(rejections, key=lambda key: rejections[key])
    return order, rejections[order]


def settled_point(time, v_out, v_in, f0, t_start, periods, order=4,
                  points_per_period=POINTS_PER_PERIOD, load=LOAD_OHMS):
    """Output power (dBm) and relative phase (deg) of one harmonic over one window."""
    out = harmonics(time, v_out, f0, t_start, periods, order, points_per_period, load)
    inp = harmonics(time, v_in, f0, t_start, periods, 1, points_per_period, load)
    phase = float(relative_phase_deg(out.phasors[order], inp.phasors[1], order))
    return out.power_dbm(order), phase


# SLIDING WINDOWS
@dataclass
class Sliding:
    f0: float
    window_periods: int
    t_begin: np.ndarray
    t_end: np.ndarray
    p4_dbm: np.ndarray
    phase_deg: np.ndarray  # output harmonic less order times input phase


def sliding_fourth(time, v_out, v_in, f0, t_start, window_periods=4,
                   step_periods=1, t_stop=None, order=4,
                   points_per_period=POINTS_PER_PERIOD, load=LOAD_OHMS):
    """Output 4f0 power and relative phase over windows stepped by whole periods."""
    time, v_out = _check_record(time, v_out)
    _, v_in = _check_record(time, v_in)
    if int(window_periods) != window_periods or window_periods < 1:
        raise MeasurementError("window_periods must be a positive whole number")
    if int(step_periods) != step_periods or step_periods < 1:
        raise MeasurementError("step_periods must be a positive whole number")
    window_periods = int(window_periods)
    step_periods = int(step_periods)

    end = time[-1] if t_stop is None else min(t_stop, time[-1])
    held = whole_periods(t_start, end, f0)
    if held < window_periods:
        raise MeasurementError(
            f"record holds {held} whole input periods after t_start = "
            f"{t_start:.6g} s, a window needs {window_periods}"
        )

    _, out = uniform_samples(time, v_out, f0, t_start, held, points_per_period)
    _, inp = uniform_samples(time, v_in, f0, t_start, held, points_per_period)

    length = window_periods * points_per_period
    index = np.arange(length)
    basis_out = np.exp(-2j * np.pi * order * index / points_per_period) * 2.0 / length
    basis_in = np.exp(-2j * np.pi * index / points_per_period) * 2.0 / length
    stride = step_periods * points_per_period
    phasor_out = sliding_window_view(out, length)[::stride] @ basis_out
    phasor_in = sliding_window_view(inp, length)[::stride] @ basis_in

    count = len(phasor_out)
    period = 1.0 / f0
    t_begin = t_start + np.arange(count) * step_periods * period
    return Sliding(
        f0=f0,
        window_periods=window_periods,
        t_begin=t_begin,
        t_end=t_begin + window_periods * period,
        p4_dbm=to_dbm(phasor_out, load),
        phase_deg=relative_phase_deg(phasor_out, phasor_in, order),
    )


def in_tolerance(sliding, p4_ref, phase_ref, tol_db=1.0, tol_deg=10.0):
    """Windows within tol_db and tol_deg of the reference."""
    with np.errstate(invalid="ignore"):
        power_ok = np.abs(sliding.p4_dbm - p4_ref) <= tol_db
        phase_ok = np.abs(wrap_degrees(sliding.phase_deg - phase_ref)) <= tol_deg
    return power_ok & phase_ok


def settle_time(sliding, p4_ref, phase_ref, t_enable=0.0, tol_db=1.0,
                tol_deg=10.0, min_hold=20):
    """Seconds from t_enable to the end of the first window that stays in tolerance.

    Every later window must be in tolerance too, and at least min_hold windows
    must follow in tolerance, counting that one, before the time is trusted.
    """
    good = in_tolerance(sliding, p4_ref, phase_ref, tol_db, tol_deg)
    if len(good) == 0:
        raise MeasurementError("no windows to judge")
    if not good[-1]:
        raise MeasurementError(
            f"never settles: the last window (ending {sliding.t_end[-1]:.6g} s) is "
            f"{sliding.p4_dbm[-1] - p4_ref:+.2f} dB and "
            f"{float(wrap_degrees(sliding.phase_deg[-1] - phase_ref)):+.1f} deg "
            "from the reference"
        )
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if len(bad) else 0
    hold = len(good) - first
    if hold < min_hold:
        raise MeasurementError(
            f"record too short to tell: {hold} windows in tolerance after "
            f"{sliding.t_end[first]:.6g} s, {min_hold} needed"
        )
    return float(sliding.t_end[first] - t_enable)


# THERMAL SETTLING
@dataclass
class Spread:
    step_db: float  # largest change between successive windows
    step_deg: float
    range_db: float  # largest less smallest over all windows
    range_deg: float


def successive_spread(p4_dbm, phase_deg):
    """Change of 4f0 power and phase from one window to the next."""
    p4_dbm = np.asarray(p4_dbm, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if len(p4_dbm) < 2 or len(phase_deg) != len(p4_dbm):
        raise MeasurementError("need two or more windows of power and phase")
    # Phases are unwrapped around the first window, so a value near 180 deg
    # does not read as a jump of almost a full turn.
    phase = phase_deg[0] + wrap_degrees(phase_deg - phase_deg[0])
    return Spread(
        step_db=float(np.max(np.abs(np.diff(p4_dbm)))),
        step_deg=float(np.max(np.abs(wrap_degrees(np.diff(phase_deg))))),
        range_db=float(np.ptp(p4_dbm)),
        range_deg=float(np.ptp(phase)),
    )
