import math

import numpy as np

from .spectrum import MeasurementError, wrap_degrees


def added_phase_noise_dbc_hz(spot_noise, sensitivity):
    """Single-sideband phase noise from uncorrelated bias-node noise.

    spot_noise holds each node's noise in V/rtHz at the offset, sensitivity
    the 4f0 output phase change per volt on that node in rad/V.
    """
    spot_noise = np.atleast_1d(np.asarray(spot_noise, dtype=float))
    sensitivity = np.atleast_1d(np.asarray(sensitivity, dtype=float))
    if spot_noise.shape != sensitivity.shape or spot_noise.ndim != 1:
        raise MeasurementError("need one sensitivity for each noise value")
    if len(spot_noise) == 0:
        raise MeasurementError("no noise sources given")
    if not (np.all(np.isfinite(spot_noise)) and np.all(np.isfinite(sensitivity))):
        raise MeasurementError("noise and sensitivity values must be finite")
    if np.any(spot_noise < 0):
        raise MeasurementError("spot noise cannot be negative")
    phase_psd = float(np.sum((sensitivity * spot_noise) ** 2))
    if phase_psd == 0.0:
        raise MeasurementError("every source contributes zero phase noise")
    return 10.0 * math.log10(phase_psd / 2.0)


def phase_sensitivity(phase_a_deg, phase_b_deg, delta_v):
    """Phase change from run a to run b per volt of node change, in rad/V.

    The difference is wrapped into (-180, 180] degrees, so delta_v must be
    small enough to move the phase by less than half a turn.
    """
    if delta_v == 0 or not math.isfinite(delta_v):
        raise MeasurementError(f"node step must be finite and non-zero, got {delta_v}")
    change = float(wrap_degrees(phase_b_deg - phase_a_deg))
    return math.radians(change) / delta_v
