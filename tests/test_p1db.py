# ============================================================================
# test_p1db.py  compression point against known answers
# ============================================================================
import numpy as np
import pytest

from indigo_vane import p1db
from indigo_vane.sdata import MeasurementError

TIME = np.arange(0, 5e-9, 2e-12)


def write_level(folder, level, gain_db, harmonic=0.0, name=None):
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    output = np.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain_db) / 10))
    phase = 2 * np.pi * 2.4e9 * TIME
    rows = [" time v(rfsrc) v(rfout)"]
    rows += [f" {t:.9e} {source * np.sin(p):.9e} {output * np.sin(p - 1.0) + harmonic * np.sin(2 * p):.9e}"
             for t, p in zip(TIME, phase)]
    (folder / (name or f"p1db{level:g}.txt")).write_text("\n".join(rows) + "\n")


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
    for level in (-30, -20, -15, -12, -10, -9, -8, -7, -6, -4):
        write_level(tmp_path, level, gain_curve(level), harmonic=0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(-8.0, abs=0.05)
    assert float(printed["gain_small_db"]) == pytest.approx(10.0, abs=0.05)


def test_no_compression_fails():
    levels = np.arange(-30, -14)
    with pytest.raises(MeasurementError):
        p1db.compression_point(levels, np.full(len(levels), 10.0))


def test_too_few_levels_fail(tmp_path, monkeypatch):
    for level in (-30, -20, -10):
        write_level(tmp_path, level, gain_curve(level))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    for level in (-30, -20, -15, -12, -10, -9, -8, -7, -6, -4):
        write_level(tmp_path, level, gain_curve(level))
    (tmp_path / "p1db-9.txt").write_text(" time v(rfsrc) v(rfout)\n 0 1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert p1db.main() == 1
