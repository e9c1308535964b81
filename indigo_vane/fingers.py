# ============================================================================
# fingers.py  parallel fingers of an extracted core merged
# ============================================================================
# python3 -m indigo_vane.fingers SOURCE DESTINATION
import re
import sys
from pathlib import Path

from .sdata import MeasurementError

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
MULTIPLIER = re.compile(r"^(m|mult)=", re.IGNORECASE)


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise MeasurementError(f"a continuation line with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor_key(words, line):
    """Nets, model and geometry of a transistor line, or None for any other line."""
    if not words or words[0][0].upper() != "X":
        return None
    models = [index for index, word in enumerate(words) if TRANSISTOR.match(word)]
    if not models:
        return None
    if models != [5]:
        raise MeasurementError(f"a transistor with other than four nets: {line}")
    if any(MULTIPLIER.match(word) for word in words[6:]):
        raise MeasurementError(f"a transistor that is already multiplied: {line}")
    return tuple(words[1:])


def merge(text):
    """Text with every set of transistors that share nets, model and geometry as one device.

    The device keeps the first finger's name and place, and takes m for its count and the kit's
    mult, which scales its mismatch to the area of every finger. Returns the text and, for each
    subcircuit, its fingers and devices.
    """
    lines = logical_lines(text)
    subcircuit, counts, order, summary = None, {}, {}, {}
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if subcircuit is not None or len(words) < 2:
                raise MeasurementError(f"line {number + 1}: a .subckt that does not parse or nests")
            subcircuit, counts, order = words[1], {}, {}
            continue
        if keyword == ".ends":
            if subcircuit is None:
                raise MeasurementError(f"line {number + 1}: .ends with no .subckt")
            for key, first in order.items():
                if counts[key] > 1:
                    lines[first] += f" mult={counts[key]} m={counts[key]}"
            summary[subcircuit] = (sum(counts.values()), len(counts))
            subcircuit = None
            continue
        key = transistor_key(words, line)
        if key is None:
            continue
        if subcircuit is None:
            raise MeasurementError(f"line {number + 1}: a transistor outside a subcircuit")
        if key in counts:
            counts[key] += 1
            lines[number] = None
        else:
            counts[key], order[key] = 1, number
    if subcircuit is not None:
        raise MeasurementError(f"subcircuit {subcircuit} has no .ends")
    if not summary:
        raise MeasurementError("no subcircuit")
    return "\n".join(line for line in lines if line is not None) + "\n", summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2:
            raise MeasurementError("usage: fingers SOURCE DESTINATION")
        source, destination = map(Path, argv)
        if not source.is_file():
            raise MeasurementError(f"{source}: no such netlist")
        text, summary = merge(source.read_text())
        destination.parent.mkdir(parents=True, exist_ok=True)
        destination.write_text(f"* written by indigo_vane.fingers from {source}, parallel fingers merged\n" + text)
        for name, (fingers, devices) in summary.items():
            print(f"fingers: {name}, {fingers} transistors in {devices} devices", file=sys.stderr)
    except (MeasurementError, OSError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
