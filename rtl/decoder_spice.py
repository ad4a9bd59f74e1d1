#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

SUBCKT = "tektrim_decoder"
PORTS = ["vdd", "vss", "rst_n", "b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "t4", "c0", "c1", "c2", "c3",
         "sp0", "sp1", "sp2", "sp3", "sn0", "sn1", "sn2", "sn3", "snx",
         "tp0", "tp1", "tp2", "tp3", "tn0", "tn1", "tn2", "tn3", "tnx", "tc0", "tc1", "tc2", "tc3"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

IDENT = r"[A-Za-z_][A-Za-z0-9_$]*"
DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENT})")
MODULE = re.compile(rf"module\s+({IDENT})\s*\(([^)]*)\)")
INSTANCE = re.compile(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.({IDENT})\s*\(\s*([^()]*?)\s*\)\s*(,|$)", re.S)
BIT = re.compile(rf"({IDENT})(?:\s*\[(\d+)\])?")


def fail(message):
    sys.exit(f"decoder_spice: {message}")


def read_cells(path):
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        fail(f"no .subckt found in {path}")
    return cells


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("endmodule", ";endmodule;")
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


def parse(text):
    module = None
    widths = {}
    directions = {}
    instances = []
    ended = False

    for statement in statements(text):
        if ended:
            fail(f"text after endmodule: {statement!r}")

        if statement == "endmodule":
            ended = True
            continue

        match = MODULE.fullmatch(statement)
        if match:
            if module:
                fail(f"second module {match.group(1)}")
            module = match.group(1)
            continue

        match = DECLARATION.fullmatch(statement)
        if match:
            kind, msb, lsb, name = match.groups()
            width = (int(msb), int(lsb)) if msb else None
            if name in widths and widths[name] != width:
                fail(f"{name} declared with two widths")
            widths[name] = width
            if kind != "wire":
                directions[name] = kind
            continue

        match = INSTANCE.fullmatch(statement)
        if match and module:
            cell, name, body = match.groups()
            connections = {}
            position = 0
            for pin in CONNECTION.finditer(body):
                if pin.start() != position and body[position:pin.start()].strip():
                    fail(f"{name}: cannot read {body[position:pin.start()]!r}")
                if pin.group(1) in connections:
                    fail(f"{name}: pin {pin.group(1)} connected twice")
                connections[pin.group(1)] = pin.group(2)
                position = pin.end()
            if body[position:].strip() or not connections:
                fail(f"{name}: cannot read connections {body!r}")
            instances.append((cell, name, connections))
            continue

        fail(f"cannot read netlist statement {statement!r}")

    if not module or not ended:
        fail("no complete module in the netlist")
    return module, widths, directions, instances


def node(expression, widths, ports, instance):
    if not expression:
        fail(f"{instance}: unconnected pin")
    match = BIT.fullmatch(expression)
    if not match:
        fail(f"{instance}: cannot read net {expression!r}")
    name, index = match.groups()
    if name not in widths:
        fail(f"{instance}: undeclared net {name}")
    width = widths[name]
    if index is None:
        if width and width[0] != width[1]:
            fail(f"{instance}: bus {name} used without a bit index")
        base = name
    else:
        if not width or not min(width) <= int(index) <= max(width):
            fail(f"{instance}: {expression} is outside the declared range")
        base = f"{name}{index}"
    return base if name in ports else "n" + base.strip("_")


def port_bits(widths, directions):
    bits = []
    for name in directions:
        width = widths[name]
        if width:
            step = 1 if width[1] >= width[0] else -1
            bits += [f"{name}{i}" for i in range(width[0], width[1] + step, step)]
        else:
            bits.append(name)
    return bits


def main():
    if len(sys.argv) != 3:
        fail("usage: decoder_spice.py MAPPED_NETLIST OUTPUT_SPICE")
    netlist, output = Path(sys.argv[1]), Path(sys.argv[2])

    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells = read_cells(library)

    module, widths, directions, instances = parse(netlist.read_text())
    if sorted(port_bits(widths, directions)) != sorted(PORTS[2:]):
        fail(f"module {module} ports {port_bits(widths, directions)} do not match {PORTS[2:]}")

    lines = []
    nets = {}
    for cell, name, connections in instances:
        if cell not in cells:
            fail(f"{name}: cell {cell} is not in {library}")
        pins = cells[cell]
        extra = set(connections) - set(pins)
        if extra:
            fail(f"{name}: {cell} has no pin {sorted(extra)}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(SUPPLIES[pin])
            elif pin not in connections:
                fail(f"{name}: {cell} pin {pin} is unconnected")
            else:
                nodes.append(node(connections[pin], widths, directions, name))
                if nets.setdefault(nodes[-1], connections[pin]) != connections[pin]:
                    fail(f"nets {nets[nodes[-1]]} and {connections[pin]} both map to {nodes[-1]}")
        lines.append(f"X{name.strip('_')} {' '.join(nodes)} {cell}")

    names = [line.split()[0].lower() for line in lines]
    if len(set(names)) != len(names):
        fail("two instances map to one SPICE name")

    used = {word for line in lines for word in line.split()[1:-1]}
    missing = set(PORTS) - used
    if missing:
        fail(f"ports {sorted(missing)} reach no cell")

    text = [
        f"* Generated by rtl/decoder_spice.py from the Yosys mapped netlist {netlist}.",
        "* Do not edit by hand; rebuild with make decoder.",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
        *lines,
        f".ends {SUBCKT}",
    ]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
