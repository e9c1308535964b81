# ============================================================================
# centre_bits.py  the three bits centred on the macro cascade
# ============================================================================
import argparse
import json
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

from . import model
from .bits import bit_figures
from .bits_network import INDUCTOR_MAX_H, BitDesign, Drawn, port_admittance
from .bits_switch import read_corner, switch_figures
from .optimize_bits import CORNERS, TYPICAL, gate_resistor, simulate
from .parasitics import fit
from .sdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
STEPS = (45, 180, 90)
Z0 = 50.0
FINGER_UM = 5.0

# inductor tolerance: common shift, one group against another, and the
# self-capacitance of every part (the oxide's spread)
COMMON   = 0.03
SINGLE   = 0.01
SELF_CAP = 0.10
GROUPS   = ("hp", "lp", "ret")

# bit budgets, as the bits bench judges them
RL_TYPICAL_DB = -20.0
RL_WORST_DB   = -16.0
IMBALANCE_DB  = 0.3
PHASE_DEG     = {45: 1.0, 180: 2.0, 90: 1.3}
LOSS_DB       = {45: 1.5, 180: 2.5, 90: 2.0}

# aims of the macro: every tolerance case, and nominal parts
AIM_TOLERANCE_DEG = 3.5
AIM_NOMINAL_DEG   = 2.5

# every combination of the bits' modes, nominal parts: the specification's
# 5 degrees less a margin for the model
MODES_LIMIT_DEG = 4.5

# weight of the bit budgets' shortfalls against the macro's RMS phase error
BUDGET_WEIGHT = 20.0
BUDGET_MARGIN = 0.9

# search: sides and inductors within this fraction of the drawn values,
# widths within twice it in whole fingers, no MIM side over the kit's 30 um
SPAN           = 0.15
MIM_SIDE_UM    = 30.0
DE_SEED        = 11
DE_POPULATION  = 8
DE_ITERATIONS  = 40


# ----------------------------------------------------------------------------
# Drawn values, from the layout script and the bit decks
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Drawing:
    """One bit as drawn: fingers, MIM count and sides (um), inductors (H)."""

    nf_hp: int
    nf_lp: int
    count_hp: int
    side_hp: float
    side_lp: float
    l_hp: float
    l_lp: float
    l_ret: float


# each group's first inductor in a bit deck, and its value
INDUCTOR_LINES = (("l_hp", r"^xlhpa .* l=([0-9.]+)n tol=\{tol_hp\}"), ("l_lp", r"^xllpa .* l=([0-9.]+)n tol=\{tol_lp\}"),
                  ("l_ret", r"^xlrt .* l=([0-9.]+)n tol=\{tol_ret\}"))


def read_drawings(cores_tcl=ROOT / "layout" / "cores.tcl", spice=ROOT / "spice"):
    text = Path(cores_tcl).read_text()
    drawings = {}
    for step in STEPS:
        block = re.search(rf"bit{step}_core \{{(.*?)\n    \}}", text, re.DOTALL)
        if not block:
            raise MeasurementError(f"{cores_tcl}: no sizes of bit{step}_core")
        arms = {}
        for arm in ("hp", "lp"):
            match = re.search(rf"{arm} \{{nf (\d+)\s+rl \S+\s+cw (\S+)\s+names \{{([^}}]*)\}}\}}", block.group(1))
            if not match:
                raise MeasurementError(f"{cores_tcl}: no {arm} arm of bit{step}_core")
            arms[arm] = (int(match.group(1)), float(match.group(2)), len(match.group(3).split()) - 4)
        deck = (Path(spice) / f"bit{step}.spice").read_text()
        inductors = {}
        for name, pattern in INDUCTOR_LINES:
            match = re.search(pattern, deck, re.MULTILINE)
            if not match:
                raise MeasurementError(f"bit{step}.spice: no {name}")
            inductors[name] = float(match.group(1)) * 1e-9
        drawings[step] = Drawing(arms["hp"][0], arms["lp"][0], arms["hp"][2], arms["hp"][1], arms["lp"][1], **inductors)
    return drawings


def design_of(drawing, nominal):
    """The nodal model's element values of a drawing, at the nominal corner."""
    return BitDesign(drawing.nf_hp * FINGER_UM, drawing.nf_lp * FINGER_UM,
                     float(nominal.mim_cap(drawing.side_hp, drawing.count_hp)), drawing.l_hp, drawing.l_lp,
                     float(nominal.mim_cap(drawing.side_lp)), drawing.l_ret)


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------
def y_to_s(y):
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def s_to_abcd(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def abcd_to_s(m):
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def macro_figures(s):
    """RMS and peak phase error, amplitude variation, S11, S22, S21: s has (..., state, f, 2, 2)."""
    s21 = s[..., 1, 0]
    relative = np.mod(-np.degrees(np.angle(s21 / s21[..., :1, :])), 360.0)
    ideal = 45.0 * np.arange(s.shape[-4])[:, None]
    error = np.mod(relative - ideal + 180.0, 360.0) - 180.0
    gain = 20 * np.log10(np.abs(s21))
    return {
        "rms_deg": np.max(np.sqrt(np.mean(error ** 2, axis=-2)), axis=-1),
        "amp_var_db": np.max(np.max(gain, axis=-2) - np.min(gain, axis=-2), axis=-1),
        "s11_db": np.max(20 * np.log10(np.abs(s[..., 0, 0])), axis=(-2, -1)),
        "s22_db": np.max(20 * np.log10(np.abs(s[..., 1, 1])), axis=(-2, -1)),
        "s21_db": np.min(gain, axis=(-2, -1)),
    }


# ----------------------------------------------------------------------------
# Corrected model of one corner
# ----------------------------------------------------------------------------
@dataclass
class CornerData:
    switch: object
    blocks: model.Blocks
    drawn: dict


def single_factors(signs):
    """Factors (hp, lp, ret) of one bit for a 1 percent step of each group by its sign."""
    return tuple(1 + SINGLE * sign for sign in signs)


def shifted(factors, common):
    return tuple(value * (1 + common) for value in factors)


NOMINAL = (1.0, 1.0, 1.0)


class Surrogate:
    """Bits from their transistor S-parameters as drawn, moved by the nodal model's change.

    S(design) = S_transistors(drawn) + S_nodal(design) - S_nodal(drawn), per corner, state and
    switch mode, so the surrogate equals the order bench's blocks at the drawn values.
    """

    def __init__(self, corners, drawings):
        self.corners = corners
        self.nominal = corners[TYPICAL].switch
        self.drawings = drawings
        self.base = {}
        for name, data in corners.items():
            for step in STEPS:
                self.base[name, step] = self.nodal(name, step, drawings[step], True, NOMINAL, 1.0)

    def nodal(self, corner, step, drawing, count, tolerance, self_cap):
        data = self.corners[corner]
        design = design_of(drawing, self.nominal)
        drawn = replace(data.drawn[step], mim_count=count)
        return np.array([y_to_s(port_admittance(design, data.switch, self.nominal, high_pass, drawn=drawn,
                                                tolerance=tolerance, self_cap=self_cap)[0])
                         for high_pass in (True, False)])

    def bit(self, corner, step, drawing, count=True, tolerance=NOMINAL, self_cap=1.0):
        """(mode, state, f, 2, 2) of one bit fed at its input."""
        delta = self.nodal(corner, step, drawing, count, tolerance, self_cap) - self.base[corner, step]
        return np.array([self.corners[corner].blocks.bits[step, "in", mode] + delta for mode in model.MODES])


def chain(bits, stage):
    """Eight states for every combination of modes: (8 combinations, 8 states, f, 2, 2)."""
    first, second, third = (s_to_abcd(bits[step]) for step in STEPS)
    product = (first[:, None, None, :, None, None] @ second[None, :, None, None, :, None]
               @ third[None, None, :, None, None, :] @ s_to_abcd(stage))
    state = np.arange(8)
    bit_of = {step: (state >> model.WORD_BIT[step]) & 1 for step in STEPS}
    product = product[:, :, :, bit_of[STEPS[0]], bit_of[STEPS[1]], bit_of[STEPS[2]]]
    return abcd_to_s(product.reshape((8, 8) + product.shape[-3:]))


# ----------------------------------------------------------------------------
# Cases of one design
# ----------------------------------------------------------------------------
# In the macro every switch follows the source's DC sign, so each tolerance case is
# judged with all three bits in the mode of one sign, as the states bench runs them.
# The case "modes" takes every combination of the bits' modes with nominal parts.
UNIFORM = [0, 7]


def case_figures(surrogate, drawings):
    """Worst over the source signs of every tolerance case and view at every corner.

    Returns {(corner, view, case): figures}; the combination case takes every group at the
    1 percent sign that raised the RMS phase error alone, the mirror every sign reversed, and
    both again with the common shift on top, up and down.
    """
    results = {}
    for corner, data in surrogate.corners.items():
        stage = data.blocks.stage
        bits = {}

        def bit(step, view, factors, self_cap):
            key = (step, view, factors, self_cap)
            if key not in bits:
                bits[key] = surrogate.bit(corner, step, drawings[step], view == "magic", factors, self_cap)
            return bits[key]

        def run(view, factors, self_cap=1.0, combinations=UNIFORM):
            chained = chain({step: bit(step, view, factors[step], self_cap) for step in STEPS}, stage)
            values = macro_figures(chained)
            return {name: (float(np.min(value[combinations])) if name == "s21_db" else float(np.max(value[combinations])))
                    for name, value in values.items()}

        def every(factors):
            return {step: factors for step in STEPS}

        results[corner, "magic", "modes"] = run("magic", every(NOMINAL), combinations=slice(None))

        for view in ("magic", "physical"):
            results[corner, view, "nominal"] = run(view, every(NOMINAL))
            for sign, label in ((1, "+"), (-1, "-")):
                results[corner, view, f"common{label}"] = run(view, every(shifted(NOMINAL, sign * COMMON)))
                results[corner, view, f"selfcap{label}"] = run(view, every(NOMINAL), 1 + sign * SELF_CAP)

        # single groups, then their worst combination, on the netlist as signed off
        signs = {}
        for step in STEPS:
            for index, group in enumerate(GROUPS):
                rise = {}
                for sign in (1, -1):
                    factors = every(NOMINAL)
                    factors[step] = single_factors(tuple(sign if place == index else 0 for place in range(3)))
                    name = f"{group}{step}{'+' if sign > 0 else '-'}"
                    results[corner, "magic", name] = run("magic", factors)
                    rise[sign] = results[corner, "magic", name]["rms_deg"]
                signs[step, index] = raising_sign(rise[1], rise[-1])
        for mirror, case in ((1, "combination"), (-1, "mirror")):
            factors = {step: single_factors(tuple(mirror * signs[step, index] for index in range(3))) for step in STEPS}
            for view in ("magic", "physical"):
                results[corner, view, case] = run(view, factors)
                for sign, label in ((1, "+"), (-1, "-")):
                    moved = {step: shifted(value, sign * COMMON) for step, value in factors.items()}
                    results[corner, view, f"{case} common{label}"] = run(view, moved)
    return results


def raising_sign(plus, minus):
    """The sign of a 1 percent error that raised the RMS phase error more."""
    return 1 if plus >= minus else -1


def bit_budgets(surrogate, drawings, margin=BUDGET_MARGIN):
    """Shortfall of every bit budget that the design holds, less its margin, over corners and modes.

    Each entry is the figure over its budget, less the margin: positive where the margin is
    eaten. The return loss budgets and bit180's step budget are left out, because no design of
    these arms meets them (design notes).
    """
    shortfalls = []
    for corner, data in surrogate.corners.items():
        for step in STEPS:
            s = surrogate.bit(corner, step, drawings[step])
            modes = [bit_figures(data.blocks.frequency, pair[0], pair[1], step) for pair in s]
            worst = {name: max(figures[name] for figures in modes) for name in modes[0]}
            shortfalls.append(worst["imbalance_db"] / IMBALANCE_DB - margin)
            if step != 180:
                shortfalls.append(worst["phase_err_deg"] / PHASE_DEG[step] - margin)
            if corner == TYPICAL:
                loss = max(worst["loss_ref_db"], worst["loss_set_db"])
                shortfalls.append(loss / LOSS_DB[step] - margin)
    return np.array(shortfalls)


def summary(results):
    cases = {key: value for key, value in results.items() if key[2] != "modes"}
    worst = max(cases.items(), key=lambda item: item[1]["rms_deg"])
    nominal = max(value["rms_deg"] for (corner, view, case), value in results.items() if case == "nominal")
    modes = max(value["rms_deg"] for (corner, view, case), value in results.items() if case == "modes")
    return worst, nominal, modes


def cost(surrogate, drawings, budget_weight=BUDGET_WEIGHT, margin=BUDGET_MARGIN):
    results = case_figures(surrogate, drawings)
    (_, worst), nominal, modes = summary(results)
    total = (worst["rms_deg"] + 0.5 * max(0.0, nominal - AIM_NOMINAL_DEG)
             + 10.0 * max(0.0, modes - MODES_LIMIT_DEG))
    if budget_weight:
        budgets = bit_budgets(surrogate, drawings, margin)
        total += budget_weight * float(np.sum(np.maximum(budgets, 0.0)))
    return total


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def vector_of(drawings):
    return np.concatenate([[d.nf_hp, d.nf_lp, d.side_hp, d.side_lp, d.l_hp * 1e9, d.l_lp * 1e9, d.l_ret * 1e9]
                           for d in (drawings[step] for step in STEPS)])


def drawings_of(vector, reference):
    drawings = {}
    for index, step in enumerate(STEPS):
        nf_hp, nf_lp, side_hp, side_lp, l_hp, l_lp, l_ret = vector[7 * index: 7 * index + 7]
        drawings[step] = replace(reference[step], nf_hp=2 * int(round(nf_hp / 2)), nf_lp=2 * int(round(nf_lp / 2)),
                                 side_hp=round(float(side_hp), 2), side_lp=round(float(side_lp), 2),
                                 l_hp=round(float(l_hp), 2) * 1e-9, l_lp=round(float(l_lp), 2) * 1e-9,
                                 l_ret=round(float(l_ret), 2) * 1e-9)
    return drawings


def bounds_of(reference, span=SPAN):
    bounds = []
    for step in STEPS:
        d = reference[step]
        fingers, sides = (1 - 2 * span, 1 + 2 * span), (1 - span, 1 + span)
        bounds += [tuple(d.nf_hp * f for f in fingers), tuple(d.nf_lp * f for f in fingers)]
        bounds += [tuple(min(MIM_SIDE_UM, side * f) for f in sides) for side in (d.side_hp, d.side_lp)]
        # a little over the largest inductor, so that a start on it stays inside after scaling; the
        # values are rounded to 10 pH
        for value in (d.l_hp, d.l_lp, d.l_ret):
            bounds.append(tuple(min(value * f, INDUCTOR_MAX_H) * 1e9 + 1e-6 for f in sides))
    return bounds


class Objective:
    """Cost of a search vector; a class, so that the search can share it among processes."""

    def __init__(self, surrogate, reference, fixed_widths, budget_weight, margin):
        self.surrogate, self.reference, self.fixed_widths = surrogate, reference, fixed_widths
        self.budget_weight, self.margin = budget_weight, margin

    def full(self, vector):
        if not self.fixed_widths:
            return vector
        full = vector_of(self.reference)
        full[WIDTH_FREE] = vector
        return full

    def __call__(self, vector):
        return cost(self.surrogate, drawings_of(self.full(vector), self.reference), self.budget_weight, self.margin)


# every element but the switch widths
WIDTH_FREE = np.array([index for index in range(21) if index % 7 > 1])


def search(surrogate, reference, iterations=DE_ITERATIONS, fixed_widths=False, workers=1,
           budget_weight=BUDGET_WEIGHT, margin=BUDGET_MARGIN, start=None, span=SPAN):
    objective = Objective(surrogate, reference, fixed_widths, budget_weight, margin)
    bounds, start = bounds_of(reference, span), vector_of(start or reference)
    if fixed_widths:
        bounds, start = [bounds[index] for index in WIDTH_FREE], start[WIDTH_FREE]
    found = differential_evolution(objective, bounds, seed=DE_SEED, popsize=DE_POPULATION,
                                   maxiter=iterations, tol=0, polish=False, init="latinhypercube",
                                   x0=start, workers=workers, updating="deferred")
    polished = minimize(objective, found.x, method="Nelder-Mead",
                        options={"maxiter": 600, "xatol": 1e-3, "fatol": 1e-4})
    best = found.x if found.fun <= polished.fun else polished.x
    return drawings_of(objective.full(best), reference)


# ----------------------------------------------------------------------------
# Data and report
# ----------------------------------------------------------------------------
def gather(out, corners=CORNERS, reuse=False):
    def run(bench, corner):
        folder = Path(out) / bench / corner / "spec" / bench / corner
        return folder if reuse and folder.is_dir() else simulate(bench, corner, out)

    data = {}
    for corner in corners:
        switch = read_corner(run("switch_char", corner))
        folder = run("order", corner)
        text = (folder / "cells.spice").read_text()
        drawn = {step: fit(text, f"bit{step}_core") for step in STEPS}
        data[corner] = CornerData(switch, model.read_blocks(folder), drawn)
    return data


def report(results, label):
    (worst_key, worst), nominal, modes = summary(results)
    print(f"{label}: worst RMS {worst['rms_deg']:.3f} deg at {' '.join(worst_key)}, worst nominal {nominal:.3f} deg,"
          f" worst over modes {modes:.3f} deg")
    for corner in CORNERS:
        rows = {key[1:]: value for key, value in results.items() if key[0] == corner}
        if not rows:
            continue
        line = f"  {corner:8}"
        for view in ("magic", "physical"):
            values = [value["rms_deg"] for (each_view, case), value in rows.items() if each_view == view and case != "modes"]
            line += f"  {view} nominal {rows[view, 'nominal']['rms_deg']:.3f} worst {max(values):.3f}"
        print(line)


def sensitivities(surrogate, drawings):
    """Degrees of step error per percent of each group, bit alone, at every corner (mode pos)."""
    table = {}
    for corner in surrogate.corners:
        for step in STEPS:
            steps = {}
            for index, group in enumerate(GROUPS):
                for sign in (1, -1):
                    factors = single_factors(tuple(sign if place == index else 0 for place in range(3)))
                    s = surrogate.bit(corner, step, drawings[step], True, factors)[0]
                    steps[group, sign] = s[0, :, 1, 0] / s[1, :, 1, 0]
            for group in GROUPS:
                slope = np.degrees(np.angle(steps[group, 1] / steps[group, -1])) / 2.0
                table[corner, step, group] = float(slope[np.argmax(np.abs(slope))])
    return table


# ----------------------------------------------------------------------------
# Sources: the layout script, the schematics and the bit decks
# ----------------------------------------------------------------------------
def substitute(text, pattern, replacement, path):
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count == 0:
        raise MeasurementError(f"{path}: no match for {pattern}")
    return new


def annotate(sheet, drawing, typical):
    """The size notes beside each device of a core's schematic, after its values."""
    lines, device = [], None
    for line in sheet.splitlines():
        if found := re.search(r"\{name=([MRC]\d+) ", line):
            device = found.group(1)
        nf = drawing.nf_hp if device in ("M1", "M2", "R1", "R2") else drawing.nf_lp
        if re.match(r"^T \{[0-9.]+ kOhm, ", line):
            resistance = typical.resistor(gate_resistor(nf * FINGER_UM, typical)[0])
            line = re.sub(r"^T \{[0-9.]+ kOhm", f"T {{{resistance / 1e3:.2f} kOhm", line)
        elif re.match(r"^T \{\d+ fingers of 5 um, Ron ", line):
            ron = switch_figures(typical, nf * FINGER_UM)["ron_ohm"]
            line = re.sub(r"^T \{\d+ fingers of 5 um, Ron [0-9.]+ ohm", f"T {{{nf} fingers of 5 um, Ron {ron:.1f} ohm", line)
        elif line.startswith("T {c_hp "):
            value = typical.mim_cap(drawing.side_hp, drawing.count_hp)
            line = re.sub(r"^T \{[^}]*\}", f"T {{c_hp {value * 1e12:.3f} pF in {drawing.count_hp} squares facing "
                          f"opposite ways, centred with the other bits on the macro}}", line)
        elif line.startswith("T {c_lp "):
            value = typical.mim_cap(drawing.side_lp)
            line = re.sub(r"^T \{[^}]*\}", f"T {{c_lp {value * 1e12:.3f} pF a side, centred with the other bits on "
                          f"the macro, with the return at the series inductor's tap}}", line)
        line = line.replace("Element values come from indigo_vane.optimize_bits",
                            "Element values come from indigo_vane.centre_bits")
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_sources(chosen, typical, root=ROOT):
    """Write the chosen values where the design keeps them; the gate resistors follow the widths."""
    cores = Path(root) / "layout" / "cores.tcl"
    text = cores.read_text()
    for step, drawing in chosen.items():
        schematic = Path(root) / "xschem" / f"bit{step}_core.sch"
        sheet = schematic.read_text()
        for arm, nf, side in (("hp", drawing.nf_hp, drawing.side_hp), ("lp", drawing.nf_lp, drawing.side_lp)):
            length = gate_resistor(nf * FINGER_UM, typical)[0]
            text = substitute(text, rf"(bit{step}_core \{{(?:\n.*?)*?\n\s+{arm} \{{nf )\d+(\s+rl )\S+(\s+cw )\S+",
                              rf"\g<1>{nf}\g<2>{length:.2f}\g<3>{side:.2f}", cores)
            names = re.search(rf"bit{step}_core \{{(?:\n.*?)*?\n\s+{arm} \{{[^\n]*names \{{([^}}]*)\}}", text).group(1).split()
            for name in names[:2]:
                sheet = substitute(sheet, rf"(name={name} W=)\S+( L=0\.15 nf=)\d+", rf"\g<1>{nf * FINGER_UM:g}\g<2>{nf}",
                                   schematic)
            for name in names[2:4]:
                sheet = substitute(sheet, rf"(name={name} L=)\S+", rf"\g<1>{length:.2f}", schematic)
            for name in names[4:]:
                sheet = substitute(sheet, rf"(name={name} model=cap_mim_m3_1 W=)\S+( L=)\S+",
                                   rf"\g<1>{side:.2f}\g<2>{side:.2f}", schematic)
        schematic.write_text(annotate(sheet, drawing, typical))
        deck = Path(root) / "spice" / f"bit{step}.spice"
        lines = deck.read_text()
        for prefix, group, value in (("xlhp[ab]", "hp", drawing.l_hp), ("xllp[ab]", "lp", drawing.l_lp),
                                     ("xlrt", "ret", drawing.l_ret)):
            lines = substitute(lines, rf"^({prefix} .* l=)[0-9.]+(n tol=\{{tol_{group}\}})",
                               rf"\g<1>{value * 1e9:.2f}\g<2>", deck)
        deck.write_text(lines)
    cores.write_text(text)


def read_json(path):
    try:
        return {int(step): Drawing(**values) for step, values in json.loads(Path(path).read_text()).items()}
    except (OSError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centre the three bits on the macro cascade.")
    parser.add_argument("--out", default="build/centre_bits", help="folder for the characterisation runs")
    parser.add_argument("--iterations", type=int, default=DE_ITERATIONS)
    parser.add_argument("--workers", type=int, default=1, help="processes of the search")
    parser.add_argument("--json", help="write the chosen values here")
    parser.add_argument("--evaluate", action="store_true", help="report the drawn values only")
    parser.add_argument("--write", help="write the values of this JSON file into the sources")
    parser.add_argument("--start", help="start the search from the values of this JSON file")
    parser.add_argument("--margin", type=float, default=BUDGET_MARGIN, help="bit budgets held to this fraction")
    parser.add_argument("--budget-weight", type=float, default=BUDGET_WEIGHT, help="0 centres on the macro alone")
    parser.add_argument("--span", type=float, default=SPAN, help="search within this fraction of the drawn values")
    parser.add_argument("--reuse", action="store_true", help="take the runs already in --out, made on the drawn values")
    arguments = parser.parse_args(argv)
    try:
        reference = read_drawings()
        if arguments.write:
            write_sources(read_json(arguments.write), read_corner(simulate("switch_char", TYPICAL, arguments.out)))
            return 0
        start = read_json(arguments.start) if arguments.start else None
        surrogate = Surrogate(gather(arguments.out, reuse=arguments.reuse), reference)
        report(case_figures(surrogate, reference), "drawn")
        chosen = reference if arguments.evaluate else search(surrogate, reference, arguments.iterations,
                                                             workers=arguments.workers,
                                                             budget_weight=arguments.budget_weight,
                                                             margin=arguments.margin, start=start,
                                                             span=arguments.span)
        results = case_figures(surrogate, chosen)
        report(results, "chosen")
        for step in STEPS:
            print(f"bit{step}: {chosen[step]}")
        for (corner, step, group), slope in sensitivities(surrogate, chosen).items():
            print(f"sensitivity {corner} bit{step} {group}: {slope:+.3f} deg per percent")
        if arguments.json:
            Path(arguments.json).write_text(json.dumps({step: chosen[step].__dict__ for step in STEPS}, indent=2) + "\n")
    except MeasurementError as error:
        print(f"centre_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
