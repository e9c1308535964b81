# ============================================================================
# gate_netlist.py  routed Verilog netlist to a SPICE subcircuit
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from .sdata import MeasurementError

# ports of the subcircuit in order, with the Verilog name of each
PORTS = (("clk", "clk"), ("rst_n", "rst_n"), ("en", "en"),
         ("ph2", "phase[2]"), ("ph1", "phase[1]"), ("ph0", "phase[0]"),
         ("bias_en", "bias_en"), ("amp_on", "amp_on"), ("d45", "d45"),
         ("d180", "d180"), ("d90", "d90"), ("ready", "ready"))
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# pins that a cell drives; any other pin left open is an error
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-F_xXzZ]+|\S")


def read_subckt_pins(path):
    """Port order of every subcircuit in a SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no cell library")
    pins = {}
    current = None
    for line in path.read_text().splitlines():
        if line.startswith("+") and current:
            pins[current] += line[1:].split()
            continue
        current = None
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise MeasurementError(f"{path}: no subcircuit found")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token):
    return token[1:] if token.startswith("\\") else token


def parse_verilog(path, module):
    """Ports, aliases and cell instances of one flat module."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no netlist")
    text = strip_comments(path.read_text())
    match = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise MeasurementError(f"{path}: no module {module}")

    body = match.group(1)
    statements = [statement.strip() for statement in body.split(";")]
    header, statements = statements[0], statements[1:]
    if not header.startswith("("):
        raise MeasurementError(f"{path}: unreadable port list of {module}")

    buses = {}
    aliases = []
    instances = []
    for statement in statements:
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            bus = re.match(r"^(?:input|output|inout|wire)\s+\[(\d+):(\d+)\]\s+(.*)$", statement)
            if bus and words[0] != "wire":
                for name in bus.group(3).split(","):
                    buses[net_name(name.strip())] = (int(bus.group(1)), int(bus.group(2)))
            continue
        if words[0] == "assign":
            sides = re.match(r"^assign\s+(\S+)\s*=\s*(\S+)$", statement)
            if not sides:
                raise MeasurementError(f"{path}: unreadable {statement!r}")
            if "'" in sides.group(2):
                raise MeasurementError(f"{path}: constant in {statement!r}, no tie cell")
            aliases.append((net_name(sides.group(1)), net_name(sides.group(2))))
            continue
        instances.append(parse_instance(path, statement))
    return buses, aliases, instances


def parse_instance(path, statement):
    tokens = TOKEN.findall(statement)
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise MeasurementError(f"{path}: unreadable statement {statement[:60]!r}")
    cell, name = tokens[0], net_name(tokens[1])
    connections = {}
    inner = tokens[3:-1]
    index = 0
    while index < len(inner):
        if inner[index] == ",":
            index += 1
            continue
        if inner[index] != "." or inner[index + 2] != "(":
            raise MeasurementError(f"{path}: unreadable pins of {name}")
        pin = inner[index + 1]
        if inner[index + 3] == ")":
            index += 4
            continue
        if inner[index + 4] != ")":
            raise MeasurementError(f"{path}: pin {name}.{pin} is not one net")
        connections[pin] = net_name(inner[index + 3])
        index += 5
    return cell, name, connections


class NodeNames:
    """Legal and distinct SPICE node names for the Verilog nets."""

    def __init__(self, fixed):
        self.names = dict(fixed)
        self.taken = set(self.names.values())

    def __call__(self, net):
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_").lower() or "net"
            name = f"n_{base}"
            suffix = 1
            while name in self.taken:
                suffix += 1
                name = f"n_{base}_{suffix}"
            self.names[net] = name
            self.taken.add(name)
        return self.names[net]


def convert(verilog, library, module="wake_seq"):
    """SPICE text of the module, one X line a cell, supplies on vdd and vss."""
    pins = read_subckt_pins(library)
    buses, aliases, instances = parse_verilog(verilog, module)
    if not instances:
        raise MeasurementError(f"{verilog}: no cells in {module}")
    for bus, (high, low) in buses.items():
        if bus == "phase" and (high, low) != (2, 0):
            raise MeasurementError(f"{verilog}: phase is [{high}:{low}], not [2:0]")

    nodes = NodeNames({verilog_name: port for port, verilog_name in PORTS})
    for left, right in aliases:
        if left in nodes.names and right in nodes.names:
            raise MeasurementError(f"{verilog}: ports {left} and {right} are joined")
        if right in nodes.names:
            nodes.names[left] = nodes.names[right]
        else:
            nodes.names[right] = nodes(left)

    used = set()
    lines = []
    for cell, name, connections in instances:
        if cell not in pins:
            raise MeasurementError(f"{verilog}: cell {cell} of {name} is not in the library")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise MeasurementError(f"{verilog}: {name} has no pins {sorted(unknown)}")
        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif pin in connections:
                terminals.append(nodes(connections[pin]))
                used.add(nodes(connections[pin]))
            elif pin in OUTPUT_PINS:
                terminals.append(nodes(f"open_{name}_{pin}"))
            else:
                raise MeasurementError(f"{verilog}: input {name}.{pin} is not connected")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
        lines.append((instance, terminals, cell))

    missing = [port for port, _ in PORTS if port not in used]
    if missing:
        raise MeasurementError(f"{verilog}: ports {missing} reach no cell")

    seen = set()
    text = [f".subckt {module} " + " ".join(port for port, _ in PORTS) + " vdd vss"]
    for instance, terminals, cell in lines:
        while instance in seen:
            instance += "_"
        seen.add(instance)
        text.append(f"{instance} " + " ".join(terminals) + f" {cell}")
    text.append(f".ends {module}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed Verilog netlist to SPICE")
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--module", default="wake_seq")
    arguments = parser.parse_args(argv)
    try:
        body = convert(arguments.verilog, arguments.library, arguments.module)
    except MeasurementError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1

    banner = "* " + "=" * 76
    heading = [banner,
               f"* {Path(arguments.output).name}  {arguments.module} on the kit's cells",
               banner,
               "* Generated by indigo_vane.gate_netlist from the flow's routed netlist",
               f"* {arguments.verilog}; the cells are the subcircuits of",
               f"* {arguments.library}.",
               f".include {Path(arguments.library).resolve()}",
               ""]
    Path(arguments.output).write_text("\n".join(heading) + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
