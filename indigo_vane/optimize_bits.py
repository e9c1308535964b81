# ============================================================================
# optimize_bits.py  co-optimisation of the three phase bits
# ============================================================================
import argparse
import json
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

from .bits_network import INDUCTOR_MAX_H, BitDesign, bit_figures, fingers, mim_layout, resonance, snap, textbook
from .bits_switch import CENTRE_HZ, RESISTOR_WIDTH_UM, read_corner
from .parasitics import fit
from .sdata import MeasurementError, read_wrdata

CONFIG  = "signoff/indigo_vane.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TYPICAL = "tt"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
RL_TYPICAL_DB = -20.0
RL_WORST_DB   = -16.0
IMBALANCE_DB  = 0.3

# Every pairing of switch modes must sit inside every budget with room to
# spare, because a real source's DC level picks one of them.
MARGIN       = 0.8
RL_MARGIN_DB = 2.0
WEIGHT       = 100.0

# gate resistor against gate reactance at 2.4 GHz at tt, so that res_high_po
# still holds fifty times at ff_cold, where it is lowest
GATE_RATIO = 58.0


@dataclass(frozen=True)
class Bit:
    step_deg: float
    loss_db: float
    phase_deg: float
    return_min: float
    rl_margin_db: float


# bit180 gets no return loss margin at tt, because it cannot reach -20 dB
# there without a far larger loss
BITS = {
    45: Bit(45.0, 1.5, 1.0, 2e-9, 2.0),
    180: Bit(180.0, 2.5, 2.0, 2e-9, 0.0),
    90: Bit(90.0, 2.0, 1.3, 2e-9, 2.0),
}

# bounds: widths in um, other elements as factors of the textbook value, no
# inductor above the largest that resonates clear of the band
WIDTH_BOUNDS_UM = (60.0, 400.0)
ELEMENT_FACTOR  = (0.4, 2.5)
INDUCTOR_MIN_H  = 0.2e-9

DE_SEED           = 7
DE_POPULATION     = 12
DE_ITERATIONS     = 80
POLISH_ITERATIONS = 1500


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
def simulate(bench, corner, out):
    """Run one bench at one corner through signoff; its run folder."""
    folder = Path(out) / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    # a row missed still leaves the bench's data, which a search starting off centre needs
    measured = rows and all(", met " in line or ", missed " in line for line in rows)
    if done.returncode != 0 and not measured:
        raise MeasurementError(f"{bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    return folder / "spec" / bench / corner


def characterise(out):
    """Switch, driver and passive data at every corner."""
    return {corner: read_corner(simulate("switch_char", corner, out)) for corner in CORNERS}


def amplifier_load(out, frequency):
    """Input impedance of the gain stage at tt, from bits_load."""
    path = simulate("bits_load", TYPICAL, out) / "bits_load.txt"
    points, vectors = read_wrdata(path, ["s_1_1"])
    if len(points) != len(frequency) or not np.allclose(points, frequency):
        raise MeasurementError(f"{path}: other frequencies than the characterisation")
    reflection = vectors["s_1_1"]
    return 50.0 * (1 + reflection) / (1 - reflection)


# ----------------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------------
def design_of(vector, reference):
    values = reference.as_vector().copy()
    values[:2] = vector[:2]
    values[2:] = reference.as_vector()[2:] * np.exp(vector[2:])
    return BitDesign.from_vector(values)


def bounds_of(bit, reference):
    low, high = (math.log(factor) for factor in ELEMENT_FACTOR)
    capacitors = [(low, high)]
    inductors = [(math.log(INDUCTOR_MIN_H / getattr(reference, name)), math.log(INDUCTOR_MAX_H / getattr(reference, name)))
                 for name in ("l_hp", "l_lp")]
    ret = (math.log(bit.return_min / reference.l_ret), math.log(INDUCTOR_MAX_H / reference.l_ret))
    return [WIDTH_BOUNDS_UM, WIDTH_BOUNDS_UM] + capacitors + inductors + capacitors + [ret]


def penalties(bit, figures, margin, rl_margins_db):
    """Squared shortfalls against the budgets less margin, summed over corners.

    rl_margins_db holds the return loss margins at tt and at the other corners.
    """
    total = 0.0
    for corner, values in figures.items():
        if corner == TYPICAL:
            rl_target = RL_TYPICAL_DB - rl_margins_db[0]
        else:
            rl_target = RL_WORST_DB - rl_margins_db[1]
        shortfalls = [
            values["phase_err_deg"] / bit.phase_deg - margin,
            values["imbalance_db"] / IMBALANCE_DB - margin,
            (values["rl_db"] - rl_target) / 4.0,
        ]
        if corner == TYPICAL:
            shortfalls.append(max(values["loss_hp_db"], values["loss_lp_db"]) / bit.loss_db - margin)
        total += sum(max(0.0, value) ** 2 for value in shortfalls)
    return total


def evaluate(design, bit, corners, z_load, drawn=None):
    """({corner: mean figures}, {corner: worst figures})."""
    both = {name: bit_figures(design, corner, corners[TYPICAL], bit.step_deg, z_load, drawn)
            for name, corner in corners.items()}
    return {name: pair[0] for name, pair in both.items()}, {name: pair[1] for name, pair in both.items()}


def cost(design, bit, corners, z_load, drawn=None):
    mean, worst = evaluate(design, bit, corners, z_load, drawn)
    typical = mean[TYPICAL]
    loss_typical = 0.5 * (typical["loss_hp_db"] + typical["loss_lp_db"])
    loss_all = np.mean([0.5 * (values["loss_hp_db"] + values["loss_lp_db"]) for values in mean.values()])
    penalty = penalties(bit, worst, MARGIN, (bit.rl_margin_db, RL_MARGIN_DB))
    return loss_typical + 0.25 * loss_all + WEIGHT * penalty


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def optimise(bit, corners, z_load=50.0, iterations=DE_ITERATIONS, drawn=None):
    reference = textbook(bit.step_deg, INDUCTOR_MAX_H)
    bounds = bounds_of(bit, reference)
    start = np.array([reference.w_hp, reference.w_lp] + [min(max(0.0, low), high) for low, high in bounds[2:]])

    def objective(vector):
        return cost(design_of(vector, reference), bit, corners, z_load, drawn)

    # global search, then a local polish
    found = differential_evolution(objective, bounds, seed=DE_SEED, popsize=DE_POPULATION, maxiter=iterations,
                                   tol=0, polish=False, init="latinhypercube", x0=start)
    polished = minimize(objective, found.x, method="Nelder-Mead", bounds=bounds,
                        options={"maxiter": POLISH_ITERATIONS, "xatol": 1e-4, "fatol": 1e-6})
    chosen = snap(design_of(polished.x, reference), corners[TYPICAL])
    return replace(chosen, **{name: min(getattr(chosen, name), INDUCTOR_MAX_H) for name in ("l_hp", "l_lp", "l_ret")})


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def gate_resistor(width_um, typical):
    """res_high_po length at 0.35 um for GATE_RATIO times the gate reactance."""
    reactance = 1 / (2 * math.pi * CENTRE_HZ * typical.gate_cap_per_um * width_um)
    length = (GATE_RATIO * reactance - typical.res_offset) / typical.res_slope
    return round(length, 2), typical.resistor(round(length, 2)), reactance


def schematic_values(design, typical):
    """What the schematics and bit decks take, rounded as drawn."""
    values = {name: getattr(design, name) for name in ("w_hp", "w_lp", "c_hp", "c_lp", "l_hp", "l_lp", "l_ret")}
    for arm, width in (("hp", design.w_hp), ("lp", design.w_lp)):
        length, resistance, reactance = gate_resistor(width, typical)
        values[f"r_{arm}"] = [length, resistance / 1e3, resistance / reactance]
    for label, series in (("c_hp", True), ("c_lp", False)):
        layout = mim_layout(values[label], typical, series)
        values[f"{label}_layout"] = [layout.count, round(layout.side_um, 2)]
    return values


def describe(name, design, bit, corners, z_load, drawn=None):
    typical = corners[TYPICAL]
    print(f"bit{name}")
    for arm, width in (("hp", design.w_hp), ("lp", design.w_lp)):
        length, resistance, reactance = gate_resistor(width, typical)
        print(f"  switch {arm:2}      W = {width:6.1f} um  nf = {fingers(width):3d}"
              f"  gate res_high_po W = {RESISTOR_WIDTH_UM} L = {length:.2f} um"
              f"  ({resistance / 1e3:.2f} kOhm, {resistance / reactance:.1f} x Xg)")
    for label, value, series in (("c_hp", design.c_hp, True), ("c_lp", design.c_lp, False)):
        layout = mim_layout(value, typical, series)
        print(f"  {label:10}  {value * 1e12:7.4f} pF  cap_mim_m3_1 {layout.count} x W = L = {layout.side_um:.2f} um")
    for label, value in (("l_hp", design.l_hp), ("l_lp", design.l_lp), ("l_ret", design.l_ret)):
        print(f"  {label:10}  {value * 1e9:7.2f} nH  ind_q10, self-resonant at {resonance(value) / 1e9:.1f} GHz")
    mean, worst = evaluate(design, bit, corners, z_load, drawn)
    print(f"  {'corner':8} {'loss hp':>8} {'loss lp':>8} {'rl':>8} {'imbal':>7} {'phase':>7}   worst pairing of switch modes")
    for corner in mean:
        line = f"  {corner:8}"
        for values in (mean[corner], worst[corner]):
            line += (f" {values['loss_hp_db']:8.3f} {values['loss_lp_db']:8.3f} {values['rl_db']:8.2f}"
                     f" {values['imbalance_db']:7.3f} {values['phase_err_deg']:7.3f}  ")
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Co-optimise the phase bits over the switch corners.")
    parser.add_argument("--out", default="build/optimize_bits", help="folder for the characterisation runs")
    parser.add_argument("--bits", type=int, nargs="+", default=[45, 180, 90], choices=sorted(BITS))
    parser.add_argument("--bit90-amp", action="store_true", help="tune bit90 into the gain stage's input at tt")
    parser.add_argument("--iterations", type=int, default=DE_ITERATIONS)
    parser.add_argument("--json", help="write the chosen values here")
    parser.add_argument("--drawn", action="store_true", help="the drawn cores' wiring in place of the estimates")
    arguments = parser.parse_args(argv)
    try:
        corners = characterise(arguments.out)
        wiring = {}
        if arguments.drawn:
            text = (simulate("order", TYPICAL, arguments.out) / "cells.spice").read_text()
            wiring = {name: fit(text, f"bit{name}_core") for name in arguments.bits}
        frequency = corners[TYPICAL].frequency
        chosen = {}
        for name in arguments.bits:
            z_load = 50.0
            if name == 90 and arguments.bit90_amp:
                z_load = amplifier_load(arguments.out, frequency)
            design = optimise(BITS[name], corners, z_load, arguments.iterations, wiring.get(name))
            describe(name, design, BITS[name], corners, z_load, wiring.get(name))
            chosen[name] = schematic_values(design, corners[TYPICAL])
        if arguments.json:
            Path(arguments.json).write_text(json.dumps(chosen, indent=2) + "\n")
    except MeasurementError as error:
        print(f"optimize_bits: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
