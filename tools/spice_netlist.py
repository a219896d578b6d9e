#!/usr/bin/env python3
"""Gate netlist to kit-cell SPICE"""

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = {"0": "vss", "1": "vdd"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def report(message):
    print(f"spice_netlist: {message}", file=sys.stderr)


# Kit cell library

def read_kit_cells(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"can't read kit SPICE {path}: {error.strerror}")

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return cells


# Verilog tokens

def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()),
                  text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)

    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{path}:{line}: can't parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def fail(self, message):
        line = self.peek()[2]
        raise NetlistError(f"{self.path}:{line}: {message}")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = value if value is not None else kind
            self.fail(f"expected '{wanted}', found '{token[1]}'")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] != "end":
            self.index += 1
            return True
        return False

    def number(self):
        return int(self.take("number"))

    # Module structure

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            self.take("name", "module")
            module = self.module()
            found[module["name"]] = module
        return found

    def module(self):
        module = {"name": self.take("name"), "ports": [], "widths": {},
                  "directions": {}, "assigns": [], "cells": []}
        self.take(value="(")
        if not self.accept(")"):
            module["ports"].append(self.take("name"))
            while self.accept(","):
                module["ports"].append(self.take("name"))
            self.take(value=")")
        self.take(value=";")

        while not self.accept("endmodule"):
            keyword = self.take("name")
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module, keyword)
            elif keyword == "assign":
                self.assignment(module)
            elif keyword in ("reg", "parameter", "localparam", "always", "initial"):
                self.index -= 1
                self.fail(f"'{keyword}' has no place in a gate netlist")
            else:
                self.instance(module, keyword)

        for port in module["ports"]:
            if port not in module["directions"]:
                raise NetlistError(f"{self.path}: port {port} has no direction")
        return module

    def declaration(self, module, keyword):
        width = None
        if self.accept("["):
            high = self.number()
            self.take(value=":")
            low = self.number()
            self.take(value="]")
            width = (high, low)
        names = [self.take("name")]
        while self.accept(","):
            names.append(self.take("name"))
        self.take(value=";")
        for name in names:
            known = module["widths"].get(name, width)
            if known != width:
                self.index -= 1
                self.fail(f"{name} declared with two widths")
            module["widths"][name] = width
            if keyword != "wire":
                module["directions"][name] = keyword

    def assignment(self, module):
        while True:
            line = self.peek()[2]
            left = self.expression(module)
            self.take(value="=")
            right = self.expression(module)
            if len(left) != len(right):
                raise NetlistError(f"{self.path}:{line}: assign of {len(right)} bits "
                                   f"to {len(left)} bits")
            module["assigns"].append((left, right, line))
            if not self.accept(","):
                break
        self.take(value=";")

    def instance(self, module, cell_type):
        line = self.peek()[2]
        if self.peek()[1] == "#":
            self.fail(f"parameters on {cell_type} are not supported")
        name = self.take("name")
        self.take(value="(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take(value=".")
                pin = self.take("name")
                self.take(value="(")
                bits = [] if self.peek()[1] == ")" else self.expression(module)
                self.take(value=")")
                if pin in pins:
                    self.fail(f"pin {pin} of {name} connected twice")
                if len(bits) > 1:
                    self.fail(f"pin {pin} of {name} takes {len(bits)} bits")
                pins[pin] = bits[0] if bits else None
                if not self.accept(","):
                    break
            self.take(value=")")
        self.take(value=";")
        module["cells"].append({"type": cell_type, "name": name,
                                "pins": pins, "line": line})

    # Net expressions, most significant bit first

    def expression(self, module):
        if self.accept("{"):
            bits = self.expression(module)
            while self.accept(","):
                bits += self.expression(module)
            self.take(value="}")
            return bits

        kind, value, _ = self.peek()
        if kind == "constant":
            self.index += 1
            return self.constant(value)
        if kind != "name":
            self.fail(f"expected a net, found '{value}'")
        self.index += 1

        if value not in module["widths"]:
            self.index -= 1
            self.fail(f"net {value} is not declared")
        width = module["widths"][value]
        if self.accept("["):
            high = self.number()
            low = high
            if self.accept(":"):
                low = self.number()
            self.take(value="]")
            if width is None:
                self.fail(f"{value} is not a vector")
        elif width is None:
            return [(value, None)]
        else:
            high, low = width
        step = -1 if high >= low else 1
        return [(value, index) for index in range(high, low + step, step)]

    def constant(self, text):
        size, _, digits = text.partition("'")
        digits = digits.lstrip("sS")
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[digits[0].lower()]
        digits = digits[1:].replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            self.fail(f"constant {text} has unknown bits")
        width = int(size) if size else 32
        value = int(digits, base)
        return [("'", (value >> bit) & 1) for bit in range(width - 1, -1, -1)]


# Net merging

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_name(bit):
    name, index = bit
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def spice_netlist(module, kit_cells):
    ports = [(name, index) for name in module["ports"]
             for index in bit_indices(module["widths"][name])]
    port_set = set(ports)

    # Merge nets joined by assign
    nets = Nets()
    for left, right, _ in module["assigns"]:
        for pair in zip(left, right):
            nets.join(*pair)

    members = {}
    for bit in list(nets.parent):
        members.setdefault(nets.find(bit), []).append(bit)

    # Name each merged net
    names = {}
    for root, bits in members.items():
        joined_ports = sorted(bit for bit in bits if bit in port_set)
        constants = sorted({RAILS[str(bit[1])] for bit in bits if bit[0] == "'"})
        if len(constants) > 1:
            raise NetlistError("assign joins the constants 0 and 1")
        if joined_ports and constants:
            raise NetlistError(f"port {bit_name(joined_ports[0])} is tied to "
                               f"{constants[0]}; map constants to a tie cell")
        if len(joined_ports) > 1:
            listed = " and ".join(bit_name(bit) for bit in joined_ports)
            raise NetlistError(f"assign joins ports {listed}; buffer one of them "
                               "in synthesis")
        if joined_ports:
            names[root] = bit_name(joined_ports[0])
        elif constants:
            names[root] = constants[0]
        else:
            names[root] = bit_name(min(bits, key=lambda bit: (bit[0], bit[1] or 0)))

    def node(bit):
        if bit[0] == "'":
            return RAILS[str(bit[1])]
        root = nets.find(bit)
        return names.get(root, bit_name(bit))

    # Reject nodes whose names collide
    rails = {root for root, label in names.items() if label in RAILS.values()}
    owners = {label: ("'", label) for label in RAILS.values()}
    declared = [(name, index) for name, width in module["widths"].items()
                for index in bit_indices(width)]
    for bit in declared:
        root = nets.find(bit)
        owner = ("'", names[root]) if root in rails else root
        if owners.setdefault(node(bit), owner) != owner:
            raise NetlistError(f"net {bit_name(bit)} and another net both map onto "
                               f"the SPICE node {node(bit)}")

    # Order each cell's pins as the kit does
    lines = []
    instances = set()
    for cell in module["cells"]:
        where = f"line {cell['line']}, {cell['type']} {cell['name']}"
        if cell["type"] not in kit_cells:
            raise NetlistError(f"{where}: unknown cell {cell['type']}")
        kit_pins = kit_cells[cell["type"]]
        for pin in cell["pins"]:
            if pin not in kit_pins or pin in SUPPLY_PINS:
                raise NetlistError(f"{where}: pin {pin} can't be mapped onto the "
                                   f"kit pins {' '.join(kit_pins)}")
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin not in cell["pins"]:
                raise NetlistError(f"{where}: pin {pin} is not connected")
            elif cell["pins"][pin] is None:
                label = bit_name((f"{cell['name']}_{pin}", None))
                if owners.setdefault(label, (cell["name"], pin)) != (cell["name"], pin):
                    raise NetlistError(f"{where}: open pin {pin} clashes with the "
                                       f"node {label}")
                nodes.append(label)
            else:
                nodes.append(node(cell["pins"][pin]))
        instance = "X" + bit_name((cell["name"], None))
        if instance in instances:
            raise NetlistError(f"{where}: instance name {instance} is used twice")
        instances.add(instance)
        lines.append(" ".join([instance] + nodes + [cell["type"]]))

    header = wrap([".subckt", module["name"]] + [bit_name(bit) for bit in ports]
                  + ["vdd", "vss"])
    return "\n".join([f"* {module['name']} gate netlist", *header, *lines,
                      f".ends {module['name']}", ""])


def bit_indices(width):
    if width is None:
        return [None]
    high, low = width
    return list(range(min(high, low), max(high, low) + 1))


def wrap(fields, limit=80):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > limit:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return lines


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; give the kit SPICE with --cells")
    return os.path.join(root, KIT_SPICE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate netlist written by Yosys write_verilog")
    parser.add_argument("top", help="module to convert")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit_cells = read_kit_cells(args.cells or kit_spice_path())
        try:
            with open(args.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"can't read {args.verilog}: {error.strerror}")

        # Parse the gate netlist
        modules = Parser(tokenize(text, args.verilog), args.verilog).modules()
        if args.top not in modules:
            raise NetlistError(f"{args.verilog}: no module {args.top}")
        module = modules[args.top]
        for cell in module["cells"]:
            if cell["type"] in modules:
                raise NetlistError(f"{cell['type']} {cell['name']} is a module of "
                                   "the netlist; flatten it in synthesis")
        report(f"read {len(module['cells'])} cells of {args.top} from {args.verilog}")

        # Write the subcircuit
        spice = spice_netlist(module, kit_cells)
    except NetlistError as error:
        report(f"error: {error}")
        return 1

    sys.stdout.write(spice)
    ports = sum(len(bit_indices(module["widths"][name])) for name in module["ports"])
    report(f"wrote .subckt {args.top} with {ports} signal ports and "
           f"{len(module['cells'])} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
