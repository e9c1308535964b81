# ============================================================================
# core_step.py  figures of a core bench: one bit alone, worse residue sign
# ============================================================================
# python3 -m indigo_vane.core_step STEP  (45, 180 or 90), in $SIGNOFF_DIR
import sys

import numpy as np

from .bits import BAND_HZ, POINTS, bit_figures
from .sdata import MeasurementError, print_figure, read_sparameters, run_folder, worst_of

RESIDUES = ("1e-6", "-1e-6")
STEPS = (45, 180, 90)


def read_state(folder, residue, state):
    path = folder / f"core_{residue}_state{state}.txt"
    frequency, matrix = read_sparameters(path)
    if len(frequency) != POINTS or not np.isclose(frequency[0], BAND_HZ[0]) or not np.isclose(frequency[-1], BAND_HZ[1]):
        raise MeasurementError(f"{path}: expected {POINTS} points from 2.3 to 2.5 GHz")
    return frequency, matrix


def residue_figures(folder, residue, step):
    frequency, reference = read_state(folder, residue, 0)
    other, setting = read_state(folder, residue, 1)
    if not np.allclose(frequency, other):
        raise MeasurementError(f"residue {residue}: the states have other frequencies")
    return bit_figures(frequency, reference, setting, step)


def core_figures(folder, step):
    """The worse of the two residue signs for each figure of the bit."""
    return worst_of(residue_figures(folder, residue, step) for residue in RESIDUES)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or int(argv[0]) not in STEPS:
            raise MeasurementError(f"usage: core_step STEP, STEP one of {STEPS}")
        for name, value in core_figures(run_folder(), int(argv[0])).items():
            print_figure(name, value)
    except (MeasurementError, ValueError) as error:
        print(f"core_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
