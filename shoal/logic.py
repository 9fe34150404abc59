"""The qualifying logic's testbench, its OpenROAD flow and its SPICE netlist."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "qualify.sv"
BENCH = ROOT / "benches" / "qualify_tb.sv"
FLOW_CONFIG = ROOT / "flow" / "qualify" / "config.mk"
BUILD = ROOT / "build" / "logic"
NETLIST = BUILD / "qualify.spice"

KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd")
KIT_VERILOG = ("verilog/primitives.v", "verilog/sky130_fd_sc_hd.v")
KIT_SPICE = "spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

FLOW_FOLDER = Path("sky130hd/qualify/base")
CORNERS = ("slow", "fast")
PORTS = ("clk", "sig", "pd", "clk_ok", "clk_q", "down")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# a flop delay for gate netlists, so that clock buffers of zero delay cannot race the data
GATE_FLOP_DELAY = "#0.05"
GATE_TOLERANCE_NS = 0.25

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed or not on PATH")
    return path


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise LogicError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise LogicError(f"{name} points to {path}, which is not a folder")
    return path


def kit_file(relative):
    path = environment_path("PDK_ROOT") / KIT / relative
    if not path.is_file():
        raise LogicError(f"{path} is missing from the PDK")
    return path


def run(command, log, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise LogicError(f"{Path(command[0]).name} exited {result.returncode} (log {log}):\n{tail}")


def work_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def flow_results(work):
    return work / "results" / FLOW_FOLDER


def flow_reports(work):
    return work / "reports" / FLOW_FOLDER


def flow_logs(work):
    return work / "logs" / FLOW_FOLDER


# testbench

def bench_figures(text):
    """Figure lines and failure lines of the bench's output; failures must be the last figure."""
    figures, failures = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            failures.append(line)
            continue
        match = FIGURE.match(line)
        if match:
            figures.append((match.group(1), match.group(2)))
    if not figures or figures[-1][0] != "failures":
        raise LogicError("the bench printed no 'failures = K' as its last figure (it did not finish)")
    return figures, failures


def bench(work, netlist=None):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    kit_models = [kit_file(relative) for relative in KIT_VERILOG]
    command = [iverilog, "-g2012", "-DFUNCTIONAL", "-s", "qualify_tb", "-o", str(work / "qualify_tb.vvp")]
    if netlist is None:
        design = RTL
        command.append("-DUNIT_DELAY=")
    else:
        design = Path(netlist)
        command += ["-DGATES", f"-DUNIT_DELAY={GATE_FLOP_DELAY}", f"-Pqualify_tb.TOL={GATE_TOLERANCE_NS}"]
    for path in (design, BENCH):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    command += [str(design), str(BENCH)]
    for model in kit_models:
        command += ["-l", str(model)]
    run(command, work / "compile.log")

    log = work / "bench.log"
    run([vvp, "-n", str(work / "qualify_tb.vvp")], log)
    return bench_figures(log.read_text())


# flow reports

def parse_slack(text):
    """Worst setup and hold slack of each corner from the flow's slack report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise LogicError(f"slack report, line {number}: unparsed line {line!r}")
        check, corner, value = match.groups()
        if (check, corner) in slack:
            raise LogicError(f"slack report, line {number}: {check} at {corner} given twice")
        slack[check, corner] = float(value)
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slack]
    if missing:
        raise LogicError(f"slack report has no {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    return min(slack[check, corner] for corner in CORNERS)


def parse_route_metrics(text):
    """Router DRC errors and antenna violations from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise LogicError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                "detailedroute__antenna__violating__pins"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise LogicError(f"route metrics: {key} is {value!r}, not a count")
        counts[key] = value
    return (counts["detailedroute__route__drc_errors"],
            max(counts["detailedroute__antenna__violating__nets"],
                counts["detailedroute__antenna__violating__pins"]))


def parse_drc_database(text):
    """Number of markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LogicError(f"DRC report is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise LogicError("DRC report has no items section")
    return len(items.findall("item"))


def read_report(path):
    if not path.is_file():
        raise LogicError(f"{path} is missing (the flow did not write it)")
    return path.read_text()


def flow(work):
    make = tool("make")
    for name in ("yosys", "openroad", "klayout"):
        tool(name)
    flow_home = environment_path("FLOW_HOME")
    environment_path("PDK_ROOT")
    if not FLOW_CONFIG.is_file():
        raise LogicError(f"{FLOW_CONFIG} is missing")

    # every run starts clean, because the flow's make rules do not follow the SDC and the scripts
    for folder in ("results", "reports", "logs", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    run([make, "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work.resolve()}",
         "NUM_CORES=1", "finish", "drc"], work / "flow.log")

    reports, logs = flow_reports(work), flow_logs(work)
    slack = parse_slack(read_report(reports / "qualify_slack.rpt"))
    route_drc, antenna = parse_route_metrics(read_report(logs / "5_2_route.json"))
    layout_drc = parse_drc_database(read_report(reports / "6_drc.lyrdb"))
    cells = len(read_verilog(read_report(flow_results(work) / "6_final.v")).instances)

    figures = [(f"{check}_slack_{corner}_ns", f"{slack[check, corner]:.4f}")
               for check in ("setup", "hold") for corner in CORNERS]
    figures += [("setup_slack_ns", f"{worst_slack(slack, 'setup'):.4f}"),
                ("hold_slack_ns", f"{worst_slack(slack, 'hold'):.4f}"),
                ("route_drc_violations", str(route_drc)),
                ("layout_drc_violations", str(layout_drc)),
                ("drc_violations", str(route_drc + layout_drc)),
                ("antenna_violations", str(antenna)),
                ("cells", str(cells))]
    return figures


# gate netlist to SPICE

class Netlist:
    def __init__(self, name, ports, instances, aliases):
        self.name = name
        self.ports = ports
        self.instances = instances
        self.aliases = aliases


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[().,;=\[\]:])
""", re.S | re.X)


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LogicError(f"netlist line {line}: unparsed text {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise LogicError("netlist ends early")
        if expected is not None and value != expected:
            raise LogicError(f"netlist: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise LogicError(f"netlist: expected a name, found {value!r}")
        return value

    def net(self):
        """A net reference: a name, a bit of a bus, or a constant."""
        kind, value = self.take()
        if kind == "constant":
            bits = value.split("'")[1][1:].replace("_", "")
            if bits not in ("0", "1"):
                raise LogicError(f"netlist: constant {value} is not one bit of 0 or 1")
            return {"0": "vss", "1": "vdd"}[bits]
        if kind != "name":
            raise LogicError(f"netlist: expected a net, found {value!r}")
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            self.take("]")
            value = f"{value}[{bit}]"
        return value

    def skip_range(self):
        if self.peek()[1] == "[":
            while self.take()[1] != "]":
                pass


def read_verilog(text):
    """The first module of a flat gate netlist: its ports and its cell instances in order."""
    reader = Reader(text)
    reader.take("module")
    name = reader.name()
    reader.take("(")
    ports = []
    while reader.peek()[1] != ")":
        ports.append(reader.name())
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    instances, aliases = [], []
    while True:
        kind, word = reader.peek()
        if word == "endmodule":
            break
        if kind is None:
            raise LogicError("netlist has no endmodule")
        reader.take()
        if word in ("input", "output", "inout", "wire"):
            reader.skip_range()
            while reader.take()[1] != ";":
                pass
        elif word == "assign":
            target = reader.net()
            reader.take("=")
            source = reader.net()
            reader.take(";")
            aliases.append((target, source))
        elif kind == "name":
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                pins[pin] = None if reader.peek()[1] == ")" else reader.net()
                reader.take(")")
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((word, instance, pins))
        else:
            raise LogicError(f"netlist: unexpected {word!r}")
    return Netlist(name, ports, instances, aliases)


def read_subcircuits(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    pins, lines = {}, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def read_directions(text, cells):
    """Pin directions of the named cells from a Liberty file."""
    directions = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise LogicError(f"Liberty has no cell {cell}")
        end = text.find('cell ("', start + 1)
        body = text[start:end if end > 0 else len(text)]
        found = {}
        for match in re.finditer(r'pin \("(\w+)"\) \{(.*?)\n\s*direction : "(\w+)"', body, re.S):
            found[match.group(1)] = match.group(3)
        directions[cell] = found
    return directions


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def write_spice(netlist, subcircuits, directions, source):
    """A subcircuit named after the module, with the kit's pin order and the supplies as ports."""
    missing = [port for port in PORTS if port not in netlist.ports]
    extra = [port for port in netlist.ports if port not in PORTS]
    if missing or extra:
        raise LogicError(f"module {netlist.name} ports differ from {' '.join(PORTS)}: "
                         f"missing {missing}, extra {extra}")

    # assigns join nets; a port keeps its own name
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source_net in netlist.aliases:
        first, second = find(target), find(source_net)
        if first == second:
            continue
        fixed = set(PORTS) | {"vdd", "vss"}
        if first in fixed and second in fixed:
            raise LogicError(f"assign {target} = {source_net} would short two ports")
        if first in fixed:
            parent[second] = first
        else:
            parent[first] = second

    names = {}

    def node(net):
        net = find(net)
        name = spice_name(net)
        if names.setdefault(name, net) != net:
            raise LogicError(f"nets {names[name]} and {net} both become {name} in SPICE")
        return name

    lines = [f"* {netlist.name} gate netlist from {source}",
             f".subckt {netlist.name} {' '.join(PORTS)} vdd vss"]
    for cell, instance, pins in netlist.instances:
        if cell not in subcircuits:
            raise LogicError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        nodes = []
        for pin in subcircuits[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "output":
                nodes.append(node(f"unconnected_{instance}_{pin}"))
            else:
                raise LogicError(f"{instance}: input {pin} of {cell} is not connected")
        unknown = [pin for pin in pins if pin not in subcircuits[cell]]
        if unknown:
            raise LogicError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def netlist_to_spice(verilog, output):
    netlist = read_verilog(read_report(Path(verilog)))
    subcircuits = read_subcircuits(kit_file(KIT_SPICE).read_text())
    cells = sorted({cell for cell, _, _ in netlist.instances})
    directions = read_directions(kit_file(KIT_LIBERTY).read_text(), cells)
    text = write_spice(netlist, subcircuits, directions, Path(verilog).name)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return len(netlist.instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the qualifying logic: testbench, flow and SPICE netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    bench_parser = commands.add_parser("bench", help="run the Icarus testbench and print failures = K")
    bench_parser.add_argument("--netlist", help="a gate netlist in place of the RTL")
    commands.add_parser("flow", help="run the OpenROAD flow and print its slack and violations")
    netlist_parser = commands.add_parser("netlist", help="write the gate netlist as a SPICE subcircuit")
    netlist_parser.add_argument("--verilog", help="gate netlist (default: the flow's final netlist)")
    netlist_parser.add_argument("--out", default=str(NETLIST))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            figures, failures = bench(work_folder("bench"), arguments.netlist)
            for line in failures:
                print(line)
        elif arguments.command == "flow":
            figures = flow(work_folder("flow"))
        else:
            verilog = arguments.verilog or flow_results(BUILD / "flow") / "6_final.v"
            count = netlist_to_spice(verilog, arguments.out)
            figures = [("cells", str(count))]
            print(f"wrote {arguments.out}")
    except LogicError as error:
        print(f"logic {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
