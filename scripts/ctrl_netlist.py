#!/usr/bin/env python3
# =============================================================================
# ctrl_netlist.py
# Yosys JSON netlist to SPICE subcircuit of kit cells
# =============================================================================

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS    = {"VDD": "vdd", "VSS": "vss"}
RESERVED_NODES = {"0", "gnd", "vdd", "vss"}
LINE_WIDTH     = 100


class NetlistError(Exception):
    pass


# =============================================================================
# Inputs
# =============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"cannot read {path}: not a text file") from None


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


def read_module(path, top):
    try:
        design = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}:{error.lineno}: not JSON: {error.msg}") from None
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: no modules")

    # Library cells come as blackboxes beside the design
    designs = {name: module for name, module in modules.items()
               if not module.get("attributes", {}).get("blackbox")}
    if top:
        if top not in designs:
            raise NetlistError(f"{path}: no module {top}")
        return top, designs[top]
    if len(designs) != 1:
        raise NetlistError(f"{path}: {len(designs)} modules, choose one with --top")
    return next(iter(designs.items()))


# =============================================================================
# Net naming
# =============================================================================

def node_name(name, index=None):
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


def bit_indices(entry):
    """Verilog index of each bit of a port or net, LSB first."""
    width  = len(entry["bits"])
    offset = entry.get("offset", 0)
    if width == 1 and "offset" not in entry:
        return [None]
    if entry.get("upto"):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def label(name, index):
    return name if index is None else f"{name}[{index}]"


# =============================================================================
# Conversion
# =============================================================================

def convert(name, module, kit_ports, source):
    names  = NameTable()
    nodes  = {}
    labels = {}

    # Ports, in declaration order, each bus LSB first
    ports      = []
    directions = {}
    for port, entry in module.get("ports", {}).items():
        for bit, index in sorted(zip(entry["bits"], bit_indices(entry)), key=lambda pair: pair[1] or 0):
            what = f"port {label(port, index)}"
            if isinstance(bit, str):
                raise NetlistError(f"{source}: {what} is tied to constant {bit}; "
                                   f"tie constants with sg13g2_tiehi/sg13g2_tielo (hilomap)")
            if bit in nodes:
                raise NetlistError(f"{source}: ports {labels[bit]} and {label(port, index)} are shorted; "
                                   f"put a buffer cell between them")
            nodes[bit]      = names.exact(node_name(port, index), what)
            labels[bit]     = label(port, index)
            directions[bit] = entry["direction"]
            ports.append(nodes[bit])

    # Named nets; Yosys's own names are kept only where nothing better exists
    named = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net, entry in named:
        for bit, index in zip(entry["bits"], bit_indices(entry)):
            if isinstance(bit, int) and bit not in nodes and not entry.get("hide_name"):
                nodes[bit]  = names.unique(node_name(net, index))
                labels[bit] = label(net, index)

    def node(bit):
        if bit not in nodes:
            nodes[bit]  = names.unique(f"_n{bit}_")
            labels[bit] = nodes[bit]
        return nodes[bit]

    # Instances
    drivers = {bit: [f"input port {labels[bit]}"] for bit, way in directions.items() if way == "input"}
    readers = {}
    instance_names = NameTable()
    lines = []
    for count, (cell_name, cell) in enumerate(module.get("cells", {}).items()):
        kind  = cell.get("type", "")
        where = f"{source}: {kind} {cell_name}"
        if kind not in kit_ports:
            raise NetlistError(f"{where}: unknown cell, no .subckt in the kit's SPICE netlist")
        pin_order   = kit_ports[kind]
        pin_ways    = cell.get("port_directions", {})
        connections = cell.get("connections", {})
        signal_pins = [pin for pin in pin_order if pin not in SUPPLY_PINS]
        if sorted(signal_pins) != sorted(pin_ways):
            raise NetlistError(f"{where}: kit SPICE pins {signal_pins} do not match its pins {sorted(pin_ways)}")
        for pin in connections:
            if pin not in pin_ways:
                raise NetlistError(f"{where}: cell has no pin {pin}")

        base     = "cell" + str(count) if cell.get("hide_name") else node_name(cell_name)
        instance = instance_names.unique("X" + base)
        words    = [instance]
        for pin in pin_order:
            if pin in SUPPLY_PINS:
                words.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin, [])
            if not bits:
                if pin_ways[pin] != "output":
                    raise NetlistError(f"{where}: {pin_ways[pin]} pin {pin} is not connected")
                words.append(names.unique(f"nc_{instance[1:]}_{pin}"))
                continue
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} connects to {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"{where}: constant {bit} on pin {pin}; "
                                   f"tie constants with sg13g2_tiehi/sg13g2_tielo (hilomap)")
            if pin_ways[pin] == "output":
                drivers.setdefault(bit, []).append(f"{cell_name}.{pin}")
            else:
                readers.setdefault(bit, []).append(f"{cell_name}.{pin}")
            words.append(node(bit))
        lines.append(" ".join(words + [kind]))

    # Drivers
    for bit, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"{source}: net {node(bit)} has {len(sources)} drivers: {', '.join(sources)}")
    for bit, sinks in readers.items():
        if bit not in drivers:
            raise NetlistError(f"{source}: net {node(bit)} read by {', '.join(sinks)} has no driver")
    for bit, way in directions.items():
        if way == "output" and bit not in drivers:
            raise NetlistError(f"{source}: output port {labels[bit]} has no driver")

    return ports + ["vdd", "vss"], lines


def wrap(words, first):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def write_spice(name, ports, instances, source):
    text = [
        f"* {name} from {Path(source).name}, written by ctrl_netlist.py",
        "* Kit cell subcircuits are not included here: the simulation harness",
        "* supplies them from sg13g2_stdcell.spice.",
        "",
        *wrap(ports, f".subckt {name}"),
        *instances,
        f".ends {name}",
    ]
    return "\n".join(text) + "\n"


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert, when the file holds several")
    parser.add_argument("--cells", help=f"kit cell SPICE netlist (default $PDK_ROOT/{KIT_SPICE})")
    arguments = parser.parse_args(argv)

    try:
        cells = arguments.cells
        if not cells:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set; give the kit's cell netlist with --cells")
            cells = str(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
        kit_ports          = read_kit_ports(cells)
        name, module       = read_module(arguments.json, arguments.top)
        ports, instances   = convert(name, module, kit_ports, arguments.json)
        Path(arguments.spice).write_text(write_spice(name, ports, instances, arguments.json))
    except (NetlistError, OSError) as error:
        print(f"ctrl_netlist: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, TypeError, AttributeError) as error:
        print(f"ctrl_netlist: error: {arguments.json}: garbled netlist ({error!r})", file=sys.stderr)
        return 1

    print(f"ctrl_netlist: {arguments.spice}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
