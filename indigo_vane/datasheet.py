# ============================================================================
# datasheet.py  datasheet and README results from the sign-off runs
# ============================================================================
import argparse
import csv
import fnmatch
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import runs, states, wakeup
from .bits_network import SELF_CAP_F, SELF_CAP_PER_H, inductor_admittance, resonance, self_capacitance
from .bits_switch import CENTRE_HZ
from .runs import join_words
from .sdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MACRO = "indigo_vane"
RANKING = Path("spec/order/tt/ranking.csv")
RANKING_HEADER = ["rank", "order", "flips", "rms_phase_err_deg", "amp_var_db", "chosen"]
RANKING_SHOWN = 5
README_BEGIN = "<!-- results: made by make datasheet from the last sign-off runs -->"
README_END = "<!-- end of results -->"

PLOTS = {
    "phase":       "plot_phase.png",
    "sparameters": "plot_sparameters.png",
    "wakeup":      "plot_wakeup.png",
}
WAKE_BENCHES = tuple(wakeup.BENCHES)
INDUCTOR_ROLES = {"lhp": "high-pass shunt", "llp": "low-pass series half", "lrt": "low-pass return at the tap"}


# ----------------------------------------------------------------------------
# Collection
# ----------------------------------------------------------------------------
def collect(root=ROOT, signoff=None):
    """Every configuration's run, with each of its rows and the figures signoff gave them."""
    root = Path(root)
    signoff = Path(signoff) if signoff else root / "build" / "signoff"
    configurations = []
    for path in runs.configuration_paths(root):
        configuration = runs.read_configuration(root, path)
        folder = signoff / configuration["name"]
        report = runs.read_report(folder / "report.json")
        figures = runs.read_values(folder / "spec" / "values.csv")
        verdicts = runs.row_verdicts(report)
        known = {row["name"]: row for row in configuration["rows"]}
        for figure in figures:
            row = known.get(figure["row"])
            if row is None:
                raise MeasurementError(f"{folder}/spec/values.csv: row {figure['row']} is not in {path.name}")
            if figure["unit"] != row.get("unit", ""):
                raise MeasurementError(f"{folder}/spec/values.csv: row {figure['row']} in {figure['unit']!r}, "
                                       f"{path.name} gives {row.get('unit', '')!r}")
        sources = {}
        for row in configuration["rows"]:
            row["bench"] = row["figure"].split(".")[0]
            row["config"] = configuration["name"]
            row["values"] = [figure for figure in figures if figure["row"] == row["name"]]
            if row["name"] not in verdicts:
                raise MeasurementError(f"{folder}/report.json gives no verdict for row {row['name']}")
            row.update(verdicts[row["name"]])
            if row["values"]:
                if row["bench"] not in sources:
                    cells = {} if row["bench"] in ("order", "flow", "seq") else \
                        runs.bench_cells(folder / "spec" / row["bench"])
                    sources[row["bench"]] = runs.source_of(row["bench"], cells)
                row["source"] = sources[row["bench"]]
            else:
                row["source"] = ""
        configuration.update(report=report, figures=figures, folder=folder,
                             changed=runs.changed_inputs(root, report))
        configurations.append(configuration)
    order = [MACRO, "crossings"] + list(runs.CORES)
    configurations.sort(key=lambda item: (order.index(item["name"]) if item["name"] in order else len(order),
                                          item["name"]))
    if configurations[0]["name"] != MACRO:
        raise MeasurementError(f"no configuration named {MACRO}")
    return configurations


def row_summary(row):
    """Least, typical and greatest values with their corners, and the worst of the row."""
    values = row["values"]
    if not values:
        return None
    least, most = row.get("min"), row.get("max")

    # one value a corner, the worst of its states or settings, so that min and max span corners only
    per_corner = []
    for corner in sorted({figure["corner"] for figure in values}):
        here = [figure for figure in values if figure["corner"] == corner]
        worst_here = runs.worst([figure["value"] for figure in here], least, most)
        per_corner.append(next(figure for figure in here if figure["value"] == worst_here))
    lowest = min(per_corner, key=lambda figure: figure["value"])
    highest = max(per_corner, key=lambda figure: figure["value"])
    at_typical = [figure["value"] for figure in per_corner if figure["corner"] == "tt"]
    typical = at_typical[0] if at_typical else None
    worst_value = runs.worst([figure["value"] for figure in per_corner], least, most)
    worst = next(figure for figure in per_corner if figure["value"] == worst_value)
    return {"lowest": lowest, "typical": typical, "highest": highest, "worst": worst,
            "corners": [figure["corner"] for figure in per_corner],
            "count": len(per_corner)}


def row_with_figure(configurations, figure):
    for configuration in configurations:
        for row in configuration["rows"]:
            if row["figure"] == figure and row["values"]:
                return row
    return None


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------
def number(value, unit):
    if unit == "" and value == 0:
        return "0"
    return f"{value:#.{5 if unit == '' else 4}g}".rstrip(".")


def limit_text(row):
    least, most = row.get("min"), row.get("max")
    if least is not None and most is not None:
        text = f"{least:g} to {most:g}"
    elif least is not None:
        text = f"at least {least:g}"
    else:
        text = f"at most {most:g}"
    return text


def status_text(row):
    text = row["verdict"]
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("pending"):
        text += ", open"
    return text


def with_corner(figure, unit):
    return f"{number(figure['value'], unit)} ({figure['corner']})"


def range_cells(row):
    """Min, typ and max cells, each naming its corner."""
    summary = row_summary(row)
    if summary is None:
        return ["", "", ""]
    unit = row.get("unit", "")
    if summary["corners"] == ["tt"] and summary["count"] == 1:
        return ["", number(summary["typical"], unit), ""]
    if len(summary["corners"]) == 1 and summary["count"] == 1:
        side = 0 if row.get("min") is not None and row.get("max") is None else 2
        cells = ["", "", ""]
        cells[side] = with_corner(summary["worst"], unit)
        return cells
    typical = number(summary["typical"], unit) if summary["typical"] is not None else ""
    return [with_corner(summary["lowest"], unit), typical, with_corner(summary["highest"], unit)]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def escape(text):
    return text.replace("|", "\\|")


def characteristics(rows):
    header = ["Parameter", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Run", "Source", "Status"]
    body = []
    for row in rows:
        body.append([escape(row.get("about", row["name"]))] + range_cells(row)
                    + [limit_text(row), row.get("unit", ""), f"{row['config']} {row['bench']}",
                       row["source"] or "no figure", status_text(row)])
    return table(header, body)


# ----------------------------------------------------------------------------
# Order ranking
# ----------------------------------------------------------------------------
def read_ranking(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, although the run gives the order row")
    with path.open(newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or lines[0] != RANKING_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(RANKING_HEADER)}")
    ranking = []
    for line_number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(RANKING_HEADER):
                raise ValueError("wrong number of fields")
            entry = {"rank": int(fields[0]), "order": fields[1], "flips": fields[2],
                     "rms": float(fields[3]), "amp": float(fields[4]), "chosen": int(fields[5])}
            bits = entry["order"].split("-")
            if sorted(bits, key=int) != ["45", "90", "180"]:
                raise ValueError(f"order {entry['order']}")
            if not re.fullmatch(r"[-f]{3}", entry["flips"]):
                raise ValueError(f"flips {entry['flips']}")
            if entry["chosen"] not in (0, 1):
                raise ValueError(f"chosen {fields[5]}")
            if not (math.isfinite(entry["rms"]) and math.isfinite(entry["amp"])):
                raise ValueError("a figure is not finite")
        except ValueError as error:
            raise MeasurementError(f"{path}, line {line_number}: {','.join(fields)!r} does not parse ({error})") from None
        ranking.append(entry)
    if not ranking:
        raise MeasurementError(f"{path}: no entries")
    if sorted(entry["rank"] for entry in ranking) != list(range(1, len(ranking) + 1)):
        raise MeasurementError(f"{path}: ranks are not 1 to {len(ranking)}")
    if sum(entry["chosen"] for entry in ranking) != 1:
        raise MeasurementError(f"{path}: exactly one entry must be chosen")
    return sorted(ranking, key=lambda entry: entry["rank"])


def order_ranking(folder, order_rows):
    """The order bench's ranking, which must exist once the run gives an order figure."""
    if not any(row["values"] for row in order_rows):
        return None
    return read_ranking(Path(folder) / RANKING)


# ----------------------------------------------------------------------------
# Run details
# ----------------------------------------------------------------------------
def first_line(configurations):
    parts = []
    for configuration in configurations:
        report = configuration["report"]
        stamp = f", {report['stamp']}" if report["stamp"] else ""
        parts.append(f"{configuration['name']} ({report['verdict']}{stamp}, report {report['digest'][:12]})")
    stamped = all(configuration["report"]["stamp"] for configuration in configurations)
    line = ("Generated by `make datasheet` (indigo_vane/datasheet.py) from the last `signoff run` of each "
            "configuration: " + ", ".join(parts) + ".")
    if not stamped:
        line += (" A report that records no time or commit is named by the first digits of its "
                 "SHA-256 digest.")
    changed = sorted({name for configuration in configurations for name in configuration["changed"]})
    if changed:
        line += (f" The tree has changed since these runs in {len(changed)} of their recorded inputs ("
                 + ", ".join(changed) + ").")
    else:
        line += " Every source input that the reports record is unchanged in this tree."
    return line


def sign_table(folder, corners):
    """RMS and peak phase error at each sign of the source's DC level."""
    body = []
    for corner in corners:
        run = folder / "spec" / "states" / corner
        figures = {sign: states.sign_figures(run, sign) for sign in states.SIGNS}
        body.append([corner] + [f"{figures[sign][name]:.2f}" for name in ("rms_phase_err_deg", "peak_phase_err_deg")
                                for sign in states.SIGNS])
    return table(["Corner", "RMS, +1 uV (deg)", "RMS, -1 uV (deg)", "Peak, +1 uV (deg)", "Peak, -1 uV (deg)"],
                 body)


def printed_figures(run_log, names):
    """Figures that a bench echoed as "name = number" into its run log."""
    run_log = Path(run_log)
    if not run_log.is_file():
        raise MeasurementError(f"{run_log}: no such run log")
    found = {}
    for line in run_log.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{run_log}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{run_log}: no figure {', '.join(missing)}")
    return found


def noise_note(configurations):
    """The noise figure's spread over the eight states at tt, which the min and max leave out."""
    row = row_with_figure(configurations, "noise.nf_db")
    at_typical = [figure["value"] for figure in row["values"] if figure["corner"] == "tt"] if row else []
    if not at_typical:
        return "The noise bench gave no figure at tt in this sign-off run."
    return (f"Every minimum, typical and maximum value is taken over the corners, each at its worst state or "
            f"setting. The noise figure at tt spans {min(at_typical):.2f} to {max(at_typical):.2f} dB over the "
            f"eight states, and the table gives the worst of them.")


INDUCTOR_LINE = re.compile(r"^x(l[a-z]{2})[ab]?\s+\S+\s+\S+\s+ind_q10\s+l=([\d.]+)n\s+tol=\{tol_[a-z]+\}\s+"
                           r"cs=\{tol_cs\}\s*$")
INDUCTOR_COUNTS = {"lhp": 2, "llp": 2, "lrt": 1}


def inductor_parts(root):
    """(bit, role, count, low-frequency inductance in H) of every inductor group, from the bit decks."""
    parts = []
    for bit in ("45", "180", "90"):
        path = Path(root) / "spice" / f"bit{bit}.spice"
        values = {}
        for line in path.read_text().splitlines():
            if found := INDUCTOR_LINE.match(line):
                values.setdefault(found.group(1), []).append(found.group(2))
        if sorted(values) != sorted(INDUCTOR_ROLES) or any(len(set(found)) != 1 or len(found) != INDUCTOR_COUNTS[role]
                                                           for role, found in values.items()):
            raise MeasurementError(f"{path}: the inductor lines are not as expected")
        parts += [(bit, role, INDUCTOR_COUNTS[role], float(values[role][0]) * 1e-9) for role in ("lhp", "llp", "lrt")]
    return parts


def inductor_table(root):
    body = []
    for bit, role, count, value in inductor_parts(root):
        impedance = 1 / inductor_admittance(value, np.array([CENTRE_HZ]))[0]
        body.append([f"bit{bit}", INDUCTOR_ROLES[role], str(count), f"{value * 1e9:.2f}",
                     f"{impedance.imag / (2 * np.pi * CENTRE_HZ) * 1e9:.2f}", f"{impedance.imag / impedance.real:.1f}",
                     f"{self_capacitance(value) * 1e15:.0f}", f"{resonance(value) / 1e9:.1f}"])
    return table(["Bit", "Position", "Parts", "L at low frequency (nH)", "L at 2.4 GHz (nH)", "Q at 2.4 GHz",
                  "Self-capacitance (fF)", "Self-resonance (GHz)"], body)


def core_table(configurations):
    body = []
    for configuration in configurations:
        if configuration["kind"] != "analog":
            continue
        report = configuration["report"]
        name = configuration["name"]
        checks = report["checks"]

        def check(key):
            entry = checks.get(key, {})
            items = entry.get("items", [])
            return f"{entry.get('status', 'not run')}: {items[0]['text']}" if items else entry.get("status", "not run")
        area = report["figures"].get(f"{name}.area_um2")
        wiring = report["figures"].get(f"{name}.wiring_fF")
        body.append([name, f"{area:.0f}" if area is not None else "", f"{wiring:.0f}" if wiring is not None else "",
                     check("drc"), check("lvs")])
    return table(["Block", "Area (um2)", "Wiring (fF)", "DRC", "LVS"], body)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
GROUPS = ("specification", "budgets", "logic", "crossings", "cores", "others", "timing", "mismatch", "order",
          "tolerance")
SECTION_BENCHES = {"timing": ("wakeup", "wakeup_pd", "powerdown"), "mismatch": ("mismatch",), "order": ("order",),
                   "tolerance": ("tolerance",),
                   "logic": ("seq", "seq_routed", "flow")}


def groups(configurations):
    """Every row in the group of the datasheet that shows it, in the datasheet's order."""
    found = {name: [] for name in GROUPS}
    for configuration in configurations:
        for row in configuration["rows"]:
            if configuration["name"] == MACRO:
                group = next((name for name, benches in SECTION_BENCHES.items() if row["bench"] in benches), None)
                if group is None:
                    group = "specification" if row["origin"].endswith(".limits.toml") else "budgets"
            elif configuration["name"] == "crossings":
                group = "crossings"
            elif configuration["kind"] == "analog":
                group = "cores"
            else:
                group = "others"
            found[group].append(row)
    return found


def write_datasheet(configurations, root=ROOT):
    macro = configurations[0]
    rows = [row for configuration in configurations for row in configuration["rows"]]
    grouped = groups(configurations)
    specification, budgets, logic = grouped["specification"], grouped["budgets"], grouped["logic"]
    crossings, cores, others = grouped["crossings"], grouped["cores"], grouped["others"]
    timing, mismatch, order = grouped["timing"], grouped["mismatch"], grouped["order"]
    tolerance = grouped["tolerance"]

    rms_row = next(row for row in macro["rows"] if row["figure"] == "states.rms_phase_err_deg")
    worst_rms = runs.worst_corner(macro["figures"], rms_row["name"], rms_row.get("min"), rms_row.get("max"))
    worst_wake = {}
    for bench in WAKE_BENCHES:
        wake_row = next(row for row in macro["rows"] if row["figure"] == f"{bench}.wake_ns")
        worst_wake[bench] = runs.worst_corner(macro["figures"], wake_row["name"], wake_row.get("min"),
                                              wake_row.get("max"))

    def worst_of(*figures):
        """Worst value of the rows on these figures, with its corner, or None if one has no value."""
        found = []
        for figure in figures:
            row = row_with_figure(configurations, figure)
            if row is None:
                return None
            found.append((row_summary(row)["worst"], row))
        values = [worst["value"] for worst, _ in found]
        chosen = runs.worst(values, found[0][1].get("min"), found[0][1].get("max"))
        return next(worst for worst, _ in found if worst["value"] == chosen)

    corners = [corner["name"] for corner in macro["corners"]]
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                    corner.get("res", "typical")] for corner in macro["corners"]]
    crossing_config = next((item for item in configurations if item["name"] == "crossings"), None)

    text = [first_line(configurations), ""]
    text += ["# indigo-vane 3-bit phase shifter datasheet", ""]

    # description
    text += ["## 1. Description", "",
             "indigo-vane is a 3-bit receive phase shifter macro with 45-degree steps for the beam-steering "
             "channel of a 2.4 GHz phased-array radio in SKY130. Three passive high-pass/low-pass "
             "switched-filter bits (45, 180 and 90 degrees, in that order) are each switched by single series "
             "nfet_01v8 devices whose gates are fed through res_high_po resistors. A resistive shunt-feedback "
             "cascode gain stage with a source-follower output recovers part of their loss. A beta multiplier "
             "with its start-up biases the stage, static CMOS drivers set the switch gates, and the wake_seq "
             "sequencer brings the macro out of power-down and applies the phase word. The inductors are "
             "lumped parts outside the drawn blocks.",
             "",
             "```",
             "             gh45 gl45          gh180 gl180         gh90 gl90",
             "               |  |               |  |                |  |",
             " rfin ---[ bit45 ]--- n1 ---[ bit180 ]--- n2 ---[ bit90 ]--- n3 ---[ gain_stage ]--- rfout",
             "               ^                  ^                   ^              ^     ^ amp_on",
             "          [ gate_drv ]       [ gate_drv ]        [ gate_drv ]        | ib",
             "               ^ d45              ^ d180              ^ d90      [ bias_gen ] <- bias_en",
             "               +------------------+-------------------+------------+",
             "                                [ wake_seq ]  <- clk rst_n en phase[2:0]   -> ready",
             "```",
             "",
             "State k is the phase word of value k, with bit 2 for 180, bit 1 for 90 and bit 0 for 45 degrees. A "
             "bit at 0 selects its high-pass (reference) arm and a bit at 1 its low-pass arm, so state k adds 45k "
             "degrees of insertion phase. The relative phase of state k is the lag of its S21 behind state 0, "
             "and its phase error is that minus 45k.",
             "",
             "Every block of the macro is drawn in Magic from the kit's device generators. The bit cores hold "
             "the switches, gate resistors and MIM capacitors of each bit, and the gain stage, bias generator "
             "and gate driver every device of their schematics, with each MIM larger than 30 um drawn as an "
             "array of units. The macro places the one gate driver cell three times. The pictures below are "
             "drawn by `make layout-png` from the Magic layouts.",
             "",
             "![bit45 core](bit45_core.png) ![bit180 core](bit180_core.png) ![bit90 core](bit90_core.png)",
             "",
             "![gain stage](gain_stage.png) ![bias generator](bias_gen.png) ![gate driver](gate_drv.png)",
             ""]

    # pins
    text += ["## 2. Pins", "",
             "The analog macro indigo_vane has the pins below, in netlist order.",
             "",
             table(["Pin", "Direction", "Domain", "Function"], [
                 ["rfin", "input", "RF", "RF input from the 50 ohm source, DC return to vss through the bit45 inductors"],
                 ["rfout", "output", "RF", "RF output into the 50 ohm load, MIM coupled"],
                 ["vdd", "supply", "vdd", "1.62 to 1.98 V"],
                 ["vss", "supply", "vss", "ground, switch bodies and inductor returns"],
                 ["bias_en", "input", "vdd logic", "high enables the bias generator and gain stage, low is power-down"],
                 ["amp_on", "input", "vdd logic", "high unmutes the gain stage, low mutes it"],
                 ["d45", "input", "vdd logic", "45-degree bit, 1 selects the low-pass arm"],
                 ["d180", "input", "vdd logic", "180-degree bit, 1 selects the low-pass arm"],
                 ["d90", "input", "vdd logic", "90-degree bit, 1 selects the low-pass arm"],
             ]),
             "",
             "The sequencer wake_seq drives bias_en, amp_on and the three bit lines of the macro. Its pins are "
             "listed below.",
             "",
             table(["Pin", "Direction", "Domain", "Function"], [
                 ["clk", "input", "vdd logic", "50 MHz clock, gated inside by en (sky130_fd_sc_hd__dlclkp)"],
                 ["rst_n", "input", "vdd logic", "asynchronous reset, active low"],
                 ["en", "input", "vdd logic", "enable, low resets the synchroniser and returns every output to its reset level within two cycles"],
                 ["phase[2:0]", "input", "vdd logic", "phase word, applied once two successive samples agree"],
                 ["bias_en", "output", "vdd logic", "to the macro, follows en through a two-flop synchroniser"],
                 ["amp_on", "output", "vdd logic", "to the macro, rises 12 gated cycles after bias_en"],
                 ["d45, d180, d90", "output", "vdd logic", "to the macro, state 0 until amp_on rises, then the word"],
                 ["ready", "output", "vdd logic", "high once the output has settled, low ahead of a word change"],
             ]),
             ""]

    # operating conditions
    text += ["## 3. Operating conditions", "",
             "The specification's limits apply over the conditions below.",
             "",
             table(["Parameter", "Min", "Typ", "Max", "Unit"], [
                 ["Supply vdd", "1.62", "1.80", "1.98", "V"],
                 ["Temperature", "-40", "27", "105", "C"],
                 ["Source and load impedance", "", "50", "", "ohm"],
                 ["Band, 21 points", "2.3", "", "2.5", "GHz"],
                 ["Sequencer clock (50 ohm source, 200 ps edges in the testbenches)", "", "50", "", "MHz"],
             ]),
             "",
             "The figures are taken at the five corners below. Slow corners carry high poly resistance and MIM "
             "capacitance, fast corners low. S21 is lower with fast transistors and low passives at 1.62 V and "
             "105 C, inside these conditions, than at any of the five corners.",
             "",
             table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], corner_rows),
             ""]

    # electrical characteristics
    plot_corners = "tt" if worst_rms == "tt" else f"tt and {worst_rms}"
    schematic_benches = sorted({row["bench"] for row in rows if row["source"].startswith("schematic")})
    crossing_note = ", as are all rows of the crossings" if crossings and all(
        row["source"].startswith("schematic") for row in crossings if row["values"]) else ""
    text += ["## 4. Electrical characteristics", "",
             "Each figure names its sign-off run by configuration and bench, and every minimum and maximum names "
             "its corner. The Source column gives the netlists that each bench simulated, as its run folder lists "
             "them. Every bench simulates the Magic extraction (capacitance only) of each drawn block it holds, "
             "with the parallel fingers of a device merged into one and each device named after its "
             "schematic one, and signoff's own extraction of the gate driver. "
             + (f"Benches on the schematic: {join_words(schematic_benches)}{crossing_note}. "
                if schematic_benches else "") + "Rows of "
             "the order bench come from the Python cascade model, and the flow rows from the routed sequencer. "
             "The states and bits benches give the "
             "worse of the two switch modes of the model at zero drain-source voltage (section 9.2).",
             "",
             "### 4.1 Specification", "",
             "The rows of the specification are listed below.",
             "",
             characteristics(specification),
             "",
             noise_note(configurations),
             "",
             f"Figure 1 gives the relative phase and the phase error of the eight states at {plot_corners}, the "
             "worst corner of the RMS phase error, and Figure 2 their S21, S11 and S22 at the same corners. "
             "Both are drawn from the states bench at the worse sign of the source's DC level.",
             "",
             f"![Figure 1. Relative phase and phase error]({PLOTS['phase']})",
             "",
             f"![Figure 2. S-parameters of the eight states]({PLOTS['sparameters']})",
             "",
             "### 4.2 Block budgets", "",
             "The rows below are the project's own, taken from the budgets of the blocks.",
             "",
             characteristics(budgets),
             ""]
    if logic:
        text += ["### 4.3 Sequencer logic", "",
                 "The sequencer's own testbench and reset test, on the RTL and on the flow's routed netlist, "
                 "and its flow give the rows below.",
                 "",
                 characteristics(logic),
                 ""]
    if crossings:
        crossing_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                          corner.get("res", "typical")] for corner in crossing_config["corners"]]
        text += ["### 4.4 Crossings of the corner ranges", "",
                 "The crossings configuration runs the gain stage at the corners below, which pair slow "
                 "transistors with low passives and fast transistors with a low supply.",
                 "",
                 table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], crossing_rows),
                 "",
                 "Its rows are listed below.",
                 "",
                 characteristics(crossings),
                 ""]
    if cores:
        text += ["### 4.5 Drawn blocks", "",
                 "Each drawn block has a configuration of its own, with DRC and LVS on its Magic layout and one "
                 "row on the block alone, simulated from its extraction. The checks are listed below.",
                 "",
                 core_table(configurations),
                 "",
                 "The rows on each block alone are listed below.",
                 "",
                 characteristics(cores),
                 ""]

    if others:
        text += ["### 4.6 Other configurations",
                 "The rows of the other configurations are listed below.",
                 "",
                 characteristics(others),
                 ""]

    # timing
    wake = worst_of(*(f"{bench}.wake_ns" for bench in WAKE_BENCHES))
    ready = worst_of(*(f"{bench}.ready_ns" for bench in WAKE_BENCHES))
    switching = worst_of("wakeup.switch_ns")
    lead = worst_of("wakeup.ready_lead_ns")
    after = worst_of(*(f"{bench}.ready_after_settled_ns" for bench in WAKE_BENCHES))
    text += ["## 5. Wake-up, power-down and switching", "",
             "When en rises, the clock gate passes the clock and a two-flop synchroniser raises bias_en. The "
             "sequencer holds state 0 with amp_on low for 12 gated cycles while the bias settles, then drives "
             "the latched word onto d45, d180 and d90 and raises amp_on. ready rises six gated cycles (120 ns) "
             "after unmute or after the switches take a new word, and falls one cycle before they move, so a "
             "word change while ready pulls ready low for the switching time. A repeated word leaves it high. "
             "When en falls, every output returns to its reset level within two cycles and the gain stage "
             "and bias nodes are pulled to their off levels by weak devices, over some tens of nanoseconds. "
             "The follower's supply switch turns on and off through an RC of about 35 ns, so neither unmute "
             "nor power-down steps rfout by more than some tens of millivolts (wakeup_excursion below).",
             ""]
    if wake and ready and switching and lead and after:
        text += [f"At the worst corner the output settles {number(wake['value'], 'ns')} ns after en "
                 f"({wake['corner']}), ready rises {number(ready['value'], 'ns')} ns after en, and a word change "
                 f"settles within {number(switching['value'], 'ns')} ns ({switching['corner']}). ready falls at "
                 f"least {number(lead['value'], 'ns')} ns before the output leaves its band and rises at least "
                 f"{number(after['value'], 'ns')} ns after it has settled.",
                 ""]
    entry = printed_figures(macro["folder"] / "spec" / "powerdown" / "ff_hot" / "run.log",
                            ("idischarge_ua", "ipd_macro_ua", "ipd_seq_ua"))
    text += [f"Power-down is entered with the clock running. At ff_hot the macro draws "
             f"{number(entry['idischarge_ua'], 'uA')} uA on average from 0.1 to 1.0 us after en falls, and "
             f"{number(entry['ipd_macro_ua'], 'uA')} uA from 1.0 to 2.0 us, while the sequencer, whose clock "
             f"gate still sees the clock, draws {number(entry['ipd_seq_ua'], 'uA')} uA (powerdown testbench, "
             f"run.log).",
             ""]
    pending_keys = [key for key, _ in runs.read_pending(Path(root) / "signoff" / "pending")]
    if "sequencer_in_power_benches" in pending_keys:
        text += ["The power and powerdown testbenches still hold the analog macro alone, without the sequencer's "
                 "gate-level netlist, so the power-down current below leaves out the sequencer (section 10).",
                 ""]
    text += ["The wakeup testbench releases en 0.5 ns after a clock edge, so that the clock gate waits almost "
             "a whole period, and steps the word from 7 to 1 and 2 while ready. The wakeup_pd testbench starts "
             "from the active operating point with word 2, drops en, holds the macro in power-down for 304 ns and "
             "releases en with word 7 about 1 ns before a clock edge. That is a short power-down, after which "
             "several bias nodes are still far from their power-down levels. The wakeup testbench starts from the "
             "power-down operating point, so it covers a long power-down. Until en falls, the wakeup_pd testbench "
             "holds the sequencer's outputs with ideal switches, which open with the en edge and take no part in "
             "the wake-up. The rows are listed below.",
             "",
             characteristics(timing),
             "",
             f"Figure 3 shows the wakeup testbench at {worst_wake['wakeup']} and the wakeup_pd testbench at "
             f"{worst_wake['wakeup_pd']}, the worst corner of each for the wake-up time.",
             "",
             f"![Figure 3. Wake-up at {worst_wake['wakeup']} and after power-down at "
             f"{worst_wake['wakeup_pd']}]({PLOTS['wakeup']})",
             ""]

    # mismatch
    text += ["## 6. Mismatch", "",
             "The 180-degree bit alone with its driver is simulated at 2.4 GHz with 30 fixed-seed mismatch "
             "samples at tt. The row below holds the sigma of its differential phase to 1 degree, which is a "
             "3-sigma of 3 degrees.",
             "",
             characteristics(mismatch),
             ""]
    sigma = mismatch[0]["values"][0]["value"] if mismatch and mismatch[0]["values"] else None
    if sigma is not None:
        text += [f"The 3-sigma of this run is {3 * sigma:.3g} deg.", ""]

    # order
    text += ["## 7. Bit order", "",
             "The Python cascade model converts the per-bit S-parameters that ngspice writes at each corner to "
             "ABCD, cascades every state, and ranks every order and flip of the three bits against the chosen "
             "one. Its agreement with the transistors is the row below.",
             "",
             characteristics(order),
             ""]
    ranking = order_ranking(macro["folder"], order)
    if ranking:
        shown = ranking[:RANKING_SHOWN] + [entry for entry in ranking[RANKING_SHOWN:] if entry["chosen"]]
        chosen = next(entry for entry in ranking if entry["chosen"])
        text += [f"The model ranks {len(ranking)} orders and flips at tt. The first {RANKING_SHOWN} are listed "
                 "below, with the chosen one, by RMS phase error. A flip (f) marks a bit taken the other way "
                 "round, and a dash one taken as drawn.",
                 "",
                 table(["Rank", "Order", "Flips", "RMS phase error (deg)", "Amplitude variation (dB)", "Chosen"],
                       [[entry["rank"], entry["order"], entry["flips"], f"{entry['rms']:.2f}", f"{entry['amp']:.2f}",
                         "yes" if entry["chosen"] else ""] for entry in shown]),
                 "",
                 f"The chosen order {chosen['order']} ({chosen['flips']}) ranks {chosen['rank']} of {len(ranking)}.",
                 ""]
    else:
        text += ["The order bench gave no figure in this sign-off run, so no ranking is given.", ""]

    # inductor tolerance
    text += ["## 8. Inductor tolerance", "",
             "The inductors are lumped parts outside the drawn cores, and no corner moves them. The tolerance "
             "testbench runs the eight states at both signs of the source's DC level with every inductor 3 "
             "percent high and low, with every self-capacitance 10 percent high and low, with each of the nine "
             "inductor groups 1 percent high and low (the high-pass shunt pair, the low-pass series halves and "
             "the return of each bit), and with every group at the step that raised the RMS phase error, "
             "together with its mirror, each also with the common 3 percent on top in both directions. The "
             "nominal case, the common and self-capacitance steps and the combinations also run on the cores "
             "without the metal4 capacitance that Magic counts across each MIM top plate, which the MIM model "
             "already holds. Each row is the worst over these cases and both netlists, and the inductors are "
             "listed in section 9.3.",
             "",
             characteristics(tolerance),
             ""]

    # application notes
    text += ["## 9. Application notes", "",
             "### 9.1 Clock stop after ready", "",
             "The 48th harmonic of the 50 MHz clock falls at 2.400 GHz, in the middle of the band. Every output "
             "of the sequencer holds with the clock stopped, so a system can stop the clock once ready is high "
             "and restart it before the next word change. The sequencer's self-checking testbench covers the "
             "stop and the restart.",
             "",
             "### 9.2 Switch model at zero drain-source voltage", "",
             "A series switch carries no DC current, and at zero drain-source voltage the kit's BSIM4 model "
             "takes its drain from the sign of a numerical residue. The two choices differ by about 30 percent "
             "in Cgs and Cgd. This is an ambiguity of the model, not a dependence of the circuit on the DC level "
             "of the user's source: a real switch is symmetric, and in the high-pass states no DC passes bit45 "
             "at all. The testbenches bound the ambiguity by running with the source at +1 uV and at -1 uV, "
             "which sets the sign at most switches, and every figure of this datasheet is the worse of the two. "
             "A check that forced the modes at the nodes between the bits (1 uA injected at n1, n2 and n3 in "
             "all sign combinations) stayed within that bound (design notes). The table gives both signs from "
             "the states bench of this sign-off run.",
             "",
             sign_table(macro["folder"], corners),
             "",
             "### 9.3 Off-chip inductors", "",
             "The inductors of the bits are lumped parts outside the drawn cores. Each is simulated as its "
             "inductance in series with the resistance that gives a Q of 10 at 2.4 GHz, and with a capacitance "
             f"across it that follows the kit's three spirals ({SELF_CAP_F * 1e15:.2f} fF plus "
             f"{SELF_CAP_PER_H * 1e6:.2f} fF per nH), so every part "
             "resonates on its own. No part resonates below 5 GHz, twice the top of the band, even with its "
             "capacitance 10 percent high. Each low-pass series inductor is split in two halves, and one return "
             "inductor at their tap takes the arm's inner switch terminals to vss. The values are taken between "
             "the core's terminal and its return, with the bond wire and the route included, so the part itself "
             "must be chosen smaller by their share. The specification's limits hold over the tolerance cases of "
             "section 8, where every self-capacitance step runs alone and the group steps run only in the "
             "picked combination and its mirror. With the self-capacitance step on top of the common and group "
             "steps, the RMS phase error and S11 fail the specification's limits at the slow corners. Other sign "
             "patterns of the group steps can fail S11 at ss_hot even with the self-capacitance nominal. The "
             "parts are listed below.",
             "",
             inductor_table(root),
             ""]

    # open items
    pending = runs.read_pending(Path(root) / "signoff" / "pending")
    unmet, parts, covered = [], [], set()

    def worst_text(row):
        summary = row_summary(row)
        if summary is None:
            return "no figure"
        unit = row.get("unit", "")
        return f"{number(summary['worst']['value'], unit)} {unit} ({summary['worst']['corner']})".replace("  ", " ")

    for key, reason in pending:
        if ":" not in key:
            parts.append([key, escape(reason)])
            continue
        matched = [row for row in rows if fnmatch.fnmatchcase(f"{row['config']}:spec:{row['name']}", key)]
        for row in matched:
            covered.add(id(row))
            unmet.append([f"{row['config']}:{row['name']}", worst_text(row), limit_text(row), escape(reason)])
        if not matched:
            unmet.append([key, "", "", escape(reason)])
    for row in rows:
        if row["verdict"] == "missed" and id(row) not in covered:
            unmet.append([f"{row['config']}:{row['name']}", worst_text(row), limit_text(row),
                          "stretch goal missed, listed as " + row["name"] + "_stretch" if row.get("stretch")
                          else "missed, not in the list of open items"])
    silent = [[f"{row['config']}:{row['name']}", escape(row["text"])] for row in rows if not row["values"]]
    text += ["## 10. Open items", "",
             "The rows below are not met in this sign-off. Each gives its worst "
             "figure from this run and the reason recorded in the project's list of open items.",
             "",
             table(["Row", "Figure", "Limit", "Reason"], unmet),
             "",
             "The parts and stretch goals below are open as well.",
             "",
             table(["Item", "Reason"], parts),
             ""]
    if silent:
        text += ["The rows below gave no figure in these runs, for the reason that signoff gives.",
                 "",
                 table(["Row", "Reason"], silent),
                 ""]
    text += [
             "## 11. Plots", "",
             "Figures 1 to 3 are drawn by `make plots` (indigo_vane/plots.py) from the run folders of the same "
             "sign-off run, which `make datasheet` runs first.",
             ""]
    return "\n".join(text)


def results_table(configurations):
    """README table: every row, its worst figure and corner, its run and source."""
    body = []
    grouped = groups(configurations)
    for group in GROUPS:
        for row in grouped[group]:
            summary = row_summary(row)
            unit = row.get("unit", "")
            worst = f"{number(summary['worst']['value'], unit)} {unit}".strip() if summary else ""
            corner = summary["worst"]["corner"] if summary else ""
            body.append([escape(row.get("about", row["name"])), limit_text(row), worst, corner,
                         f"{row['config']} {row['bench']}", row["source"] or "no figure", status_text(row)])
    return table(["Figure", "Limit", "Worst", "Corner", "Run", "Source", "Status"], body)


def update_readme(path, configurations):
    path = Path(path)
    text = path.read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise MeasurementError(f"{path}: the results markers are missing or repeated")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    path.write_text(head + README_BEGIN + "\n" + first_line(configurations) + "\n\n"
                    + results_table(configurations) + "\n" + README_END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indigo_vane.datasheet")
    parser.add_argument("--signoff", default=None, help="sign-off output folder (build/signoff)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args(argv)
    try:
        configurations = collect(ROOT, arguments.signoff)
        text = write_datasheet(configurations, ROOT)
        Path(arguments.out).write_text(text)
        if arguments.readme:
            update_readme(arguments.readme, configurations)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
