# ============================================================================
# test_order.py  order bench figures without the simulator
# ============================================================================
import numpy as np
import pytest

from conftest import write_sparameters
from indigo_vane import model, order
from indigo_vane.sdata import MeasurementError
from test_model import FREQUENCY, ideal_blocks, write_blocks


def write_chain(folder, sign, error_deg):
    """Eight states of a macro whose states that set bit45 lag by error_deg more than ideal."""
    for state in range(8):
        lag = 20.0 + 45.0 * state + (error_deg if state & 1 else 0.0)
        s21 = 0.9 * np.exp(-1j * np.radians(lag)) * np.ones(len(FREQUENCY))
        reflection = np.full(len(FREQUENCY), 0.1, dtype=complex)
        write_sparameters(folder / f"state{state}_{sign}.txt", FREQUENCY, reflection, s21, s21, reflection)


def rms(value):
    return {"rms_phase_err_deg": value}


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("signs", [("pos", "neg"), ("neg", "pos")])
def test_agreement_takes_the_worse_sign_in_either_order(signs):
    worse, better = signs
    model_by_sign = {worse: rms(3.0), better: rms(1.0)}
    chain_by_sign = {worse: rms(2.0), better: rms(1.25)}
    assert order.agreement(model_by_sign, chain_by_sign) == pytest.approx(1.0)


def test_agreement_compares_like_signs():
    # crossed signs would give zero here
    assert order.agreement({"pos": rms(2.0), "neg": rms(1.0)},
                           {"pos": rms(1.0), "neg": rms(2.0)}) == pytest.approx(1.0)


def test_bench_figures_from_files(tmp_path):
    write_blocks(tmp_path, ideal_blocks({(45, "in", "pos"): 8.0}))
    write_chain(tmp_path, "pos", 4.0)
    write_chain(tmp_path, "neg", 0.0)
    figures, rows = order.bench_figures(tmp_path)
    assert figures["model_rms_pos_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)
    assert figures["chain_rms_pos_deg"] == pytest.approx(np.sqrt(8.0), abs=1e-6)
    assert figures["agree_deg"] == pytest.approx(np.sqrt(32.0) - np.sqrt(8.0), abs=1e-3)
    assert figures["rms_modes_worst_deg"] == pytest.approx(np.sqrt(32.0), abs=1e-3)
    assert len(rows) == 48


def test_missing_chain_state_fails(tmp_path):
    write_blocks(tmp_path, ideal_blocks())
    write_chain(tmp_path, "pos", 0.0)
    write_chain(tmp_path, "neg", 0.0)
    (tmp_path / "state5_neg.txt").unlink()
    with pytest.raises(MeasurementError):
        order.bench_figures(tmp_path)


# ----------------------------------------------------------------------------
# Simulator log and environment
# ----------------------------------------------------------------------------
def test_clean_log_passes(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 21\n")
    order.check_log(log)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbit45 rfi45 rfo45 gh45 gl45 0 bit45",
                                  "run simulation(s) aborted", "Warning: singular matrix:  check node n1"])
def test_failed_log_fails(tmp_path, line):
    log = tmp_path / "deck.log"
    log.write_text(f"Circuit: order_blocks\n{line}\n")
    with pytest.raises(MeasurementError):
        order.check_log(log)


def test_earlier_outputs_are_cleared(tmp_path):
    write_blocks(tmp_path, ideal_blocks())
    write_chain(tmp_path, "pos", 0.0)
    (tmp_path / "cells.spice").write_text("* cells\n")
    order.clear_outputs(tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["cells.spice"]


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert order.main() == 1
    assert not (tmp_path / model.RANKING_FILE).exists()
