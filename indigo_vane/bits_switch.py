# ============================================================================
# bits_switch.py  switch and passive data from switch_char
# ============================================================================
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sdata import MeasurementError, print_figure, read_sparameters, read_wrdata, run_folder

# reference devices of benches/switch_char.sp
REFERENCE_WIDTH_UM = 100.0
FINGER_WIDTH_UM = 5.0
MIM_SIDES_UM = (20.0, 10.0)
RESISTOR_LENGTHS_UM = (10.0, 30.0)
RESISTOR_WIDTH_UM = 0.35
Z0 = 50.0
POINTS = 21
BAND_HZ = (2.3e9, 2.5e9)
CENTRE_HZ = 2.4e9


@dataclass
class SwitchCorner:
    """One corner's switch admittances per um of width and its passives."""

    frequency: np.ndarray
    y_on: np.ndarray
    y_off: np.ndarray
    gate_cap_per_um: float
    mim_area_cap: float
    mim_dw_um: float
    res_slope: float
    res_offset: float

    def mim_cap(self, side_um, count=1):
        return count * self.mim_area_cap * (np.asarray(side_um) + self.mim_dw_um) ** 2

    def resistor(self, length_um):
        return self.res_slope * length_um + self.res_offset


def s_to_y(matrix, z0=Z0):
    identity = np.eye(matrix.shape[-1])
    return np.linalg.solve((identity + matrix).swapaxes(-1, -2), (identity - matrix).swapaxes(-1, -2)).swapaxes(-1, -2) / z0


def one_port_cap(reflection, frequency, z0=Z0):
    admittance = (1 - reflection) / (1 + reflection) / z0
    return float(np.mean(np.imag(admittance) / (2 * np.pi * frequency)))


def read_op(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise MeasurementError(f"{path}: expected one header and one row of values")
    header = [word.lower() for word in rows[0]]
    values = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        try:
            values[name] = float(rows[1][header.index(name)])
        except ValueError:
            raise MeasurementError(f"{path}: {name} is not a number") from None
        if not np.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    return values


def check_band(frequency, path):
    if len(frequency) != POINTS or not np.isclose(frequency[0], BAND_HZ[0]) or not np.isclose(frequency[-1], BAND_HZ[1]):
        raise MeasurementError(f"{path}: expected {POINTS} points from 2.3 to 2.5 GHz")


def read_corner(folder):
    """Switch and passive data of one switch_char run folder."""
    folder = Path(folder)
    frequency, s_on = read_sparameters(folder / "switch_char_on.txt")
    check_band(frequency, folder / "switch_char_on.txt")
    off_names = ["s_3_3", "s_4_3", "s_3_4", "s_4_4"]
    frequency_off, off = read_wrdata(folder / "switch_char_off.txt", off_names)
    frequency_one, one = read_wrdata(folder / "switch_char_one.txt", ["s_5_5", "s_6_6", "s_7_7"])
    for points, name in ((frequency_off, "switch_char_off.txt"), (frequency_one, "switch_char_one.txt")):
        check_band(points, folder / name)
        if not np.allclose(points, frequency):
            raise MeasurementError(f"{folder / name}: other frequencies than switch_char_on.txt")
    s_off = np.empty_like(s_on)
    s_off[:, 0, 0], s_off[:, 1, 0], s_off[:, 0, 1], s_off[:, 1, 1] = (off[name] for name in off_names)

    # mim: C = ca (side + dw)^2 from two squares
    large, small = (one_port_cap(one[name], frequency) for name in ("s_6_6", "s_7_7"))
    if not 0 < small < large:
        raise MeasurementError(f"{folder}: MIM capacitances {large:.3g} and {small:.3g} F are not ordered")
    root_ca = (np.sqrt(large) - np.sqrt(small)) / (MIM_SIDES_UM[0] - MIM_SIDES_UM[1])
    mim_dw = np.sqrt(large) / root_ca - MIM_SIDES_UM[0]

    # res_high_po: R = slope L + offset
    resistors = read_op(folder / "switch_char_res.txt", ["res10", "res30"])
    slope = (resistors["res30"] - resistors["res10"]) / (RESISTOR_LENGTHS_UM[1] - RESISTOR_LENGTHS_UM[0])
    if not slope > 0:
        raise MeasurementError(f"{folder}: resistor does not grow with length")

    gate_cap = one_port_cap(one["s_5_5"], frequency)
    if not gate_cap > 0:
        raise MeasurementError(f"{folder}: gate capacitance is not positive")
    return SwitchCorner(
        frequency=frequency,
        y_on=s_to_y(s_on) / REFERENCE_WIDTH_UM,
        y_off=s_to_y(s_off) / REFERENCE_WIDTH_UM,
        gate_cap_per_um=gate_cap / REFERENCE_WIDTH_UM,
        mim_area_cap=float(root_ca ** 2),
        mim_dw_um=float(mim_dw),
        res_slope=float(slope),
        res_offset=float(resistors["res10"] - slope * RESISTOR_LENGTHS_UM[0]),
    )


def centre_index(frequency):
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e3:
        raise MeasurementError("no point at 2.4 GHz")
    return index


def switch_figures(corner, width_um=REFERENCE_WIDTH_UM):
    """On-resistance, off-capacitance and drain junction load of one switch at 2.4 GHz."""
    index = centre_index(corner.frequency)
    omega = 2 * np.pi * corner.frequency[index]
    y_on = corner.y_on[index] * width_um
    y_off = corner.y_off[index] * width_um
    return {
        "ron_ohm": float(np.real(-1 / y_on[1, 0])),
        "coff_ff": float(np.imag(-y_off[1, 0]) / omega * 1e15),
        "cdrain_ff": float(np.imag(y_off[0, 0] + y_off[1, 0]) / omega * 1e15),
        "cgate_ff": corner.gate_cap_per_um * width_um * 1e15,
        "mim_ff_um2": corner.mim_area_cap * 1e15,
    }


def main():
    try:
        figures = switch_figures(read_corner(run_folder()))
        for name, value in figures.items():
            print_figure(name, value)
    except MeasurementError as error:
        print(f"switch_char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
