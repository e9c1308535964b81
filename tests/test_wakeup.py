# ============================================================================
# test_wakeup.py  wake-up demodulation against known answers
# ============================================================================
import shutil

import numpy as np
import pytest

from indigo_vane import wakeup
from indigo_vane.sdata import MeasurementError

FREQUENCY = 2.4e9
VDD = 1.8
SOURCE_AMPLITUDE = 0.0632
ENABLES = (10e-9, 540e-9)
UNMUTES = (40e-9, 560e-9)
DROP = 470e-9
STEPS = (250e-9, 360e-9)
END = 700e-9
MUTE = 0.03
DIP = 0.01
BASE_LAG_DEG = 123.0
READY_DELAY = 60e-9
READY_LEAD = 20e-9
WORDS = (7, 1, 2, 7)


def time_scale(end=END):
    """Uneven steps of 6 to 12 ps, as a transient writes them."""
    steps = np.random.default_rng(7).uniform(6e-12, 12e-12, int(end / 6e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


def logic_ramp(time, moments, levels):
    """A logic line at levels[0] that moves to levels[k] at moments[k - 1], with 100 ps edges."""
    values = np.full(len(time), VDD * levels[0])
    for moment, before, after in zip(moments, levels, levels[1:]):
        share = np.clip((time - moment) / 100e-12, 0.0, 1.0)
        values += VDD * (after - before) * share
    return values


def settling(time, moment, floor, time_constant):
    return 1 - (1 - floor) * np.exp(-np.clip(time - moment, 0, None) / time_constant)


def gain_of(wake_constants=(10e-9, 10e-9), switch_constants=(5e-9, 5e-9)):
    """Muted with en low or before unmute, settling after each unmute, dipping at each step."""
    def gain(time):
        values = np.full(len(time), MUTE)
        first = (time >= UNMUTES[0]) & (time < DROP)
        values = np.where(first, settling(time, UNMUTES[0], MUTE, wake_constants[0]), values)
        for step, constant in zip(STEPS, switch_constants):
            dipped = (time >= step) & (time < DROP)
            values = np.where(dipped, values * settling(time, step, DIP, constant), values)
        second = time >= UNMUTES[1]
        return np.where(second, settling(time, UNMUTES[1], MUTE, wake_constants[1]), values)
    return gain


def lag_of(errors_deg=(0.0, 0.0, 0.0, 0.0), words=WORDS, sign=1.0):
    """Lag of each applied word, 45 degrees a word step plus its own error."""
    moments = (0.0, *STEPS, ENABLES[1])

    def lag(time):
        values = np.zeros(len(time))
        for moment, word, error in zip(moments, words, errors_deg):
            values = np.where(time >= moment, BASE_LAG_DEG + sign * (45.0 * word + error), values)
        return values
    return lag


def ready_line(time, delay=READY_DELAY, lead=READY_LEAD, skip_step=None):
    """ready rising delay after each unmute and step, falling lead ahead of each step and with en."""
    moments, levels = [], [0]
    for index, step in enumerate(STEPS):
        start = UNMUTES[0] if index == 0 else STEPS[index - 1]
        if index != skip_step:
            moments.append(start + delay)
            levels.append(1)
        moments.append(step - lead)
        levels.append(0)
    moments += [STEPS[-1] + delay, DROP + 0.5e-9, UNMUTES[1] + delay]
    levels += [1, 0, 1]
    order = np.argsort(moments, kind="stable")
    moments = [moments[k] for k in order]
    levels = [levels[0]] + [levels[1 + k] for k in order]
    return logic_ramp(time, moments, levels)


def record(time, gain, lag, words=WORDS, ready=None):
    """Bench columns for an output of S21 = gain(t) at a lag of lag(t) degrees."""
    angle = 2 * np.pi * FREQUENCY * time
    source = SOURCE_AMPLITUDE * np.sin(angle)
    output = 0.5 * SOURCE_AMPLITUDE * gain(time) * np.sin(angle - np.radians(lag(time)))
    moments = [UNMUTES[0], *STEPS, DROP + 0.3e-9, UNMUTES[1]]
    applied = [0, *words[:3], 0, words[3]]
    switch = [[(word >> bit) & 1 for word in applied] for bit in range(3)]
    return {
        "v(rfsrc)": source,
        "v(rfin)": 0.5 * source,
        "v(rfout)": output,
        "v(vdd)": np.full(len(time), VDD),
        "v(en)": logic_ramp(time, [ENABLES[0], DROP, ENABLES[1]], [0, 1, 0, 1]),
        "v(bias_en)": logic_ramp(time, [ENABLES[0] + 20e-9, DROP, ENABLES[1] + 10e-9], [0, 1, 0, 1]),
        "v(amp_on)": logic_ramp(time, [UNMUTES[0], DROP + 0.3e-9, UNMUTES[1]], [0, 1, 0, 1]),
        "v(d45)": logic_ramp(time, moments, switch[0]),
        "v(d90)": logic_ramp(time, moments, switch[1]),
        "v(d180)": logic_ramp(time, moments, switch[2]),
        "v(ready)": ready_line(time) if ready is None else ready,
    }


def write_record(folder, time, vectors, names=wakeup.COLUMNS):
    columns = [time] + [vectors[name] for name in names]
    rows = [" time " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / wakeup.RECORD).write_text("\n".join(rows) + "\n")


def settle_ns(time_constant, floor):
    """Time for exp settling from floor to come within 0.5 dB of 1."""
    edge = 1 - 10 ** (-wakeup.GAIN_BAND_DB / 20)
    return 1e9 * time_constant * np.log((1 - floor) / edge)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = wakeup.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


@pytest.fixture(scope="module")
def time():
    return time_scale()


# ----------------------------------------------------------------------------
# Demodulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("output_share, lag_deg, gain_db", [(0.5, 30.0, 0.0), (1.0, -60.0, 6.0206)])
def test_demodulate_known_gain_and_phase(output_share, lag_deg, gain_db):
    time = time_scale(100e-9)
    angle = 2 * np.pi * FREQUENCY * time
    source = SOURCE_AMPLITUDE * np.sin(angle)
    output = output_share * SOURCE_AMPLITUDE * np.sin(angle - np.radians(lag_deg)) + 0.01
    _, _, _, response = wakeup.demodulate(time, source, output)
    assert np.max(np.abs(20 * np.log10(np.abs(response)) - gain_db)) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(response)) + lag_deg)) < 0.1


# ----------------------------------------------------------------------------
# Wake-up and switching time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("constants, release", [((20e-9, 10e-9), 0), ((10e-9, 15e-9), 1)])
def test_wake_takes_worse_release(time, constants, release):
    figures = wakeup.measure(time, record(time, gain_of(wake_constants=constants), lag_of()))
    expected = 1e9 * (UNMUTES[release] - ENABLES[release]) + settle_ns(constants[release], MUTE)
    assert figures["wake_ns"] == pytest.approx(expected, abs=1.0)


def test_wake_follows_phase_offset(time):
    lag = lag_of()
    offset = lambda moment: lag(moment) + np.where(moment < 90e-9, 10.0, 0.0)
    figures = wakeup.measure(time, record(time, gain_of(wake_constants=(1e-9, 1e-9)), offset))
    assert figures["wake_ns"] == pytest.approx(80.0, abs=1.0)


def test_phase_inside_band_is_settled(time):
    lag = lag_of()
    offset = lambda moment: lag(moment) + np.where(moment < 120e-9, 1.5, 0.0)
    figures = wakeup.measure(time, record(time, gain_of(), offset))
    assert figures["wake_ns"] == pytest.approx(30.0 + settle_ns(10e-9, MUTE), abs=1.0)


@pytest.mark.parametrize("constants, step", [((8e-9, 4e-9), 0), ((4e-9, 12e-9), 1)])
def test_switching_takes_worse_step(time, constants, step):
    figures = wakeup.measure(time, record(time, gain_of(switch_constants=constants), lag_of()))
    assert figures["switch_ns"] == pytest.approx(settle_ns(constants[step], DIP), abs=1.0)


# ----------------------------------------------------------------------------
# ready against the output
# ----------------------------------------------------------------------------
def test_ready_after_settling_and_ahead_of_steps(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of()))
    half_window = 0.5e9 * wakeup.WINDOW_PERIODS / FREQUENCY
    assert figures["ready_after_settled_ns"] == pytest.approx(
        1e9 * READY_DELAY - settle_ns(10e-9, MUTE), abs=1.0)
    assert figures["ready_lead_ns"] == pytest.approx(1e9 * READY_LEAD - half_window, abs=0.5)
    assert figures["ready_ns"] == pytest.approx(1e9 * (UNMUTES[0] - ENABLES[0] + READY_DELAY),
                                                abs=0.5)


def test_early_ready_gives_negative_margin(time):
    ready = ready_line(time, delay=20e-9)
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))
    assert figures["ready_after_settled_ns"] == pytest.approx(20.0 - settle_ns(10e-9, MUTE), abs=1.0)
    assert figures["ready_lead_ns"] > 15.0


def test_late_fall_gives_negative_margin(time):
    ready = ready_line(time, lead=-10e-9)
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))
    assert figures["ready_lead_ns"] == pytest.approx(-10.8, abs=0.5)
    assert figures["ready_after_settled_ns"] > 25.0


def test_ready_missing_after_a_step_fails(time):
    ready = ready_line(time, skip_step=1)
    with pytest.raises(MeasurementError, match="ready rises"):
        wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))


# ----------------------------------------------------------------------------
# Word mapping
# ----------------------------------------------------------------------------
def settled_lags(errors_deg=(0.0, 0.0, 0.0), words=(7, 1, 2), sign=1.0):
    lags = [BASE_LAG_DEG + sign * (45.0 * word + error) for word, error in zip(words, errors_deg)]
    return [0.8 * np.exp(-1j * np.radians(lag)) for lag in lags]


@pytest.mark.parametrize("errors_deg, expected", [
    ((0.0, 0.0, 0.0), 0.0),
    ((0.0, 10.0, 0.0), 10.0),
    ((0.0, 15.0, 20.0), 15.0),
    ((0.0, 5.0, 20.0), 15.0),
])
def test_mapping_error_known(errors_deg, expected):
    error = wakeup.mapping_error(settled_lags(errors_deg), (7, 1, 2))
    assert error == pytest.approx(expected, abs=1e-9)


def test_mapping_error_leading_states_fail():
    error = wakeup.mapping_error(settled_lags(sign=-1.0), (7, 1, 2))
    assert error == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("seen_words, expected", [((7, 2, 1), 90.0), ((7, 4, 2), 135.0)])
def test_mapping_error_swapped_lines_fail(seen_words, expected):
    error = wakeup.mapping_error(settled_lags(words=seen_words), (7, 1, 2))
    assert error == pytest.approx(expected, abs=1e-9)
    assert error > 22.5


def test_mapping_from_record(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of((0.0, 10.0, 0.0, 0.0))))
    assert figures["map_err_deg"] == pytest.approx(10.0, abs=0.05)


def test_mapping_from_record_with_swapped_lines(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(words=(7, 2, 1, 7))))
    assert figures["map_err_deg"] == pytest.approx(90.0, abs=0.05)


# ----------------------------------------------------------------------------
# Record as the bench writes it
# ----------------------------------------------------------------------------
def test_record_through_main(tmp_path, monkeypatch, capsys, time):
    write_record(tmp_path, time, record(time, gain_of(), lag_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert set(figures) == {"wake_ns", "ready_ns", "ready_after_settled_ns", "ready_lead_ns",
                            "switch_ns", "map_err_deg"}
    assert figures["wake_ns"] == pytest.approx(30.0 + settle_ns(10e-9, MUTE), abs=1.0)


def test_repeated_time_stamps_are_read(time):
    vectors = record(time, gain_of(), lag_of())
    repeat = np.sort(np.random.default_rng(3).choice(len(time), 50, replace=False))
    doubled = np.sort(np.concatenate([np.arange(len(time)), repeat]))
    figures = wakeup.measure(time[doubled], {name: values[doubled] for name, values in vectors.items()})
    assert figures["wake_ns"] == pytest.approx(30.0 + settle_ns(10e-9, MUTE), abs=1.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


@pytest.mark.parametrize("case", ["wakeup_garbled.txt", "wakeup_columns.txt"])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, cases, case):
    shutil.copy(cases / case, tmp_path / wakeup.RECORD)
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_time_going_back_fails(time):
    vectors = record(time, gain_of(), lag_of())
    swapped = time.copy()
    swapped[1000], swapped[1001] = swapped[1001], swapped[1000]
    with pytest.raises(MeasurementError, match="not increasing"):
        wakeup.measure(swapped, vectors)


def test_single_release_fails(time):
    vectors = record(time, gain_of(), lag_of())
    vectors["v(en)"] = logic_ramp(time, [ENABLES[0]], [0, 1])
    with pytest.raises(MeasurementError, match="en rises"):
        wakeup.measure(time, vectors)


def test_one_word_step_fails(time):
    vectors = record(time, gain_of(), lag_of(words=(7, 1, 1, 7)), words=(7, 1, 1, 7))
    with pytest.raises(MeasurementError, match="word steps"):
        wakeup.measure(time, vectors)


def test_output_that_never_leaves_band_fails(time):
    vectors = record(time, lambda moment: np.ones(len(moment)), lag_of())
    with pytest.raises(MeasurementError):
        wakeup.measure(time, vectors)


def test_truncated_record_fails(time):
    vectors = record(time, gain_of(), lag_of())
    short = time < UNMUTES[1] + 50e-9
    with pytest.raises(MeasurementError):
        wakeup.measure(time[short], {name: values[short] for name, values in vectors.items()})


def test_silent_output_fails(tmp_path, monkeypatch, capsys, time):
    write_record(tmp_path, time, record(time, lambda moment: np.zeros(len(moment)), lag_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
