# ============================================================================
# test_modes.py  forced switch modes against the source signs
# ============================================================================
import numpy as np
import pytest

from conftest import write_sparameters
from indigo_vane import modes
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def write_case(folder, case, sign, error_deg):
    """Eight states with state 3 off by error_deg, so the RMS error is error_deg / sqrt(8)."""
    error = np.zeros((8, 21))
    error[3] = error_deg
    s21 = 0.5 * np.exp(-1j * np.radians(45.0 * np.arange(8)[:, None] + error))
    for state in range(8):
        write_sparameters(folder / f"state{state}_{case}_{sign}.txt", FREQUENCY, np.full(21, 0.1 + 0j), s21[state],
                          s21[state], np.full(21, 0.1 + 0j))


def write_all(folder, signs=(2.0, 4.0), forced=4.0, worst=None):
    for sign, error in zip(modes.SIGNS, signs):
        write_case(folder, "none", sign, error)
    for pattern in modes.PATTERNS:
        for sign in modes.SIGNS:
            write_case(folder, pattern, sign, worst[1] if worst and worst[0] == f"{pattern}_{sign}" else forced)


def test_known_ratio(tmp_path):
    write_all(tmp_path, signs=(2.0, 4.0), forced=3.0, worst=("pnp_neg", 8.0))
    figures, worst = modes.mode_figures(tmp_path)
    assert figures["rms_signs_deg"] == pytest.approx(4.0 / np.sqrt(8), rel=1e-6)
    assert figures["rms_forced_deg"] == pytest.approx(8.0 / np.sqrt(8), rel=1e-6)
    assert figures["forced_over_signs"] == pytest.approx(2.0, rel=1e-6)
    assert worst == "pnp_neg"


@pytest.mark.parametrize("signs", [(2.0, 5.0), (5.0, 2.0)])
def test_worse_sign_in_both_orders(tmp_path, signs):
    write_all(tmp_path, signs=signs, forced=2.5)
    figures, _ = modes.mode_figures(tmp_path)
    assert figures["rms_signs_deg"] == pytest.approx(5.0 / np.sqrt(8), rel=1e-6)
    assert figures["forced_over_signs"] == pytest.approx(0.5, rel=1e-6)


def test_missing_pattern_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "state5_nnp_pos.txt").unlink()
    with pytest.raises(MeasurementError):
        modes.mode_figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "state0_none_pos.txt").write_text("frequency s_1_1\n1 x\n")
    with pytest.raises(MeasurementError):
        modes.mode_figures(tmp_path)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modes.main() == 1
