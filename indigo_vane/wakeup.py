# ============================================================================
# wakeup.py  wake-up time and phase mapping of the tone
# ============================================================================
import sys

import numpy as np

from .phase import wrap_error
from .sdata import MeasurementError, print_figure, read_wrdata, run_folder

RECORD = "wakeup.txt"
COLUMNS = ["v(rfsrc)", "v(rfin)", "v(rfout)", "v(vdd)", "v(en)", "v(bias_en)",
           "v(amp_on)", "v(d45)", "v(d90)", "v(d180)", "v(ready)"]
SWITCH_LINES = ["v(d45)", "v(d90)", "v(d180)"]

# words in the order the bench applies them
WORDS = (7, 1, 2)
STEP_DEG = 45.0

GAIN_BAND_DB = 0.5
PHASE_BAND_DEG = 2.0

POINTS_PER_PERIOD = 32
WINDOW_PERIODS = 4
SETTLED_S = 50e-9
LEAST_HOLD_S = 100e-9
STEP_GROUP_S = 5e-9
LEAST_PERIODS = 100


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------
def crossings(time, values, threshold, direction):
    """Times at which values cross threshold, +1 rising, -1 falling, 0 either way."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    before, after = values[change], values[change + 1]
    share = (threshold - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def word_steps(time, vectors):
    """Times of enable, of unmute and of each word step on the switch lines after unmute."""
    threshold = 0.5 * float(np.median(vectors["v(vdd)"]))
    if threshold <= 0.1:
        raise MeasurementError("the supply is not up")
    enable = crossings(time, vectors["v(en)"], threshold, +1)
    if len(enable) != 1:
        raise MeasurementError(f"en rises {len(enable)} times, expected once")
    unmute = crossings(time, vectors["v(amp_on)"], threshold, +1)
    unmute = unmute[unmute > enable[0]]
    if len(unmute) == 0:
        raise MeasurementError("amp_on never rises after en")

    changes = np.sort(np.concatenate(
        [crossings(time, vectors[name], threshold, 0) for name in SWITCH_LINES]))
    changes = changes[changes > unmute[0] + STEP_GROUP_S]
    steps = [float(moment) for index, moment in enumerate(changes)
             if index == 0 or moment - changes[index - 1] > STEP_GROUP_S]
    if len(steps) != len(WORDS) - 1:
        raise MeasurementError(f"{len(steps)} word steps after unmute, expected {len(WORDS) - 1}")
    return float(enable[0]), float(unmute[0]), steps


# ----------------------------------------------------------------------------
# Demodulation
# ----------------------------------------------------------------------------
def tone_frequency(time, source):
    """Frequency of the source from its rising zero crossings."""
    rising = crossings(time, source, 0.0, +1)
    if len(rising) < LEAST_PERIODS:
        raise MeasurementError(f"{len(rising)} periods of the source, at least {LEAST_PERIODS} are needed")
    return (len(rising) - 1) / (rising[-1] - rising[0]), float(rising[0])


def demodulate(time, source, output):
    """S21 over sliding windows of whole periods, each against the source's own phasor.

    Returns the centre time, start and end of every window and its S21 (twice the output over the
    open-circuit source voltage, as for 50 ohm at both ports).
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time scale is not increasing")
    frequency, start = tone_frequency(time, source)
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - start) / period))
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    phasor = np.exp(-2j * np.pi * frequency * grid)

    def per_period(values):
        mixed = np.interp(grid, time, values) * phasor
        return np.sum(mixed.reshape(periods, POINTS_PER_PERIOD), axis=1)

    source_sum, output_sum = per_period(source), per_period(output)

    kernel = np.ones(WINDOW_PERIODS)
    source_window = np.convolve(source_sum, kernel, mode="valid")
    output_window = np.convolve(output_sum, kernel, mode="valid")
    if np.any(np.abs(source_window) == 0):
        raise MeasurementError("the source is silent in a window")
    first = start + np.arange(len(source_window)) * period
    last = first + WINDOW_PERIODS * period
    return 0.5 * (first + last), first, last, 2.0 * output_window / source_window


def settled(windows, start, end):
    """Mean S21 over the windows in the last SETTLED_S of a word applied from start to end."""
    _, first, last, response = windows
    if end - start < LEAST_HOLD_S:
        raise MeasurementError(f"a word is held {(end - start) * 1e9:.1f} ns, "
                               f"at least {LEAST_HOLD_S * 1e9:.0f} ns are needed")
    inside = (first >= end - SETTLED_S) & (last <= end)
    final = complex(np.mean(response[inside]))
    if not abs(final) > 0:
        raise MeasurementError(f"no tone at the output before {end * 1e9:.1f} ns")
    return final


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def wake_time(windows, enable, step, final):
    """Time from enable to the last window, before the step, outside the band around final."""
    centre, _, last, response = windows
    chosen = (centre >= enable) & (last <= step)
    ratio = response[chosen] / final
    with np.errstate(divide="ignore"):
        gain_off = np.abs(20 * np.log10(np.abs(ratio))) > GAIN_BAND_DB
    phase_off = np.abs(wrap_error(np.degrees(np.angle(ratio)))) > PHASE_BAND_DEG
    outside = np.nonzero(gain_off | phase_off)[0]
    if len(outside) == 0:
        raise MeasurementError("the output never leaves its settled band after en")
    return float(centre[chosen][outside[-1]] - enable)


def mapping_error(finals, words=WORDS):
    """Worst error of each settled step's relative phase against 45 degrees a word step.

    A word that lags more has a larger relative phase: -(arg S21(new) - arg S21(old)).
    """
    if len(finals) != len(words):
        raise MeasurementError(f"{len(finals)} settled values for {len(words)} words")
    errors = []
    for (old, new), (old_word, new_word) in zip(zip(finals, finals[1:]), zip(words, words[1:])):
        step = -np.degrees(np.angle(new / old))
        errors.append(abs(float(wrap_error(step - STEP_DEG * (new_word - old_word)))))
    return max(errors)


def measure(time, vectors):
    enable, unmute, steps = word_steps(time, vectors)
    windows = demodulate(time, vectors["v(rfsrc)"], vectors["v(rfout)"])
    starts = [unmute] + steps
    ends = steps + [float(windows[2][-1])]
    finals = [settled(windows, start, end) for start, end in zip(starts, ends)]
    return {
        "wake_ns": 1e9 * wake_time(windows, enable, steps[0], finals[0]),
        "map_err_deg": mapping_error(finals),
    }


def main():
    # Floating-point faults are raised, not warned, because a warning echoes
    # a source line whose "name = value" would be read as a figure.
    try:
        with np.errstate(all="raise"):
            time, vectors = read_wrdata(run_folder() / RECORD, COLUMNS, complex_values=False)
            figures = measure(time, vectors)
        for name, value in figures.items():
            print_figure(name, value)
    except (MeasurementError, FloatingPointError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
