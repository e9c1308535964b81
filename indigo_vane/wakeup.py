# ============================================================================
# wakeup.py  wake-up time and phase mapping of the tone
# ============================================================================
import argparse
import sys

import numpy as np

from .phase import wrap_error
from .sdata import MeasurementError, print_figure, read_wrdata, run_folder

COLUMNS = ["v(rfsrc)", "v(rfin)", "v(rfout)", "v(vdd)", "v(en)", "v(bias_en)",
           "v(amp_on)", "v(d45)", "v(d90)", "v(d180)", "v(ready)"]
SWITCH_LINES = ["v(d45)", "v(d90)", "v(d180)"]

# each bench's record, the words applied after its release of en, and the
# power-down that must come ahead of the release
BENCHES = {
    "wakeup":    {"record": "wakeup.txt",    "words": (7, 1, 2), "power_down_s": 0.0},
    "wakeup_pd": {"record": "wakeup_pd.txt", "words": (7,),      "power_down_s": 300e-9},
}
RECORD = BENCHES["wakeup"]["record"]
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


def logic_threshold(vectors):
    threshold = 0.5 * float(np.median(vectors["v(vdd)"]))
    if threshold <= 0.1:
        raise MeasurementError("the supply is not up")
    return threshold


def release(time, vectors, words=BENCHES["wakeup"]["words"], power_down_s=0.0):
    """The release of en: its time, its end and the segments in which one word is applied.

    The release ends at the next fall of en or the end of the record. A segment runs from unmute or
    a word step on the switch lines to the next step or the end of the release. With power_down_s,
    the record must start awake (en and amp_on high) and en must be low for at least that long
    ahead of the release.
    """
    threshold = logic_threshold(vectors)
    rises = crossings(time, vectors["v(en)"], threshold, +1)
    falls = crossings(time, vectors["v(en)"], threshold, -1)
    if len(rises) != 1:
        raise MeasurementError(f"en rises {len(rises)} times, expected once")
    enable = float(rises[0])
    if power_down_s > 0:
        if not (vectors["v(en)"][0] > threshold and vectors["v(amp_on)"][0] > threshold):
            raise MeasurementError("the record does not start awake with en and amp_on high")
        earlier = falls[falls < enable]
        if len(earlier) == 0 or enable - earlier[-1] < power_down_s:
            raise MeasurementError(f"en is low for less than {power_down_s * 1e9:.0f} ns ahead of its "
                                   f"release at {enable * 1e9:.1f} ns")

    later = falls[falls > enable]
    end = float(later[0]) if len(later) else float(time[-1])
    unmutes = crossings(time, vectors["v(amp_on)"], threshold, +1)
    unmute = unmutes[(unmutes > enable) & (unmutes < end)]
    if len(unmute) == 0:
        raise MeasurementError(f"amp_on never rises after en at {enable * 1e9:.1f} ns")
    changes = np.sort(np.concatenate(
        [crossings(time, vectors[name], threshold, 0) for name in SWITCH_LINES]))
    moves = changes[(changes > unmute[0] + STEP_GROUP_S) & (changes < end)]
    steps = [float(moment) for index, moment in enumerate(moves)
             if index == 0 or moment - moves[index - 1] > STEP_GROUP_S]
    if len(steps) != len(words) - 1:
        raise MeasurementError(f"{len(steps)} word steps after en at {enable * 1e9:.1f} ns, "
                               f"expected {len(words) - 1}")
    starts = [float(unmute[0])] + steps
    return {"enable": enable, "end": end, "words": tuple(words),
            "segments": list(zip(starts, steps + [end]))}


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
    frequency, start, periods, grid = period_grid(time, source)
    period = 1.0 / frequency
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


def period_grid(time, source):
    """The source's frequency, first rising crossing, whole periods after it and a grid over them."""
    frequency, start = tone_frequency(time, source)
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - start) / period))
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    return frequency, start, periods, grid


def baseband(time, source, output):
    """The output's mean over each whole period of the source: the centre times and the means."""
    frequency, start, periods, grid = period_grid(time, source)
    means = np.mean(np.interp(grid, time, output).reshape(periods, POINTS_PER_PERIOD), axis=1)
    return start + (np.arange(periods) + 0.5) / frequency, means


def excursion(levels, start, end):
    """Largest departure of the output's baseband from ground between start and end, in volts."""
    centre, means = levels
    inside = (centre >= start) & (centre <= end)
    if not np.any(inside):
        raise MeasurementError(f"no whole period of the tone between {start * 1e9:.1f} and "
                               f"{end * 1e9:.1f} ns")
    return float(np.max(np.abs(means[inside])))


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
def outside_band(response, final):
    ratio = np.asarray(response) / final
    with np.errstate(divide="ignore"):
        gain_off = np.abs(20 * np.log10(np.abs(ratio))) > GAIN_BAND_DB
    phase_off = np.abs(wrap_error(np.degrees(np.angle(ratio)))) > PHASE_BAND_DEG
    return gain_off | phase_off


def settle_time(windows, start, end, final):
    """Centre of the last window from start to end that lies outside the band around final."""
    centre, _, last, response = windows
    chosen = (centre >= start) & (last <= end)
    outside = np.nonzero(outside_band(response[chosen], final))[0]
    if len(outside) == 0:
        raise MeasurementError(f"the output never leaves its settled band after {start * 1e9:.1f} ns")
    return float(centre[chosen][outside[-1]])


def mapping_error(finals, words):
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


def ready_margins(windows, release, finals, rises, falls):
    """Margins of ready against the output in one release, negative where ready is early or late.

    Returns the margins at each rise, at each fall, and the time from en to the first rise.

    A window is unsettled before unmute, across a word step, and wherever it lies outside the band
    of its segment. Each time ready rises it must follow the last unsettled window, and each time it
    falls it must come before the next one. An unsettled window while ready is high counts against
    the rise in the first half of that time and against the fall in the second. Where ready stays
    high to the end of the release, every unsettled window after the rise counts against the rise.
    """
    centre, first, last, response = windows
    enable, end, segments = release["enable"], release["end"], release["segments"]
    steady = np.zeros(len(centre), dtype=bool)
    for (start, stop), final in zip(segments, finals):
        within = (first >= start) & (last <= stop)
        steady[within] = ~outside_band(response[within], final)
    unsettled = centre[(centre >= enable) & (last <= end) & ~steady]

    rises = rises[(rises > enable) & (rises < end)]
    if len(rises) != len(segments):
        raise MeasurementError(f"ready rises {len(rises)} times after en at {enable * 1e9:.1f} ns, "
                               f"expected {len(segments)}, once after unmute and after each step")
    after_settled, ahead = [], []
    for rise in rises:
        later = falls[(falls > rise) & (falls < end)]
        fall = float(later[0]) if len(later) else end
        middle = 0.5 * (rise + fall) if len(later) else end
        before = unsettled[unsettled <= middle]
        if len(before) == 0:
            raise MeasurementError(f"no muted output between en and ready at {rise * 1e9:.1f} ns")
        after_settled.append(rise - float(before[-1]))
        after = unsettled[unsettled > middle]
        if len(after):
            ahead.append(float(after[0]) - fall)
    return after_settled, ahead, float(rises[0]) - enable


def distinct_times(time, vectors):
    """Drop rows that repeat the previous time stamp.

    After a breakpoint the simulator takes steps shorter than the 11 digits that wrdata prints, so
    a few rows share one time stamp. A time that goes back is an error.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if len(time) < 2 or np.any(steps < 0):
        raise MeasurementError("the time scale is not increasing")
    keep = np.concatenate([[True], steps > 0])
    return time[keep], {name: np.asarray(values)[keep] for name, values in vectors.items()}


def measure(time, vectors, words=BENCHES["wakeup"]["words"], power_down_s=0.0):
    time, vectors = distinct_times(time, vectors)
    found = release(time, vectors, words, power_down_s)
    windows = demodulate(time, vectors["v(rfsrc)"], vectors["v(rfout)"])
    record_end = float(windows[2][-1])
    threshold = logic_threshold(vectors)
    rises = crossings(time, vectors["v(ready)"], threshold, +1)
    falls = crossings(time, vectors["v(ready)"], threshold, -1)

    enable = found["enable"]
    segments = [(start, min(stop, record_end)) for start, stop in found["segments"]]
    found["segments"] = segments
    finals = [settled(windows, start, stop) for start, stop in segments]
    wake = settle_time(windows, enable, segments[0][1], finals[0]) - enable
    rise_margins, fall_margins, ready = ready_margins(windows, found, finals, rises, falls)
    print(f"wakeup: en at {enable * 1e9:.2f} ns, settled after {wake * 1e9:.2f} ns, ready after "
          f"{ready * 1e9:.2f} ns, ready follows the band by {min(rise_margins) * 1e9:.2f} ns or more",
          file=sys.stderr)
    figures = {
        "wake_ns": 1e9 * wake,
        "ready_ns": 1e9 * ready,
        "ready_after_settled_ns": 1e9 * min(rise_margins),
    }

    # rfout's own movement at unmute and at each fall of en, with the tone averaged out
    levels = baseband(time, vectors["v(rfsrc)"], vectors["v(rfout)"])
    figures["excursion_release_mv"] = 1e3 * excursion(levels, enable, found["end"])
    en_rises = crossings(time, vectors["v(en)"], threshold, +1)
    disables = []
    for fall in crossings(time, vectors["v(en)"], threshold, -1):
        later = en_rises[en_rises > fall]
        disables.append(excursion(levels, fall, float(later[0]) if len(later) else float(time[-1])))
    if disables:
        figures["excursion_disable_mv"] = 1e3 * max(disables)
    figures["excursion_mv"] = max(figures["excursion_release_mv"], figures.get("excursion_disable_mv", 0.0))
    if len(words) == 1:
        return figures

    switches = [settle_time(windows, start, stop, final) - start
                for (start, stop), final in zip(segments[1:], finals[1:])]
    if not fall_margins:
        raise MeasurementError("ready never falls ahead of a word step")
    figures.update({
        "ready_lead_ns": 1e9 * min(fall_margins),
        "switch_ns": 1e9 * max(switches),
        "map_err_deg": mapping_error(finals, words),
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indigo_vane.wakeup")
    parser.add_argument("bench", nargs="?", default="wakeup", choices=sorted(BENCHES),
                        help="the bench whose record is read (wakeup)")
    bench = BENCHES[parser.parse_args(argv).bench]

    # Floating-point faults are raised, not warned, because a warning echoes
    # a source line whose "name = value" would be read as a figure.
    try:
        with np.errstate(all="raise"):
            time, vectors = read_wrdata(run_folder() / bench["record"], COLUMNS, complex_values=False)
            figures = measure(time, vectors, bench["words"], bench["power_down_s"])
        for name, value in figures.items():
            print_figure(name, value)
    except (MeasurementError, FloatingPointError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
