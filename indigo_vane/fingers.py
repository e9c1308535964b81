# ============================================================================
# fingers.py  parallel fingers of an extracted core merged
# ============================================================================
# python3 -m indigo_vane.fingers SOURCE DESTINATION [SCHEMATIC]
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


# ----------------------------------------------------------------------------
# Schematic names
# ----------------------------------------------------------------------------
def parameter(words, name):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            try:
                return float(value.strip("'\""))
            except ValueError:
                raise MeasurementError(f"{name}={value} does not parse in: {' '.join(words)}") from None
    raise MeasurementError(f"no {name}= in: {' '.join(words)}")


def device_class(words):
    """Model, gate, the channel's two nets, body, L to 1 nm and the width of one finger to 10 nm."""
    drain, gate, source, body, model = words[1:6]
    fingers = parameter(words, "nf") if any(word.lower().startswith("nf=") for word in words) else 1.0
    return (model.lower(), gate, frozenset((drain, source)), body, round(parameter(words, "l"), 3),
            round(parameter(words, "w") / fingers, 2))


def schematic_devices(text):
    """Each transistor of the schematic netlist by its class, with its name and drain."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0].upper() != "X" or not TRANSISTOR.match(words[5]):
            continue
        found.setdefault(device_class(words), []).append((words[0], words[1]))
    if not found:
        raise MeasurementError("the schematic netlist holds no transistor")
    return found


def name_devices(text, schematic):
    """The merged netlist with each device named after the one schematic device of its class.

    The part of a device with the most fingers in the schematic's orientation takes the schematic
    name, so that operating-point probes written for the schematic read it, and any other parts take
    the name with _2, _3 and so on. A class that two schematic devices share keeps Magic's names.
    Returns the text and the schematic names given.
    """
    lines = logical_lines(text)
    parts = {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[0][0].upper() != "X" or not TRANSISTOR.match(words[5]):
            continue
        count = re.search(r"\bm=(\d+)", line)
        parts.setdefault(device_class(words), []).append((number, words[1], int(count.group(1)) if count else 1))
    named = []
    for key, found in parts.items():
        owners = schematic.get(key, [])
        if len(owners) != 1:
            continue
        name, drain = owners[0]
        found.sort(key=lambda part: (part[1] != drain, -part[2], part[0]))
        for index, (number, _, _) in enumerate(found):
            words = lines[number].split(None, 1)
            lines[number] = (name if index == 0 else f"{name}_{index + 1}") + " " + words[1]
        named.append(name)
    return "\n".join(lines) + "\n", sorted(named)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) not in (2, 3):
            raise MeasurementError("usage: fingers SOURCE DESTINATION [SCHEMATIC]")
        source, destination = map(Path, argv[:2])
        if not source.is_file():
            raise MeasurementError(f"{source}: no such netlist")
        text, summary = merge(source.read_text())
        if len(argv) == 3:
            schematic = Path(argv[2])
            if not schematic.is_file():
                raise MeasurementError(f"{schematic}: no such netlist")
            text, named = name_devices(text, schematic_devices(schematic.read_text()))
            print(f"fingers: {len(named)} devices named after the schematic", file=sys.stderr)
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
