# ============================================================================
# test_plots.py  datasheet plots from state files
# ============================================================================
import numpy as np
import pytest
from PIL import Image

from indigo_vane import plots, wakeup
from indigo_vane.sdata import MeasurementError

GHZ = np.linspace(2.3, 2.5, 21)


def state_set(corner, error_deg):
    lag = 45.0 * np.arange(8)[:, None] + error_deg
    s21 = 0.8 * np.exp(-1j * np.radians(lag))
    return {"corner": corner, "sign": "pos", "ghz": GHZ, "s21": s21,
            "s11": np.full((8, 21), 0.2 + 0j), "s22": np.full((8, 21), 0.1 + 0j)}


def test_plots_are_small(tmp_path):
    error = np.outer(np.arange(8), np.linspace(-1, 2, 21))
    sets = [state_set("tt", error), state_set("ss_hot", 2 * error)]
    for path in (plots.phase_plot(sets, tmp_path / "phase.png"),
                 plots.sparameter_plot(sets, tmp_path / "sparameters.png")):
        with Image.open(path) as picture:
            assert picture.size == (800, 500)
        assert path.stat().st_size < 100_000


def test_run_without_wakeup_row_fails(cases, tmp_path):
    project = cases / "datasheet_project"
    with pytest.raises(MeasurementError, match="wakeup.wake_ns"):
        plots.make_plots(project, project / "runs", tmp_path)


def write_wakeup_record(path, lag_deg):
    time = np.arange(0.0, 100e-9, 10e-12)
    angle = 2 * np.pi * 2.4e9 * time
    columns = {"v(rfsrc)": 0.063 * np.sin(angle), "v(rfin)": 0.032 * np.sin(angle),
               "v(rfout)": 0.02 * np.sin(angle - np.radians(lag_deg)), "v(vdd)": np.full(len(time), 1.8)}
    for name in wakeup.COLUMNS[4:]:
        columns[name] = np.where(time > 30e-9, 1.8, 0.0)
    path.parent.mkdir(parents=True)
    rows = [" time " + " ".join(wakeup.COLUMNS)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row)
             for row in zip(time, *(columns[name] for name in wakeup.COLUMNS))]
    path.write_text("\n".join(rows) + "\n")


def test_wakeup_plot_holds_both_benches(tmp_path):
    corners = {"wakeup": "ss_hot", "wakeup_pd": "tt"}
    for bench, corner in corners.items():
        write_wakeup_record(tmp_path / "spec" / bench / corner / wakeup.BENCHES[bench]["record"], 40.0)
    path = plots.wakeup_plot(tmp_path, corners, tmp_path / "wakeup.png")
    with Image.open(path) as picture:
        assert picture.size == (1600, 500)
    assert path.stat().st_size < 150_000


def test_wakeup_plot_without_power_down_record_fails(tmp_path):
    write_wakeup_record(tmp_path / "spec" / "wakeup" / "tt" / "wakeup.txt", 40.0)
    with pytest.raises(MeasurementError, match="wakeup_pd.txt"):
        plots.wakeup_plot(tmp_path, {"wakeup": "tt", "wakeup_pd": "tt"}, tmp_path / "wakeup.png")
