# ============================================================================
# states_report.py  worst points and Touchstone files of the states bench
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from . import runs
from .phase import phase_errors
from .sdata import MeasurementError, db
from .states import SIGNS, read_states, sign_figures

SOURCE_LEVEL = {"pos": "+1 uV", "neg": "-1 uV"}
REFERENCE_OHM = 50


# ----------------------------------------------------------------------------
# Worst points
# ----------------------------------------------------------------------------
def sign_points(frequency, matrices):
    """Where each figure of one source sign is worst: value, state (or None) and frequency."""
    s21, s11, s22 = matrices[:, :, 1, 0], matrices[:, :, 0, 0], matrices[:, :, 1, 1]
    errors = phase_errors(s21)
    rms = np.sqrt(np.mean(errors ** 2, axis=0))
    gain = db(s21)
    spread = np.max(gain, axis=0) - np.min(gain, axis=0)

    def at(values, pick):
        index = np.unravel_index(pick(values), values.shape)
        return index, float(values[index])

    points = {}
    (state, point), _ = at(np.abs(errors), np.argmax)
    points["peak_phase_err_deg"] = (float(errors[state, point]), int(state), float(frequency[point]))
    (point,), value = at(rms, np.argmax)
    points["rms_phase_err_deg"] = (value, None, float(frequency[point]))
    (point,), value = at(spread, np.argmax)
    points["amp_var_db"] = (value, None, float(frequency[point]))
    for name, values, pick in (("s11_max_db", db(s11), np.argmax), ("s22_max_db", db(s22), np.argmax),
                               ("s21_min_db", gain, np.argmin)):
        (state, point), value = at(values, pick)
        points[name] = (value, int(state), float(frequency[point]))
    return points


def worst_points(folder):
    """Worst point of every figure over both source signs, with the sign that gave it."""
    by_sign = {}
    for sign in SIGNS:
        frequency, matrices = read_states(folder, sign)
        by_sign[sign] = sign_points(frequency, matrices)
    worst = {}
    for name in by_sign[SIGNS[0]]:
        def badness(sign):
            value = by_sign[sign][name][0]
            if name == "peak_phase_err_deg":
                return abs(value)
            return -value if name == "s21_min_db" else value
        sign = max(SIGNS, key=lambda candidate: (badness(candidate), candidate == SIGNS[0]))
        worst[name] = by_sign[sign][name] + (sign,)
    return worst


def worse_sign(folder):
    """The source sign with the larger RMS phase error, and the RMS error at each sign."""
    rms = {sign: sign_figures(folder, sign)["rms_phase_err_deg"] for sign in SIGNS}
    return max(SIGNS, key=lambda sign: (rms[sign], sign == SIGNS[0])), rms


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------
def write_touchstone(path, frequency, matrix, comments):
    """Two-port Touchstone in real and imaginary parts, S11 S21 S12 S22 on each line."""
    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# HZ S RI R {REFERENCE_OHM}")
    for point, s in zip(frequency, matrix):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{point:.6e} " + " ".join(f"{part:.9e}" for value in values
                                                for part in (value.real, value.imag)))
    Path(path).write_text("\n".join(lines) + "\n")


def write_states(folder, out, label):
    sign, rms = worse_sign(folder)
    source = runs.source_of("states", runs.bench_cells(Path(folder).parent))
    other = next(candidate for candidate in SIGNS if candidate != sign)
    frequency, matrices = read_states(folder, sign)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for state, matrix in enumerate(matrices):
        path = out / f"indigo_vane_state{state}.s2p"
        write_touchstone(path, frequency, matrix, [
            f"indigo_vane_state{state}.s2p  phase word {state}, states bench at {label}",
            f"source DC level {SOURCE_LEVEL[sign]} ({sign}), the sign with the larger RMS phase error "
            f"({rms[sign]:.4g} deg against {rms[other]:.4g} deg at {SOURCE_LEVEL[other]})",
            f"simulated with {source}",
            f"written by make states from {folder}",
        ])
        written.append(path)
    return sign, written


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
NAMES = {
    "peak_phase_err_deg": ("peak phase error", "deg"),
    "rms_phase_err_deg":  ("RMS phase error", "deg"),
    "amp_var_db":         ("amplitude variation", "dB"),
    "s11_max_db":         ("highest S11", "dB"),
    "s22_max_db":         ("highest S22", "dB"),
    "s21_min_db":         ("lowest S21", "dB"),
}


def run_folder_of(out):
    """The one states run folder under a signoff sim output folder."""
    folders = sorted(path.parent for path in Path(out).glob("spec/states/*/state0_pos.txt"))
    if not folders:
        raise MeasurementError(f"{out}: no states run folder (spec/states/*/state0_pos.txt)")
    if len(folders) > 1:
        raise MeasurementError(f"{out}: {len(folders)} states runs, give one corner, supply and temperature")
    return folders[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indigo_vane.states_report")
    parser.add_argument("out", help="output folder of signoff sim ... states --out OUT")
    parser.add_argument("--label", default=None, help="corner name for the comments")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder_of(arguments.out)
        label = arguments.label or folder.name
        points = worst_points(folder)
        sign, written = write_states(folder, arguments.out, label)
    except MeasurementError as error:
        print(f"states_report: {error}", file=sys.stderr)
        return 1
    print(f"\nstates at {label}, worst point of each figure over both source signs")
    for name, (value, state, frequency, worst) in points.items():
        title, unit = NAMES[name]
        where = f"state {state} at " if state is not None else ""
        print(f"  {title:20s} {value:9.3f} {unit:3s}  {where}{frequency / 1e9:.3f} GHz, "
              f"source {SOURCE_LEVEL[worst]}")
    print(f"Touchstone files, source {SOURCE_LEVEL[sign]}: {Path(arguments.out) / 'indigo_vane_state[0-7].s2p'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
