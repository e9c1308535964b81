# ============================================================================
# states.py  figures of the states bench
# ============================================================================
import sys

import numpy as np

from .phase import state_figures
from .sdata import MeasurementError, print_figure, read_sparameters, run_folder

STATES = 8
POINTS = 21


def read_states(folder, states=STATES, points=POINTS):
    frequency, matrices = None, []
    for state in range(states):
        points_here, matrix = read_sparameters(folder / f"state{state}.txt")
        if len(points_here) != points:
            raise MeasurementError(f"state {state}: {len(points_here)} points, expected {points}")
        if frequency is not None and not np.allclose(points_here, frequency):
            raise MeasurementError(f"state {state}: other frequencies than state 0")
        frequency = points_here
        matrices.append(matrix)
    return frequency, np.array(matrices)


def main():
    try:
        frequency, matrices = read_states(run_folder())
        figures = state_figures(matrices[:, :, 1, 0], matrices[:, :, 0, 0], matrices[:, :, 1, 1])
        for name, value in figures.items():
            print_figure(name, value)
    except MeasurementError as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
