# ============================================================================
# test_bits_switch.py  switch characterisation reader
# ============================================================================
import numpy as np
import pytest

from indigo_vane import bits_switch
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)
OMEGA = 2 * np.pi * FREQUENCY

# made-up devices: a 900 ohm um channel, a W square loss on the drain, a gate path
CHANNEL = 1 / 900.0
SQUARE = 2e-7
GATE = 4.4e-7


def switch_matrix(width, state, mode):
    linear = np.zeros((3, 3), dtype=complex)
    if state == "on":
        linear[:2, :2] = CHANNEL * np.array([[1, -1], [-1, 1]])
    else:
        linear[:2, :2] = 1j * 2.4e9 * 2 * np.pi * 0.1e-15 * np.array([[5, -1], [-1, 5]])
    linear[2, 2] = GATE
    linear[0, 1] += 1e-6 if mode == "f" else -1e-6
    square = np.zeros((3, 3))
    square[0, 0] = SQUARE
    return width * (linear + width * square)


def currents(width, column):
    """Terminal currents of every source for 1 V on terminal column."""
    values = {}
    for state in bits_switch.STATES:
        for mode in bits_switch.MODES:
            matrix = switch_matrix(width, state, mode)
            for terminal in (1, 2, 3):
                values[f"v{state}{mode}{terminal}"] = -np.full(21, matrix[terminal - 1, column - 1])
    for word in (0, 1):
        for terminal in (1, 2):
            values[f"vdrv{word}{terminal}"] = -np.full(21, 1e-4 if terminal == column else 0.0, dtype=complex)
    gate = 1j * OMEGA * 1.5e-15 * width
    values["vgate"] = -gate if column == 1 else 0 * gate
    for name, side in (("vmim20", 20.0), ("vmim10", 10.0)):
        capacitance = 2e-15 * (side + 0.15) ** 2
        values[name] = -1j * OMEGA * capacitance * (column == 1)
    return values


def write_folder(folder):
    for width in bits_switch.WIDTHS_UM:
        for column in bits_switch.COLUMNS:
            values = currents(width, column)
            names = bits_switch.SOURCES
            rows = [" frequency " + " ".join(f"i({name}) i({name})" for name in names)]
            for index, point in enumerate(FREQUENCY):
                row = [point]
                for name in names:
                    row += [np.real(values[name][index]), np.imag(values[name][index])]
                rows.append(" " + " ".join(f"{value:.12e}" for value in row))
            (folder / f"switch_char_w{width:.0f}_c{column}.txt").write_text("\n".join(rows) + "\n")
    (folder / "switch_char_res.txt").write_text(" don res10 res30\n 0.0 1.0913e+04 3.0811e+04\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_width_fit(tmp_path):
    write_folder(tmp_path)
    corner = bits_switch.read_corner(tmp_path)
    for width in (60.0, 200.0, 370.0):
        for mode in bits_switch.MODES:
            assert np.allclose(corner.switch(width, True, mode)[5], switch_matrix(width, "on", mode), rtol=1e-9, atol=1e-15)
    mean = 0.5 * (switch_matrix(200.0, "off", "f") + switch_matrix(200.0, "off", "r"))
    assert np.allclose(corner.switch(200.0, False)[0], mean, rtol=1e-9, atol=1e-15)


def test_on_resistance_scales(tmp_path):
    write_folder(tmp_path)
    corner = bits_switch.read_corner(tmp_path)
    assert bits_switch.switch_figures(corner, 100.0)["ron_ohm"] == pytest.approx(9.0, rel=2e-3)
    assert bits_switch.switch_figures(corner, 200.0)["ron_ohm"] == pytest.approx(4.5, rel=2e-3)


def test_passives(tmp_path):
    write_folder(tmp_path)
    corner = bits_switch.read_corner(tmp_path)
    assert corner.mim_area_cap == pytest.approx(2e-15, rel=1e-6)
    assert corner.mim_dw_um == pytest.approx(0.15, abs=1e-6)
    assert corner.gate_cap_per_um == pytest.approx(1.5e-15, rel=1e-6)
    assert corner.resistor(20.0) == pytest.approx(20862.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_width(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "switch_char_w300_c2.txt").unlink()
    with pytest.raises(MeasurementError):
        bits_switch.read_corner(tmp_path)


def test_garbled_resistor(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "switch_char_res.txt").write_text(" don res10 res30\n 0.0 nan 3.0811e+04\n")
    with pytest.raises(MeasurementError):
        bits_switch.read_corner(tmp_path)


def test_main_fails_without_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bits_switch.main() == 1
