# ============================================================================
# test_states.py  phase error figures against known answers
# ============================================================================
import numpy as np
import pytest

from conftest import write_sparameters
from indigo_vane import states
from indigo_vane.phase import phase_errors, relative_phase, state_figures, wrap_error
from indigo_vane.sdata import MeasurementError, read_sparameters

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def ideal_states(gain_db=-3.0, error_deg=None):
    """Eight states whose insertion phase lags state 0 by 45k degrees plus an error."""
    error = np.zeros((8, 21)) if error_deg is None else np.asarray(error_deg, dtype=float)
    lag = 45.0 * np.arange(8)[:, None] + error
    return 10 ** (gain_db / 20) * np.exp(-1j * np.radians(lag + 30.0))


# ----------------------------------------------------------------------------
# Phase convention
# ----------------------------------------------------------------------------
def test_lagging_state_has_positive_relative_phase():
    relative = relative_phase(ideal_states())
    assert relative[1, 0] == pytest.approx(45.0, abs=1e-9)
    assert relative[7, 0] == pytest.approx(315.0, abs=1e-9)


def test_leading_state_reads_as_large_relative_phase():
    s21 = np.array([[1.0], [np.exp(1j * np.radians(45.0))]])
    assert relative_phase(s21)[1, 0] == pytest.approx(315.0)


def test_wrap_keeps_plus_180():
    assert wrap_error(np.array([180.0, -180.0, 190.0, -190.0])).tolist() == [180.0, 180.0, -170.0, 170.0]


# ----------------------------------------------------------------------------
# Known errors
# ----------------------------------------------------------------------------
def test_one_state_off_by_four_degrees():
    error = np.zeros((8, 21))
    error[3] = 4.0
    figures = state_figures(ideal_states(error_deg=error), np.full((8, 21), 0.1), np.full((8, 21), 0.1))
    assert figures["peak_phase_err_deg"] == pytest.approx(4.0, abs=1e-6)
    assert figures["rms_phase_err_deg"] == pytest.approx(np.sqrt(16 / 8), abs=1e-6)
    assert phase_errors(ideal_states(error_deg=error))[3, 0] == pytest.approx(4.0)


def test_error_past_315_wraps_to_small_value():
    error = np.zeros((8, 21))
    error[7] = 50.0
    assert phase_errors(ideal_states(error_deg=error))[7, 0] == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(2.0, 6.0), (6.0, 2.0)])
def test_rms_takes_worst_frequency(order):
    error = np.zeros((8, 21))
    error[5, 0], error[5, 20] = order
    figures = state_figures(ideal_states(error_deg=error), np.zeros((8, 21)) + 0.1, np.zeros((8, 21)) + 0.1)
    assert figures["rms_phase_err_deg"] == pytest.approx(6.0 / np.sqrt(8), abs=1e-6)


@pytest.mark.parametrize("gains", [(-3.0, -4.5), (-4.5, -3.0)])
def test_amplitude_variation_both_orders(gains):
    s21 = ideal_states()
    s21[2] *= 10 ** (gains[0] / 20)
    s21[6] *= 10 ** (gains[1] / 20)
    figures = state_figures(s21, np.full((8, 21), 0.1), np.full((8, 21), 0.1))
    assert figures["amp_var_db"] == pytest.approx(4.5, abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(-3.0 - 4.5, abs=1e-6)


@pytest.mark.parametrize("worst", [0, 7])
def test_match_takes_worst_state(worst):
    s11 = np.full((8, 21), 0.1 + 0j)
    s22 = np.full((8, 21), 0.05 + 0j)
    s11[worst, 10] = 0.3
    s22[7 - worst, 4] = 0.2j
    figures = state_figures(ideal_states(), s11, s22)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def write_states(folder, s21, missing=None, signs=states.SIGNS, s11=0.1):
    for sign in signs:
        for state in range(8):
            if state != missing:
                write_sparameters(folder / f"state{state}_{sign}.txt", FREQUENCY, np.full(21, s11), s21[state],
                                  s21[state], np.full(21, 0.05))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    error = np.zeros((8, 21))
    error[1] = -3.0
    write_states(tmp_path, ideal_states(error_deg=error))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert states.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peak_phase_err_deg"]) == pytest.approx(3.0, abs=1e-4)
    assert float(printed["s21_min_db"]) == pytest.approx(-3.0, abs=1e-4)


@pytest.mark.parametrize("signs", [("pos", "neg"), ("neg", "pos")])
def test_worse_source_sign(tmp_path, monkeypatch, capsys, signs):
    error = np.zeros((8, 21))
    error[2] = 6.0
    write_states(tmp_path, ideal_states(error_deg=error), signs=signs[:1])
    write_states(tmp_path, ideal_states(gain_db=-5.0), signs=signs[1:], s11=0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert states.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rms_phase_err_deg"]) == pytest.approx(6.0 / np.sqrt(8), abs=1e-4)
    assert float(printed[f"rms_phase_err_{signs[1]}_deg"]) == pytest.approx(0.0, abs=1e-4)
    assert float(printed["s21_min_db"]) == pytest.approx(-5.0, abs=1e-4)
    assert float(printed["s11_max_db"]) == pytest.approx(20 * np.log10(0.4), abs=1e-4)


def test_missing_sign_fails(tmp_path, monkeypatch):
    write_states(tmp_path, ideal_states(), signs=("neg",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert states.main() == 1


def test_missing_state_fails(tmp_path, monkeypatch):
    write_states(tmp_path, ideal_states(), missing=5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert states.main() == 1


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert states.main() == 1


def test_garbled_file_fails(cases):
    with pytest.raises(MeasurementError):
        read_sparameters(cases / "sparam_garbled.txt")


def test_ngspice_file_reads(cases):
    frequency, matrix = read_sparameters(cases / "sparam_rc.txt")
    assert frequency[1] == pytest.approx(2.4e9)
    assert matrix[1, 1, 0] == pytest.approx(3.93783019e-01 + 7.30084475e-01j)


def test_short_sweep_fails(tmp_path, monkeypatch):
    for sign in states.SIGNS:
        for state in range(8):
            write_sparameters(tmp_path / f"state{state}_{sign}.txt", FREQUENCY[:20], *(np.full(20, 0.1 + 0j),) * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert states.main() == 1
