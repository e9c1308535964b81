# ============================================================================
# test_p1db.py  compression point against known answers
# ============================================================================
import numpy as np
import pytest

from indigo_vane import p1db
from indigo_vane.sdata import MeasurementError

TIME = np.arange(0, 5e-9, 2e-12)


def write_level(folder, level, gain_db, harmonic=0.0, name=None, word=0):
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    output = np.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain_db) / 10))
    phase = 2 * np.pi * 2.4e9 * TIME
    lines = " ".join(f"{1.8 * ((word >> place) & 1):.9e}" for place in range(3))
    rows = [" time v(rfsrc) v(rfout) v(d45) v(d90) v(d180)"]
    rows += [f" {t:.9e} {source * np.sin(p):.9e} {output * np.sin(p - 1.0) + harmonic * np.sin(2 * p):.9e} {lines}"
             for t, p in zip(TIME, phase)]
    (folder / (name or f"p1db{level:g}.txt")).write_text("\n".join(rows) + "\n")


def write_states(folder, gains):
    """One ac point at 2.4 GHz for each word, output over source by the given factor."""
    for state, gain in enumerate(gains):
        (folder / f"gain_state{state}.txt").write_text(
            " frequency v(rfsrc) v(rfsrc) v(rfout) v(rfout)\n"
            f" 2.400000000e+09 1.000000000e+00 0.000000000e+00 {0.3 * gain:.9e} {-0.4 * gain:.9e}\n")


LEVELS = (-30, -20, -15, -12, -10, -9, -8, -7, -6, -4)


def write_bench(folder, levels=LEVELS, word=0, gains=(1.2,) + (1.0,) * 7):
    """The records of a bench run: every level in one word, and the ac point of every word."""
    for level in levels:
        write_level(folder, level, gain_curve(level), word=word)
    write_states(folder, gains)


def gain_curve(level):
    """10 dB up to -10 dBm, then half a dB less for each dB: 1 dB down at -8 dBm."""
    return 10.0 - 0.5 * max(0.0, level + 10.0)


def test_fundamental_ignores_second_harmonic():
    phase = 2 * np.pi * 2.4e9 * TIME
    values = 0.3 * np.cos(phase + 0.4) + 0.2 * np.sin(2 * phase)
    assert p1db.fundamental(TIME, values) == pytest.approx(0.3, rel=1e-3)


def test_gain_of_matched_through_is_zero():
    assert p1db.gain_db(2.0, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert p1db.gain_db(2.0, 2.0) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_point_known_curve(reverse):
    levels = np.array([-30, -20, -15, -12, -10, -9, -8, -7, -6, -4])
    gains = np.array([gain_curve(level) for level in levels])
    if reverse:
        levels, gains = levels[::-1], gains[::-1]
    assert p1db.compression_point(levels, gains) == pytest.approx(-8.0, abs=1e-9)


def test_main_from_records(tmp_path, monkeypatch, capsys):
    for level in LEVELS:
        write_level(tmp_path, level, gain_curve(level), harmonic=0.01, word=5)
    write_states(tmp_path, [1.0, 1.1, 0.9, 1.2, 1.0, 1.3, 0.8, 1.25])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(-8.0, abs=0.05)
    assert float(printed["gain_small_db"]) == pytest.approx(10.0, abs=0.05)
    assert printed["state"] == "5"


@pytest.mark.parametrize("gains, state", [([1.0, 1.2, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0], 1),
                                          ([1.0, 1.1, 1.2, 1.0, 1.0, 1.0, 1.0, 1.0], 2)])
def test_highest_gain_state_in_both_orders(tmp_path, gains, state):
    write_states(tmp_path, gains)
    assert p1db.highest_gain_state(tmp_path) == state


def test_records_of_another_word_fail(tmp_path, monkeypatch):
    write_bench(tmp_path, word=0, gains=[1.0, 1.0, 1.0, 1.2, 1.0, 1.0, 1.0, 1.0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1


def test_missing_state_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "gain_state6.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1


def test_no_compression_fails():
    levels = np.arange(-30, -14)
    with pytest.raises(MeasurementError):
        p1db.compression_point(levels, np.full(len(levels), 10.0))


def test_too_few_levels_fail(tmp_path, monkeypatch):
    write_bench(tmp_path, levels=(-30, -20, -10))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "p1db-9.txt").write_text(" time v(rfsrc) v(rfout) v(d45) v(d90) v(d180)\n 0 1 x 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1
