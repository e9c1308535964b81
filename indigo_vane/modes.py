# ============================================================================
# modes.py  figures of the forced switch modes bench
# ============================================================================
import sys

from . import states
from .sdata import MeasurementError, print_figure, run_folder

SIGNS = ("pos", "neg")
PATTERNS = tuple(first + second + third for first in "pn" for second in "pn" for third in "pn")


def rms_of(folder, case, sign):
    return states.sign_figures(folder, f"{case}_{sign}")["rms_phase_err_deg"]


def mode_figures(folder):
    """Worse source sign alone, worst forced combination, their ratio and the worst pattern's name."""
    signs = max(rms_of(folder, "none", sign) for sign in SIGNS)
    forced = {f"{pattern}_{sign}": rms_of(folder, pattern, sign) for pattern in PATTERNS for sign in SIGNS}
    worst = max(forced, key=forced.get)
    if not signs > 0:
        raise MeasurementError("the RMS phase error at the source signs is not positive")
    return {"rms_signs_deg": signs, "rms_forced_deg": forced[worst], "forced_over_signs": forced[worst] / signs}, worst


def main():
    try:
        figures, worst = mode_figures(run_folder())
    except MeasurementError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    print(f"modes: worst forced combination {worst}", file=sys.stderr)
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
