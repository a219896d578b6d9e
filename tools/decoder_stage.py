#!/usr/bin/env python3
"""Decoder select gates for benches that bypass the decoder"""

import os
import re
import sys
from pathlib import Path

import spice_netlist

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "decoder.spice"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}
SELECT = re.compile(r"sel_[ab](_n)?\d+$")
LEVEL = "level_"
LOAD = "load_"


class StageError(Exception):
    """A netlist, library or code that the stage can't be made from."""


# Cell functions

class Expression:
    """A Liberty function such as (!A&!B) | (!C), evaluated on {pin: 0 or 1}."""

    TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^()'*+])|(?P<bad>\S))")

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in self.TOKEN.finditer(text):
            if match.group("bad"):
                raise StageError(f"can't read the function {text!r} near {match.group('bad')!r}")
            self.tokens.append(match.group("name") or match.group("op"))
        self.pins = {token for token in self.tokens if token[0].isalpha() or token[0] == "_"}

    def __call__(self, levels):
        self.levels, self.position = levels, 0
        value = self.either()
        if self.position != len(self.tokens):
            raise StageError(f"can't read the function {self.text!r}")
        return value

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ""

    def either(self):
        value = self.exclusive()
        while self.peek() in ("|", "+"):
            self.position += 1
            value |= self.exclusive()
        return value

    def exclusive(self):
        value = self.both()
        while self.peek() == "^":
            self.position += 1
            value ^= self.both()
        return value

    def both(self):
        value = self.factor()
        while self.peek() in ("&", "*") or self.peek() not in ("", "|", "+", "^", ")"):
            if self.peek() in ("&", "*"):
                self.position += 1
            value &= self.factor()
        return value

    def factor(self):
        token = self.peek()
        self.position += 1
        if token == "!":
            value = 1 - self.factor()
        elif token == "(":
            value = self.either()
            if self.peek() != ")":
                raise StageError(f"unbalanced parentheses in {self.text!r}")
            self.position += 1
        elif token in self.pins:
            if token not in self.levels:
                raise StageError(f"the function {self.text!r} needs {token}, which has no level")
            value = self.levels[token]
        else:
            raise StageError(f"can't read the function {self.text!r}")
        while self.peek() == "'":
            self.position += 1
            value = 1 - value
        return value


def block(text, start):
    """The text of the brace block that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[opening + 1:position]
    raise StageError("a Liberty group is not closed")


def read_cells(liberty_path, spice_path, names):
    """{cell: (pins in kit order, {output pin: function}, register or None)} of the named kit cells."""
    try:
        liberty = Path(liberty_path).read_text()
        spice = re.sub(r"\n\+", " ", Path(spice_path).read_text())
    except OSError as error:
        raise StageError(f"can't read {error.filename}: {error.strerror}") from None
    cells = {}
    for name in sorted(names):
        header = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', liberty, re.M)
        order = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", spice, re.M | re.I)
        if not header or not order:
            raise StageError(f"the kit has no {'Liberty' if not header else 'SPICE'} cell {name}")
        text = block(liberty, header.end())
        outputs = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', text):
            body = block(text, pin.end())
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)', body)
            function = re.search(r'\bfunction\s*:\s*"([^"]*)"', body)
            if direction and direction.group(1) == "output":
                if not function:
                    raise StageError(f"output {pin.group(1)} of {name} has no function")
                outputs[pin.group(1)] = Expression(function.group(1))
        register = None
        found = re.search(r'\bff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)', text)
        if found:
            body = block(text, found.end())
            state = re.search(r'\bnext_state\s*:\s*"([^"]*)"', body)
            clear = re.search(r'\bclear\s*:\s*"([^"]*)"', body)
            if not state:
                raise StageError(f"the register of {name} has no next_state")
            register = (found.group(1), found.group(2), Expression(state.group(1)), Expression(clear.group(1)) if clear else None)
        if not outputs:
            raise StageError(f"{name} has no output with a function")
        cells[name] = ([pin for pin in order.group(1).split() if "=" not in pin], outputs, register)
    return cells


# Gate netlist

def read_netlist(path):
    """(subcircuit name, ports, [(instance, nodes, cell)]) of a kit-cell subcircuit."""
    try:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
    except OSError as error:
        raise StageError(f"can't read {path}: {error.strerror}") from None
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not header:
        raise StageError(f"{path}: no .subckt line")
    instances = []
    for line in text[header.end():].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return header.group(1), header.group(2).split(), instances
        if not fields[0].upper().startswith("X") or len(fields) < 3:
            raise StageError(f"{path}: not a cell instance: {line.strip()[:60]!r}")
        instances.append((fields[0], fields[1:-1], fields[-1]))
    raise StageError(f"{path}: the subcircuit has no .ends")


class Decoder:
    """The decoder's gate netlist with the function of every kit cell in it."""

    def __init__(self, netlist=NETLIST, liberty=None, spice=None):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.name, self.ports, instances = read_netlist(netlist)
        self.cells = read_cells(liberty or Path(pdk) / LIBERTY, spice or Path(pdk) / KIT_SPICE, {cell for _, _, cell in instances})

        # Name each instance's nodes by pin
        self.instances = []
        for name, nodes, cell in instances:
            order, outputs, register = self.cells[cell]
            if len(order) != len(nodes):
                raise StageError(f"{name} has {len(nodes)} nodes where {cell} has {len(order)} pins")
            pins = dict(zip(order, nodes))
            self.instances.append((name, cell, pins, {pins[pin] for pin in outputs}))

        # Find the one driver of every node and of every select
        self.driver = {}
        for instance in self.instances:
            for node in instance[3]:
                if node in self.driver:
                    raise StageError(f"node {node} is driven by {self.driver[node][0]} and {instance[0]}")
                self.driver[node] = instance
        self.selects = [port for port in self.ports if SELECT.match(port)]
        missing = [port for port in self.selects if port not in self.driver]
        if not self.selects or missing:
            raise StageError(f"{netlist}: no driver for the selects {' '.join(missing) or '(none named)'}")

    def levels(self, code, wide):
        """{node: 0 or 1} of the decoder with code and range latched and reset released."""
        if not 0 <= code <= 255 or wide not in (0, 1):
            raise StageError(f"no code {code} in range {wide}")
        levels = {f"code{bit}": (code >> bit) & 1 for bit in range(8)}
        levels |= {"range": wide, "rst_n": 1, "clk": 1, "vdd": 1, "vss": 0}

        # Latch every register, then settle the gates
        pending = list(self.instances)
        while pending:
            waiting = []
            for name, cell, pins, _ in pending:
                _, outputs, register = self.cells[cell]
                inputs = {pin: levels[node] for pin, node in pins.items() if node in levels and pin not in outputs}
                try:
                    state = {}
                    if register:
                        stored, inverse, next_state, clear = register
                        state[stored] = 0 if clear and clear(inputs) else next_state(inputs)
                        state[inverse] = 1 - state[stored]
                    for pin, function in outputs.items():
                        levels[pins[pin]] = function(inputs | state)
                except StageError:
                    waiting.append((name, cell, pins, None))
            if len(waiting) == len(pending):
                raise StageError(f"{len(waiting)} cells never settle, the first {waiting[0][0]} ({waiting[0][1]})")
            pending = waiting
        return levels


# Stage

def stage(decoder):
    """(SPICE subcircuit, level inputs) of the select gates and every gate that loads a select.

    A gate that drives a select is copied with its inputs taken from level inputs, or from the
    selects where it reads one. A gate that only reads a select is copied as its load, its own
    output left open.
    """
    selects = set(decoder.selects)

    # Copy the gates that drive or read a select
    kept = [instance for instance in decoder.instances
            if instance[3] & selects or selects & (set(instance[2].values()) - instance[3])]
    inputs, lines = set(), []
    for name, cell, pins, outputs in kept:
        order = decoder.cells[cell][0]
        nodes = []
        for pin in order:
            node = pins[pin]
            if pin in SUPPLIES or node in selects:
                nodes.append(node)
            elif node in outputs:
                nodes.append(LOAD + node)
            else:
                inputs.add(node)
                nodes.append(LEVEL + node)
        lines.append(" ".join([name] + nodes + [cell]))

    # Wrap them as a subcircuit
    ports = [LEVEL + node for node in sorted(inputs)] + decoder.selects + ["vdd", "vss"]
    header = "\n".join(spice_netlist.wrap([".subckt", "decoder_stage"] + ports))
    text = "\n".join(["* Decoder select gates, written by tools/decoder_stage.py from the decoder's gate netlist", header, *lines, ".ends decoder_stage", ""])
    return text, sorted(inputs)


class Stage:
    """The decoder's select gates as a subcircuit, and the levels of their inputs for each code."""

    def __init__(self, netlist=NETLIST, liberty=None, spice=None):
        self.decoder = Decoder(netlist, liberty, spice)
        self.text, self.inputs = stage(self.decoder)

    def levels(self, code, wide):
        """{level input: 0 or 1} for a code and range."""
        levels = self.decoder.levels(code, wide)
        return {LEVEL + node: levels[node] for node in self.inputs}

    def instance(self):
        """The instance line of the subcircuit on the bench's own nodes, with ground for vss."""
        return "\n".join(spice_netlist.wrap(["Xstage"] + [LEVEL + node for node in self.inputs] + self.decoder.selects + ["vdd", "0", "decoder_stage"]))


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: decoder_stage.py [DECODER_SPICE]")
    try:
        found = Stage(Path(arguments[0]) if arguments else NETLIST)
    except StageError as error:
        sys.exit(f"decoder_stage: {error}")
    sys.stdout.write(found.text)
    gates = sum(line.startswith("X") for line in found.text.splitlines())
    print(f"decoder_stage: {gates} gates on {len(found.decoder.selects)} selects from {len(found.inputs)} level inputs", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
