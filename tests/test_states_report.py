# ============================================================================
# test_states_report.py  worst points and Touchstone files of the states
# ============================================================================
import shutil

import numpy as np
import pytest
import skrf

from conftest import write_sparameters
from indigo_vane import states_report
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def lagging_states(gain_db=-3.0, error_deg=None):
    error = np.zeros((8, 21)) if error_deg is None else error_deg
    lag = 45.0 * np.arange(8)[:, None] + error
    return 10 ** (gain_db / 20) * np.exp(-1j * np.radians(lag + 20.0))


def write_sign(folder, sign, s21, s11=None):
    s11 = np.full((8, 21), 0.1 + 0j) if s11 is None else s11
    for state in range(8):
        write_sparameters(folder / f"state{state}_{sign}.txt", FREQUENCY, s11[state], s21[state],
                          0.01 * s21[state], np.full(21, 0.05))


# ----------------------------------------------------------------------------
# Worst points
# ----------------------------------------------------------------------------
def test_peak_error_state_and_frequency(tmp_path):
    error = np.zeros((8, 21))
    error[5, 17] = -7.0
    write_sign(tmp_path, "pos", lagging_states(error_deg=error))
    write_sign(tmp_path, "neg", lagging_states())
    points = states_report.worst_points(tmp_path)
    value, state, frequency, sign = points["peak_phase_err_deg"]
    assert value == pytest.approx(-7.0, abs=1e-6)
    assert (state, sign) == (5, "pos")
    assert frequency == pytest.approx(2.47e9)
    assert points["rms_phase_err_deg"][0] == pytest.approx(7.0 / np.sqrt(8), abs=1e-6)


@pytest.mark.parametrize("signs", [("pos", "neg"), ("neg", "pos")])
def test_worse_sign_in_both_orders(tmp_path, signs):
    error = np.zeros((8, 21))
    error[2] = 4.0
    s11 = np.full((8, 21), 0.1 + 0j)
    s11[6, 3] = 0.5
    write_sign(tmp_path, signs[0], lagging_states(error_deg=error))
    write_sign(tmp_path, signs[1], lagging_states(gain_db=-6.0), s11=s11)
    sign, rms = states_report.worse_sign(tmp_path)
    assert sign == signs[0]
    assert rms[signs[0]] == pytest.approx(4.0 / np.sqrt(8), abs=1e-6)
    points = states_report.worst_points(tmp_path)
    assert points["s11_max_db"][1:] == (6, pytest.approx(2.33e9), signs[1])
    assert points["s11_max_db"][0] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert points["s21_min_db"][0] == pytest.approx(-6.0, abs=1e-6)
    assert points["s21_min_db"][3] == signs[1]


def test_missing_state_fails(tmp_path):
    write_sign(tmp_path, "pos", lagging_states())
    with pytest.raises(MeasurementError, match="state0_neg"):
        states_report.worst_points(tmp_path)


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------
def test_touchstone_reads_back(tmp_path, cases):
    run = tmp_path / "spec" / "states" / "tt"
    run.mkdir(parents=True)
    shutil.copy(cases / "datasheet_project/runs/indigo_vane/spec/states/tt/cells.spice", run)
    error = np.zeros((8, 21))
    error[3] = 2.0
    write_sign(run, "neg", lagging_states(error_deg=error))
    write_sign(run, "pos", lagging_states())
    assert states_report.main([str(tmp_path), "--label", "tt"]) == 0
    network = skrf.Network(str(tmp_path / "indigo_vane_state3.s2p"))
    assert network.z0[0, 0] == pytest.approx(50)
    assert network.f[0] == pytest.approx(2.3e9) and len(network.f) == 21
    expected = lagging_states(error_deg=error)[3]
    assert np.allclose(network.s[:, 1, 0], expected, atol=1e-8)
    assert np.allclose(network.s[:, 0, 1], 0.01 * expected, atol=1e-8)
    assert np.allclose(network.s[:, 1, 1], 0.05, atol=1e-8)
    text = (tmp_path / "indigo_vane_state3.s2p").read_text()
    assert "-1 uV (neg)" in text.splitlines()[1]
    assert "extracted bit cores" in text.splitlines()[2]


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no states run"):
        states_report.run_folder_of(tmp_path)


def test_several_run_folders_fail(tmp_path):
    for name in ("tt_a", "tt_b"):
        folder = tmp_path / "spec" / "states" / name
        folder.mkdir(parents=True)
        (folder / "state0_pos.txt").write_text("")
    with pytest.raises(MeasurementError, match="2 states runs"):
        states_report.run_folder_of(tmp_path)
