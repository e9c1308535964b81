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
MUTE = 0.03
DIP = 0.01
BASE_LAG_DEG = 123.0
READY_DELAY = 60e-9
READY_LEAD = 20e-9

# wakeup: en released with word 7, then steps to 1 and 2 while ready
ENABLE = 10e-9
UNMUTE = 40e-9
STEPS = (250e-9, 360e-9)
END = 470e-9
WORDS = (7, 1, 2)

# wakeup_pd: awake with word 2, en dropped, held low, released with word 7
DROP = 20e-9
HOLD = 200e-9
POWER_DOWN = 150e-9
ENABLE_PD = DROP + HOLD
UNMUTE_PD = ENABLE_PD + 30e-9
END_PD = UNMUTE_PD + 160e-9
PD_FIGURES = {"wake_ns", "ready_ns", "ready_after_settled_ns", "excursion_release_mv",
              "excursion_disable_mv", "excursion_mv"}

# rfout's baseband: a bump after unmute and one after en falls at the end
BUMP_WIDTH = 5e-9
DISABLE = END
END_DISABLE = END + 60e-9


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


def settle_ns(time_constant, floor):
    """Time for exp settling from floor to come within 0.5 dB of 1."""
    edge = 1 - 10 ** (-wakeup.GAIN_BAND_DB / 20)
    return 1e9 * time_constant * np.log((1 - floor) / edge)


def switch_lines(time, moments, words):
    """d45, d90 and d180 for words[k] applied from moments[k - 1], 0 before the first moment."""
    lines = {}
    for bit, name in enumerate(["v(d45)", "v(d90)", "v(d180)"]):
        lines[name] = logic_ramp(time, moments, [0] + [(word >> bit) & 1 for word in words])
    return lines


def tone(time, gain, lag):
    """Source and output columns for an output of S21 = gain(t) at a lag of lag(t) degrees."""
    angle = 2 * np.pi * FREQUENCY * time
    source = SOURCE_AMPLITUDE * np.sin(angle)
    output = 0.5 * SOURCE_AMPLITUDE * gain(time) * np.sin(angle - np.radians(lag(time)))
    return {"v(rfsrc)": source, "v(rfin)": 0.5 * source, "v(rfout)": output,
            "v(vdd)": np.full(len(time), VDD)}


def word_lag(moments, words, errors_deg=None, sign=1.0):
    """Lag of words[k] from moments[k], 45 degrees a word step plus its own error."""
    errors_deg = errors_deg or [0.0] * len(words)

    def lag(time):
        values = np.zeros(len(time))
        for moment, word, error in zip(moments, words, errors_deg):
            values = np.where(time >= moment, BASE_LAG_DEG + sign * (45.0 * word + error), values)
        return values
    return lag


# ----------------------------------------------------------------------------
# Records of the wakeup bench
# ----------------------------------------------------------------------------
def gain_of(wake_constant=10e-9, switch_constants=(5e-9, 5e-9)):
    """Muted until unmute, settling after it, dipping at each step."""
    def gain(time):
        values = np.where(time >= UNMUTE, settling(time, UNMUTE, MUTE, wake_constant), MUTE)
        for step, constant in zip(STEPS, switch_constants):
            values = np.where(time >= step, values * settling(time, step, DIP, constant), values)
        return values
    return gain


def lag_of(errors_deg=None, words=WORDS, sign=1.0):
    return word_lag((0.0, *STEPS), words, errors_deg, sign)


def ready_line(time, delays=(READY_DELAY,) * 3, leads=(READY_LEAD,) * 2, skip_step=None):
    """ready rising a delay after unmute and each step, and falling a lead ahead of each step."""
    starts = (UNMUTE, *STEPS)
    moments, levels = [], [0]
    for index, (start, delay) in enumerate(zip(starts, delays)):
        if index == 0 or index - 1 != skip_step:
            moments.append(start + delay)
            levels.append(1)
        if index < len(STEPS):
            moments.append(STEPS[index] - leads[index])
            levels.append(0)
    order = np.argsort(moments, kind="stable")
    return logic_ramp(time, [moments[k] for k in order], [0] + [levels[1 + k] for k in order])


def record(time, gain, lag, words=WORDS, ready=None):
    vectors = tone(time, gain, lag)
    vectors.update({
        "v(en)": logic_ramp(time, [ENABLE], [0, 1]),
        "v(bias_en)": logic_ramp(time, [ENABLE + 20e-9], [0, 1]),
        "v(amp_on)": logic_ramp(time, [UNMUTE], [0, 1]),
        "v(ready)": ready_line(time) if ready is None else ready,
    })
    vectors.update(switch_lines(time, [UNMUTE, *STEPS], words))
    return vectors


# ----------------------------------------------------------------------------
# Records of the wakeup_pd bench
# ----------------------------------------------------------------------------
def pd_gain_of(wake_constant=10e-9, glitch=None):
    """Settled before en falls, muted after it, settling after the next unmute."""
    def gain(time):
        values = np.where(time < DROP, 1.0, MUTE)
        values = np.where(time >= UNMUTE_PD, settling(time, UNMUTE_PD, MUTE, wake_constant), values)
        if glitch is not None:
            values = np.where((time >= glitch) & (time < glitch + 5e-9), 0.5, values)
        return values
    return gain


def pd_record(time, gain, enable=ENABLE_PD, ready_delay=READY_DELAY, awake=True):
    lag = word_lag((0.0, UNMUTE_PD), (2, 7))
    vectors = tone(time, gain, lag)
    start = 1 if awake else 0
    vectors.update({
        "v(en)": logic_ramp(time, [DROP, enable], [start, 0, 1]),
        "v(bias_en)": logic_ramp(time, [DROP + 0.3e-9, enable + 20e-9], [start, 0, 1]),
        "v(amp_on)": logic_ramp(time, [DROP + 0.3e-9, UNMUTE_PD], [start, 0, 1]),
        "v(ready)": logic_ramp(time, [DROP + 0.3e-9, UNMUTE_PD + ready_delay], [start, 0, 1]),
    })
    vectors.update(switch_lines(time, [0.0, DROP + 0.3e-9, UNMUTE_PD], (2, 0, 7)))
    return vectors


# ----------------------------------------------------------------------------
# Files and main
# ----------------------------------------------------------------------------
def write_record(path, time, vectors, names=wakeup.COLUMNS):
    columns = [time] + [vectors[name] for name in names]
    rows = [" time " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def run_main(folder, monkeypatch, capsys, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = wakeup.main(list(argv))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


@pytest.fixture(scope="module")
def time():
    return time_scale()


@pytest.fixture(scope="module")
def pd_time():
    return time_scale(END_PD)


def pd_measure(time, vectors):
    return wakeup.measure(time, vectors, (7,), POWER_DOWN)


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
@pytest.mark.parametrize("constant", [10e-9, 20e-9])
def test_wake_time_known(time, constant):
    figures = wakeup.measure(time, record(time, gain_of(wake_constant=constant), lag_of()))
    expected = 1e9 * (UNMUTE - ENABLE) + settle_ns(constant, MUTE)
    assert figures["wake_ns"] == pytest.approx(expected, abs=1.0)


def test_wake_follows_phase_offset(time):
    lag = lag_of()
    offset = lambda moment: lag(moment) + np.where(moment < 90e-9, 10.0, 0.0)
    figures = wakeup.measure(time, record(time, gain_of(wake_constant=1e-9), offset))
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
    assert figures["ready_ns"] == pytest.approx(1e9 * (UNMUTE - ENABLE + READY_DELAY), abs=0.5)


@pytest.mark.parametrize("delays, expected_ns", [
    ((60e-9, 40e-9, 50e-9), 40.0 - settle_ns(5e-9, DIP)),
    ((40e-9, 60e-9, 60e-9), 40.0 - settle_ns(10e-9, MUTE)),
])
def test_ready_takes_least_margin_of_its_rises(time, delays, expected_ns):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready_line(time, delays=delays)))
    assert figures["ready_after_settled_ns"] == pytest.approx(expected_ns, abs=1.0)


@pytest.mark.parametrize("leads, expected_ns", [((20e-9, 12e-9), 12.0), ((12e-9, 20e-9), 12.0)])
def test_ready_takes_least_lead_of_its_falls(time, leads, expected_ns):
    half_window = 0.5e9 * wakeup.WINDOW_PERIODS / FREQUENCY
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready_line(time, leads=leads)))
    assert figures["ready_lead_ns"] == pytest.approx(expected_ns - half_window, abs=0.5)


def test_early_ready_gives_negative_margin(time):
    ready = ready_line(time, delays=(20e-9, 60e-9, 60e-9))
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))
    assert figures["ready_after_settled_ns"] == pytest.approx(20.0 - settle_ns(10e-9, MUTE), abs=1.0)
    assert figures["ready_lead_ns"] > 15.0


def test_late_fall_gives_negative_margin(time):
    ready = ready_line(time, leads=(20e-9, -10e-9))
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))
    assert figures["ready_lead_ns"] == pytest.approx(-10.8, abs=0.5)
    assert figures["ready_after_settled_ns"] > 25.0


def test_ready_missing_after_a_step_fails(time):
    ready = ready_line(time, skip_step=1)
    with pytest.raises(MeasurementError, match="ready rises"):
        wakeup.measure(time, record(time, gain_of(), lag_of(), ready=ready))


# ----------------------------------------------------------------------------
# Excursion of rfout at unmute and at en falling
# ----------------------------------------------------------------------------
def bumped(time, vectors, bumps):
    """The record with Gaussian bumps of (height, centre) added to rfout."""
    vectors = dict(vectors)
    for height, centre in bumps:
        vectors["v(rfout)"] = vectors["v(rfout)"] + height * np.exp(-((time - centre) / BUMP_WIDTH) ** 2)
    return vectors


def disable_record(time, bumps):
    vectors = record(time, gain_of(), lag_of())
    vectors["v(en)"] = logic_ramp(time, [ENABLE, DISABLE], [0, 1, 0])
    return bumped(time, vectors, bumps)


@pytest.fixture(scope="module")
def disable_time():
    return time_scale(END_DISABLE)


@pytest.mark.parametrize("height", [0.12, -0.06])
def test_unmute_excursion_known(time, height):
    vectors = bumped(time, record(time, gain_of(), lag_of()), [(height, UNMUTE + 20e-9)])
    figures = wakeup.measure(time, vectors)
    assert figures["excursion_release_mv"] == pytest.approx(1e3 * abs(height), rel=0.02)
    assert figures["excursion_mv"] == figures["excursion_release_mv"]
    assert "excursion_disable_mv" not in figures


def test_tone_alone_gives_no_excursion(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of()))
    assert figures["excursion_mv"] < 1.0


@pytest.mark.parametrize("release, disable", [(0.02, 0.05), (0.05, 0.02)])
def test_excursion_takes_worse_of_release_and_disable(disable_time, release, disable):
    bumps = [(release, UNMUTE + 20e-9), (-disable, DISABLE + 20e-9)]
    figures = wakeup.measure(disable_time, disable_record(disable_time, bumps))
    assert figures["excursion_release_mv"] == pytest.approx(1e3 * release, rel=0.02)
    assert figures["excursion_disable_mv"] == pytest.approx(1e3 * disable, rel=0.02)
    assert figures["excursion_mv"] == pytest.approx(1e3 * max(release, disable), rel=0.02)


def test_excursion_after_a_power_down_drop(pd_time):
    vectors = bumped(pd_time, pd_record(pd_time, pd_gain_of()), [(0.04, DROP + 20e-9), (0.015, UNMUTE_PD + 20e-9)])
    figures = pd_measure(pd_time, vectors)
    assert figures["excursion_disable_mv"] == pytest.approx(40.0, rel=0.02)
    assert figures["excursion_release_mv"] == pytest.approx(15.0, rel=0.02)


def test_en_falling_at_the_record_end_fails(disable_time):
    vectors = record(disable_time, gain_of(), lag_of())
    vectors["v(en)"] = logic_ramp(disable_time, [ENABLE, disable_time[-1] - 0.2e-9], [0, 1, 0])
    with pytest.raises(MeasurementError, match="no whole period"):
        wakeup.measure(disable_time, vectors)


# ----------------------------------------------------------------------------
# Word mapping
# ----------------------------------------------------------------------------
def settled_lags(errors_deg=(0.0, 0.0, 0.0), words=WORDS, sign=1.0):
    lags = [BASE_LAG_DEG + sign * (45.0 * word + error) for word, error in zip(words, errors_deg)]
    return [0.8 * np.exp(-1j * np.radians(lag)) for lag in lags]


@pytest.mark.parametrize("errors_deg, expected", [
    ((0.0, 0.0, 0.0), 0.0),
    ((0.0, 10.0, 0.0), 10.0),
    ((0.0, 15.0, 20.0), 15.0),
    ((0.0, 5.0, 20.0), 15.0),
])
def test_mapping_error_known(errors_deg, expected):
    error = wakeup.mapping_error(settled_lags(errors_deg), WORDS)
    assert error == pytest.approx(expected, abs=1e-9)


def test_mapping_error_leading_states_fail():
    error = wakeup.mapping_error(settled_lags(sign=-1.0), WORDS)
    assert error == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("seen_words, expected", [((7, 2, 1), 90.0), ((7, 4, 2), 135.0)])
def test_mapping_error_swapped_lines_fail(seen_words, expected):
    error = wakeup.mapping_error(settled_lags(words=seen_words), WORDS)
    assert error == pytest.approx(expected, abs=1e-9)
    assert error > 22.5


def test_mapping_from_record(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of((0.0, 10.0, 0.0))))
    assert figures["map_err_deg"] == pytest.approx(10.0, abs=0.05)


def test_mapping_from_record_with_swapped_lines(time):
    figures = wakeup.measure(time, record(time, gain_of(), lag_of(words=(7, 2, 1))))
    assert figures["map_err_deg"] == pytest.approx(90.0, abs=0.05)


# ----------------------------------------------------------------------------
# Release after power-down
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("constant", [10e-9, 20e-9])
def test_power_down_release_known(pd_time, constant):
    figures = pd_measure(pd_time, pd_record(pd_time, pd_gain_of(constant)))
    assert set(figures) == PD_FIGURES
    assert figures["wake_ns"] == pytest.approx(1e9 * (UNMUTE_PD - ENABLE_PD) + settle_ns(constant, MUTE),
                                               abs=1.0)
    assert figures["ready_ns"] == pytest.approx(1e9 * (UNMUTE_PD + READY_DELAY - ENABLE_PD), abs=0.5)
    assert figures["ready_after_settled_ns"] == pytest.approx(
        1e9 * READY_DELAY - settle_ns(constant, MUTE), abs=1.0)


def test_power_down_release_early_ready(pd_time):
    figures = pd_measure(pd_time, pd_record(pd_time, pd_gain_of(), ready_delay=20e-9))
    assert figures["ready_after_settled_ns"] == pytest.approx(20.0 - settle_ns(10e-9, MUTE), abs=1.0)


def test_output_leaving_band_while_ready_counts_against_ready(pd_time):
    half_window = 0.5e9 * wakeup.WINDOW_PERIODS / FREQUENCY
    figures = pd_measure(pd_time, pd_record(pd_time, pd_gain_of(glitch=UNMUTE_PD + 90e-9)))
    assert figures["ready_after_settled_ns"] == pytest.approx(
        1e9 * (READY_DELAY - 95e-9) - half_window, abs=1.0)


def test_power_down_record_that_starts_asleep_fails(pd_time):
    with pytest.raises(MeasurementError, match="start awake"):
        pd_measure(pd_time, pd_record(pd_time, pd_gain_of(), awake=False))


def test_short_power_down_fails(pd_time):
    vectors = pd_record(pd_time, pd_gain_of(), enable=DROP + 0.5 * POWER_DOWN)
    with pytest.raises(MeasurementError, match="low for less than"):
        pd_measure(pd_time, vectors)


def test_power_down_through_main(tmp_path, monkeypatch, capsys, pd_time):
    monkeypatch.setitem(wakeup.BENCHES["wakeup_pd"], "power_down_s", POWER_DOWN)
    write_record(tmp_path / "wakeup_pd.txt", pd_time, pd_record(pd_time, pd_gain_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys, ["wakeup_pd"])
    assert status == 0
    assert set(figures) == PD_FIGURES
    assert figures["wake_ns"] == pytest.approx(30.0 + settle_ns(10e-9, MUTE), abs=1.0)


def test_power_down_bench_reads_its_own_record(tmp_path, monkeypatch, capsys, pd_time):
    write_record(tmp_path / wakeup.RECORD, pd_time, pd_record(pd_time, pd_gain_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys, ["wakeup_pd"])
    assert status == 1 and figures == {}


def test_power_down_bench_needs_its_whole_hold(tmp_path, monkeypatch, capsys, pd_time):
    write_record(tmp_path / "wakeup_pd.txt", pd_time, pd_record(pd_time, pd_gain_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys, ["wakeup_pd"])
    assert status == 1 and figures == {}


# ----------------------------------------------------------------------------
# Record as the bench writes it
# ----------------------------------------------------------------------------
def test_record_through_main(tmp_path, monkeypatch, capsys, time):
    write_record(tmp_path / wakeup.RECORD, time, record(time, gain_of(), lag_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert set(figures) == {"wake_ns", "ready_ns", "ready_after_settled_ns", "ready_lead_ns",
                            "switch_ns", "map_err_deg", "excursion_release_mv", "excursion_mv"}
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


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as exit_status:
        run_main(tmp_path, monkeypatch, capsys, ["wakeup_after"])
    assert exit_status.value.code != 0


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


def test_second_release_fails(time):
    vectors = record(time, gain_of(), lag_of())
    vectors["v(en)"] = logic_ramp(time, [ENABLE, 400e-9, 420e-9], [0, 1, 0, 1])
    with pytest.raises(MeasurementError, match="en rises"):
        wakeup.measure(time, vectors)


def test_one_word_step_fails(time):
    vectors = record(time, gain_of(), lag_of(words=(7, 1, 1)), words=(7, 1, 1))
    with pytest.raises(MeasurementError, match="word steps"):
        wakeup.measure(time, vectors)


def test_word_step_in_power_down_bench_fails(pd_time):
    vectors = pd_record(pd_time, pd_gain_of())
    vectors.update(switch_lines(pd_time, [0.0, DROP + 0.3e-9, UNMUTE_PD, UNMUTE_PD + 80e-9], (2, 0, 7, 1)))
    with pytest.raises(MeasurementError, match="word steps"):
        pd_measure(pd_time, vectors)


def test_output_that_never_leaves_band_fails(time):
    vectors = record(time, lambda moment: np.ones(len(moment)), lag_of())
    with pytest.raises(MeasurementError):
        wakeup.measure(time, vectors)


def test_truncated_record_fails(time):
    vectors = record(time, gain_of(), lag_of())
    short = time < STEPS[1] + 50e-9
    with pytest.raises(MeasurementError):
        wakeup.measure(time[short], {name: values[short] for name, values in vectors.items()})


def test_silent_output_fails(tmp_path, monkeypatch, capsys, time):
    write_record(tmp_path / wakeup.RECORD, time, record(time, lambda moment: np.zeros(len(moment)), lag_of()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
