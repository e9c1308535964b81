# ============================================================================
# test_core_step.py  figures of a core bench: one bit, worse residue sign
# ============================================================================
import numpy as np
import pytest

from indigo_vane import core_step

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def write_state(path, s21, reflection=0.1):
    rows = [" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"]
    for point in FREQUENCY:
        values = [point]
        for value in (reflection, s21, s21, reflection):
            values += [np.real(value), np.imag(value)]
        rows.append(" " + " ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_bench(folder, step, lags):
    """State 1 lags state 0 by step + the residue's extra lag, 0.1 reflection."""
    for residue, lag in zip(core_step.RESIDUES, lags):
        write_state(folder / f"core_{residue}_state0.txt", 0.9)
        write_state(folder / f"core_{residue}_state1.txt", 0.9 * np.exp(-1j * np.radians(step + lag)))


def test_worse_sign_is_taken(tmp_path):
    write_bench(tmp_path, 180, (0.5, -1.5))
    figures = core_step.core_figures(tmp_path, 180)
    assert figures["phase_err_deg"] == pytest.approx(1.5)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rl_db"] == pytest.approx(-20.0)


def test_missing_sign_is_an_error(tmp_path):
    write_bench(tmp_path, 45, (0.0, 0.0))
    (tmp_path / "core_-1e-6_state1.txt").unlink()
    with pytest.raises(core_step.MeasurementError):
        core_step.core_figures(tmp_path, 45)


def test_unknown_step_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bench(tmp_path, 90, (0.0, 0.0))
    assert core_step.main(["60"]) == 1
    assert "usage" in capsys.readouterr().err
    assert core_step.main(["90"]) == 0
