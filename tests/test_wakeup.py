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
ENABLE = 10e-9
UNMUTE = 40e-9
STEPS = (250e-9, 360e-9)
END = 470e-9
MUTE = 0.03
BASE_LAG_DEG = 123.0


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


def record(time, gain, lag_deg, words=wakeup.WORDS, enable=ENABLE, steps=STEPS):
    """Bench columns for an output of S21 = gain(t) at a lag of lag_deg(t) degrees."""
    angle = 2 * np.pi * FREQUENCY * time
    source = SOURCE_AMPLITUDE * np.sin(angle)
    output = 0.5 * SOURCE_AMPLITUDE * gain(time) * np.sin(angle - np.radians(lag_deg(time)))
    switch = [[(word >> bit) & 1 for word in words] for bit in range(3)]
    moments = [UNMUTE, *steps]
    return {
        "v(rfsrc)": source,
        "v(rfin)": 0.5 * source,
        "v(rfout)": output,
        "v(vdd)": np.full(len(time), VDD),
        "v(en)": logic_ramp(time, [enable], [0, 1]),
        "v(bias_en)": logic_ramp(time, [enable + 20e-9], [0, 1]),
        "v(amp_on)": logic_ramp(time, [UNMUTE], [0, 1]),
        "v(d45)": logic_ramp(time, moments, [0, *switch[0]]),
        "v(d90)": logic_ramp(time, moments, [0, *switch[1]]),
        "v(d180)": logic_ramp(time, moments, [0, *switch[2]]),
        "v(ready)": logic_ramp(time, [UNMUTE + 20e-9], [0, 1]),
    }


def write_record(folder, time, vectors, names=wakeup.COLUMNS):
    columns = [time] + [vectors[name] for name in names]
    rows = [" time " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    (folder / wakeup.RECORD).write_text("\n".join(rows) + "\n")


def muted_step(time_constant):
    """Muted until unmute, then settling exponentially to a gain of 1."""
    def gain(time):
        rise = 1 - (1 - MUTE) * np.exp(-np.clip(time - UNMUTE, 0, None) / time_constant)
        return np.where(time < UNMUTE, MUTE, rise)
    return gain


def word_lags(errors_deg=(0.0, 0.0, 0.0), words=wakeup.WORDS, sign=1.0):
    """Lag of each applied word, 45 degrees a word step plus its own error."""
    def lag(time):
        values = np.full(len(time), BASE_LAG_DEG + sign * (45.0 * words[0] + errors_deg[0]))
        for moment, word, error in zip(STEPS, words[1:], errors_deg[1:]):
            values = np.where(time >= moment, BASE_LAG_DEG + sign * (45.0 * word + error), values)
        return values
    return lag


def with_offset(lag, offset_deg, until):
    return lambda time: lag(time) + np.where(time < until, offset_deg, 0.0)


def settled_wake_ns(time_constant):
    """Exact moment at which exp settling from MUTE comes within 0.5 dB of 1, from enable."""
    edge = 1 - 10 ** (-wakeup.GAIN_BAND_DB / 20)
    return 1e9 * (UNMUTE + time_constant * np.log((1 - MUTE) / edge) - ENABLE)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = wakeup.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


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
# Wake-up time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("time_constant", [10e-9, 20e-9])
def test_wake_follows_exponential_gain(tmp_path, monkeypatch, capsys, time_constant):
    time = time_scale()
    write_record(tmp_path, time, record(time, muted_step(time_constant), word_lags()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(settled_wake_ns(time_constant), abs=1.0)


@pytest.mark.parametrize("offset_deg", [10.0, -10.0])
def test_wake_follows_phase_step(tmp_path, monkeypatch, capsys, offset_deg):
    time = time_scale()
    lag = with_offset(word_lags(), offset_deg, 90e-9)
    write_record(tmp_path, time, record(time, muted_step(1e-9), lag))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(80.0, abs=1.0)


def test_phase_inside_band_is_settled(tmp_path, monkeypatch, capsys):
    time = time_scale()
    lag = with_offset(word_lags(), 1.5, 120e-9)
    write_record(tmp_path, time, record(time, muted_step(10e-9), lag))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(settled_wake_ns(10e-9), abs=1.0)


@pytest.mark.parametrize("time_constant, phase_until, expected_ns", [
    (10e-9, 90e-9, 80.0),
    (20e-9, 50e-9, settled_wake_ns(20e-9)),
])
def test_wake_takes_later_of_gain_and_phase(tmp_path, monkeypatch, capsys,
                                            time_constant, phase_until, expected_ns):
    time = time_scale()
    lag = with_offset(word_lags(), 5.0, phase_until)
    write_record(tmp_path, time, record(time, muted_step(time_constant), lag))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=1.0)


# ----------------------------------------------------------------------------
# Word mapping
# ----------------------------------------------------------------------------
def settled_lags(errors_deg=(0.0, 0.0, 0.0), words=wakeup.WORDS, sign=1.0):
    lags = [BASE_LAG_DEG + sign * (45.0 * word + error) for word, error in zip(words, errors_deg)]
    return [0.8 * np.exp(-1j * np.radians(lag)) for lag in lags]


@pytest.mark.parametrize("errors_deg, expected", [
    ((0.0, 0.0, 0.0), 0.0),
    ((0.0, 10.0, 0.0), 10.0),
    ((0.0, 15.0, 20.0), 15.0),
    ((0.0, 5.0, 20.0), 15.0),
])
def test_mapping_error_known(errors_deg, expected):
    assert wakeup.mapping_error(settled_lags(errors_deg)) == pytest.approx(expected, abs=1e-9)


def test_mapping_error_leading_states_fail():
    assert wakeup.mapping_error(settled_lags(sign=-1.0)) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("seen_words, expected", [((7, 2, 1), 90.0), ((7, 4, 2), 135.0)])
def test_mapping_error_swapped_lines_fail(seen_words, expected):
    error = wakeup.mapping_error(settled_lags(words=seen_words))
    assert error == pytest.approx(expected, abs=1e-9)
    assert error > 22.5


def test_mapping_from_record(tmp_path, monkeypatch, capsys):
    time = time_scale()
    write_record(tmp_path, time, record(time, muted_step(10e-9), word_lags((0.0, 10.0, 0.0))))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["map_err_deg"] == pytest.approx(10.0, abs=0.05)


def test_mapping_from_record_with_swapped_lines(tmp_path, monkeypatch, capsys):
    time = time_scale()
    write_record(tmp_path, time, record(time, muted_step(10e-9), word_lags(words=(7, 2, 1))))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["map_err_deg"] == pytest.approx(90.0, abs=0.05)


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


def test_record_without_enable_fails(tmp_path, monkeypatch, capsys):
    time = time_scale()
    vectors = record(time, muted_step(10e-9), word_lags())
    vectors["v(en)"] = np.zeros(len(time))
    write_record(tmp_path, time, vectors)
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_record_with_one_word_step_fails(tmp_path, monkeypatch, capsys):
    time = time_scale()
    vectors = record(time, muted_step(10e-9), word_lags(words=(7, 1, 1)), words=(7, 1, 1))
    write_record(tmp_path, time, vectors)
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_output_that_never_leaves_band_fails():
    time = time_scale()
    vectors = record(time, lambda moment: np.ones(len(moment)), word_lags())
    with pytest.raises(MeasurementError):
        wakeup.measure(time, vectors)


def test_truncated_record_fails(tmp_path, monkeypatch, capsys):
    time = time_scale()
    vectors = record(time, muted_step(10e-9), word_lags())
    short = time < STEPS[1] + 20e-9
    write_record(tmp_path, time[short], {name: values[short] for name, values in vectors.items()})
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}


def test_silent_output_fails(tmp_path, monkeypatch, capsys):
    time = time_scale()
    write_record(tmp_path, time, record(time, lambda moment: np.zeros(len(moment)), word_lags()))
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {}
