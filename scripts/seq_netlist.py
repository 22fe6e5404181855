#!/usr/bin/env python3
"""Sequencer netlist to SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

# SPICE ports of each module: Verilog port, SPICE port, then the supply
MODULES = {
    "tavio_seq": {
        "ports": [("clk", "CLK"), ("rst_n", "RST_N"), ("ppm_en", "PPM_EN"), ("burst", "BURST"),
                  ("overrun", "OVERRUN"), ("arm", "ARM"), ("div_en", "DIV_EN"), ("ready", "READY_I")],
        "supply": "VDDI",
    },
    "tavio_rstsync": {
        "ports": [("clk", "CLK"), ("en", "EN"), ("rst_n", "RST_N")],
        "supply": "VDD",
    },
}
GROUND = "VSS"
CELL_PREFIX = "sky130_fd_sc_hd__"

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdo][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=]")


def read_pin_orders(path):
    """Collect the pin order of every cell from the kit's .subckt lines."""
    orders = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        orders[words[1]] = [word for word in words[2:] if "=" not in word]
    return orders


def tokens_of(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise SystemExit(f"seq_netlist: expected {expected!r}, found {token!r}")
        self.position += 1
        return token

    def until(self, stop):
        collected = []
        while self.peek() != stop:
            collected.append(self.take())
        self.take(stop)
        return collected


def bit_name(words):
    """Turn a single-bit reference (name or name[index]) into one net name."""
    if len(words) == 1:
        name = words[0]
        if re.fullmatch(r"\d+'[bh][01]", name):
            raise SystemExit(f"seq_netlist: constant {name} left in the netlist, run hilomap")
        return name.lstrip("\\")
    if len(words) == 4 and words[1] == "[" and words[3] == "]":
        return f"{words[0].lstrip(chr(92))}[{words[2]}]"
    raise SystemExit(f"seq_netlist: unsupported connection {' '.join(words)}")


def parse_modules(text):
    reader = Reader(tokens_of(text))
    modules = {}
    while reader.peek() is not None:
        if reader.take() != "module":
            continue
        name = reader.take().lstrip("\\")
        reader.until(";")
        module = {"ports": [], "cells": [], "assigns": []}
        while True:
            keyword = reader.take()
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire"):
                words = reader.until(";")
                if keyword != "wire":
                    module["ports"].append(words[-1].lstrip("\\"))
            elif keyword == "assign":
                words = reader.until(";")
                split = words.index("=")
                module["assigns"].append((bit_name(words[:split]), bit_name(words[split + 1:])))
            elif keyword.startswith(CELL_PREFIX):
                instance = reader.take().lstrip("\\")
                reader.take("(")
                pins = {}
                while reader.peek() != ")":
                    if reader.peek() == ",":
                        reader.take()
                        continue
                    reader.take(".")
                    pin = reader.take()
                    reader.take("(")
                    words = []
                    depth = 1
                    while True:
                        token = reader.take()
                        depth += token == "("
                        depth -= token == ")"
                        if depth == 0:
                            break
                        words.append(token)
                    if words:
                        pins[pin] = bit_name(words)
                reader.take(")")
                reader.take(";")
                module["cells"].append((keyword, instance, pins))
            else:
                raise SystemExit(f"seq_netlist: unexpected {keyword!r} in module {name}")
        modules[name] = module
    return modules


def spice_name(net, used):
    """Make a SPICE-safe node name that stays unique within the module."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
    name = base
    suffix = 1
    while name in used and used[name] != net:
        name = f"{base}_{suffix}"
        suffix += 1
    used[name] = net
    return name


def convert(module_name, module, orders):
    spec = MODULES[module_name]
    supply = spec["supply"]
    verilog_ports = [port for port, _ in spec["ports"]]
    if sorted(verilog_ports) != sorted(module["ports"]):
        raise SystemExit(f"seq_netlist: {module_name} ports {module['ports']} do not match {verilog_ports}")

    # Merge nets joined by assign statements, keeping port names
    alias = {port: spice for port, spice in spec["ports"]}
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["assigns"]:
        left_root, right_root = root(left), root(right)
        if left_root == right_root:
            continue
        if left_root in alias and right_root in alias:
            raise SystemExit(f"seq_netlist: ports {left} and {right} are shorted in {module_name}")
        if left_root in alias:
            parent[right_root] = left_root
        else:
            parent[left_root] = right_root

    used = {spice: port for port, spice in spec["ports"]}
    used[supply] = supply
    used[GROUND] = GROUND

    def node(net):
        net = root(net)
        if net in alias:
            return alias[net]
        return spice_name(net, used)

    lines = [f".subckt {module_name} {' '.join(spice for _, spice in spec['ports'])} {supply} {GROUND}"]
    for cell, instance, pins in module["cells"]:
        if cell not in orders:
            raise SystemExit(f"seq_netlist: cell {cell} is not in the kit netlist")
        supplies = {"VPWR": supply, "VPB": supply, "VGND": GROUND, "VNB": GROUND}
        nodes = []
        for pin in orders[cell]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                nodes.append(spice_name(f"open_{instance}_{pin}", used))
        lines.append(f"x{spice_name(instance, {})} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module_name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Convert the synthesised sequencer into SPICE subcircuits.")
    parser.add_argument("netlist", help="Verilog netlist from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                        help="kit SPICE netlist of sky130_fd_sc_hd")
    arguments = parser.parse_args()

    # Read the kit pin orders and the netlist
    orders = read_pin_orders(arguments.cells)
    modules = parse_modules(Path(arguments.netlist).read_text())
    missing = [name for name in MODULES if name not in modules]
    if missing:
        raise SystemExit(f"seq_netlist: modules missing from {arguments.netlist}: {' '.join(missing)}")

    # Write one subcircuit per module
    output = [f"* Generated by scripts/seq_netlist.py from {arguments.netlist}, do not edit",
              "* Cells: sky130_fd_sc_hd, include its SPICE netlist before this file"]
    for name in MODULES:
        cells = modules[name]["cells"]
        print(f"seq_netlist: {name} has {len(cells)} cells", file=sys.stderr)
        output.append("")
        output.extend(convert(name, modules[name], orders))
    Path(arguments.output).write_text("\n".join(output) + "\n")
    print(f"seq_netlist: wrote {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
