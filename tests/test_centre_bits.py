# ============================================================================
# test_centre_bits.py  cascade, figures and sources of the bit centring
# ============================================================================
import shutil
from dataclasses import replace

import numpy as np
import pytest

from indigo_vane import centre_bits
from indigo_vane.sdata import MeasurementError

POINTS = 21


def line(degrees, loss_db=0.0):
    """Matched two-port with a phase lag and a loss, per point."""
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * np.radians(degrees))
    s = np.zeros((POINTS, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return s


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------
def test_abcd_round_trip():
    s = np.array([[0.1 + 0.2j, 0.7 - 0.1j], [0.6 + 0.3j, -0.2 + 0.05j]])
    assert np.allclose(centre_bits.abcd_to_s(centre_bits.s_to_abcd(s)), s)


def test_matched_lines_add_phase_and_loss():
    bits = {step: np.broadcast_to(line(10.0 * index + 10.0, 1.0), (2, 2, POINTS, 2, 2))
            for index, step in enumerate(centre_bits.STEPS)}
    states = centre_bits.chain(bits, line(5.0, -4.0))
    assert states.shape == (8, 8, POINTS, 2, 2)
    assert np.allclose(np.degrees(-np.angle(states[0, 0, :, 1, 0])), 65.0)
    assert np.allclose(20 * np.log10(np.abs(states[0, 0, :, 1, 0])), 1.0)


def test_chain_takes_each_bit_from_its_word_bit():
    bits = {}
    for step in centre_bits.STEPS:
        pair = np.array([line(0.0), line(float(step))])
        bits[step] = np.array([pair, pair])
    states = centre_bits.chain(bits, line(0.0))
    lag = np.mod(-np.degrees(np.angle(states[0, :, 0, 1, 0])), 360.0)
    assert np.allclose(lag, 45.0 * np.arange(8))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_one_state_four_degrees_off():
    states = np.array([line(45.0 * state + (4.0 if state == 3 else 0.0)) for state in range(8)])
    figures = centre_bits.macro_figures(states)
    assert figures["rms_deg"] == pytest.approx(4.0 / np.sqrt(8))
    assert figures["amp_var_db"] == pytest.approx(0.0, abs=1e-9)


def test_leading_error_counts_with_its_sign():
    lagging = np.array([line(45.0 * state + (8.0 if state == 5 else 0.0)) for state in range(8)])
    leading = np.array([line(45.0 * state - (8.0 if state == 5 else 0.0)) for state in range(8)])
    assert centre_bits.macro_figures(lagging)["rms_deg"] == pytest.approx(centre_bits.macro_figures(leading)["rms_deg"])
    assert centre_bits.macro_figures(lagging)["rms_deg"] == pytest.approx(8.0 / np.sqrt(8))


@pytest.mark.parametrize("plus, minus, sign", [(3.2, 2.9, 1), (2.9, 3.2, -1)])
def test_combination_takes_the_raising_sign(plus, minus, sign):
    assert centre_bits.raising_sign(plus, minus) == sign


def test_tolerance_factors():
    assert centre_bits.single_factors((1, 0, -1)) == pytest.approx((1.01, 1.0, 0.99))
    assert centre_bits.shifted(centre_bits.single_factors((1, 0, -1)), 0.03) == pytest.approx((1.0403, 1.03, 1.0197))
    assert centre_bits.shifted(centre_bits.NOMINAL, -0.03) == pytest.approx((0.97,) * 3)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def project(tmp_path, cases):
    (tmp_path / "layout").mkdir()
    shutil.copy(cases / "centre" / "cores.tcl", tmp_path / "layout" / "cores.tcl")
    shutil.copytree(cases / "centre" / "spice", tmp_path / "spice")
    return tmp_path


def test_drawings_read_from_sources(tmp_path, cases):
    root = project(tmp_path, cases)
    drawings = centre_bits.read_drawings(root / "layout" / "cores.tcl", root / "spice")
    assert drawings[180].nf_hp == 24 and drawings[180].nf_lp == 20 and drawings[180].count_hp == 2
    assert drawings[45].count_hp == 4
    assert drawings[180].side_lp == pytest.approx(24.40)
    assert drawings[180].l_lp == pytest.approx(3.27e-9)
    assert drawings[90].l_ret == pytest.approx(20.10e-9)


def test_missing_arm_fails(tmp_path, cases):
    root = project(tmp_path, cases)
    cores = root / "layout" / "cores.tcl"
    cores.write_text(cores.read_text().replace("lp {nf 48", "xx {nf 48"))
    with pytest.raises(MeasurementError):
        centre_bits.read_drawings(cores, root / "spice")


def test_garbled_inductor_fails(tmp_path, cases):
    root = project(tmp_path, cases)
    deck = root / "spice" / "bit90.spice"
    deck.write_text(deck.read_text().replace("l=2.58n tol={tol_lp}", "l=2.58n*tol_lp"))
    with pytest.raises(MeasurementError):
        centre_bits.read_drawings(root / "layout" / "cores.tcl", root / "spice")
