# ============================================================================
# stability.py  gain stage mu and band S-parameters
# ============================================================================
import math
import os
import sys

import numpy as np

PORTS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
WIDE_FILE = "stability_wide.txt"
BAND_FILE = "stability_band.txt"

WIDE_START_HZ = 10e6
WIDE_STOP_HZ = 20e9
BAND_START_HZ = 2.3e9
BAND_STOP_HZ = 2.5e9
MU_BAND_START_HZ = 1e9
MU_BAND_STOP_HZ = 10e9
EDGE_TOLERANCE = 1e-3


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_sparams(path):
    """Frequency and the four S-parameters from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")

    header = lines[0]
    expected = ["frequency"] + [name for name in PORTS for _ in range(2)]
    if header != expected:
        raise DataError(f"{path}: header {header} is not {expected}")

    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise DataError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: value not finite")

    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency not increasing")
    sparams = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(PORTS)}
    return frequency, sparams


def check_span(path, frequency, start, stop):
    if frequency[0] > start * (1 + EDGE_TOLERANCE) or frequency[-1] < stop * (1 - EDGE_TOLERANCE):
        raise DataError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {start:g} to {stop:g} Hz")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def edwards_sinsky_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu, the distance from the origin to the unstable region of the load plane."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


def figures(wide, band):
    frequency, s = wide
    mu = edwards_sinsky_mu(s["s_1_1"], s["s_2_1"], s["s_1_2"], s["s_2_2"])
    inside = (frequency >= MU_BAND_START_HZ * (1 - EDGE_TOLERANCE)) & (frequency <= MU_BAND_STOP_HZ * (1 + EDGE_TOLERANCE))
    if not np.any(inside):
        raise DataError("no point between 1 and 10 GHz")

    band_frequency, b = band
    in_band = (band_frequency >= BAND_START_HZ * (1 - EDGE_TOLERANCE)) & (band_frequency <= BAND_STOP_HZ * (1 + EDGE_TOLERANCE))
    if not np.any(in_band):
        raise DataError("no point between 2.3 and 2.5 GHz")

    return {
        "mu_min": float(np.min(mu)),
        "mu_10mhz": float(mu[0]),
        "mu_1to10ghz_min": float(np.min(mu[inside])),
        "amp_s21_db": float(np.min(db(b["s_2_1"][in_band]))),
        "amp_s11_db": float(np.max(db(b["s_1_1"][in_band]))),
        "amp_s22_db": float(np.max(db(b["s_2_2"][in_band]))),
    }


def main(directory):
    wide_path = os.path.join(directory, WIDE_FILE)
    band_path = os.path.join(directory, BAND_FILE)
    wide = read_sparams(wide_path)
    band = read_sparams(band_path)
    check_span(wide_path, wide[0], WIDE_START_HZ, WIDE_STOP_HZ)
    check_span(band_path, band[0], BAND_START_HZ, BAND_STOP_HZ)

    result = figures(wide, band)
    for name, value in result.items():
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
    print(f"mu_min = {result['mu_min']:.5f}")
    print(f"mu_10mhz = {result['mu_10mhz']:.5f}")
    print(f"mu_1to10ghz_min = {result['mu_1to10ghz_min']:.5f}")
    print(f"amp_s21_db = {result['amp_s21_db']:.3f}")
    print(f"amp_s11_db = {result['amp_s11_db']:.3f}")
    print(f"amp_s22_db = {result['amp_s22_db']:.3f}")
    return 0


if __name__ == "__main__":
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("stability: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(directory))
    except DataError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
