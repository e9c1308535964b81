# ============================================================================
# tolerance.py  tolerance bench: inductor cases on two core netlists
# ============================================================================
import math
import re
import shutil
import sys
import time
from pathlib import Path

from . import states
from .order import FAILURE, environment, run_deck
from .runs import CORES
from .sdata import MeasurementError, print_figure, run_folder

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "tolerance.sp"
TIMEOUT_S = 1500

# the order bench's failures, and control-block slips that ngspice only reports
CONTROL_FAILURE = re.compile(r"no such (command|file|vector|device)|not found|not available|undefined parameter",
                             re.IGNORECASE)

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
COMMON = "ltol"
GROUPS = tuple(f"ltol{bit}_{part}" for bit in ("45", "180", "90") for part in ("hp", "lp", "ret"))
SELF_CAP = "lcs"
COMMON_STEP = 0.03
GROUP_STEP = 0.01
SELF_CAP_STEP = 0.10

# Magic's netlist as signed off, and the same without the metal4 count over the MIMs
VIEWS = ("magic", "physical")
PHYSICAL_NETLIST = "cells_physical.spice"

FIGURES = ("rms_phase_err_deg", "amp_var_db", "s11_max_db", "s22_max_db", "s21_min_db")
LEAST = ("s21_min_db",)


def step_name(parameter, sign):
    return f"{parameter}_{'up' if sign > 0 else 'down'}"


def first_cases():
    """Nominal, the common shifts, the self-capacitance shifts and each group alone, as case name and factors."""
    cases = {"nominal": {}}
    for sign in (1, -1):
        cases[step_name("common", sign)] = {COMMON: 1 + sign * COMMON_STEP}
    for sign in (1, -1):
        cases[step_name("selfcap", sign)] = {SELF_CAP: 1 + sign * SELF_CAP_STEP}
    for group in GROUPS:
        for sign in (1, -1):
            cases[step_name(group, sign)] = {group: 1 + sign * GROUP_STEP}
    return cases


def pick_combination(rms):
    """Sign of each group's step that gave the higher RMS phase error.

    rms maps each case name of a single group's step to its RMS phase error. A tie goes to the
    upward step.
    """
    signs = {}
    for group in GROUPS:
        try:
            up, down = rms[step_name(group, 1)], rms[step_name(group, -1)]
        except KeyError as missing:
            raise MeasurementError(f"no RMS phase error for case {missing.args[0]}") from None
        signs[group] = 1 if up >= down else -1
    return signs


def combination_cases(signs):
    """Every group at its picked step, the mirror with every sign reversed, and both with the common shift on top."""
    cases = {"combination": {group: 1 + sign * GROUP_STEP for group, sign in signs.items()},
             "mirror": {group: 1 - sign * GROUP_STEP for group, sign in signs.items()}}
    for name in ("combination", "mirror"):
        for sign in (1, -1):
            cases[step_name(f"{name}_common", sign)] = {**cases[name], COMMON: 1 + sign * COMMON_STEP}
    return cases


def describe(signs):
    return ", ".join(f"{group} {'+' if sign > 0 else '-'}{GROUP_STEP * 100:g}%" for group, sign in signs.items())


# ----------------------------------------------------------------------------
# Physical view of the cores
# ----------------------------------------------------------------------------
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Extra top-to-bottom capacitance that Magic counts over one MIM, from an extraction of the kit's
# generator alone, in fF for a top plate of w by l um.
PLATE_INSET_UM = 0.4
PLATE_AREA_FF = 0.08403
PLATE_EDGE_FF = 0.0908

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def plate_count_ff(width, length):
    """Metal4-over-metal3 capacitance that the extraction counts across one MIM's top plate, in fF."""
    if width <= PLATE_INSET_UM or length <= PLATE_INSET_UM:
        raise MeasurementError(f"MIM of {width:g} x {length:g} um is too small for the plate count")
    width, length = width - PLATE_INSET_UM, length - PLATE_INSET_UM
    return PLATE_AREA_FF * width * length + PLATE_EDGE_FF * (width + length)


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, each as the range of physical lines and its words."""
    physical = text.splitlines()
    joined = []
    for number, line in enumerate(physical):
        if line.startswith("+") and joined:
            first, _, words = joined[-1]
            joined[-1] = (first, number + 1, words + line[1:].split())
        else:
            joined.append((number, number + 1, line.split()))
    return physical, joined


def read_mim(words, where):
    lowered = [word.lower() for word in words]
    model = lowered.index(MIM_MODEL)
    nets = lowered[1:model]
    if len(nets) != 2:
        raise MeasurementError(f"{where}: MIM {words[0]} has {len(nets)} terminals, expected 2")
    if nets[0] == nets[1]:
        raise MeasurementError(f"{where}: MIM {words[0]} has both plates on {nets[0]}")
    values = {}
    for word in lowered[model + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MeasurementError(f"{where}: MIM {words[0]}: {word!r} does not parse")
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasurementError(f"{where}: MIM {words[0]}: {word!r} does not parse") from None
    if "w" not in values or "l" not in values:
        raise MeasurementError(f"{where}: MIM {words[0]} gives no w or l")
    count = values.get("m", 1.0)
    if count < 1 or count != int(count):
        raise MeasurementError(f"{where}: MIM {words[0]} has m={count:g}")
    return frozenset(nets), count * plate_count_ff(values["w"], values["l"])


def physical_view(text, cores=CORES):
    """The netlist with the plate count of every MIM in the cores taken off its wiring capacitor.

    Returns the new text and one entry a MIM: core, instance, nets and the fF taken off.
    """
    cores = [core.lower() for core in cores]
    physical, joined = logical_lines(text)
    subcircuit, found = None, set()
    wiring, removed = {}, []
    for first, last, words in joined:
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        where = f"line {first + 1}"
        if keyword == ".subckt":
            subcircuit = words[1].lower() if len(words) > 1 else ""
            if subcircuit in cores:
                found.add(subcircuit)
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        if subcircuit not in cores:
            continue
        if keyword.startswith("cw"):
            if len(words) != 4:
                raise MeasurementError(f"{where}: wiring capacitor {words[0]} does not parse")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MeasurementError(f"{where}: wiring capacitor {words[0]}: {words[3]!r} is not a value") from None
            nets = frozenset(word.lower() for word in words[1:3])
            key = (subcircuit, nets)
            if key in wiring:
                raise MeasurementError(f"{where}: a second wiring capacitor between {' and '.join(sorted(nets))}")
            wiring[key] = {"first": first, "last": last, "words": words, "value": value, "taken_ff": 0.0}
        elif keyword.startswith("x") and MIM_MODEL in (word.lower() for word in words):
            nets, amount = read_mim(words, where)
            removed.append({"core": subcircuit, "instance": words[0], "nets": nets, "ff": amount})

    missing = [core for core in cores if core not in found]
    if missing:
        raise MeasurementError(f"the netlist holds no subcircuit {', '.join(missing)}")
    if not removed:
        raise MeasurementError(f"no {MIM_MODEL} in {', '.join(cores)}")

    for mim in removed:
        capacitor = wiring.get((mim["core"], mim["nets"]))
        if capacitor is None:
            raise MeasurementError(f"{mim['core']}: no wiring capacitor between the plates of "
                                   f"{mim['instance']} ({' and '.join(sorted(mim['nets']))})")
        capacitor["taken_ff"] += mim["ff"]

    for capacitor in wiring.values():
        if not capacitor["taken_ff"]:
            continue
        value = capacitor["value"] - capacitor["taken_ff"] * 1e-15
        if value < 0:
            raise MeasurementError(f"{capacitor['words'][0]}: {capacitor['value'] * 1e15:.2f} fF less "
                                   f"{capacitor['taken_ff']:.2f} fF of plate count leaves less than zero")
        physical[capacitor["first"]] = " ".join(capacitor["words"][:3] + [f"{value:.6e}"])
        for number in range(capacitor["first"] + 1, capacitor["last"]):
            physical[number] = None
    lines = [line for line in physical if line is not None]
    return "\n".join(lines) + "\n", removed


def write_physical(source, destination):
    source = Path(source)
    text, removed = physical_view(source.read_text())
    Path(destination).write_text(f"* {source.name} without the metal4 count over each MIM\n" + text)
    return removed


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def deck_text(netlist, cases):
    parameters = [COMMON] + list(GROUPS) + [SELF_CAP]
    for name, factors in cases.items():
        unknown = set(factors) - set(parameters)
        if unknown:
            raise MeasurementError(f"case {name}: no tolerance parameter {', '.join(sorted(unknown))}")
    factors = [f"compose factor_{parameter} values "
               + " ".join(f"{factors.get(parameter, 1.0):.6g}" for factors in cases.values())
               for parameter in parameters]
    alter = [line for parameter in parameters
             for line in (f"  let factor = factor_{parameter}[index]", f"  alterparam {parameter} = $&factor")]
    text = TEMPLATE.read_text()
    for key, value in (("$SIGNOFF_HEADER", environment("SIGNOFF_HEADER")), ("$NETLIST", str(netlist)),
                       ("$ROOT", str(ROOT)), ("$FACTORS", "\n".join(factors)), ("$CASES", " ".join(cases)),
                       ("$ALTER", "\n".join(alter))):
        text = text.replace(key, value)
    return text


def simulate(folder, name, netlist, cases):
    """Run one deck over its cases, each case writing its states into a folder of its own."""
    run = folder / name
    run.mkdir()
    for case in cases:
        (run / case).mkdir()
    deck = run / f"{name}.sp"
    deck.write_text(deck_text(netlist, cases))
    check_log(run_deck(deck, TIMEOUT_S))
    return {case: run / case for case in cases}


def check_log(log):
    failures = [line.strip() for line in Path(log).read_text().splitlines()
                if FAILURE.search(line) or CONTROL_FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"{Path(log).name}: {failures[0]}")


def clear_outputs(folder):
    """Remove what an earlier run left, so that every figure comes from this run's decks."""
    for path in Path(folder).iterdir():
        if path.is_dir() and path.name.startswith("tolerance_"):
            shutil.rmtree(path)
    (Path(folder) / PHYSICAL_NETLIST).unlink(missing_ok=True)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def case_figures(case_folder):
    """The states bench's figures of one case, each at the worse source sign."""
    return states.worst_figures(case_folder)[1]


def worst_cases(results):
    """Worst value of every figure over the cases, with the view and case that set it.

    results maps (view, case) to figures. The first case in results wins a tie.
    """
    if not results:
        raise MeasurementError("no cases to take the worst of")
    worst = {}
    for name in FIGURES:
        pick = min if name in LEAST else max
        key = pick(results, key=lambda entry: results[entry][name])
        worst[name] = {"value": results[key][name], "view": key[0], "case": key[1]}
    return worst


def bench_figures(results):
    worst = worst_cases(results)
    figures = {name: worst[name]["value"] for name in FIGURES}
    for view in VIEWS:
        in_view = {key: value for key, value in results.items() if key[0] == view}
        if (view, "nominal") not in in_view:
            raise MeasurementError(f"the {view} view has no nominal case")
        figures[f"rms_{view}_deg"] = worst_cases(in_view)["rms_phase_err_deg"]["value"]
        figures[f"rms_nominal_{view}_deg"] = results[(view, "nominal")]["rms_phase_err_deg"]
    return figures, worst


def format_table(results, worst):
    header = ("view", "case", "rms deg", "peak deg", "amp var dB", "s11 dB", "s22 dB", "s21 dB")
    names = ("rms_phase_err_deg", "peak_phase_err_deg", "amp_var_db", "s11_max_db", "s22_max_db", "s21_min_db")
    width = max(len(case) for _, case in results) + 2
    lines = [f"{header[0]:<10}{header[1]:<{width}}" + "".join(f"{title:>12}" for title in header[2:])]
    for (view, case), figures in results.items():
        lines.append(f"{view:<10}{case:<{width}}" + "".join(f"{figures[name]:>12.3f}" for name in names))
    lines.append("")
    for name in FIGURES:
        entry = worst[name]
        lines.append(f"worst {name}: {entry['value']:.4g}, case {entry['case']} on the {entry['view']} view")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run_bench(folder):
    netlist = Path(environment("SIGNOFF_NETLIST"))
    physical = folder / PHYSICAL_NETLIST
    removed = write_physical(netlist, physical)
    for core in CORES:
        taken = [mim["ff"] for mim in removed if mim["core"] == core]
        print(f"tolerance: {core}, {len(taken)} MIMs, {sum(taken):.1f} fF of plate count taken off",
              file=sys.stderr)

    # nominal, common shifts and single groups on Magic's netlist
    results = {}
    first = first_cases()
    for case, case_folder in simulate(folder, "tolerance_magic", netlist, first).items():
        results[("magic", case)] = case_figures(case_folder)

    # the combination that the single groups point to, on both views
    signs = pick_combination({case: results[("magic", case)]["rms_phase_err_deg"] for case in first})
    print(f"tolerance: combination {describe(signs)}", file=sys.stderr)
    combination = combination_cases(signs)
    for case, case_folder in simulate(folder, "tolerance_magic_combination", netlist, combination).items():
        results[("magic", case)] = case_figures(case_folder)

    physical_cases = {case: first[case] for case in ("nominal", "common_up", "common_down", "selfcap_up", "selfcap_down")}
    physical_cases.update(combination)
    for case, case_folder in simulate(folder, "tolerance_physical", physical, physical_cases).items():
        results[("physical", case)] = case_figures(case_folder)
    return results


def main():
    start = time.monotonic()
    try:
        folder = run_folder()
        clear_outputs(folder)
        results = run_bench(folder)
        figures, worst = bench_figures(results)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not a finite number")
    except MeasurementError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    print(format_table(results, worst), file=sys.stderr)
    print(f"tolerance: {time.monotonic() - start:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
