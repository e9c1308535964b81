# ============================================================================
# p1db.py  input 1 dB compression point from the p1db bench
# ============================================================================
import re
import sys

import numpy as np

from .sdata import MeasurementError, print_figure, read_wrdata, run_folder

TONE_HZ = 2.4e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
LEAST_LEVELS = 4
STATES = 8
WORD_LINES = ("v(d45)", "v(d90)", "v(d180)")


def fundamental(time, values, frequency=TONE_HZ):
    """Peak amplitude of the tone over the whole periods of an evenly sampled record."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 16 or len(time) != len(values):
        raise MeasurementError("a record is too short")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise MeasurementError("a record is not evenly sampled")
    periods = int(np.floor((time[-1] - time[0]) * frequency + 1e-6))
    if periods < 4:
        raise MeasurementError("a record holds fewer than four periods")
    count = int(round(periods / frequency / np.mean(step)))
    window = slice(0, count)
    phasor = np.exp(-2j * np.pi * frequency * time[window])
    return float(2 * np.abs(np.mean(values[window] * phasor)))


def gain_db(source_amplitude, output_amplitude):
    """Transducer gain: power into the load over the available power of the source."""
    available = source_amplitude ** 2 / (8 * SOURCE_OHM)
    delivered = output_amplitude ** 2 / (2 * LOAD_OHM)
    return 10 * np.log10(delivered / available)


def compression_point(levels_dbm, gains_db):
    """Input level at which the gain has fallen 1 dB below its value at the lowest level."""
    order = np.argsort(levels_dbm)
    levels, gains = np.asarray(levels_dbm, dtype=float)[order], np.asarray(gains_db, dtype=float)[order]
    if len(levels) < LEAST_LEVELS:
        raise MeasurementError(f"{len(levels)} levels, at least {LEAST_LEVELS} are needed")
    if abs(gains[1] - gains[0]) > 0.1:
        raise MeasurementError("the two lowest levels are not in the linear region")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise MeasurementError(f"no 1 dB compression up to {levels[-1]:g} dBm")
    index = beyond[0]
    return float(np.interp(1.0, drop[index - 1:index + 1], levels[index - 1:index + 1]))


def highest_gain_state(folder):
    """The word whose small-signal gain at the tone is highest, from the bench's ac point of each word."""
    gains = []
    for state in range(STATES):
        frequency, vectors = read_wrdata(folder / f"gain_state{state}.txt", ["v(rfsrc)", "v(rfout)"])
        if len(frequency) != 1 or abs(frequency[0] - TONE_HZ) > 1.0:
            raise MeasurementError(f"gain_state{state}.txt: not one point at the tone")
        gains.append(float(np.abs(vectors["v(rfout)"][0] / vectors["v(rfsrc)"][0])))
    return int(np.argmax(gains))


def word_of(vectors, path):
    """The word that a record's driver inputs hold, bit45 the least significant bit."""
    word = 0
    for place, name in enumerate(WORD_LINES):
        values = vectors[name]
        high, low = values > 0.9 * np.max(np.abs(values)) - 1e-9, np.abs(values) < 1e-6
        if np.all(high) and np.max(values) > 1.0:
            word |= 1 << place
        elif not np.all(low):
            raise MeasurementError(f"{path.name}: {name} is neither high nor low")
    return word


def read_levels(folder, state=None):
    """Levels and gains of the records; each record must hold the given word."""
    levels, gains = [], []
    for path in sorted(folder.glob("p1db*.txt")):
        match = re.fullmatch(r"p1db(-?\d+(?:\.\d+)?)\.txt", path.name)
        if not match:
            raise MeasurementError(f"{path.name}: not a level's record")
        time, vectors = read_wrdata(path, ["v(rfsrc)", "v(rfout)", *WORD_LINES], complex_values=False)
        word = word_of(vectors, path)
        if state is not None and word != state:
            raise MeasurementError(f"{path.name}: word {word}, not the highest-gain state {state}")
        levels.append(float(match[1]))
        gains.append(gain_db(fundamental(time, vectors["v(rfsrc)"]), fundamental(time, vectors["v(rfout)"])))
    return np.array(levels), np.array(gains)


def main():
    try:
        folder = run_folder()
        state = highest_gain_state(folder)
        levels, gains = read_levels(folder, state)
        print_figure("state", state)
        print_figure("gain_small_db", float(gains[np.argmin(levels)]))
        print_figure("ip1db_dbm", compression_point(levels, gains))
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
