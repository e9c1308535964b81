# ============================================================================
# test_tolerance.py  tolerance bench without the simulator
# ============================================================================
import numpy as np
import pytest

from conftest import write_sparameters
from indigo_vane import tolerance
from indigo_vane.sdata import MeasurementError

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)


def wiring(text):
    """Value of every Cw line in F, by subcircuit and name."""
    values, subcircuit = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            subcircuit = words[1]
        elif words and words[0].startswith("Cw"):
            values[(subcircuit, words[0])] = tolerance.spice_number(words[3])
    return values


def write_case(folder, error_deg):
    """Eight states at both signs, the states that set bit45 lagging by error_deg more than ideal."""
    folder.mkdir()
    for sign in ("pos", "neg"):
        for state in range(8):
            lag = 20.0 + 45.0 * state + (error_deg if state & 1 else 0.0)
            s21 = 0.9 * np.exp(-1j * np.radians(lag)) * np.ones(len(FREQUENCY))
            reflection = np.full(len(FREQUENCY), 0.1, dtype=complex)
            write_sparameters(folder / f"state{state}_{sign}.txt", FREQUENCY, reflection, s21, s21, reflection)


# ----------------------------------------------------------------------------
# Physical view
# ----------------------------------------------------------------------------
def test_plate_count_of_a_square_and_a_rectangle():
    assert tolerance.plate_count_ff(24.4, 24.4) == pytest.approx(0.08403 * 24 ** 2 + 0.1816 * 24, abs=1e-9)
    assert tolerance.plate_count_ff(24.4, 24.4) == pytest.approx(52.76, abs=0.005)
    assert tolerance.plate_count_ff(20.4, 10.4) == pytest.approx(19.530, abs=1e-6)
    assert tolerance.plate_count_ff(10.4, 20.4) == pytest.approx(19.530, abs=1e-6)


def test_physical_view_of_small_cores(cases):
    source = (cases / "tolerance_cores.spice").read_text()
    text, removed = tolerance.physical_view(source)
    before, after = wiring(source), wiring(text)
    assert after[("bit45_core", "Cw0")] == pytest.approx(30e-15 - 2 * 10.219e-15, abs=1e-20)
    assert after[("bit45_core", "Cw1")] == pytest.approx(25e-15 - 19.530e-15, abs=1e-20)
    assert after[("bit45_core", "Cw2")] == before[("bit45_core", "Cw2")]
    assert after[("bit180_core", "Cw0")] == pytest.approx(60e-15 - 52.75968e-15, abs=1e-20)
    assert after[("bit90_core", "Cw0")] == pytest.approx(25e-15 - 2 * 10.219e-15, abs=1e-20)
    assert [(mim["core"], mim["instance"]) for mim in removed] == [
        ("bit45_core", "X1"), ("bit45_core", "X2"), ("bit45_core", "X3"), ("bit180_core", "X1"), ("bit90_core", "X1")]
    assert "XC1 in g1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1" in text
    assert "+ w=20.4" in text and text.count("\n") == source.count("\n")


def test_physical_netlist_is_written(cases, tmp_path):
    removed = tolerance.write_physical(cases / "tolerance_cores.spice", tmp_path / "cells_physical.spice")
    assert len(removed) == 5
    assert wiring((tmp_path / "cells_physical.spice").read_text())[("bit180_core", "Cw0")] == \
        pytest.approx(7.24032e-15, abs=1e-20)


def test_missing_wiring_capacitor_fails(cases):
    source = (cases / "tolerance_cores.spice").read_text().replace("Cw1 vss lp_a 25f\n", "")
    with pytest.raises(MeasurementError, match="no wiring capacitor between the plates of X3"):
        tolerance.physical_view(source)


@pytest.mark.parametrize("old, new", [("+ w=20.4", "+ w=twenty"), ("Cw0 hp_a hp_b 3.0e-14", "Cw0 hp_a hp_b 3.0e-14x"),
                                      ("Cw2 hp_a vss 5e-15", "Cw2 hp_a vss"),
                                      ("X1 lp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4",
                                       "X1 lp_b sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4")])
def test_garbled_line_fails(cases, old, new):
    source = (cases / "tolerance_cores.spice").read_text()
    assert old in source
    with pytest.raises(MeasurementError):
        tolerance.physical_view(source.replace(old, new))


def test_subtraction_below_zero_fails(cases):
    source = (cases / "tolerance_cores.spice").read_text().replace("Cw0 lp_b vss 6.0e-14", "Cw0 lp_b vss 5.0e-14")
    with pytest.raises(MeasurementError, match="less than zero"):
        tolerance.physical_view(source)


def test_no_mim_fails(cases):
    source = "\n".join(line for line in (cases / "tolerance_cores.spice").read_text().splitlines()
                       if "sky130_fd_pr__cap_mim_m3_1" not in line and not line.startswith("+"))
    with pytest.raises(MeasurementError, match="no sky130_fd_pr__cap_mim_m3_1"):
        tolerance.physical_view(source)


def test_missing_core_fails(cases):
    source = (cases / "tolerance_cores.spice").read_text().replace("bit90_core", "bit91_core")
    with pytest.raises(MeasurementError, match="bit90_core"):
        tolerance.physical_view(source)


# ----------------------------------------------------------------------------
# Cases and the combination
# ----------------------------------------------------------------------------
def test_first_cases():
    cases = tolerance.first_cases()
    assert len(cases) == 23
    assert cases["common_up"] == {"ltol": pytest.approx(1.03)} and cases["common_down"] == {"ltol": pytest.approx(0.97)}
    assert cases["selfcap_up"] == {"lcs": pytest.approx(1.1)} and cases["selfcap_down"] == {"lcs": pytest.approx(0.9)}
    assert cases["ltol180_lp_up"] == {"ltol180_lp": pytest.approx(1.01)}
    assert cases["ltol90_ret_down"] == {"ltol90_ret": pytest.approx(0.99)}


@pytest.mark.parametrize("flip", [False, True])
def test_combination_takes_the_step_that_raised_the_error(flip):
    rms = {}
    for index, group in enumerate(tolerance.GROUPS):
        higher, lower = 3.0 + 0.1 * index, 2.5
        if index % 2 == flip:
            higher, lower = lower, higher
        rms[f"{group}_up"], rms[f"{group}_down"] = higher, lower
    signs = tolerance.pick_combination(rms)
    assert [signs[group] for group in tolerance.GROUPS] == \
        [(-1 if index % 2 == flip else 1) for index in range(len(tolerance.GROUPS))]
    cases = tolerance.combination_cases(signs)
    for group in tolerance.GROUPS:
        assert cases["combination"][group] == pytest.approx(1 + 0.01 * signs[group])
        assert cases["mirror"][group] == pytest.approx(1 - 0.01 * signs[group])
        assert cases["mirror_common_up"][group] == pytest.approx(1 - 0.01 * signs[group])
    assert cases["combination_common_up"]["ltol"] == pytest.approx(1.03)
    assert cases["mirror_common_down"]["ltol"] == pytest.approx(0.97)
    assert "ltol" not in cases["combination"] and len(cases) == 6


def test_combination_with_a_missing_group_fails():
    rms = {f"{group}_{step}": 1.0 for group in tolerance.GROUPS for step in ("up", "down")}
    del rms["ltol90_hp_down"]
    with pytest.raises(MeasurementError, match="ltol90_hp_down"):
        tolerance.pick_combination(rms)


# ----------------------------------------------------------------------------
# Worst of the cases
# ----------------------------------------------------------------------------
def figures(rms, s21=-2.0):
    return {"rms_phase_err_deg": rms, "peak_phase_err_deg": 2 * rms, "amp_var_db": 0.5, "s11_max_db": -12.0,
            "s22_max_db": -15.0, "s21_min_db": s21}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_names_its_case_and_view(order):
    entries = [(("magic", "combination"), figures(5.25, s21=-2.1)), (("physical", "common_up"), figures(3.5, s21=-2.4))]
    results = dict([entries[order[0]], entries[order[1]]])
    worst = tolerance.worst_cases(results)
    assert worst["rms_phase_err_deg"] == {"value": 5.25, "view": "magic", "case": "combination"}
    assert worst["s21_min_db"] == {"value": -2.4, "view": "physical", "case": "common_up"}


def test_bench_figures_per_view():
    results = {("magic", "nominal"): figures(3.8), ("magic", "combination"): figures(5.25),
               ("physical", "nominal"): figures(2.9), ("physical", "combination"): figures(4.35)}
    bench, _ = tolerance.bench_figures(results)
    assert bench["rms_phase_err_deg"] == 5.25
    assert bench["rms_magic_deg"] == 5.25 and bench["rms_physical_deg"] == 4.35
    assert bench["rms_nominal_magic_deg"] == 3.8 and bench["rms_nominal_physical_deg"] == 2.9
    del results[("physical", "nominal")]
    with pytest.raises(MeasurementError, match="physical view has no nominal"):
        tolerance.bench_figures(results)


def test_case_figures_take_the_worse_sign(tmp_path):
    write_case(tmp_path / "nominal", 4.0)
    assert tolerance.case_figures(tmp_path / "nominal")["rms_phase_err_deg"] == pytest.approx(np.sqrt(8.0), abs=1e-6)


def test_case_that_did_not_run_fails(tmp_path):
    write_case(tmp_path / "combination", 0.0)
    (tmp_path / "combination" / "state6_neg.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        tolerance.case_figures(tmp_path / "combination")


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------
def test_clean_log_passes(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Warning: redefinition of .subckt ind_q10, ignored\nNote: Starting dynamic gmin stepping\n"
                   "tolerance case nominal\nNo. of Data Rows : 21\n")
    tolerance.check_log(log)


@pytest.mark.parametrize("line", ["Error: parameter 'ltol45_mid' not found,", "alterr: no such command available in ngspice",
                                  "nominal/state0_pos.txt: No such file or directory", "run simulation(s) aborted"])
def test_failed_log_fails(tmp_path, line):
    log = tmp_path / "deck.log"
    log.write_text(f"tolerance case nominal\n{line}\n")
    with pytest.raises(MeasurementError):
        tolerance.check_log(log)


# ----------------------------------------------------------------------------
# Deck and environment
# ----------------------------------------------------------------------------
def test_deck_sets_every_factor(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    text = tolerance.deck_text(tmp_path / "cells.spice", {"nominal": {}, "common_up": {"ltol": 1.03},
                                                          "ltol45_lp_down": {"ltol45_lp": 0.99}})
    assert "compose factor_ltol values 1 1.03 1\n" in text
    assert "compose factor_ltol45_lp values 1 1 0.99\n" in text
    assert "foreach case nominal common_up ltol45_lp_down\n" in text
    assert text.count("alterparam ltol") == 10 and "$" + "NETLIST" not in text
    assert f".include {tmp_path / 'cells.spice'}" in text


def test_unknown_factor_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(MeasurementError, match="ltol45_mid"):
        tolerance.deck_text(tmp_path / "cells.spice", {"odd": {"ltol45_mid": 1.01}})


def test_missing_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert tolerance.main() == 1
    assert not (tmp_path / tolerance.PHYSICAL_NETLIST).exists()
