# ============================================================================
# bits.py  figures of the bits bench
# ============================================================================
import sys

import numpy as np

from .phase import wrap_error
from .sdata import MeasurementError, db, print_figure, read_wrdata, run_folder, worst_of

POINTS    = 21
BAND_HZ   = (2.3e9, 2.5e9)
CENTRE_HZ = 2.4e9

# step in degrees and the bit's input port
BITS = ((45, 1), (180, 3), (90, 5))
STATES = (0, 1)

# DC level of the input and the output port, above or below ground
SIGNS = ("pos_pos", "pos_neg", "neg_pos", "neg_neg")


def port_names(first):
    second = first + 1
    return [f"s_{first}_{first}", f"s_{second}_{first}", f"s_{first}_{second}", f"s_{second}_{second}"]


def read_bit(folder, step, first_port, sign):
    """Frequency and the 2x2 S-matrices of the reference and set states of one bit."""
    frequency, matrices = None, []
    names = port_names(first_port)
    for state in STATES:
        path = folder / f"bit{step}_state{state}_{sign}.txt"
        points, vectors = read_wrdata(path, names)
        if len(points) != POINTS or not np.isclose(points[0], BAND_HZ[0]) or not np.isclose(points[-1], BAND_HZ[1]):
            raise MeasurementError(f"{path}: expected {POINTS} points from 2.3 to 2.5 GHz")
        if frequency is not None and not np.allclose(points, frequency):
            raise MeasurementError(f"{path}: other frequencies than the reference state")
        frequency = points
        matrix = np.empty((len(points), 2, 2), dtype=complex)
        matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = (vectors[name] for name in names)
        matrices.append(matrix)
    return frequency, matrices[0], matrices[1]


def bit_figures(frequency, reference, setting, step):
    """Worst figures of one bit over the band; loss per state at 2.4 GHz."""
    if np.any(np.abs(reference[:, 1, 0]) == 0) or np.any(np.abs(setting[:, 1, 0]) == 0):
        raise MeasurementError("S21 is zero")
    centre = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[centre] - CENTRE_HZ) > 1e3:
        raise MeasurementError("no point at 2.4 GHz")
    gain_ref, gain_set = db(reference[:, 1, 0]), db(setting[:, 1, 0])
    shift = -np.degrees(np.angle(setting[:, 1, 0] / reference[:, 1, 0]))
    error = wrap_error(np.mod(shift, 360.0) - step)
    reflections = [matrix[:, port, port] for matrix in (reference, setting) for port in (0, 1)]
    return {
        "loss_ref_db": float(-gain_ref[centre]),
        "loss_set_db": float(-gain_set[centre]),
        "rl_db": float(np.max(db(np.array(reflections)))),
        "imbalance_db": float(np.max(np.abs(gain_set - gain_ref))),
        "phase_err_deg": float(np.max(np.abs(error))),
    }


def sign_figures(folder, sign):
    figures = {}
    for step, first_port in BITS:
        values = bit_figures(*read_bit(folder, step, first_port, sign), step)
        figures[f"loss{step}_ref_db"] = values["loss_ref_db"]
        figures[f"loss{step}_set_db"] = values["loss_set_db"]
        figures[f"rl{step}_db"] = values["rl_db"]
        figures[f"imbalance{step}_db"] = values["imbalance_db"]
        figures[f"phase_err{step}_deg"] = values["phase_err_deg"]
    figures["rl_max_db"] = max(figures[f"rl{step}_db"] for step, _ in BITS)
    figures["imbalance_db"] = max(figures[f"imbalance{step}_db"] for step, _ in BITS)
    return figures


def all_figures(folder):
    """Every figure at the worst pairing of the port signs."""
    return worst_of(sign_figures(folder, sign) for sign in SIGNS)


def main():
    try:
        for name, value in all_figures(run_folder()).items():
            print_figure(name, value)
    except MeasurementError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
