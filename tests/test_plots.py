# ============================================================================
# test_plots.py  datasheet plots from state files
# ============================================================================
import numpy as np
import pytest
from PIL import Image

from indigo_vane import plots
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
