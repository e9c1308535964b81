# ============================================================================
# phase.py  phase error and amplitude figures of the phase states
# ============================================================================
import numpy as np

from .sdata import MeasurementError, db

STEP_DEG = 45.0


def wrap_error(degrees):
    """Wrap to (-180, 180]."""
    wrapped = np.mod(degrees + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def relative_phase(s21):
    """Relative phase of each state against state 0, wrapped to [0, 360), in degrees.

    s21 has one row a state and one column a frequency. A state that lags state 0 has a positive
    relative phase.
    """
    s21 = np.asarray(s21, dtype=complex)
    if s21.ndim != 2 or s21.shape[0] < 2:
        raise MeasurementError("s21 needs one row a state, state 0 first")
    if np.any(np.abs(s21) == 0) or not np.all(np.isfinite(s21)):
        raise MeasurementError("s21 holds a zero or a value that is not finite")
    return np.mod(-np.degrees(np.angle(s21 / s21[0])), 360.0)


def phase_errors(s21, step=STEP_DEG):
    """Error of each state against k * step, wrapped to (-180, 180], one row a state."""
    ideal = step * np.arange(np.asarray(s21).shape[0])[:, None]
    return wrap_error(relative_phase(s21) - ideal)


def state_figures(s21, s11, s22, step=STEP_DEG):
    """The states bench's figures, each the worst over the band."""
    errors = phase_errors(s21, step)
    gain = db(s21)
    return {
        "peak_phase_err_deg": float(np.max(np.abs(errors))),
        "rms_phase_err_deg": float(np.max(np.sqrt(np.mean(errors ** 2, axis=0)))),
        "amp_var_db": float(np.max(np.max(gain, axis=0) - np.min(gain, axis=0))),
        "s11_max_db": float(np.max(db(s11))),
        "s22_max_db": float(np.max(db(s22))),
        "s21_min_db": float(np.min(gain)),
    }
