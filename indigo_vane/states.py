# ============================================================================
# states.py  figures of the states bench
# ============================================================================
import sys

import numpy as np

from .phase import state_figures
from .sdata import MeasurementError, print_figure, read_sparameters, run_folder, worst_of

STATES = 8
POINTS = 21

# source DC level above and below ground, one switch mode each
SIGNS = ("pos", "neg")


def read_states(folder, sign, states=STATES, points=POINTS):
    frequency, matrices = None, []
    for state in range(states):
        points_here, matrix = read_sparameters(folder / f"state{state}_{sign}.txt")
        if len(points_here) != points:
            raise MeasurementError(f"state {state}: {len(points_here)} points, expected {points}")
        if frequency is not None and not np.allclose(points_here, frequency):
            raise MeasurementError(f"state {state}: other frequencies than state 0")
        frequency = points_here
        matrices.append(matrix)
    return frequency, np.array(matrices)


def sign_figures(folder, sign):
    _, matrices = read_states(folder, sign)
    return state_figures(matrices[:, :, 1, 0], matrices[:, :, 0, 0], matrices[:, :, 1, 1])


def worst_figures(folder):
    """Figures of each source sign, and the worse of the two for every figure."""
    by_sign = {sign: sign_figures(folder, sign) for sign in SIGNS}
    return by_sign, worst_of(by_sign.values(), least=("s21_min_db",))


def main():
    try:
        by_sign, worst = worst_figures(run_folder())
        for sign, figures in by_sign.items():
            print_figure(f"rms_phase_err_{sign}_deg", figures["rms_phase_err_deg"])
            print_figure(f"peak_phase_err_{sign}_deg", figures["peak_phase_err_deg"])
        for name, value in worst.items():
            print_figure(name, value)
    except MeasurementError as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
