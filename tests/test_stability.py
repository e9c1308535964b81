# ============================================================================
# test_stability.py  mu and band figures of the gain stage
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from indigo_vane import stability

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "indigo_vane.stability"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def stage(tmp_path, case):
    shutil.copy(os.path.join(CASES, f"stability_{case}_wide.txt"), tmp_path / stability.WIDE_FILE)
    shutil.copy(os.path.join(CASES, f"stability_{case}_band.txt"), tmp_path / stability.BAND_FILE)


def write(path, frequency, s11, s21, s12, s22):
    columns = [frequency]
    for values in (s11, s21, s12, s22):
        values = np.broadcast_to(np.asarray(values, dtype=complex), np.shape(frequency))
        columns += [values.real, values.imag]
    header = ["frequency"] + [name for name in stability.PORTS for _ in range(2)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments=" ")


# ----------------------------------------------------------------------------
# Known two-ports
# ----------------------------------------------------------------------------
def test_matched_pad(tmp_path):
    # S21 = S12 = 0.5 and matched ports over the wide sweep, so mu = 1 / 0.25
    # (the band file carries S11 = S22 = 0.01)
    stage(tmp_path, "pad")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["mu_min"] == pytest.approx(4.0, abs=1e-4)
    assert values["amp_s21_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_l_pad(tmp_path):
    # series 100 ohm, shunt 50 ohm at port 2: S11 = 3/7, S22 = -1/7, S21 = S12 = 2/7
    # mu = (40/49) / (4/49 + 4/49) = 5, while the source-side mu' would be 2
    stage(tmp_path, "lpad")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["mu_min"] == pytest.approx(5.0, abs=1e-4)
    assert values["mu_10mhz"] == pytest.approx(5.0, abs=1e-4)
    assert values["amp_s11_db"] == pytest.approx(20 * np.log10(3 / 7), abs=1e-3)
    assert values["amp_s22_db"] == pytest.approx(20 * np.log10(1 / 7), abs=1e-3)


def test_series_resistor_sign():
    # 50 ohm in series: S11 = S22 = 1/3, S21 = S12 = 2/3, mu = 1 exactly
    # (a sign slip in S22 - delta conj(S11) gives 4/3)
    mu = stability.edwards_sinsky_mu(np.array([1 / 3]), np.array([2 / 3]), np.array([2 / 3]), np.array([1 / 3]))
    assert mu[0] == pytest.approx(1.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Worst point in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_either_end(tmp_path, reverse):
    wide = np.geomspace(10e6, 21.2e9, 8)
    gain = np.linspace(0.5, 0.8, wide.size)
    band = np.linspace(2.3e9, 2.5e9, 5)
    s21_band = np.linspace(1.2, 1.6, band.size)
    s11_band = np.linspace(0.05, 0.15, band.size)
    if reverse:
        gain, s21_band, s11_band = gain[::-1], s21_band[::-1], s11_band[::-1]
    write(tmp_path / stability.WIDE_FILE, wide, 0, gain, gain, 0)
    write(tmp_path / stability.BAND_FILE, band, s11_band, s21_band, 0.01, 0.1)

    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["mu_min"] == pytest.approx(1 / 0.64, abs=1e-4)
    assert values["amp_s21_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert values["amp_s11_db"] == pytest.approx(20 * np.log10(0.15), abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input fails
# ----------------------------------------------------------------------------
def test_missing_band_file(tmp_path):
    stage(tmp_path, "pad")
    os.remove(tmp_path / stability.BAND_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_value(tmp_path):
    stage(tmp_path, "pad")
    shutil.copy(os.path.join(CASES, "stability_garbled_wide.txt"), tmp_path / stability.WIDE_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_short_sweep(tmp_path):
    stage(tmp_path, "pad")
    wide = np.geomspace(10e6, 19.95e9, 8)
    write(tmp_path / stability.WIDE_FILE, wide, 0, 0.5, 0.5, 0)
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_unset_directory():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "indigo_vane.stability"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
