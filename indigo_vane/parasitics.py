# ============================================================================
# parasitics.py  wiring of a drawn bit core, fitted from its extraction
# ============================================================================
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from .bits_network import Drawn, mim_count_cap, plate_cap
from .sdata import MeasurementError, print_figure

SWITCH_MODEL = "sky130_fd_pr__nfet_01v8"
MIM_MODEL    = "sky130_fd_pr__cap_mim_m3_1"

# common node and arm node of each switch, as the cores are drawn
SWITCHES = (("rfi", "hp_a"), ("rfo", "hp_b"), ("rfi", "lp_a"), ("rfo", "lp_b"))

NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
DEVICE = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{SWITCH_MODEL}\s.*\bw=({NUMBER})", re.IGNORECASE)
MIM    = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+{MIM_MODEL}\s+l=({NUMBER})\s+w=({NUMBER})\s*$", re.IGNORECASE)
WIRE   = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE)
COUNT  = re.compile(r"\sm=(\d+)\b", re.IGNORECASE)


def core_body(text, cell):
    """Lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no subcircuit {cell}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_core(text, cell):
    """Fingers between each node pair, MIMs and wiring capacitors of one extracted core."""
    fingers, mims, wires = defaultdict(int), [], defaultdict(float)
    for line in core_body(text, cell):
        if device := DEVICE.match(line):
            drain, _, source, _, width = device.groups()
            if not np.isclose(float(width), 5.0):
                raise MeasurementError(f"{cell}: a finger of {width} um, expected 5 um")
            count = COUNT.search(line)
            fingers[frozenset((drain, source))] += int(count.group(1)) if count else 1
        elif mim := MIM.match(line):
            top, bottom, length, width = mim.groups()
            if not np.isclose(float(length), float(width)):
                raise MeasurementError(f"{cell}: MIM {length} by {width} um is not square")
            mims.append((top, bottom, float(width)))
        elif wire := WIRE.match(line):
            first, second, value = wire.groups()
            wires[frozenset((first, second))] += float(value)
        elif line.split()[0].upper().startswith(("X", "C")) and "res_high_po" not in line:
            raise MeasurementError(f"{cell}: line not understood: {line}")
    if not mims:
        raise MeasurementError(f"{cell}: no MIM")
    return fingers, mims, wires


def wire(wires, first, second, cell):
    key = frozenset((first, second))
    if key not in wires:
        raise MeasurementError(f"{cell}: no wiring capacitor between {first} and {second}")
    return wires[key]


def fit(text, cell):
    """Drawn wiring of one core from its extracted netlist, with Magic's MIM count as extracted."""
    fingers, mims, wires = read_core(text, cell)
    counts = [fingers[frozenset(pair)] for pair in SWITCHES]
    if min(counts) == 0:
        raise MeasurementError(f"{cell}: a switch has no fingers")
    cds = np.mean([wire(wires, *pair, cell) / count for pair, count in zip(SWITCHES, counts)])

    series = [side for top, bottom, side in mims if {top, bottom} == {"hp_a", "hp_b"}]
    shunt = [side for top, bottom, side in mims if bottom == "vss" and top in ("lp_a", "lp_b")]
    if not series or len(series) % 2 or len(shunt) != 2:
        raise MeasurementError(f"{cell}: {len(series)} series and {len(shunt)} shunt MIMs")

    hp_node = np.mean([wire(wires, node, "vss", cell) for node in ("hp_a", "hp_b")])
    hp_node -= len(series) / 2 * float(np.mean(plate_cap(np.array(series))))
    lp_node = np.mean([wire(wires, node, "vss", cell) for node in ("lp_a", "lp_b")])
    lp_node -= float(np.mean(mim_count_cap(np.array(shunt))))
    hp_series = wire(wires, "hp_a", "hp_b", cell) - float(np.sum(mim_count_cap(np.array(series))))
    port = np.mean([wire(wires, node, "vss", cell) for node in ("rfi", "rfo")])
    values = Drawn(float(cds), float(port), float(hp_node), float(lp_node), float(hp_series))
    if min(values.cds_per_finger, values.port, values.hp_node, values.lp_node) <= 0:
        raise MeasurementError(f"{cell}: a fitted wiring capacitance is not positive: {values}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m indigo_vane.parasitics NETLIST CELL [CELL ...]", file=sys.stderr)
        return 2
    try:
        text = Path(argv[0]).read_text()
        for cell in argv[1:]:
            values = fit(text, cell)
            for name in ("cds_per_finger", "port", "hp_node", "lp_node", "hp_series"):
                print_figure(f"{cell}_{name}_ff", getattr(values, name) * 1e15)
    except (OSError, MeasurementError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
