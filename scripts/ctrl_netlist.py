#!/usr/bin/env python3
# =============================================================================
# ctrl_netlist.py
# Gate-level Verilog to SPICE subcircuit converter
# =============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

KIT_CELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE      = f"{KIT_CELLS}/spice/sg13g2_stdcell.spice"
KIT_VERILOG    = f"{KIT_CELLS}/verilog/sg13g2_stdcell.v"
SUPPLY_PINS    = {"VDD": "vdd", "VSS": "vss"}
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}
LINE_WIDTH     = 100


class NetlistError(Exception):
    pass


class Bit(NamedTuple):
    name: str
    index: int | None


class Constant(NamedTuple):
    text: str


# =============================================================================
# Verilog tokens
# =============================================================================

TOKEN = re.compile(
    r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.:=#])
    """,
    re.VERBOSE | re.DOTALL,
)


class Token(NamedTuple):
    kind: str
    text: str
    line: int


def tokenize(text, source):
    tokens   = []
    position = 0
    line     = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"{source}:{line}: cannot parse: {source_line(text, line)}")
        kind = match.lastgroup
        if kind not in ("space", "comment", "attribute"):
            tokens.append(Token(kind, match.group(), line))
        line    += match.group().count("\n")
        position = match.end()
    return tokens


def source_line(text, line):
    lines = text.splitlines()
    return lines[line - 1].strip() if 0 < line <= len(lines) else ""


# =============================================================================
# Verilog netlist parser
# =============================================================================

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name:       str
    ports:      list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges:     dict = field(default_factory=dict)
    assigns:    list = field(default_factory=list)
    instances:  list = field(default_factory=list)


class Parser:
    def __init__(self, text, source):
        self.text     = text
        self.source   = source
        self.tokens   = tokenize(text, source)
        self.position = 0

    # -------------------------------------------------------------------------
    # Token access
    # -------------------------------------------------------------------------

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def fail(self, message, token=None):
        token = token or self.peek() or (self.tokens[-1] if self.tokens else None)
        if token is None:
            raise NetlistError(f"{self.source}: {message}")
        line = source_line(self.text, token.line)
        raise NetlistError(f"{self.source}:{token.line}: {message}: {line}")

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.fail(f"unexpected end of file, expected {text or kind}")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            self.fail(f"expected {text or kind}, found '{token.text}'", token)
        self.position += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text:
            self.position += 1
            return True
        return False

    def identifier(self):
        token = self.peek()
        if token is None or token.kind not in ("name", "escaped"):
            self.fail("expected an identifier", token)
        self.position += 1
        return token.text[1:] if token.kind == "escaped" else token.text

    def integer(self):
        token = self.take(kind="number")
        if not token.text.isdigit():
            self.fail(f"expected a plain index, found '{token.text}'", token)
        return int(token.text)

    # -------------------------------------------------------------------------
    # Modules
    # -------------------------------------------------------------------------

    def parse(self):
        modules = {}
        while self.peek() is not None:
            token = self.take("module")
            module = self.module()
            if module.name in modules:
                self.fail(f"module {module.name} defined twice", token)
            modules[module.name] = module
        if not modules:
            raise NetlistError(f"{self.source}: no module found")
        return modules

    def module(self):
        module = Module(self.identifier())
        if self.accept("("):
            if not self.accept(")"):
                self.port_list(module)
                self.take(")")
        self.take(";")

        while not self.accept("endmodule"):
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} has no endmodule")
            if token.text in ("input", "output", "inout"):
                self.position += 1
                self.declaration(module, token.text)
            elif token.text == "wire":
                self.position += 1
                self.declaration(module, None)
            elif token.text == "assign":
                self.position += 1
                self.assignment(module)
            elif token.kind in ("name", "escaped"):
                self.instance(module)
            else:
                self.fail("unexpected statement", token)

        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"{self.source}: port {port} of {module.name} has no direction")
        return module

    def port_list(self, module):
        direction = None
        bounds    = None
        while True:
            token = self.peek()
            if token is not None and token.text in ("input", "output", "inout"):
                self.position += 1
                direction = token.text
                self.accept("wire")
                bounds = self.optional_range()
            elif direction is not None and token is not None and token.text == "[":
                bounds = self.optional_range()
            name = self.identifier()
            module.ports.append(name)
            if direction is not None:
                self.declare(module, name, direction, bounds)
            if not self.accept(","):
                return

    def optional_range(self):
        if not self.accept("["):
            return None
        msb = self.integer()
        self.take(":")
        lsb = self.integer()
        self.take("]")
        return (msb, lsb)

    def declaration(self, module, direction):
        if direction is not None:
            self.accept("wire")
        bounds = self.optional_range()
        while True:
            token = self.peek()
            name  = self.identifier()
            if direction is not None and name not in module.ports:
                self.fail(f"{name} is declared {direction} but is not in the port list", token)
            self.declare(module, name, direction, bounds, token)
            if not self.accept(","):
                break
        self.take(";")

    def declare(self, module, name, direction, bounds, token=None):
        if name in module.ranges and module.ranges[name] != bounds:
            self.fail(f"{name} is declared with two different ranges", token)
        module.ranges[name] = bounds
        if direction is not None:
            if module.directions.get(name, direction) != direction:
                self.fail(f"{name} is declared with two directions", token)
            module.directions[name] = direction

    def assignment(self, module):
        while True:
            token = self.peek()
            left  = self.expression(module)
            self.take("=")
            right = self.expression(module)
            if len(left) != len(right):
                self.fail(f"assign of {len(right)} bits to {len(left)} bits", token)
            module.assigns.append((left, right, token.line))
            if not self.accept(","):
                break
        self.take(";")

    def instance(self, module):
        start = self.peek()
        cell  = self.identifier()
        if self.peek() is not None and self.peek().text == "#":
            self.fail("parameterised cell instances are not supported")
        name = self.identifier()
        pins = {}
        self.take("(")
        if not self.accept(")"):
            while True:
                if self.peek() is None or self.peek().text != ".":
                    self.fail("only named pin connections are supported")
                self.take(".")
                pin_token = self.peek()
                pin = self.identifier()
                if pin in pins:
                    self.fail(f"pin {pin} of {name} connected twice", pin_token)
                self.take("(")
                pins[pin] = None if self.accept(")") else self.expression(module)
                if pins[pin] is not None:
                    self.take(")")
                if not self.accept(","):
                    break
            self.take(")")
        self.take(";")
        module.instances.append(Instance(cell, name, pins, start.line))

    # -------------------------------------------------------------------------
    # Expressions, most significant bit first
    # -------------------------------------------------------------------------

    def expression(self, module):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file in an expression")

        if token.text == "{":
            self.position += 1
            bits = []
            while True:
                bits += self.expression(module)
                if not self.accept(","):
                    break
            self.take("}")
            return bits

        if token.kind == "number":
            self.position += 1
            return constant_bits(token.text)

        name = self.identifier()
        if name not in module.ranges:
            self.fail(f"undeclared net {name}", token)
        bounds = module.ranges[name]
        if not self.accept("["):
            if bounds is None:
                return [Bit(name, None)]
            return [Bit(name, index) for index in span(*bounds)]

        if bounds is None:
            self.fail(f"bit select on scalar net {name}", token)
        first = self.integer()
        last  = self.integer() if self.accept(":") else first
        self.take("]")
        for index in (first, last):
            if index not in span(*bounds):
                self.fail(f"index {index} outside {name}[{bounds[0]}:{bounds[1]}]", token)
        return [Bit(name, index) for index in span(first, last)]


def span(first, last):
    step = -1 if first >= last else 1
    return list(range(first, last + step, step))


def constant_bits(text):
    if "'" not in text:
        width = 32
    else:
        size, _ = text.split("'", 1)
        width = int(size) if size else 32
    return [Constant(text)] * width


# =============================================================================
# Kit cells
# =============================================================================

def read_kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    lines = read_text(path).splitlines()
    cells = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_kit_directions(path):
    """Pin directions of every module in the kit's Verilog models."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read_text(path), flags=re.DOTALL)
    cells = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.DOTALL):
        directions = {}
        for declaration in re.finditer(r"\b(input|output|inout)\b([^;]*);", match.group(2)):
            names = re.sub(r"\[[^\]]*\]|\b(wire|reg)\b", " ", declaration.group(2))
            for name in re.findall(r"\w+", names):
                directions[name] = declaration.group(1)
        cells[match.group(1)] = directions
    if not cells:
        raise NetlistError(f"{path}: no module found")
    return cells


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"cannot read {path}: not a text file") from None


# =============================================================================
# Net naming
# =============================================================================

def node_name(name, index):
    text = name if index is None else f"{name}{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not text or text[0].isdigit():
        text = "n" + text
    return text


class NameTable:
    """Hands out node names that stay distinct once SPICE folds case."""

    def __init__(self):
        self.taken = set(RESERVED_NODES)

    def exact(self, name, what):
        if name.lower() in self.taken:
            raise NetlistError(f"{what} maps to node {name}, which is reserved or already used")
        self.taken.add(name.lower())
        return name

    def unique(self, name):
        candidate = name
        suffix    = 1
        while candidate.lower() in self.taken:
            candidate = f"{name}_{suffix}"
            suffix   += 1
        self.taken.add(candidate.lower())
        return candidate


class NetClasses:
    """Union-find over net bits, merged by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_label(bit):
    return bit.name if bit.index is None else f"{bit.name}[{bit.index}]"


# =============================================================================
# Conversion
# =============================================================================

def convert(module, kit_ports, kit_directions, source):
    classes = NetClasses()
    order   = {name: position for position, name in enumerate(module.ranges)}

    # Aliases
    for left, right, line in module.assigns:
        for target, driver in zip(left, right):
            for bit in (target, driver):
                if isinstance(bit, Constant):
                    raise NetlistError(
                        f"{source}:{line}: constant {bit.text} in an assign; "
                        f"tie constants with sg13g2_tiehi/sg13g2_tielo (hilomap)")
            classes.union(target, driver)

    # Ports
    names      = NameTable()
    nodes      = {}
    port_nodes = []
    port_bits  = {}
    for port in module.ports:
        bounds = module.ranges[port]
        bits   = [Bit(port, None)] if bounds is None else [Bit(port, index) for index in span(min(bounds), max(bounds))]
        for bit in bits:
            root = classes.find(bit)
            if root in port_bits:
                raise NetlistError(
                    f"{source}: ports {bit_label(port_bits[root])} and {bit_label(bit)} are shorted "
                    f"by an assign; put a buffer cell between them")
            port_bits[root] = bit
            nodes[root] = names.exact(node_name(*bit), f"port {bit_label(bit)}")
            port_nodes.append(nodes[root])

    # Internal nets, named after their first declared member
    members = {}
    for bit in list(classes.parent):
        members.setdefault(classes.find(bit), []).append(bit)
    for instance in module.instances:
        for bits in instance.pins.values():
            for bit in bits or []:
                if isinstance(bit, Bit):
                    members.setdefault(classes.find(bit), [bit])

    def member_order(bit):
        return (order[bit.name], bit.index if bit.index is not None else -1)

    for root in sorted(members, key=lambda root: min(member_order(bit) for bit in members[root])):
        if root not in nodes:
            first = min(members[root], key=member_order)
            nodes[root] = names.unique(node_name(*first))

    # Instances
    drivers = {}
    readers = {}
    for bit in port_bits.values():
        if module.directions[bit.name] == "input":
            drivers.setdefault(classes.find(bit), []).append(f"input port {bit_label(bit)}")

    instance_names = NameTable()
    lines          = []
    for instance in module.instances:
        where = f"{source}:{instance.line}: {instance.cell} {instance.name}"
        if instance.cell not in kit_ports:
            raise NetlistError(f"{where}: unknown cell, no .subckt in the kit's SPICE netlist")
        if instance.cell not in kit_directions:
            raise NetlistError(f"{where}: no Verilog model of the cell in the kit")
        pin_order  = kit_ports[instance.cell]
        directions = kit_directions[instance.cell]

        signal_pins = [pin for pin in pin_order if pin not in SUPPLY_PINS]
        if sorted(signal_pins) != sorted(directions):
            raise NetlistError(f"{where}: kit SPICE pins {signal_pins} do not match its Verilog pins {sorted(directions)}")
        for pin in instance.pins:
            if pin not in directions:
                raise NetlistError(f"{where}: cell has no pin {pin}")

        instance_node = instance_names.unique("X" + node_name(instance.name, None))
        connections   = []
        for pin in pin_order:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue

            bits = instance.pins.get(pin)
            if not bits:
                if directions[pin] != "output":
                    raise NetlistError(f"{where}: {directions[pin]} pin {pin} is not connected")
                connections.append(names.unique(f"nc_{instance_node[1:]}_{pin}"))
                continue
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} connects to {len(bits)} bits")
            if isinstance(bits[0], Constant):
                raise NetlistError(
                    f"{where}: constant {bits[0].text} on pin {pin}; "
                    f"tie constants with sg13g2_tiehi/sg13g2_tielo (hilomap)")

            root = classes.find(bits[0])
            if directions[pin] == "output":
                drivers.setdefault(root, []).append(f"{instance.name}.{pin}")
            elif directions[pin] == "input":
                readers.setdefault(root, []).append(f"{instance.name}.{pin}")
            connections.append(nodes[root])

        lines.append(" ".join([instance_node, *connections, instance.cell]))

    # Drivers
    for root, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"{source}: net {nodes[root]} has {len(sources)} drivers: {', '.join(sources)}")
    for root, sinks in readers.items():
        if root not in drivers:
            raise NetlistError(f"{source}: net {nodes[root]} read by {', '.join(sinks)} has no driver")
    for root, bit in port_bits.items():
        if module.directions[bit.name] == "output" and root not in drivers:
            raise NetlistError(f"{source}: output port {bit_label(bit)} has no driver")

    return port_nodes + ["vdd", "vss"], lines


def wrap(words, first):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def write_spice(module, ports, instances, source):
    text = [
        f"* {module.name} from {Path(source).name}, written by ctrl_netlist.py",
        "* Kit cell subcircuits are not included here: the simulation harness",
        "* supplies them from sg13g2_stdcell.spice.",
        "",
        *wrap(ports, f".subckt {module.name}"),
        *instances,
        f".ends {module.name}",
    ]
    return "\n".join(text) + "\n"


# =============================================================================
# Command line
# =============================================================================

def kit_file(option, relative):
    if option:
        return option
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError(f"PDK_ROOT is not set; give the path of {Path(relative).name} explicitly")
    return str(Path(root) / relative)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog module as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="gate-level Verilog netlist")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert, when the file holds several")
    parser.add_argument("--cells", help=f"kit cell SPICE netlist (default $PDK_ROOT/{KIT_SPICE})")
    parser.add_argument("--models", help=f"kit cell Verilog models (default $PDK_ROOT/{KIT_VERILOG})")
    arguments = parser.parse_args(argv)

    try:
        kit_ports      = read_kit_ports(kit_file(arguments.cells, KIT_SPICE))
        kit_directions = read_kit_directions(kit_file(arguments.models, KIT_VERILOG))
        modules        = Parser(read_text(arguments.verilog), arguments.verilog).parse()

        if arguments.top:
            if arguments.top not in modules:
                raise NetlistError(f"{arguments.verilog}: no module {arguments.top}")
            module = modules[arguments.top]
        elif len(modules) == 1:
            module = next(iter(modules.values()))
        else:
            raise NetlistError(f"{arguments.verilog}: several modules, choose one with --top")

        ports, instances = convert(module, kit_ports, kit_directions, arguments.verilog)
        text = write_spice(module, ports, instances, arguments.verilog)
        Path(arguments.spice).write_text(text)
    except (NetlistError, OSError) as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_netlist: {arguments.spice}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
