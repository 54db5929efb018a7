from .noise import added_phase_noise_dbc_hz, phase_sensitivity
from .records import Record, RecordError, read_wrdata
from .supply import charge, entry_time, pwl_source, running_mean, simplify
from .spectrum import (
    Harmonics,
    MeasurementError,
    Sliding,
    Spread,
    harmonics,
    in_tolerance,
    rejection_dbc,
    relative_phase_deg,
    settle_time,
    settled_point,
    sliding_fourth,
    successive_spread,
    to_dbm,
    uniform_samples,
    whole_periods,
    worst_rejection,
    wrap_degrees,
)
