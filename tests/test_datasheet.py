# ============================================================================
# test_datasheet.py  datasheet figures from sign-off output
# ============================================================================
import json
import shutil

import pytest

from indigo_vane import datasheet, runs
from indigo_vane.sdata import MeasurementError


def row(name, values, least=None, most=None, unit="dB"):
    entry = {"name": name, "unit": unit, "values": values}
    if least is not None:
        entry["min"] = least
    if most is not None:
        entry["max"] = most
    return entry


def figures_of(cases, name):
    return [figure for figure in runs.read_values(cases / "values_known.csv") if figure["row"] == name]


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def test_known_values_give_min_typ_max(cases):
    summary = datasheet.row_summary(row("s21", figures_of(cases, "s21"), least=-9))
    assert summary["lowest"]["value"] == -3.0 and summary["lowest"]["corner"] == "ff_hot"
    assert summary["highest"]["value"] == 0.5 and summary["highest"]["corner"] == "ff_cold"
    assert summary["typical"] == -0.5
    assert summary["worst"]["corner"] == "ff_hot"
    cells = datasheet.range_cells(row("s21", figures_of(cases, "s21"), least=-9))
    assert cells == ["-3.000 (ff_hot)", "-0.5000", "0.5000 (ff_cold)"]


def test_several_values_at_one_corner_count_as_its_worst(cases):
    figures = figures_of(cases, "noise_figure")
    assert min(figure["value"] for figure in figures) == 10.75
    summary = datasheet.row_summary(row("noise_figure", figures, most=14))
    assert summary["typical"] == 11.5
    assert summary["lowest"]["value"] == 11.5 and summary["highest"]["value"] == 11.5
    assert datasheet.range_cells(row("noise_figure", figures, most=14)) == ["", "11.50", ""]


def test_sample_statistic_keeps_its_corner(cases):
    figure = figures_of(cases, "bit180_mismatch")[0]
    assert figure["corner"] == "tt" and figure["qualifier"] == "sigma of 30 samples"
    assert figure["value"] == pytest.approx(0.065)


@pytest.mark.parametrize("values", [(2.0, 6.0), (6.0, 2.0)])
def test_worst_of_a_maximum_in_both_orders(values):
    assert runs.worst(values, most=5) == 6.0
    assert runs.worst(values, least=1) == 2.0


@pytest.mark.parametrize("values", [(0.96, 1.03), (1.03, 0.96)])
def test_worst_of_a_window_is_the_least_margin(values):
    assert runs.worst(values, least=0.95, most=1.05) == 0.96


@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(corners):
    figures = [{"row": "rms", "corner": corners[0], "value": 1.25},
               {"row": "rms", "corner": corners[1], "value": 3.5}]
    assert runs.worst_corner(figures, "rms", most=5) == corners[1]
    assert runs.worst_corner(figures[::-1], "rms", most=5) == corners[1]


@pytest.mark.parametrize("order", [(11.0, 12.5), (12.5, 11.0)])
def test_typical_worst_in_both_orders(order):
    values = [{"row": "nf", "corner": "tt", "value": value} for value in order]
    assert datasheet.row_summary(row("nf", values, most=14))["typical"] == 12.5


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        runs.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(cases):
    with pytest.raises(MeasurementError, match="header"):
        runs.read_values(cases / "values_garbled.csv")


def test_unparsed_row_fails(cases):
    with pytest.raises(MeasurementError, match="line 3"):
        runs.read_values(cases / "values_bad_row.csv")


def test_values_with_no_rows_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError, match="no figures"):
        runs.read_values(tmp_path / "values.csv")


def test_short_row_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ns21,tt,-0.5\n")
    with pytest.raises(MeasurementError, match="does not parse"):
        runs.read_values(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
# Report and sources
# ----------------------------------------------------------------------------
def test_verdicts_from_report(cases):
    report = runs.read_report(cases / "datasheet_project/runs/indigo_vane/report.json")
    verdicts = runs.row_verdicts(report)
    assert verdicts["rms_phase_error"]["verdict"] == "met"
    assert verdicts["model_agreement"]["verdict"] == "not measured"
    assert verdicts["model_agreement"]["pending"]
    assert verdicts["input_p1db"]["verdict"] == "not measured"
    assert report["stamp"] is None and len(report["digest"]) == 64


def test_unknown_status_fails(tmp_path):
    report = {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "s21", "status": "maybe"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="maybe"):
        runs.row_verdicts(runs.read_report(tmp_path / "report.json"))


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(MeasurementError):
        runs.read_report(tmp_path / "report.json")


def test_sources_of_benches(cases):
    spec = cases / "datasheet_project/runs/indigo_vane/spec"
    assert runs.source_of("states", runs.bench_cells(spec / "states")) == \
        "extracted bit cores, schematic gain stage, bias and drivers"
    assert runs.source_of("stability", runs.bench_cells(spec / "stability")) == "schematic gain stage and bias"
    assert runs.source_of("mismatch", {"bit180_core": "extracted", "gate_drv": "schematic"}) == \
        "extracted bit180 core, schematic drivers"
    assert runs.source_of("order", {}) == "model"
    assert runs.source_of("seq_routed", {}) == "routed sequencer, kit's cell models, Icarus"


def test_sources_name_the_drawn_blocks():
    drawn = {name: "extracted" for name in ("gate_drv", "bit90_core", "bit45_core", "gain_stage",
                                            "bit180_core", "bias_gen")}
    assert runs.source_of("states", drawn) == "extracted bit cores, gain stage, bias and drivers"
    assert runs.source_of("mismatch", {"gate_drv": "extracted", "bit180_core": "extracted"}) == \
        "extracted bit180 core and drivers"
    assert runs.source_of("stability", {"bias_gen": "schematic", "gain_stage": "extracted"}) == \
        "extracted gain stage, schematic bias"


def cells_of(folder, bench, text):
    run = folder / bench / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(text)
    return runs.bench_cells(folder / bench)


def test_routed_sequencer_is_named(tmp_path):
    cells = cells_of(tmp_path, "power", '* configured netlists\n.include "/somewhere/build/flow/wake_seq.spice"\n'
                     "* gain_stage, schematic\n.subckt gain_stage in out vdd vss ib amp_on en\n.ends\n")
    assert cells == {"wake_seq": "routed", "gain_stage": "schematic"}
    assert runs.source_of("power", cells) == "schematic gain stage, routed sequencer on the kit's cells"


def test_project_extraction_is_named(tmp_path):
    cells = cells_of(tmp_path, "states", "* The cells of bench states\n* bit45_core, extracted by the project\n"
                     "* bit45_core\n.subckt bit45_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b\n.ends\n"
                     "* gate_drv\n.subckt gate_drv d gh gl vdd vss\n.ends\n")
    assert cells == {"bit45_core": "extracted", "gate_drv": "schematic"}


def test_bench_without_cells_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice"):
        runs.bench_cells(tmp_path)


# ----------------------------------------------------------------------------
# A small project
# ----------------------------------------------------------------------------
def test_collect_small_project(cases):
    project = cases / "datasheet_project"
    configurations = datasheet.collect(project, project / "runs")
    rows = {entry["name"]: entry for entry in configurations[0]["rows"]}
    assert datasheet.row_summary(rows["rms_phase_error"])["worst"]["corner"] == "ss_hot"
    assert rows["stage_s21"]["source"] == "schematic gain stage and bias"
    assert rows["input_p1db"]["verdict"] == "not measured"
    line = datasheet.first_line(configurations)
    assert line.startswith("Generated by `make datasheet`") and "indigo_vane (OPEN" in line
    table = datasheet.results_table(configurations)
    assert "| 3.500 deg " in table and "ss_hot" in table


def test_tolerance_rows_have_their_own_group(cases, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(cases / "datasheet_project", project)
    config = project / "signoff/indigo_vane.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname   = "tolerance_rms"\nfigure = "tolerance.rms_phase_err_deg"\n'
                      'max    = 5\nunit   = "deg"\nabout  = "Inductor tolerance: worst RMS phase error"\n')
    spec = project / "runs/indigo_vane/spec"
    (spec / "values.csv").write_text((spec / "values.csv").read_text() + "tolerance_rms,ss_hot,5.25,deg,schematic\n")
    (spec / "tolerance/ss_hot").mkdir(parents=True)
    shutil.copy(spec / "states/tt/cells.spice", spec / "tolerance/ss_hot/cells.spice")
    report = json.loads((project / "runs/indigo_vane/report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "tolerance_rms", "status": "fail",
                                              "text": "5.25 deg (at most 5) at ss_hot"})
    (project / "runs/indigo_vane/report.json").write_text(json.dumps(report))
    configurations = datasheet.collect(project, project / "runs")
    grouped = datasheet.groups(configurations)
    assert [entry["name"] for entry in grouped["tolerance"]] == ["tolerance_rms"]
    assert not any(entry["name"] == "tolerance_rms" for entry in grouped["budgets"])
    assert grouped["tolerance"][0]["source"] == "extracted bit cores, schematic gain stage, bias and drivers"
    line = next(line for line in datasheet.results_table(configurations).splitlines() if "Inductor tolerance" in line)
    assert [cell.strip() for cell in line.split("|")[2:6]] == ["at most 5", "5.250 deg", "ss_hot", "indigo_vane tolerance"]


def test_row_unknown_to_the_configuration_fails(cases, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(cases / "datasheet_project", project)
    values = project / "runs/indigo_vane/spec/values.csv"
    values.write_text(values.read_text() + "no_such_row,tt,1.0,dB,schematic\n")
    with pytest.raises(MeasurementError, match="no_such_row"):
        datasheet.collect(project, project / "runs")


def test_missing_report_fails(cases, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(cases / "datasheet_project", project)
    (project / "runs/indigo_vane/report.json").unlink()
    with pytest.raises(MeasurementError, match="run signoff first"):
        datasheet.collect(project, project / "runs")


# ----------------------------------------------------------------------------
# Order ranking
# ----------------------------------------------------------------------------
def test_known_ranking(cases):
    ranking = datasheet.read_ranking(cases / "ranking_known.csv")
    assert len(ranking) == 8
    chosen = [entry for entry in ranking if entry["chosen"]]
    assert chosen[0]["order"] == "45-180-90" and chosen[0]["rank"] == 1
    assert ranking[3]["flips"] == "-f-" and ranking[3]["rms"] == pytest.approx(1.83)


def test_garbled_ranking_fails(cases):
    with pytest.raises(MeasurementError, match="line 3"):
        datasheet.read_ranking(cases / "ranking_garbled.csv")


def test_ranking_missing_once_the_order_row_has_figures(tmp_path):
    order = [row("model_agreement", [{"row": "model_agreement", "corner": "tt", "value": 0.4}], most=1.5)]
    with pytest.raises(MeasurementError, match="ranking.csv: no such file"):
        datasheet.order_ranking(tmp_path, order)
    assert datasheet.order_ranking(tmp_path, [row("model_agreement", [], most=1.5)]) is None


def test_ranking_with_two_chosen_fails(cases, tmp_path):
    text = (cases / "ranking_known.csv").read_text().replace("2,45-180-90,--f,1.41,0.42,0", "2,45-180-90,--f,1.41,0.42,1")
    (tmp_path / "ranking.csv").write_text(text)
    with pytest.raises(MeasurementError, match="exactly one"):
        datasheet.read_ranking(tmp_path / "ranking.csv")


def test_printed_figures_of_a_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ipd_seq  =  -6.03e-07 from= 1.6e-06\nidischarge_ua = 0.0987\nipd_macro_ua = 0.0887\n"
                   "ipd_seq_ua = 0.603\n")
    figures = datasheet.printed_figures(log, ("idischarge_ua", "ipd_macro_ua", "ipd_seq_ua"))
    assert figures == {"idischarge_ua": 0.0987, "ipd_macro_ua": 0.0887, "ipd_seq_ua": 0.603}


def test_printed_figure_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(MeasurementError, match="no such run log"):
        datasheet.printed_figures(log, ("ipd_seq_ua",))
    log.write_text("ipd_macro_ua = 0.0887\n")
    with pytest.raises(MeasurementError, match="no figure ipd_seq_ua"):
        datasheet.printed_figures(log, ("ipd_macro_ua", "ipd_seq_ua"))
    log.write_text("ipd_seq_ua = nan\n")
    with pytest.raises(MeasurementError):
        datasheet.printed_figures(log, ("ipd_seq_ua",))
    log.write_text("ipd_seq_ua = 0.6uA\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.printed_figures(log, ("ipd_seq_ua",))


# ----------------------------------------------------------------------------
# Inductor parts
# ----------------------------------------------------------------------------
INDUCTOR_DECK = """.subckt bit{step} rfi rfo gh gl vss tol_hp=1 tol_lp=1 tol_ret=1 tol_cs=1
xlhpa hp_a vss  ind_q10 l=6.50n tol={{tol_hp}} cs={{tol_cs}}
xlhpb hp_b vss  ind_q10 l=6.50n tol={{tol_hp}} cs={{tol_cs}}
xllpa lp_a lp_m ind_q10 l=1.50n tol={{tol_lp}} cs={{tol_cs}}
xllpb lp_m lp_b ind_q10 l=1.50n tol={{tol_lp}} cs={{tol_cs}}
xlrt  lp_m vss  ind_q10 l=5.80n tol={{tol_ret}} cs={{tol_cs}}
.ends bit{step}
"""


def inductor_project(tmp_path):
    (tmp_path / "spice").mkdir()
    for step in ("45", "180", "90"):
        (tmp_path / "spice" / f"bit{step}.spice").write_text(INDUCTOR_DECK.format(step=step))
    return tmp_path


def test_inductor_parts_at_band_centre(tmp_path):
    root = inductor_project(tmp_path)
    parts = datasheet.inductor_parts(root)
    assert parts[:3] == [("45", "lhp", 2, pytest.approx(6.5e-9)), ("45", "llp", 2, pytest.approx(1.5e-9)),
                         ("45", "lrt", 1, pytest.approx(5.8e-9))]
    table = datasheet.inductor_table(root)
    # 6.50 nH with its 136 fF reads 8.12 nH at 2.4 GHz and resonates at 5.3 GHz (ngspice, ind_q10)
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in table.splitlines()]
    assert ["bit45", "high-pass shunt", "2", "6.50", "8.12", "10.0", "136", "5.3"] in rows


def test_unequal_pair_fails(tmp_path):
    root = inductor_project(tmp_path)
    deck = root / "spice" / "bit180.spice"
    deck.write_text(deck.read_text().replace("xlhpb hp_b vss  ind_q10 l=6.50n", "xlhpb hp_b vss  ind_q10 l=6.05n"))
    with pytest.raises(MeasurementError):
        datasheet.inductor_parts(root)


def test_missing_return_fails(tmp_path):
    root = inductor_project(tmp_path)
    deck = root / "spice" / "bit90.spice"
    deck.write_text("\n".join(line for line in deck.read_text().splitlines() if not line.startswith("xlrt")))
    with pytest.raises(MeasurementError):
        datasheet.inductor_parts(root)
