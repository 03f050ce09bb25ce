#!/usr/bin/env python3
import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ["vdd", "vss"]
CONSTANTS = {"0": "vss", "1": "vdd"}

TOKEN = re.compile(
    r"\\\S+"
    r"|\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+"
    r"|\d+"
    r"|[A-Za-z_][A-Za-z0-9_$]*"
    r"|\S"
)


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    if not os.path.isfile(path):
        raise NetlistError(f"kit cell file not found: {path}")
    pins = {}
    header = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if header is not None and words and words[0] == "+":
                header.extend(words[1:])
                continue
            header = None
            if words and words[0].lower() == ".subckt":
                header = words[2:]
                pins[words[1]] = header
    return pins


def tokenize(path):
    if not os.path.isfile(path):
        raise NetlistError(f"mapped netlist not found: {path}")
    with open(path) as source:
        text = source.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return TOKEN.findall(text)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("unexpected end of netlist")
        return self.tokens[self.position]

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}' but found '{token}'")
        self.position += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.match(r"[A-Za-z_]", token):
            raise NetlistError(f"expected a name but found '{token}'")
        return token

    def signal(self):
        token = self.peek()
        if "'" in token:
            self.take()
            value = token.split("'")[1][1:].replace("_", "")
            if value not in CONSTANTS:
                raise NetlistError(f"unsupported constant '{token}'")
            return ("const", value)
        if token == "{":
            raise NetlistError("concatenation on a single-bit pin is not supported")
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            self.take("]")
            name = f"{name}[{index}]"
        return ("net", name)

    def module(self):
        self.take("module")
        module = {"name": self.name(), "ports": [], "widths": {}, "cells": [], "assigns": []}
        self.take("(")
        while self.peek() != ")":
            module["ports"].append(self.name())
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        while self.peek() != "endmodule":
            keyword = self.peek()
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif keyword == "assign":
                self.take("assign")
                left = self.signal()
                self.take("=")
                right = self.signal()
                self.take(";")
                module["assigns"].append((left, right))
            else:
                self.instance(module)
        self.take("endmodule")
        return module

    def declaration(self, module):
        self.take()
        width = 1
        if self.peek() == "[":
            self.take("[")
            high = int(self.take())
            self.take(":")
            low = int(self.take())
            self.take("]")
            width = abs(high - low) + 1
        while True:
            name = self.name()
            module["widths"][name] = max(width, module["widths"].get(name, 1))
            if self.take() == ";":
                break

    def instance(self, module):
        cell = {"type": self.name(), "name": self.name(), "pins": {}}
        self.take("(")
        while self.peek() != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            if self.peek() == ")":
                cell["pins"][pin] = None
            else:
                cell["pins"][pin] = self.signal()
            self.take(")")
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module["cells"].append(cell)


def spice_name(name, taken):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    if base[0].isdigit() or base.lower() in SUPPLIES:
        base = f"n{base}"
    candidate = base
    suffix = 1
    while candidate in taken:
        candidate = f"{base}_{suffix}"
        suffix += 1
    taken.add(candidate)
    return candidate


def resolve_nets(module):
    parent = {}

    def find(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for left, right in module["assigns"]:
        parent[find(left)] = find(right)

    # group members
    groups = {}
    keys = set(parent)
    for cell in module["cells"]:
        keys.update(signal for signal in cell["pins"].values() if signal)
    keys.update(("net", port) for port in module["ports"])
    for key in keys:
        groups.setdefault(find(key), []).append(key)

    # one SPICE node per group
    ports = set(module["ports"])
    taken = set(SUPPLIES) | ports
    node_of = {}
    for members in groups.values():
        port_names = sorted(name for kind, name in members if kind == "net" and name in ports)
        constants = sorted(value for kind, value in members if kind == "const")
        if len(port_names) > 1:
            raise NetlistError(f"ports {', '.join(port_names)} are shorted together")
        if port_names and constants:
            raise NetlistError(f"port {port_names[0]} is tied to a constant")
        if len(constants) > 1:
            raise NetlistError("constants 0 and 1 are shorted together")
        if port_names:
            node = port_names[0]
        elif constants:
            node = CONSTANTS[constants[0]]
        else:
            node = spice_name(min(name for _, name in members), taken)
        for key in members:
            node_of[key] = node
    return node_of


def build_spice(module, kit_pins, source):
    for port in module["ports"]:
        if module["widths"].get(port, 1) != 1:
            raise NetlistError(f"port {port} is a bus, only single-bit ports are supported")

    node_of = resolve_nets(module)
    used = set()
    lines = []
    instance_names = set()
    for cell in module["cells"]:
        if cell["type"] not in kit_pins:
            raise NetlistError(f"cell {cell['type']} ({cell['name']}) is not in the kit SPICE file")
        kit_order = kit_pins[cell["type"]]
        extra = sorted(set(cell["pins"]) - set(kit_order))
        if extra:
            raise NetlistError(f"{cell['name']}: pins {', '.join(extra)} are not on {cell['type']}")
        nodes = []
        for pin in kit_order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            signal = cell["pins"].get(pin)
            if signal is None:
                raise NetlistError(f"{cell['name']} ({cell['type']}): pin {pin} is unconnected")
            nodes.append(node_of[signal])
            used.add(node_of[signal])
        name = spice_name(f"X{cell['name']}", instance_names)
        lines.append(f"{name} {' '.join(nodes)} {cell['type']}")

    for port in module["ports"]:
        if port not in used:
            raise NetlistError(f"port {port} is unconnected")

    header = " ".join(module["ports"] + SUPPLIES)
    return "\n".join(
        [
            f"* {module['name']}, generated by scripts/netlist_sequencer.py from {source}",
            "",
            f".subckt {module['name']} {header}",
            *lines,
            f".ends {module['name']}",
            "",
        ]
    )


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description="Write the mapped sequencer netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", nargs="?", default="build/rtl/sequencer.v", help="mapped Verilog from Yosys")
    parser.add_argument("-o", "--output", default="build/rtl/sequencer.spice")
    parser.add_argument(
        "--cells",
        default=os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        help="kit SPICE file that holds the cell subcircuits",
    )
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--source", default="rtl/sequencer.sv", help="RTL named in the generated header")
    args = parser.parse_args()

    try:
        kit_pins = read_kit_pins(args.cells)
        tokens = Parser(tokenize(args.netlist))
        modules = {}
        while tokens.position < len(tokens.tokens):
            module = tokens.module()
            modules[module["name"]] = module
        if args.top not in modules:
            raise NetlistError(f"module {args.top} not found in {args.netlist}")
        spice = build_spice(modules[args.top], kit_pins, args.source)
    except NetlistError as error:
        sys.exit(f"netlist_sequencer: error: {error}")

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as output:
        output.write(spice)


if __name__ == "__main__":
    main()
