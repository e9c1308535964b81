# ============================================================================
# stability.py  gain stage mu and band S-parameters
# ============================================================================
import math
import sys

import numpy as np

from .sdata import MeasurementError, db, read_wrdata, run_folder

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


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_sparams(path):
    """Frequency and the four S-parameters, at least two points in rising frequency."""
    frequency, sparams = read_wrdata(path, PORTS)
    if len(frequency) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency not increasing")
    return frequency, sparams


def check_span(path, frequency, start, stop):
    if frequency[0] > start * (1 + EDGE_TOLERANCE) or frequency[-1] < stop * (1 - EDGE_TOLERANCE):
        raise MeasurementError(f"{path}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {start:g} to {stop:g} Hz")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def edwards_sinsky_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu, the distance from the origin to the unstable region of the load plane."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(wide, band):
    frequency, s = wide
    mu = edwards_sinsky_mu(s["s_1_1"], s["s_2_1"], s["s_1_2"], s["s_2_2"])
    inside = (frequency >= MU_BAND_START_HZ * (1 - EDGE_TOLERANCE)) & (frequency <= MU_BAND_STOP_HZ * (1 + EDGE_TOLERANCE))
    if not np.any(inside):
        raise MeasurementError("no point between 1 and 10 GHz")

    band_frequency, b = band
    in_band = (band_frequency >= BAND_START_HZ * (1 - EDGE_TOLERANCE)) & (band_frequency <= BAND_STOP_HZ * (1 + EDGE_TOLERANCE))
    if not np.any(in_band):
        raise MeasurementError("no point between 2.3 and 2.5 GHz")

    return {
        "mu_min": float(np.min(mu)),
        "mu_10mhz": float(mu[0]),
        "mu_1to10ghz_min": float(np.min(mu[inside])),
        "amp_s21_db": float(np.min(db(b["s_2_1"][in_band]))),
        "amp_s11_db": float(np.max(db(b["s_1_1"][in_band]))),
        "amp_s22_db": float(np.max(db(b["s_2_2"][in_band]))),
    }


def main():
    try:
        directory = run_folder()
        wide_path, band_path = directory / WIDE_FILE, directory / BAND_FILE
        wide = read_sparams(wide_path)
        band = read_sparams(band_path)
        check_span(wide_path, wide[0], WIDE_START_HZ, WIDE_STOP_HZ)
        check_span(band_path, band[0], BAND_START_HZ, BAND_STOP_HZ)
        result = figures(wide, band)
        for name, value in result.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    # mu to five decimals, since its margin at 10 MHz is a few hundredths
    for name in ("mu_min", "mu_10mhz", "mu_1to10ghz_min"):
        print(f"{name} = {result[name]:.5f}")
    for name in ("amp_s21_db", "amp_s11_db", "amp_s22_db"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
