# ============================================================================
# sdata.py  read complex vectors written by ngspice wrdata
# ============================================================================
import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """An input that is missing, garbled or out of range for the measurement."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, names, complex_values=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the named vectors. A complex vector takes two columns, real then
    imaginary, under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0]]
    width = 2 if complex_values else 1
    expected = 1 + width * len(names)
    if len(header) != expected:
        raise MeasurementError(f"{path}: {len(header)} columns, expected {expected}")
    for index, name in enumerate(names):
        if header[1 + width * index] != name.lower():
            raise MeasurementError(f"{path}: column {1 + width * index} is {header[1 + width * index]}, expected {name}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != expected:
        raise MeasurementError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        column = 1 + width * index
        vectors[name.lower()] = table[:, column] + 1j * table[:, column + 1] if complex_values else table[:, column]
    return table[:, 0], vectors


def read_sparameters(path, ports=(1, 2)):
    """Frequency and the 2x2 S-matrix per point from a wrdata of s_1_1 s_2_1 s_1_2 s_2_2.

    ports names the two ports of a deck with more than one block, for example (3, 4) for a wrdata
    of s_3_3 s_4_3 s_3_4 s_4_4.
    """
    first, second = ports
    names = [f"s_{first}_{first}", f"s_{second}_{first}", f"s_{first}_{second}", f"s_{second}_{second}"]
    frequency, vectors = read_wrdata(path, names)
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = vectors[names[0]]
    matrix[:, 1, 0] = vectors[names[1]]
    matrix[:, 0, 1] = vectors[names[2]]
    matrix[:, 1, 1] = vectors[names[3]]
    return frequency, matrix


def worst_of(figure_sets, least=()):
    """Worst value of each figure over several runs: the least for names in least, else the greatest."""
    figure_sets = list(figure_sets)
    if not figure_sets:
        raise MeasurementError("no runs to take the worst of")
    names = list(figure_sets[0])
    if any(list(figures) != names for figures in figure_sets):
        raise MeasurementError("the runs give different figures")
    pick = {name: (min if name in least else max) for name in names}
    return {name: pick[name](figures[name] for figures in figure_sets) for name in names}


def db(values):
    return 20 * np.log10(np.abs(values))


def print_figure(name, value, digits=5):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")
