#!/usr/bin/env python3
"""Writes a SPICE subcircuit of kit standard cells from a flat gate-level Verilog netlist."""

import argparse
import os
import re
import sys

KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = KIT_CELLS + "/spice/sg13g2_stdcell.spice"
KIT_VERILOG = KIT_CELLS + "/verilog/sg13g2_stdcell.v"
SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}
DECLARATIONS = ("input", "output", "inout", "wire", "tri", "supply0", "supply1")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.S | re.X)


class NetlistError(Exception):
    pass


# verilog reading

def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(("name", match.group()[1:]))
        elif kind in ("number", "name", "symbol"):
            found.append((kind, match.group()))
        position = match.end()
    return found


class Reader:
    def __init__(self, items):
        self.items = items
        self.index = 0

    def peek(self, ahead=0):
        if self.index + ahead >= len(self.items):
            return (None, None)
        return self.items[self.index + ahead]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("the netlist ends early" + (f", where '{expected}' was expected" if expected else ""))
        if expected is not None and value != expected:
            raise NetlistError(f"expected '{expected}', found '{value}'")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found '{value}'")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an index, found '{value}'")
        return int(value)


def constant(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)", text) or re.fullmatch(r"()()(\d+)", text)
    if not match:
        raise NetlistError(f"constant {text} has an unknown or undriven bit")
    base = {"b": 2, "o": 8, "d": 10, "h": 16, "": 10}[match[2].lower()]
    value = int(match[3].replace("_", ""), base)
    if value not in (0, 1):
        raise NetlistError(f"constant {text} is wider than one bit")
    return str(value)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []


def read_range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    high = reader.integer()
    reader.take(":")
    low = reader.integer()
    reader.take("]")
    return (high, low)


def declare(module, kind, reader):
    if reader.peek()[1] in ("signed", "logic", "wire"):
        reader.take()
    width = read_range(reader)
    names = []
    while True:
        name = reader.name()
        names.append(name)
        if width is not None:
            module.widths[name] = width
        if kind in ("input", "output", "inout"):
            module.directions[name] = kind
        if kind in ("supply0", "supply1"):
            module.assigns.append(((name, None), ("const", "1" if kind == "supply1" else "0")))
        if reader.peek()[1] != ",":
            break
        reader.take(",")
        if reader.peek()[1] in DECLARATIONS:
            break
    return names


def expression(reader):
    kind, value = reader.peek()
    if value == "{":
        raise NetlistError("a concatenation can't reach a single-bit pin")
    if kind == "number":
        reader.take()
        return ("const", constant(value))
    name = reader.name()
    if reader.peek()[1] == "[":
        reader.take("[")
        bit = reader.integer()
        if reader.peek()[1] == ":":
            raise NetlistError(f"a part-select of {name} can't reach a single-bit pin")
        reader.take("]")
        return (name, bit)
    return (name, None)


def read_instance(module, reader, cell):
    if reader.peek()[1] == "#":
        raise NetlistError(f"{cell} is given parameters, which a kit cell does not take")
    name = reader.name()
    reader.take("(")
    pins = {}
    if reader.peek()[1] != ")":
        while True:
            if reader.peek()[1] != ".":
                raise NetlistError(f"instance {name} connects its pins by position; name each pin")
            reader.take(".")
            pin = reader.name()
            reader.take("(")
            net = None if reader.peek()[1] == ")" else expression(reader)
            reader.take(")")
            if pin in pins:
                raise NetlistError(f"instance {name} connects pin {pin} twice")
            pins[pin] = net
            if reader.peek()[1] != ",":
                break
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module.instances.append((name, cell, pins))


def read_module(reader):
    module = Module(reader.name())
    if reader.peek()[1] == "#":
        raise NetlistError(f"module {module.name} has parameters; give the netlist after synthesis")
    reader.take("(")
    while reader.peek()[1] != ")":
        kind, value = reader.peek()
        if value in ("input", "output", "inout"):
            reader.take()
            module.ports += declare(module, value, reader)
            continue
        module.ports.append(reader.name())
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    while True:
        kind, value = reader.peek()
        if kind is None:
            raise NetlistError(f"module {module.name} has no endmodule")
        if value == "endmodule":
            reader.take()
            return module
        if value in DECLARATIONS:
            reader.take()
            declare(module, value, reader)
            reader.take(";")
        elif value == "assign":
            reader.take()
            while True:
                target = expression(reader)
                reader.take("=")
                module.assigns.append((target, expression(reader)))
                if reader.peek()[1] != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif kind == "name":
            reader.take()
            read_instance(module, reader, value)
        else:
            raise NetlistError(f"module {module.name}: unexpected '{value}'")


def read_verilog(text):
    reader = Reader(tokens(text))
    modules = {}
    while reader.peek()[0] is not None:
        kind, value = reader.take()
        if value != "module":
            raise NetlistError(f"expected 'module', found '{value}'")
        module = read_module(reader)
        modules[module.name] = module
    if not modules:
        raise NetlistError("the netlist holds no module")
    return modules


# kit cells

def read_kit_spice(text):
    """{cell: [pins in order]} from the .subckt lines of the kit's cell netlist."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("the kit's cell netlist holds no .subckt")
    return cells


def read_kit_outputs(text):
    """{cell: {output pins}} from the kit's Verilog models."""
    outputs = {}
    for body in re.findall(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\bendmodule", text):
        name, rest = body
        found = set()
        for names in re.findall(r"(?m)^\s*output\s+(?:reg\s+|wire\s+)?([\w\s,]+);", rest):
            found.update(word.strip() for word in names.split(",") if word.strip())
        outputs[name] = found
    if not outputs:
        raise NetlistError("the kit's Verilog holds no module")
    return outputs


# netlist

def bits(module, name, bit):
    if bit is not None:
        if name in module.widths:
            high, low = module.widths[name]
            if not min(high, low) <= bit <= max(high, low):
                raise NetlistError(f"{name}[{bit}] lies outside {name}[{high}:{low}]")
        return f"{name}[{bit}]"
    if name in module.widths:
        raise NetlistError(f"the bus {name} is connected whole where one bit belongs")
    return name


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def node_name(net):
    name = re.sub(r"\[(\d+)\]", r"_\1", net)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if re.match(r"[A-Za-z]", name) else "n" + name


def convert(module, cells, outputs, ports, source):
    """SPICE text of module as .subckt with ports [(spice name, verilog name)] and the supplies."""
    verilog_ports = [port for port in module.ports if port.upper() not in SUPPLIES]
    mapped = [verilog for _, verilog in ports]
    for port in verilog_ports:
        if port not in mapped:
            raise NetlistError(f"port {port} of {module.name} is given no subcircuit port")
        if port in module.widths:
            raise NetlistError(f"port {port} of {module.name} is a bus")
    for verilog in mapped:
        if verilog not in verilog_ports:
            raise NetlistError(f"{module.name} has no port {verilog}")

    nets = Nets()
    for supply in SUPPLIES:
        nets.find(("rail", supply))
    for name in module.ports:
        if name.upper() in SUPPLIES:
            nets.join(name, ("rail", name.upper()))

    def net_of(connection):
        name, bit = connection
        if name == "const":
            return ("rail", CONSTANTS[bit])
        if name.upper() in SUPPLIES and bit is None:
            return ("rail", name.upper())
        return bits(module, name, bit)

    for target, value in module.assigns:
        if target[0] == "const":
            raise NetlistError("an assign drives a constant")
        nets.join(net_of(target), net_of(value))

    rails = {nets.find(("rail", supply)): supply for supply in SUPPLIES}
    if len(rails) != len(SUPPLIES):
        raise NetlistError("the netlist joins VDD and VSS")
    names = {}
    for spice, verilog in ports:
        root = nets.find(verilog)
        if root in rails:
            raise NetlistError(f"port {verilog} is tied to {rails[root]}; use a tie cell")
        if root in names:
            raise NetlistError(f"ports {names[root]} and {spice} are one net")
        names[root] = spice
    names.update(rails)

    drivers = {}
    loads = set()
    for spice, verilog in ports:
        if module.directions.get(verilog) == "input":
            drivers[nets.find(verilog)] = f"port {verilog}"
        else:
            loads.add(nets.find(verilog))
    lines = []
    for instance, cell, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"{cell} (instance {instance}) is not a cell of the kit's netlist; flatten the design first")
        order = cells[cell]
        known = set(order)
        for pin in pins:
            if pin not in known:
                raise NetlistError(f"{cell} has no pin {pin} (instance {instance})")
        nodes = []
        for pin in order:
            connection = pins.get(pin)
            if pin in SUPPLIES:
                if connection is None:
                    nodes.append(pin)
                    continue
                root = nets.find(net_of(connection))
                if rails.get(root) != pin:
                    raise NetlistError(f"instance {instance} has its {pin} on a net other than {pin}")
                nodes.append(pin)
                continue
            if connection is None:
                if pin not in outputs.get(cell, set()):
                    raise NetlistError(f"input {pin} of instance {instance} ({cell}) is not connected")
                nodes.append(("open", f"{instance}_{pin}"))
                continue
            root = nets.find(net_of(connection))
            if pin in outputs.get(cell, set()):
                if root in rails:
                    raise NetlistError(f"output {pin} of instance {instance} drives {rails[root]}")
                if root in drivers:
                    raise NetlistError(f"{instance}.{pin} and {drivers[root]} drive one net")
                drivers[root] = f"{instance}.{pin}"
            else:
                loads.add(root)
            nodes.append(root)
        lines.append((instance, nodes, cell))

    for root in loads:
        if root not in drivers and root not in rails:
            raise NetlistError(f"net {root} has no driver")

    taken = {}
    for spice, _ in ports:
        taken[spice.lower()] = spice
    for supply in SUPPLIES:
        taken[supply.lower()] = supply

    def spice_node(node):
        if isinstance(node, str) and node in SUPPLIES:
            return node
        if isinstance(node, tuple) and node[0] == "open":
            name = node_name("open_" + node[1])
        elif node in names:
            return names[node]
        else:
            name = node_name(node if isinstance(node, str) else node[1])
        if taken.get(name.lower(), node) != node:
            raise NetlistError(f"net {node} and {taken[name.lower()]} both become the node {name}")
        taken[name.lower()] = node
        names[node] = name
        return name

    header = " ".join([spice for spice, _ in ports] + list(SUPPLIES))
    out = [f"* generated by rtl/spice_netlist.py from {source}; do not edit",
           f".subckt {module.name} {header}"]
    instances = set()
    for instance, nodes, cell in lines:
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]", r"_\1", instance))
        if label.lower() in instances:
            raise NetlistError(f"instances {instance} and another become {label}")
        instances.add(label.lower())
        out.append(" ".join([label] + [spice_node(node) for node in nodes] + [cell]))
    out.append(f".ends {module.name}")
    return "\n".join(out) + "\n"


def parse_ports(text):
    ports = []
    for part in text.split(","):
        if part.count("=") != 1 or not all(part.split("=")):
            raise NetlistError(f"port map entry {part!r} is not SPICE=VERILOG")
        spice, verilog = (word.strip() for word in part.split("="))
        if spice.upper() in SUPPLIES:
            raise NetlistError(f"{spice} is a supply, added after the ports")
        ports.append((spice, verilog))
    if len({spice.lower() for spice, _ in ports}) != len(ports):
        raise NetlistError("a subcircuit port is named twice")
    if len({verilog for _, verilog in ports}) != len(ports):
        raise NetlistError("a Verilog port is mapped twice")
    return ports


def read(path):
    try:
        with open(os.path.expandvars(path)) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat gate-level netlist of kit cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", required=True, help="SPICE=VERILOG,... in the subcircuit's port order")
    parser.add_argument("--kit-spice", default=KIT_SPICE)
    parser.add_argument("--kit-verilog", default=KIT_VERILOG)
    arguments = parser.parse_args(argv[1:])
    try:
        modules = read_verilog(read(arguments.verilog))
        if arguments.top not in modules:
            raise NetlistError(f"no module {arguments.top} in {arguments.verilog}")
        text = convert(modules[arguments.top], read_kit_spice(read(arguments.kit_spice)),
                       read_kit_outputs(read(arguments.kit_verilog)), parse_ports(arguments.ports),
                       os.path.basename(arguments.verilog))
    except NetlistError as error:
        print(f"spice_netlist.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
