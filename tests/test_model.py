# ============================================================================
# test_model.py  cascade model against known answers
# ============================================================================
import csv
import itertools
import shutil

import numpy as np
import pytest

from conftest import write_sparameters
from indigo_vane import model
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def two_port(s11, s21, s12, s22):
    matrix = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = s11, s21, s12, s22
    return matrix


def matched_line(lag_deg, gain_db=-1.0, reflection=1e-3):
    s21 = 10 ** (gain_db / 20) * np.exp(-1j * np.radians(lag_deg)) * np.ones(len(FREQUENCY))
    return two_port(reflection, s21, s21, reflection)


def ideal_blocks(errors=None):
    """Nearly matched bits that lag by their step when set, and a stage of 6 dB gain.

    errors maps (step, feed, mode) to extra lag in degrees of the set state.
    """
    errors = errors or {}
    bits = {}
    for step, feed, mode in itertools.product(model.CHOSEN, model.FEEDS, model.MODES):
        error = errors.get((step, feed, mode), 0.0)
        bits[step, feed, mode] = np.array([matched_line(20.0), matched_line(20.0 + step + error)])
    stage = two_port(1e-3, 2.0, 0.01, 1e-3)
    return model.Blocks(FREQUENCY, bits, stage)


def write_blocks(folder, blocks):
    for (step, feed, mode), pair in blocks.bits.items():
        for state, matrix in enumerate(pair):
            write_sparameters(folder / model.bit_file(step, state, feed, mode), FREQUENCY, matrix[:, 0, 0],
                              matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1], ports=model.BIT_PORTS[step])
    stage = blocks.stage
    write_sparameters(folder / model.STAGE_FILE, FREQUENCY, stage[:, 0, 0], stage[:, 1, 0], stage[:, 0, 1],
                      stage[:, 1, 1], ports=model.STAGE_PORTS)


def series_resistor(ohms):
    z = ohms / model.Z0
    return two_port(z / (z + 2), 2 / (z + 2), 2 / (z + 2), z / (z + 2))


def shunt_resistor(ohms):
    y = model.Z0 / ohms
    return two_port(-y / (y + 2), 2 / (y + 2), 2 / (y + 2), -y / (y + 2))


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------
def test_two_series_resistors_make_one():
    # 50 + 50 ohm in series between 50 ohm ports, where a product of S21 would give 4/9
    chain = model.cascade([series_resistor(50.0), series_resistor(50.0)])
    assert chain[:, 1, 0] == pytest.approx(np.full(21, 0.5))
    assert chain[:, 0, 0] == pytest.approx(np.full(21, 0.5))


def test_series_then_shunt_and_turned_round():
    chain = model.cascade([series_resistor(50.0), shunt_resistor(50.0)])
    assert chain[0, 0, 0] == pytest.approx(0.2)
    assert chain[0, 1, 1] == pytest.approx(-0.2)
    assert chain[0, 1, 0] == pytest.approx(0.4)
    turned = model.cascade([model.flipped(shunt_resistor(50.0)), model.flipped(series_resistor(50.0))])
    assert turned[0, 0, 0] == pytest.approx(-0.2)
    assert turned[0, 1, 1] == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Known phase errors
# ----------------------------------------------------------------------------
def test_ideal_bits_have_no_error():
    values = model.sign_figures(ideal_blocks(), "pos")
    assert values["rms_phase_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert values["s21_min_db"] == pytest.approx(3 * -1.0 + 20 * np.log10(2.0), abs=1e-3)


def test_planted_error_on_bit45_set_state():
    errors = {(45, "in", mode): 8.0 for mode in model.MODES}
    values = model.sign_figures(ideal_blocks(errors), "pos")
    assert values["rms_phase_err_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)
    assert values["peak_phase_err_deg"] == pytest.approx(8.0, abs=1e-3)


def test_planted_error_on_bit180_is_half_the_states():
    errors = {(180, "in", "neg"): -6.0}
    blocks = ideal_blocks(errors)
    assert model.sign_figures(blocks, "neg")["rms_phase_err_deg"] == pytest.approx(np.sqrt(18.0), abs=1e-3)
    assert model.sign_figures(blocks, "pos")["rms_phase_err_deg"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("modes", [("pos", "neg"), ("neg", "pos")])
def test_worst_mode_in_either_order(modes):
    worse, better = modes
    blocks = ideal_blocks({(45, "in", worse): 8.0, (45, "in", better): 4.0})
    assert model.modes_worst(blocks)["rms_phase_err_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)


def test_modes_worst_combines_bits():
    # 8 degrees on bit45 in one mode and 8 on bit90 in the other add up only when mixed
    blocks = ideal_blocks({(45, "in", "pos"): 8.0, (90, "in", "neg"): 8.0})
    assert model.sign_figures(blocks, "pos")["rms_phase_err_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)
    expected = np.sqrt(2 * (64 + 64 + 256) / 8)
    assert model.modes_worst(blocks)["rms_phase_err_deg"] == pytest.approx(expected, abs=1e-3)


def test_flipped_bit_takes_the_output_fed_data():
    blocks = ideal_blocks({(180, "out", mode): 6.0 for mode in model.MODES})
    flipped = model.Arrangement(model.CHOSEN, (False, True, False))
    assert model.modes_worst(blocks)["rms_phase_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert model.modes_worst(blocks, flipped)["rms_phase_err_deg"] == pytest.approx(np.sqrt(18.0), abs=1e-3)


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------
def figures(rms, amp):
    return {"rms_phase_err_deg": rms, "amp_var_db": amp}


BETTER = model.Arrangement((90, 45, 180), (True, False, False))


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_arrangements_rank_the_same_in_both_orders(reverse):
    results = [(model.CHOSEN_ARRANGEMENT, figures(2.0, 0.3)), (BETTER, figures(1.5, 0.5))]
    rows = model.rank(reversed(results) if reverse else results)
    assert [(row["order"], row["flips"], row["chosen"]) for row in rows] == [("90-45-180", "f--", 0),
                                                                             ("45-180-90", "---", 1)]
    assert model.chosen_rank(rows) == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_rms_ranks_by_amplitude(reverse):
    results = [(model.CHOSEN_ARRANGEMENT, figures(1.0, 0.2)), (BETTER, figures(1.0, 0.4))]
    rows = model.rank(reversed(results) if reverse else results)
    assert [row["order"] for row in rows] == ["45-180-90", "90-45-180"]


def test_all_arrangements_are_ranked():
    errors = {(45, feed, mode): 8.0 for feed in model.FEEDS for mode in model.MODES}
    rows = model.rank_all(ideal_blocks(errors))
    assert len(rows) == 48
    assert len({(row["order"], row["flips"]) for row in rows}) == 48
    assert sum(row["chosen"] for row in rows) == 1
    assert all(row["rms_phase_err_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3) for row in rows)


def test_ranking_file(tmp_path):
    rows = model.rank([(model.CHOSEN_ARRANGEMENT, figures(2.0, 0.3)), (BETTER, figures(1.5, 0.5))])
    model.write_ranking(tmp_path / model.RANKING_FILE, rows)
    with (tmp_path / model.RANKING_FILE).open() as handle:
        table = list(csv.reader(handle))
    assert table[0] == ["rank", "order", "flips", "rms_phase_err_deg", "amp_var_db", "chosen"]
    assert table[1:] == [["1", "90-45-180", "f--", "1.5000", "0.5000", "0"],
                         ["2", "45-180-90", "---", "2.0000", "0.3000", "1"]]


def test_chosen_must_be_ranked():
    with pytest.raises(MeasurementError):
        model.rank([(BETTER, figures(1.5, 0.5))])


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_blocks_read_back(tmp_path):
    blocks = ideal_blocks({(45, "in", "pos"): 8.0})
    write_blocks(tmp_path, blocks)
    read = model.read_blocks(tmp_path)
    assert model.sign_figures(read, "pos")["rms_phase_err_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)


def test_missing_file_fails(tmp_path):
    write_blocks(tmp_path, ideal_blocks())
    (tmp_path / model.bit_file(90, 1, "out", "neg")).unlink()
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path)


def test_garbled_file_fails(tmp_path, cases):
    write_blocks(tmp_path, ideal_blocks())
    shutil.copy(cases / "order_bit180_garbled.txt", tmp_path / model.bit_file(180, 0, "in", "pos"))
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path)


def test_wrong_ports_fail(tmp_path):
    write_blocks(tmp_path, ideal_blocks())
    matrix = matched_line(20.0)
    write_sparameters(tmp_path / model.STAGE_FILE, FREQUENCY, matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1],
                      matrix[:, 1, 1])
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path)


def test_other_frequencies_fail(tmp_path):
    write_blocks(tmp_path, ideal_blocks())
    matrix = matched_line(20.0)
    write_sparameters(tmp_path / model.bit_file(45, 1, "in", "neg"), FREQUENCY + 1e6, matrix[:, 0, 0],
                      matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1], ports=model.BIT_PORTS[45])
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path)
