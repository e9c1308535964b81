# ============================================================================
# bits_switch.py  switch, driver and passive data from switch_char
# ============================================================================
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sdata import MeasurementError, print_figure, read_wrdata, run_folder

# reference devices of benches/switch_char.sp
WIDTHS_UM           = (100.0, 300.0)
FINGER_WIDTH_UM     = 5.0
MIM_SIDES_UM        = (20.0, 10.0)
RESISTOR_LENGTHS_UM = (10.0, 30.0)
RESISTOR_WIDTH_UM   = 0.35
POINTS              = 21
BAND_HZ             = (2.3e9, 2.5e9)
CENTRE_HZ           = 2.4e9

# terminal sources, in the column order of every run file
STATES = ("on", "off")
MODES  = ("f", "r")
SWITCH_SOURCES = [f"v{state}{mode}{terminal}" for state in STATES for mode in MODES for terminal in (1, 2, 3)]
SOURCES = SWITCH_SOURCES + ["vdrv01", "vdrv02", "vdrv11", "vdrv12", "vgate", "vmim20", "vmim10"]
COLUMNS = (1, 2, 3)


@dataclass
class SwitchCorner:
    """One corner's switch, driver and passive data.

    A switch is a 3-port (drain, source, far end of its gate resistor). One of width W has
    Y = W (linear + W square) per state and mode, from the two reference widths. Mode f takes the
    drain terminal as the model's drain, mode r the source. The driver is the 2-port (gh, gl) of
    gate_drv at word 0 and word 1.
    """

    frequency: np.ndarray
    linear: dict
    square: dict
    driver: tuple
    gate_cap_per_um: float
    mim_area_cap: float
    mim_dw_um: float
    res_slope: float
    res_offset: float

    def switch(self, width_um, on, mode=None):
        """Admittance of one switch; with no mode, the mean of both."""
        state = "on" if on else "off"
        if mode is None:
            return 0.5 * sum(self.switch(width_um, on, each) for each in MODES)
        return width_um * (self.linear[state, mode] + width_um * self.square[state, mode])

    def mim_cap(self, side_um, count=1):
        return count * self.mim_area_cap * (np.asarray(side_um) + self.mim_dw_um) ** 2

    def resistor(self, length_um):
        return self.res_slope * length_um + self.res_offset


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


def read_columns(folder, width):
    """Terminal currents per run at one width: {source: (column, frequency) array}."""
    frequency, currents = None, {name: [] for name in SOURCES}
    for column in COLUMNS:
        path = Path(folder) / f"switch_char_w{width:.0f}_c{column}.txt"
        points, vectors = read_wrdata(path, [f"i({name})" for name in SOURCES])
        if len(points) != POINTS or not np.isclose(points[0], BAND_HZ[0]) or not np.isclose(points[-1], BAND_HZ[1]):
            raise MeasurementError(f"{path}: expected {POINTS} points from 2.3 to 2.5 GHz")
        if frequency is not None and not np.allclose(points, frequency):
            raise MeasurementError(f"{path}: other frequencies than the first run")
        frequency = points
        for name in SOURCES:
            currents[name].append(vectors[f"i({name})"])
    return frequency, {name: np.array(values) for name, values in currents.items()}


def admittance(currents, terminals):
    """Y[i, j]: current into terminal i for 1 V on terminal j, per frequency."""
    size = len(terminals)
    matrix = np.empty((currents[terminals[0]].shape[1], size, size), dtype=complex)
    for row, name in enumerate(terminals):
        for column in range(size):
            matrix[:, row, column] = -currents[name][column]
    return matrix


def read_corner(folder):
    """Switch, driver and passive data of one switch_char run folder."""
    folder = Path(folder)
    kinds = [(state, mode) for state in STATES for mode in MODES]
    per_um = {kind: [] for kind in kinds}
    frequency = None
    for width in WIDTHS_UM:
        points, currents = read_columns(folder, width)
        if frequency is not None and not np.allclose(points, frequency):
            raise MeasurementError(f"{folder}: the two widths ran at other frequencies")
        frequency = points
        for state, mode in kinds:
            terminals = [f"v{state}{mode}{terminal}" for terminal in (1, 2, 3)]
            per_um[state, mode].append(admittance(currents, terminals) / width)
        if width == WIDTHS_UM[0]:
            reference = currents
    square = {kind: (values[1] - values[0]) / (WIDTHS_UM[1] - WIDTHS_UM[0]) for kind, values in per_um.items()}
    linear = {kind: per_um[kind][0] - square[kind] * WIDTHS_UM[0] for kind in kinds}
    omega = 2 * np.pi * frequency

    # gate capacitance, channel on, and the passives
    gate_cap, large, small = (float(np.mean(np.imag(-reference[name][0]) / omega)) for name in ("vgate", "vmim20", "vmim10"))
    if not gate_cap > 0:
        raise MeasurementError(f"{folder}: gate capacitance is not positive")

    # mim: C = ca (side + dw)^2 from two squares
    if not 0 < small < large:
        raise MeasurementError(f"{folder}: MIM capacitances {large:.3g} and {small:.3g} F are not ordered")
    root_ca = (np.sqrt(large) - np.sqrt(small)) / (MIM_SIDES_UM[0] - MIM_SIDES_UM[1])

    # res_high_po: R = slope L + offset
    resistors = read_op(folder / "switch_char_res.txt", ["res10", "res30"])
    slope = (resistors["res30"] - resistors["res10"]) / (RESISTOR_LENGTHS_UM[1] - RESISTOR_LENGTHS_UM[0])
    if not slope > 0:
        raise MeasurementError(f"{folder}: resistor does not grow with length")

    return SwitchCorner(
        frequency=frequency,
        linear=linear,
        square=square,
        driver=(admittance(reference, ["vdrv01", "vdrv02"]), admittance(reference, ["vdrv11", "vdrv12"])),
        gate_cap_per_um=gate_cap / WIDTHS_UM[0],
        mim_area_cap=float(root_ca ** 2),
        mim_dw_um=float(np.sqrt(large) / root_ca - MIM_SIDES_UM[0]),
        res_slope=float(slope),
        res_offset=float(resistors["res10"] - slope * RESISTOR_LENGTHS_UM[0]),
    )


def centre_index(frequency):
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e3:
        raise MeasurementError("no point at 2.4 GHz")
    return index


def switch_figures(corner, width_um=WIDTHS_UM[0]):
    """On-resistance, off-capacitance and terminal load of one switch at 2.4 GHz."""
    index = centre_index(corner.frequency)
    omega = 2 * np.pi * corner.frequency[index]
    y_on = corner.switch(width_um, True)[index]
    y_off = corner.switch(width_um, False)[index]
    return {
        "ron_ohm": float(np.real(-1 / y_on[1, 0])),
        "coff_ff": float(np.imag(-y_off[1, 0]) / omega * 1e15),
        "cterm_ff": float(np.imag(y_off[0, 0] + y_off[1, 0]) / omega * 1e15),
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
