#!/usr/bin/env python3
"""Gate-level Verilog of sky130_fd_sc_hd cells to one SPICE subcircuit."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")
TIE_CELL = "sky130_fd_sc_hd__conb_1"


class ConversionError(Exception):
    pass


# Verilog reading

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<line_comment>//[^\n]*)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBhHdDoO]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:#])
    """,
    re.VERBOSE | re.DOTALL,
)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise ConversionError(f"{source}:{line}: unexpected text '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind not in ("space", "block_comment", "line_comment", "attribute"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    wires: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        line = self.tokens[-1].line if self.tokens else 1
        return Token("end", "end of file", line)

    def where(self):
        return f"{self.source}:{self.peek().line}"

    def next(self):
        token = self.peek()
        if token.kind == "end":
            raise ConversionError(f"{self.where()}: file ends inside a module, before endmodule")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.text != text:
            raise ConversionError(f"{self.source}:{token.line}: expected '{text}', found '{token.text}'")
        return token

    def expect_kind(self, kind, what):
        token = self.next()
        if token.kind != kind:
            raise ConversionError(f"{self.source}:{token.line}: expected {what}, found '{token.text}'")
        return token.text

    def name(self):
        return self.expect_kind("name", "a name")

    def comma_separated(self, read_item):
        while True:
            read_item()
            if self.peek().text != ",":
                return
            self.next()

    def modules(self):
        found = {}
        while self.peek().kind != "end":
            token = self.next()
            if token.text != "module":
                raise ConversionError(f"{self.source}:{token.line}: expected 'module', found '{token.text}'")
            module = self.module()
            if module.name in found:
                raise ConversionError(f"{self.source}:{token.line}: module {module.name} defined twice")
            found[module.name] = module
        if not found:
            raise ConversionError(f"{self.source}: no module found")
        return found

    def module(self):
        name = self.name()
        ports = []
        if self.peek().text == "#":
            raise ConversionError(f"{self.where()}: parameterised module {name} is not a gate-level netlist")
        self.expect("(")
        if self.peek().text != ")":
            self.comma_separated(lambda: ports.append(self.name()))
        self.expect(")")
        self.expect(";")
        module = Module(name, ports)

        while True:
            token = self.peek()
            if token.kind == "end":
                raise ConversionError(f"{self.where()}: module {name} has no endmodule")
            if token.text == "endmodule":
                self.next()
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind == "name":
                self.instance(module)
            else:
                raise ConversionError(f"{self.source}:{token.line}: unexpected '{token.text}'")

        for port in module.ports:
            if port not in module.directions:
                raise ConversionError(f"{self.source}: port {port} of {name} has no direction")
        return module

    def declaration(self, module):
        keyword = self.next().text
        width = 1
        if self.peek().text == "[":
            self.next()
            high = int(self.expect_number())
            self.expect(":")
            low = int(self.expect_number())
            self.expect("]")
            width = abs(high - low) + 1

        def declare():
            name = self.name()
            if keyword == "wire":
                module.wires.add(name)
            else:
                if name not in module.ports:
                    raise ConversionError(f"{self.where()}: {keyword} {name} is not in the port list")
                module.directions[name] = keyword
            previous = module.widths.get(name)
            if previous is not None and previous != width:
                raise ConversionError(f"{self.where()}: {name} declared with two widths")
            module.widths[name] = width

        self.comma_separated(declare)
        self.expect(";")

    def expect_number(self):
        return self.expect_kind("number", "a number")

    def expression(self):
        token = self.next()
        if token.kind == "constant":
            return ("constant", token.text.replace(" ", ""), token.line)
        if token.kind == "name":
            if self.peek().text == "[":
                self.next()
                bit = self.expect_number()
                if self.peek().text == ":":
                    raise ConversionError(f"{self.source}:{token.line}: part select of {token.text} is not a single bit")
                self.expect("]")
                return ("net", f"{token.text}[{bit}]", token.line)
            return ("net", token.text, token.line)
        if token.text == "{":
            raise ConversionError(f"{self.source}:{token.line}: concatenation is not supported")
        raise ConversionError(f"{self.source}:{token.line}: unexpected '{token.text}' in a connection")

    def assign(self, module):
        line = self.next().line
        left = self.expression()
        self.expect("=")
        right = self.expression()
        self.expect(";")
        if left[0] != "net":
            raise ConversionError(f"{self.source}:{line}: assign to a constant")
        module.assigns.append((left, right, line))

    def instance(self, module):
        cell_token = self.next()
        if self.peek().text == "#":
            raise ConversionError(f"{self.source}:{cell_token.line}: parameters on cell {cell_token.text} are not supported")
        name = self.name()
        self.expect("(")
        pins = {}

        def connect():
            if self.peek().text != ".":
                raise ConversionError(f"{self.where()}: instance {name} must connect pins by name")
            self.next()
            pin = self.name()
            self.expect("(")
            if self.peek().text == ")":
                connection = None
            else:
                connection = self.expression()
            self.expect(")")
            if pin in pins:
                raise ConversionError(f"{self.where()}: pin {pin} of {name} connected twice")
            pins[pin] = connection

        if self.peek().text != ")":
            self.comma_separated(connect)
        self.expect(")")
        self.expect(";")
        module.instances.append(Instance(cell_token.text, name, pins, cell_token.line))


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"netlist not found: {path}")
    text = path.read_text()
    return Parser(tokenize(text, str(path)), str(path)).modules()


# kit cell reading

def read_cell_ports(path):
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"cell SPICE not found: {path}")
    cells = {}
    logical = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and logical:
            logical[-1] += " " + raw[1:]
        else:
            logical.append(raw)
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = ports
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)')
PIN_START = re.compile(r'^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)')
PG_PIN_START = re.compile(r'^\s*pg_pin\s*\(')
DIRECTION = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')


def read_pin_directions(path):
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"Liberty not found: {path}")
    directions = {}
    cell = pin = None
    with path.open() as handle:
        for line in handle:
            match = CELL_START.match(line)
            if match:
                cell, pin = match.group(1), None
                directions[cell] = {}
                continue
            if PG_PIN_START.match(line):
                pin = None
                continue
            match = PIN_START.match(line)
            if match:
                pin = match.group(1)
                continue
            match = DIRECTION.match(line)
            if match and cell and pin and pin not in directions[cell]:
                directions[cell][pin] = match.group(1)
    if not directions:
        raise ConversionError(f"no cell found in Liberty {path}")
    return directions


# conversion

class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, prefer):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if second == prefer:
            first, second = second, first
        self.parent[second] = first


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned


@dataclass
class Result:
    text: str
    ties: list
    cells: int


def convert(netlist, top, subckt, supply, cell_ports, directions=None, ground="VSS",
            ports=None, wire_load=None, source_label=None, generator="escli/vlog2spice.py"):
    modules = read_verilog(netlist)
    if top not in modules:
        raise ConversionError(f"module {top} not found in {netlist}")
    module = modules[top]

    # port list
    for port in module.ports:
        if module.widths.get(port, 1) != 1:
            raise ConversionError(f"port {port} is a bus, which is not supported")
    verilog_ports = [port.upper() for port in module.ports]
    if ports is not None:
        wanted = [port.upper() for port in ports]
        if wanted != verilog_ports:
            raise ConversionError(
                f"port order of {top} is {' '.join(verilog_ports)}, expected {' '.join(wanted)}")
    rails = {supply.upper(), ground.upper()}
    if len(rails) != 2:
        raise ConversionError("supply and ground must differ")
    if len(set(verilog_ports)) != len(verilog_ports):
        raise ConversionError(f"ports of {top} differ only in case")
    for port in verilog_ports:
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", port):
            raise ConversionError(f"port {port} is not a usable SPICE node name")
        if port in rails:
            raise ConversionError(f"port {port} clashes with a supply name")

    # nets joined by assign
    nets = Nets()
    port_set = set(module.ports)
    port_constants = {}
    for left, right, line in module.assigns:
        target = left[1]
        if right[0] == "constant":
            if target not in port_set or module.directions[target] != "output":
                raise ConversionError(
                    f"line {line}: constant {right[1]} assigned to {target}, which is not an output port")
            if target in port_constants:
                raise ConversionError(f"line {line}: {target} assigned twice")
            port_constants[target] = constant_value(right[1], line)
            continue
        source = right[1]
        first, second = nets.find(target), nets.find(source)
        if first in port_set and second in port_set and first != second:
            raise ConversionError(
                f"line {line}: assign joins ports {target} and {source}, which needs a buffer")
        prefer = first if first in port_set else second if second in port_set else None
        nets.join(target, source, prefer)

    # node names
    names = {}
    used = {name.lower() for name in rails} | {port.lower() for port in verilog_ports}

    def node(net):
        root = nets.find(net)
        if root in port_set:
            return root.upper()
        if root not in names:
            base = "n" + spice_name(root)
            candidate = base
            suffix = 1
            while candidate.lower() in used:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used.add(candidate.lower())
            names[root] = candidate
        return names[root]

    def check_declared(net, line):
        base = net.split("[")[0]
        if base not in module.wires and base not in port_set:
            raise ConversionError(f"line {line}: net {net} is not declared")
        if "[" not in net and module.widths.get(base, 1) != 1:
            raise ConversionError(f"line {line}: bus {net} connected to a single pin")

    for left, right, line in module.assigns:
        check_declared(left[1], line)
        if right[0] == "net":
            check_declared(right[1], line)

    # instances
    lines = []
    ties = []
    drivers = {}
    readers = set()
    supply_node, ground_node = supply.upper(), ground.upper()
    instance_names = set()
    for instance in module.instances:
        if instance.cell in modules:
            raise ConversionError(
                f"line {instance.line}: {instance.name} is an instance of module {instance.cell}; flatten first")
        if instance.cell not in cell_ports:
            raise ConversionError(f"line {instance.line}: unknown cell {instance.cell} ({instance.name})")
        label = "X" + spice_name(instance.name)
        if label.lower() in instance_names:
            raise ConversionError(f"line {instance.line}: instance name {label} is used twice")
        instance_names.add(label.lower())

        cell_directions = None
        if directions is not None:
            if instance.cell not in directions:
                raise ConversionError(f"line {instance.line}: cell {instance.cell} is not in the Liberty")
            cell_directions = directions[instance.cell]

        order = cell_ports[instance.cell]
        for pin in instance.pins:
            if pin not in order:
                raise ConversionError(f"line {instance.line}: cell {instance.cell} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if instance.pins.get(pin) is not None:
                    raise ConversionError(f"line {instance.line}: power pin {pin} of {instance.name} is connected")
                nodes.append(supply_node)
                continue
            if pin in GROUND_PINS:
                if instance.pins.get(pin) is not None:
                    raise ConversionError(f"line {instance.line}: power pin {pin} of {instance.name} is connected")
                nodes.append(ground_node)
                continue
            direction = cell_directions.get(pin) if cell_directions else None
            connection = instance.pins.get(pin)
            if connection is None:
                if direction == "output":
                    nodes.append(node(f"nc {instance.name} {pin}"))
                    continue
                what = "input" if direction == "input" else "pin"
                raise ConversionError(
                    f"line {instance.line}: {what} {pin} of {instance.name} ({instance.cell}) is unconnected")
            kind, value, line = connection
            # A constant on a cell input goes straight to the rail, which needs no tie cell in SPICE.
            if kind == "constant":
                if direction == "output":
                    raise ConversionError(f"line {line}: output {pin} of {instance.name} driven into a constant")
                level = constant_value(value, line)
                rail = supply_node if level else ground_node
                nodes.append(rail)
                ties.append(f"{instance.name}.{pin} tied to {rail}")
                continue
            check_declared(value, line)
            target = node(value)
            nodes.append(target)
            if direction == "output":
                if target in drivers:
                    raise ConversionError(
                        f"line {line}: net {value} driven by {drivers[target]} and {instance.name}.{pin}")
                drivers[target] = f"{instance.name}.{pin}"
            elif direction == "input":
                readers.add(target)
        lines.append(f"{label} {' '.join(nodes)} {instance.cell}")

    # constant output ports
    # A port can't be a rail, so it gets its own kit tie cell.
    for port, level in port_constants.items():
        if nets.find(port) != port or port.upper() in drivers:
            raise ConversionError(f"output port {port} is assigned a constant and also driven")
        if TIE_CELL not in cell_ports:
            raise ConversionError(f"{TIE_CELL} is not in the cell SPICE, so {port} can't be tied")
        label = "Xtie_" + spice_name(port)
        if label.lower() in instance_names:
            raise ConversionError(f"instance name {label} is used twice")
        instance_names.add(label.lower())
        used_pin = "HI" if level else "LO"
        nodes = []
        for pin in cell_ports[TIE_CELL]:
            if pin in SUPPLY_PINS:
                nodes.append(supply_node)
            elif pin in GROUND_PINS:
                nodes.append(ground_node)
            elif pin == used_pin:
                nodes.append(port.upper())
            else:
                nodes.append(node(f"nc tie {port} {pin}"))
        lines.append(f"{label} {' '.join(nodes)} {TIE_CELL}")
        drivers[port.upper()] = label
        ties.append(f"{port.upper()} from {TIE_CELL} {used_pin}")

    # port checks
    for port in module.ports:
        spice_port = port.upper()
        if nets.find(port) != port:
            raise ConversionError(f"port {port} lost its own node")
        if module.directions[port] == "input":
            if spice_port in drivers:
                raise ConversionError(f"input port {port} is driven by {drivers[spice_port]}")
            drivers[spice_port] = "input port"
        elif module.directions[port] == "output" and directions is not None:
            if spice_port not in drivers:
                raise ConversionError(f"output port {port} is not driven by any cell")
    if directions is not None:
        for target in sorted(readers):
            if target not in drivers:
                raise ConversionError(f"net {target} is read but never driven")

    # wire loads on outputs
    loads = []
    if wire_load:
        for port in module.ports:
            if module.directions[port] == "output":
                loads.append(f"Cwire_{port.upper()} {port.upper()} {ground_node} {wire_load}")

    header = [
        f"* generated by {generator} from {source_label or netlist}, do not edit",
        f"* constants: {', '.join(ties) if ties else 'none'}",
        "",
        f".subckt {subckt} {supply_node} {ground_node} {' '.join(verilog_ports)}",
    ]
    body = lines
    if loads:
        body = body + ["", "* wire load"] + loads
    text = "\n".join(header + body + [".ends", ""])
    return Result(text, ties, len(module.instances) + len(port_constants))


def constant_value(text, line):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        raise ConversionError(f"line {line}: constant {text} is garbled")
    width, base, digits = match.groups()
    if width and int(width) != 1:
        raise ConversionError(f"line {line}: constant {text} is wider than one bit")
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise ConversionError(f"line {line}: constant {text} is unknown or floating and can't be tied")
    radix = {"b": 2, "h": 16, "d": 10, "o": 8}[base.lower()]
    value = int(digits, radix)
    if value > 1:
        raise ConversionError(f"line {line}: constant {text} is not a single bit")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate-level Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("netlist", help="synthesised Verilog")
    parser.add_argument("--top", required=True, help="Verilog module to convert")
    parser.add_argument("--name", required=True, help="name of the SPICE subcircuit")
    parser.add_argument("--supply", required=True, help="supply node of every cell")
    parser.add_argument("--ground", default="VSS", help="ground node of every cell")
    parser.add_argument("--cells", required=True, help="kit cell SPICE, for the pin order")
    parser.add_argument("--liberty", help="kit Liberty, for pin directions")
    parser.add_argument("--ports", help="expected signal ports after supply and ground, in order")
    parser.add_argument("--wire-load", help="capacitance on every output port, for example 2f")
    parser.add_argument("--source-label", help="source named in the title line, the netlist path by default")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        cell_ports = read_cell_ports(args.cells)
        directions = read_pin_directions(args.liberty) if args.liberty else None
        ports = args.ports.split() if args.ports else None
        if args.wire_load and not re.fullmatch(r"\d+(\.\d+)?[fp]", args.wire_load):
            raise ConversionError(f"wire load {args.wire_load} is not a capacitance such as 2f")
        result = convert(args.netlist, args.top, args.name, args.supply, cell_ports, directions,
                         ground=args.ground, ports=ports, wire_load=args.wire_load,
                         source_label=args.source_label)
    except ConversionError as error:
        print(f"vlog2spice: error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(result.text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
