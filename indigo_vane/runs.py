# ============================================================================
# runs.py  read sign-off configurations, reports and figures
# ============================================================================
import csv
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

from .sdata import MeasurementError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_STAMPS = ("time", "started", "finished", "date", "commit", "revision")

CELL_WORDS = {
    "gain_stage": "gain stage",
    "bias_gen":   "bias",
    "gate_drv":   "drivers",
}
CORES = ("bit45_core", "bit180_core", "bit90_core")

# the flow's gate-level sequencer, which signoff includes as a configured netlist
ROUTED = {"wake_seq.spice": "wake_seq"}

# signoff's label ahead of an extracted cell, by Magic or from the project's own netlist
EXTRACTED_LABEL = re.compile(r"^\*\s*(\S+), extracted by ")


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def configuration_paths(root):
    paths = sorted(path for path in (Path(root) / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not paths:
        raise MeasurementError(f"{root}/signoff holds no configuration")
    return paths


def read_configuration(root, path):
    """Corners and rows of a configuration with its includes, each row with the file it came from."""
    root, path = Path(root), Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    configuration = {"name": data.get("name", path.stem), "path": path, "corners": [], "rows": [],
                     "kind": data.get("kind")}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_configuration(root, root / include)
        configuration["corners"] += part["corners"]
        configuration["rows"] += part["rows"]
        configuration["kind"] = configuration["kind"] or part["kind"]
    configuration["corners"] += data.get("corner", [])
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise MeasurementError(f"{path}: a [[spec]] row lacks its name or figure")
        configuration["rows"].append(dict(row, origin=path.relative_to(root).as_posix()))
    return configuration


# ----------------------------------------------------------------------------
# Sign-off output
# ----------------------------------------------------------------------------
def read_values(path):
    """Rows of spec/values.csv as dicts of row, corner, qualifier, value, unit and netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (run signoff first)")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise MeasurementError(f"{path}, line {number}: {','.join(fields)!r} does not parse")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: value {fields[2]} is not finite")
        corner, _, qualifier = fields[1].partition(",")
        figures.append({"row": fields[0], "corner": corner.strip(), "qualifier": qualifier.strip(),
                        "value": value, "unit": fields[3], "netlist": fields[4]})
    if not figures:
        raise MeasurementError(f"{path}: holds no figures")
    return figures


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (run signoff first)")
    text = path.read_bytes()
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise MeasurementError(f"{path}: no verdict or checks")
    report["digest"] = hashlib.sha256(text).hexdigest()
    report["stamp"] = next((f"{key} {report[key]}" for key in RUN_STAMPS if report.get(key)), None)
    return report


def changed_inputs(root, report):
    """Source files that a report records and that differ from the tree now.

    Built files are left out, because the layout and the compiled sequencer differ from build to
    build.
    """
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|not measured)\b")


def row_verdicts(report):
    """signoff's verdict of each row: met, missed or not measured, and its pending text if any."""
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise MeasurementError("the report holds no spec check")
    verdicts = {}
    for item in spec.get("items", []):
        status = item.get("status")
        if status == "pass":
            verdict = "met"
        elif status == "fail":
            verdict = "not measured" if re.match(r"there is no \[\[bench\]\]", item.get("text", "")) else "missed"
        else:
            raise MeasurementError(f"row {item.get('name')}: status {status!r} is not pass or fail")
        verdicts[item["name"]] = {"verdict": verdict, "pending": item.get("pending"),
                                  "text": item.get("text", "")}
    for note in spec.get("notes", []):
        found = STRETCH_NOTE.match(note)
        if found:
            verdicts[found.group(1)] = {"verdict": found.group(2), "pending": None, "text": note}
    return verdicts


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------
def worst(values, least=None, most=None):
    """The value with the least margin to the row's bounds; the greatest for a lone maximum."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    if least is None and most is None:
        raise MeasurementError("a row has neither a minimum nor a maximum")
    if least is None:
        return max(values)
    if most is None:
        return min(values)
    return min(values, key=lambda value: (min(value - least, most - value), value))


def worst_corner(figures, row, least=None, most=None):
    """Corner of the worst value of a row."""
    chosen = [figure for figure in figures if figure["row"] == row]
    if not chosen:
        raise MeasurementError(f"the run gives no value for {row}")
    value = worst([figure["value"] for figure in chosen], least, most)
    return next(figure["corner"] for figure in chosen if figure["value"] == value)


# ----------------------------------------------------------------------------
# Netlists that a bench simulated
# ----------------------------------------------------------------------------
def bench_cells(bench_folder):
    """Cells of a bench's run, each marked extracted or schematic, from its cells.spice."""
    listings = sorted(Path(bench_folder).glob("*/cells.spice"))
    if not listings:
        raise MeasurementError(f"{bench_folder}: no run folder with cells.spice")
    cells, extracted = {}, set()
    for line in listings[0].read_text().splitlines():
        if line.startswith("*"):
            if label := EXTRACTED_LABEL.match(line):
                extracted.add(label.group(1))
        elif line.lower().startswith(".include"):
            name = Path(line.split(None, 1)[1].strip().strip('"')).name
            if name in ROUTED:
                cells[ROUTED[name]] = "routed"
        elif line.lower().startswith(".subckt"):
            name = line.split()[1]
            cells[name] = "extracted" if name in extracted else "schematic"
    return cells


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def source_of(bench, cells):
    """Plain words for what a bench simulated."""
    if bench == "order":
        return "model"
    if bench == "flow":
        return "routed sequencer"
    if bench == "seq":
        return "sequencer RTL, Icarus"
    if bench == "seq_routed":
        return "routed sequencer, kit's cell models, Icarus"
    if not cells:
        raise MeasurementError(f"bench {bench} lists no cells")
    def block_order(name):
        return list(CELL_WORDS).index(name) if name in CELL_WORDS else len(CELL_WORDS), name

    extracted = [name for name, kind in cells.items() if kind == "extracted"]
    schematic = sorted((name for name, kind in cells.items() if kind == "schematic"), key=block_order)
    parts = []
    if extracted:
        cores = [name for name in extracted if name in CORES]
        if sorted(cores) == sorted(CORES):
            words = ["bit cores"]
        elif cores:
            words = [join_words(name.replace("_core", "") for name in cores) + (" core" if len(cores) == 1 else " cores")]
        else:
            words = []
        words += [CELL_WORDS.get(name, name) for name in sorted(set(extracted) - set(CORES), key=block_order)]
        parts.append("extracted " + join_words(words))
    if schematic:
        parts.append("schematic " + join_words(CELL_WORDS.get(name, name) for name in schematic))
    if any(kind == "routed" for kind in cells.values()):
        parts.append("routed sequencer on the kit's cells")
    return ", ".join(parts)


# ----------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------
def read_pending(path):
    """Keys and reasons of signoff/pending, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise MeasurementError(f"{path}, line {number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items
