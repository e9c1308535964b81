# ============================================================================
# test_bits.py  figures of the bits bench
# ============================================================================
import numpy as np
import pytest

from indigo_vane import bits
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def write_state(path, first_port, s11, s21, s22):
    names = bits.port_names(first_port)
    rows = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, point in enumerate(FREQUENCY):
        values = [point]
        for vector in (s11, s21, s21, s22):
            values += [np.real(vector[index]), np.imag(vector[index])]
        rows.append(" " + " ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def constant(value):
    return np.full(len(FREQUENCY), value, dtype=complex)


def write_bench(folder, lag=None, reflection=None, signs=bits.SIGNS):
    """Every bit ideal unless given: its step of lag, 0.1 reflection, 0.9 transmission."""
    lag = lag or {}
    reflection = reflection or {}
    for sign in signs:
        for step, first_port in bits.BITS:
            shift = lag.get(step, np.full(len(FREQUENCY), float(step)))
            gamma = reflection.get(step, (constant(0.1), constant(0.1)))
            write_state(folder / f"bit{step}_state0_{sign}.txt", first_port, gamma[0], constant(0.9), gamma[1])
            write_state(folder / f"bit{step}_state1_{sign}.txt", first_port, gamma[0],
                        0.9 * np.exp(-1j * np.radians(shift)), gamma[1])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_bit():
    reference = np.stack([np.eye(2) * 0.1 + np.fliplr(np.eye(2)) * 0.8] * 21).astype(complex)
    setting = reference.copy()
    setting[:, 1, 0] = 0.75 * np.exp(-1j * np.radians(46.5))
    figures = bits.bit_figures(FREQUENCY, reference, setting, 45)
    assert figures["loss_ref_db"] == pytest.approx(1.9382, abs=1e-3)
    assert figures["loss_set_db"] == pytest.approx(2.4988, abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(0.5606, abs=1e-3)
    assert figures["phase_err_deg"] == pytest.approx(1.5, abs=1e-6)
    assert figures["rl_db"] == pytest.approx(-20.0, abs=1e-6)


def test_lead_is_not_lag():
    reference = np.stack([np.fliplr(np.eye(2)) + 0.01 * np.eye(2)] * 21).astype(complex)
    setting = reference.copy()
    setting[:, 1, 0] = np.exp(1j * np.radians(45))
    assert bits.bit_figures(FREQUENCY, reference, setting, 45)["phase_err_deg"] == pytest.approx(90.0)


def test_180_wraps_near_its_step(tmp_path):
    write_bench(tmp_path, lag={180: np.linspace(178.0, 181.0, 21)})
    figures = bits.all_figures(tmp_path)
    assert figures["phase_err180_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["phase_err45_deg"] == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Worst cases in either order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_port_and_bit(tmp_path, first, second):
    write_bench(tmp_path, reflection={90: (constant(first), constant(second)), 45: (constant(0.15), constant(0.01))})
    figures = bits.all_figures(tmp_path)
    assert figures["rl90_db"] == pytest.approx(20 * np.log10(0.2))
    assert figures["rl_max_db"] == pytest.approx(20 * np.log10(0.2))


@pytest.mark.parametrize("ramp", [np.linspace(44.0, 46.5, 21), np.linspace(46.5, 44.0, 21)])
def test_worst_point_of_band(tmp_path, ramp):
    write_bench(tmp_path, lag={45: ramp})
    assert bits.all_figures(tmp_path)["phase_err45_deg"] == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("signs", [("pos_neg", "neg_pos"), ("neg_pos", "pos_neg")])
def test_worse_source_sign(tmp_path, signs):
    write_bench(tmp_path)
    write_bench(tmp_path, lag={90: np.full(21, 92.5)}, signs=signs[:1])
    write_bench(tmp_path, lag={90: np.full(21, 89.0)}, reflection={45: (constant(0.3), constant(0.1))}, signs=signs[1:])
    figures = bits.all_figures(tmp_path)
    assert figures["phase_err90_deg"] == pytest.approx(2.5, abs=1e-9)
    assert figures["rl45_db"] == pytest.approx(20 * np.log10(0.3))


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_state(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "bit180_state1_pos_pos.txt").unlink()
    with pytest.raises(MeasurementError):
        bits.all_figures(tmp_path)


def test_missing_sign(tmp_path):
    write_bench(tmp_path, signs=bits.SIGNS[:3])
    with pytest.raises(MeasurementError):
        bits.all_figures(tmp_path)


def test_garbled_value(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "bit90_state0_neg_neg.txt"
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    with pytest.raises(MeasurementError):
        bits.all_figures(tmp_path)


def test_short_sweep(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "bit45_state0_neg_pos.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        bits.all_figures(tmp_path)


def test_main_fails_without_folder(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bits.main() == 1
    assert "=" not in capsys.readouterr().out
