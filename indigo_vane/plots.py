# ============================================================================
# plots.py  datasheet plots from the last sign-off run
# ============================================================================
import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from PIL import Image

from . import runs, wakeup
from .datasheet import MACRO, PLOTS, ROOT
from .phase import phase_errors, relative_phase
from .sdata import MeasurementError, db, read_wrdata
from .states import read_states
from .states_report import SOURCE_LEVEL, worse_sign

SIZE_IN = (8.0, 5.0)
DPI = 100
STATE_COLOURS = matplotlib.colormaps["tab10"].colors[:8]
LOGIC_LINES = ["v(en)", "v(bias_en)", "v(amp_on)", "v(d45)", "v(d90)", "v(d180)", "v(ready)"]
WAKE_FIGURES = [f"{bench}.wake_ns" for bench in wakeup.BENCHES]
WAKE_TITLES = {"wakeup": "release after a clock edge", "wakeup_pd": "release after power-down"}

matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8, "legend.fontsize": 7,
                     "lines.linewidth": 1.0, "axes.grid": True, "grid.linewidth": 0.4})


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def row_of(configuration, figure):
    row = next((row for row in configuration["rows"] if row["figure"] == figure), None)
    if row is None:
        raise MeasurementError(f"{configuration['name']} has no row on {figure}")
    return row


def chosen_corners(root, signoff):
    """The macro's run folder and the worst corners of the RMS phase error and of each wake-up time."""
    configuration = runs.read_configuration(root, Path(root) / "signoff" / f"{MACRO}.toml")
    folder = Path(signoff) / MACRO
    figures = runs.read_values(folder / "spec" / "values.csv")
    picks = []
    for figure in ("states.rms_phase_err_deg", *WAKE_FIGURES):
        row = row_of(configuration, figure)
        picks.append(runs.worst_corner(figures, row["name"], row.get("min"), row.get("max")))
    return folder, picks[0], dict(zip(wakeup.BENCHES, picks[1:]))


def states_at(folder, corner):
    run = folder / "spec" / "states" / corner
    sign, _ = worse_sign(run)
    frequency, matrices = read_states(run, sign)
    return {"corner": corner, "sign": sign, "ghz": frequency / 1e9, "s21": matrices[:, :, 1, 0],
            "s11": matrices[:, :, 0, 0], "s22": matrices[:, :, 1, 1]}


def title(data):
    return f"{data['corner']}, source {SOURCE_LEVEL[data['sign']]}"


def state_lines(axes, ghz, values):
    for state, line in enumerate(values):
        axes.plot(ghz, line, color=STATE_COLOURS[state], label=f"state {state}")


def save(figure, path):
    """Write the figure as a palette PNG, which keeps a plot of lines near a third of the size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def phase_plot(sets, path):
    figure = Figure(figsize=SIZE_IN)
    axes = figure.subplots(2, len(sets), sharex=True, squeeze=False)
    for column, data in enumerate(sets):
        relative = relative_phase(data["s21"])
        errors = phase_errors(data["s21"])
        rms = np.sqrt(np.mean(errors ** 2, axis=0))
        state_lines(axes[0, column], data["ghz"], relative)
        axes[0, column].set_yticks(np.arange(0, 360, 45))
        axes[0, column].set_title(f"Relative phase, {title(data)}")
        axes[0, column].set_ylabel("deg")
        state_lines(axes[1, column], data["ghz"], errors)
        axes[1, column].plot(data["ghz"], rms, color="black", linewidth=1.8, label="RMS")
        axes[1, column].set_title(f"Phase error, {title(data)}")
        axes[1, column].set_ylabel("deg")
        axes[1, column].set_xlabel("GHz")
    handles, labels = axes[1, 0].get_legend_handles_labels()
    figure.legend(handles, labels, ncol=len(labels), loc="lower center", frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, path)


def sparameter_plot(sets, path):
    figure = Figure(figsize=SIZE_IN)
    axes = figure.subplots(len(sets), 3, sharex=True, squeeze=False)
    for row, data in enumerate(sets):
        for column, name in enumerate(("s21", "s11", "s22")):
            state_lines(axes[row, column], data["ghz"], db(data[name]))
            axes[row, column].set_title(f"{name.upper()}, {title(data)}")
            axes[row, column].set_ylabel("dB")
        for column in range(3):
            axes[-1, column].set_xlabel("GHz")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, ncol=len(labels), loc="lower center", frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, path)


def wakeup_column(rf, logic, folder, bench, corner):
    record = wakeup.BENCHES[bench]["record"]
    time, vectors = read_wrdata(folder / "spec" / bench / corner / record, wakeup.COLUMNS, complex_values=False)
    time, vectors = wakeup.distinct_times(time, vectors)
    centre, _, _, response = wakeup.demodulate(time, vectors["v(rfsrc)"], vectors["v(rfout)"])
    source_peak = 0.5 * (np.max(vectors["v(rfsrc)"]) - np.min(vectors["v(rfsrc)"]))
    vdd = float(np.median(vectors["v(vdd)"]))

    step = max(1, len(time) // 40000)
    rf.plot(time[::step] * 1e9, vectors["v(rfout)"][::step] * 1e3, color="0.75", linewidth=0.3, label="rfout")
    rf.plot(centre * 1e9, 0.5 * np.abs(response) * source_peak * 1e3, color="tab:blue", linewidth=1.2,
            label="rfout envelope")
    # the unmute steps kick rfout far above the tone, so the scale follows the tone
    swing = np.percentile(np.abs(vectors["v(rfout)"]), 99.5) * 1e3
    rf.set_ylim(-1.6 * swing, 1.6 * swing)
    rf.set_ylabel("mV")
    rf.set_title(f"{bench} testbench at {corner}, {WAKE_TITLES[bench]}")
    rf.legend(loc="upper right")

    for index, name in enumerate(LOGIC_LINES):
        offset = len(LOGIC_LINES) - 1 - index
        logic.plot(time * 1e9, offset * 1.5 + vectors[name] / vdd, color="tab:red", linewidth=0.8)
    logic.set_yticks([(len(LOGIC_LINES) - 1 - index) * 1.5 + 0.5 for index in range(len(LOGIC_LINES))])
    logic.set_yticklabels([name[2:-1] for name in LOGIC_LINES])
    logic.grid(axis="y", visible=False)
    logic.set_xlabel("ns")
    logic.set_xlim(time[0] * 1e9, time[-1] * 1e9)


def wakeup_plot(folder, corners, path):
    """Both wake-up testbenches side by side, each at the corner given for it."""
    figure = Figure(figsize=(2 * SIZE_IN[0], SIZE_IN[1]))
    axes = figure.subplots(2, len(corners), sharex="col", squeeze=False,
                           gridspec_kw={"height_ratios": [1.2, 1.0]})
    for column, (bench, corner) in enumerate(corners.items()):
        wakeup_column(axes[0, column], axes[1, column], folder, bench, corner)
    figure.tight_layout()
    return save(figure, path)


def make_plots(root=ROOT, signoff=None, out=None):
    root = Path(root)
    signoff = Path(signoff) if signoff else root / "build" / "signoff"
    out = Path(out) if out else root / "doc"
    folder, rms_corner, wake_corners = chosen_corners(root, signoff)
    corners = ["tt"] if rms_corner == "tt" else ["tt", rms_corner]
    sets = [states_at(folder, corner) for corner in corners]
    return [phase_plot(sets, out / PLOTS["phase"]),
            sparameter_plot(sets, out / PLOTS["sparameters"]),
            wakeup_plot(folder, wake_corners, out / PLOTS["wakeup"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indigo_vane.plots")
    parser.add_argument("--signoff", default=None, help="sign-off output folder (build/signoff)")
    parser.add_argument("--out", default=None, help="folder for the pictures (doc)")
    arguments = parser.parse_args(argv)
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            written = make_plots(ROOT, arguments.signoff, arguments.out)
    except (MeasurementError, FloatingPointError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
