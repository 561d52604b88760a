#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


# KIT CELLS

def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# VERILOG READER

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind != "space":
            if kind == "escaped":
                value = value[1:]
                kind = "name"
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return ("end", "", self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of file")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            expected = value if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {expected!r}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        token = self.peek()
        if token[0] != "end" and token[0] != "name" and token[1] == value:
            self.index += 1
            return True
        return False

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            module = self.module()
            if module["name"] in found:
                raise NetlistError(f"module {module['name']} defined twice")
            found[module["name"]] = module
        if not found:
            raise NetlistError("no module found")
        return found

    def module(self):
        self.take("name", "module")
        module = {"name": self.take("name"), "ports": [], "widths": {},
                  "directions": {}, "instances": [], "assigns": []}
        if self.accept("("):
            if not self.accept(")"):
                module["ports"].append(self.take("name"))
                while self.accept(","):
                    module["ports"].append(self.take("name"))
                self.take("symbol", ")")
        self.take("symbol", ";")
        while True:
            token = self.peek()
            if token[0] == "end":
                raise NetlistError(f"module {module['name']} has no endmodule")
            if token[0] != "name":
                raise NetlistError(f"line {token[2]}: unexpected {token[1]!r}")
            if token[1] == "endmodule":
                self.index += 1
                break
            if token[1] in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token[1] == "assign":
                self.index += 1
                target = self.reference()
                self.take("symbol", "=")
                source = self.reference()
                self.take("symbol", ";")
                module["assigns"].append((target, source, token[2]))
            else:
                module["instances"].append(self.instance())
        for port in module["ports"]:
            if port not in module["directions"]:
                raise NetlistError(f"port {port} of module {module['name']} has no direction")
        return module

    def declaration(self, module):
        kind = self.take("name")
        width = None
        if self.accept("["):
            high = int(self.take("number"))
            self.take("symbol", ":")
            low = int(self.take("number"))
            self.take("symbol", "]")
            width = (high, low)
        while True:
            name = self.take("name")
            if name in module["widths"] and module["widths"][name] != width:
                raise NetlistError(f"{name} declared with two widths")
            module["widths"][name] = width
            if kind != "wire":
                module["directions"][name] = kind
            if not self.accept(","):
                break
        self.take("symbol", ";")

    def reference(self):
        token = self.peek()
        if token[0] == "constant":
            self.index += 1
            return ("constant", token[1], token[2])
        name = self.take("name")
        if self.accept("["):
            bit = int(self.take("number"))
            self.take("symbol", "]")
            return ("bit", (name, bit), token[2])
        return ("net", name, token[2])

    def instance(self):
        cell, cell_line = self.take("name"), self.peek()[2]
        name = self.take("name")
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.take("symbol", ".")
                pin = self.take("name")
                if pin in pins:
                    raise NetlistError(f"line {cell_line}: pin {pin} of {name} connected twice")
                self.take("symbol", "(")
                pins[pin] = None if self.accept(")") else self.reference()
                if pins[pin] is not None:
                    self.take("symbol", ")")
                if not self.accept(","):
                    break
            self.take("symbol", ")")
        self.take("symbol", ";")
        return {"cell": cell, "name": name, "pins": pins, "line": cell_line}


# NET NAMES

def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name:
        raise NetlistError("empty net name")
    return name


def constant_value(text, line):
    size, _, digits = text.partition("'")
    digits = digits[1:].replace("_", "")
    if size not in ("", "1") or digits not in CONSTANTS:
        raise NetlistError(f"line {line}: constant {text} is not a single 0 or 1")
    return CONSTANTS[digits]


def net_key(module, reference):
    kind, value, line = reference
    if kind == "constant":
        return ("constant", constant_value(value, line))
    if kind == "bit":
        name, bit = value
        width = module["widths"].get(name)
        if width is None:
            raise NetlistError(f"line {line}: {name}[{bit}] is not a declared bus")
        if not min(width) <= bit <= max(width):
            raise NetlistError(f"line {line}: {name}[{bit}] is outside its range")
        return (name, bit)
    if value not in module["widths"]:
        raise NetlistError(f"line {line}: net {value} is not declared")
    width = module["widths"][value]
    if width is not None and width[0] != width[1]:
        raise NetlistError(f"line {line}: bus {value} connected as one net")
    return (value, None if width is None else width[0])


def key_name(key):
    name, bit = key
    return spice_name(name if bit is None else f"{name}[{bit}]")


def expand_ports(spec):
    """Port names in order, with NAME[i:j] counted from i to j."""
    ports = []
    for item in spec.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            name, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            step = 1 if last >= first else -1
            ports += [f"{name}{bit}" for bit in range(first, last + step, step)]
        elif re.fullmatch(r"\w+", item):
            ports.append(item)
        else:
            raise NetlistError(f"bad port name {item!r}")
    return ports


# CONVERSION

def convert(verilog_text, kit_pins, top=None, port_order=None):
    modules = Parser(tokenize(verilog_text)).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{len(modules)} modules found, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    module = modules[top]

    # port bits, least significant first
    port_keys = []
    for port in module["ports"]:
        width = module["widths"][port]
        if width is None:
            port_keys.append((port, None))
        else:
            low, high = min(width), max(width)
            port_keys += [(port, bit) for bit in range(low, high + 1)]
    port_names = {key: key_name(key) for key in port_keys}

    # assign aliases
    parent = {}

    def find(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    for target, source, line in module["assigns"]:
        first, second = find(net_key(module, target)), find(net_key(module, source))
        if first == second:
            continue
        if first[0] == "constant" and second[0] == "constant":
            raise NetlistError(f"line {line}: assign ties VDD to VSS")
        if first in port_names and (second in port_names or second[0] == "constant"):
            raise NetlistError(f"line {line}: assign joins port {port_names[first]} "
                               "to another port or a constant, which needs a cell")
        if second in port_names and first[0] == "constant":
            raise NetlistError(f"line {line}: assign ties port {port_names[second]} to a constant")
        if first in port_names or second[0] == "constant":
            parent[second] = first
        else:
            parent[first] = second

    used = {}

    def node(key):
        key = find(key)
        if key[0] == "constant":
            return key[1]
        if key[0] == "open":
            name = spice_name(f"open_{key[1]}")
        else:
            name = port_names.get(key) or key_name(key)
        folded = name.lower()
        if folded in used and used[folded] != key:
            raise NetlistError(f"nets {used[folded]} and {key} both become node {name}")
        if folded in ("vdd", "vss", "0", "gnd") and key not in port_names:
            raise NetlistError(f"net {key} collides with a supply node")
        used[folded] = key
        return name

    # port list
    ports = [node(key) for key in port_keys]
    if port_order is not None:
        wanted = expand_ports(port_order)
        if sorted(wanted) != sorted(ports) or len(set(wanted)) != len(wanted):
            missing = sorted(set(ports) - set(wanted))
            extra = sorted(set(wanted) - set(ports))
            raise NetlistError(f"port order does not match the module (missing {missing}, unknown {extra})")
        ports = wanted
    for supply in SUPPLIES:
        if supply.lower() in (port.lower() for port in ports):
            raise NetlistError(f"module already has a port named {supply}")

    # instances
    lines = []
    instance_names = set()
    for instance in module["instances"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        if cell not in kit_pins:
            raise NetlistError(f"line {line}: cell {cell} of instance {name} is not in the kit SPICE")
        pins = kit_pins[cell]
        if tuple(pins[-2:]) != SUPPLIES:
            raise NetlistError(f"line {line}: kit cell {cell} does not end in VDD VSS")
        unknown = set(instance["pins"]) - set(pins[:-2])
        if unknown:
            raise NetlistError(f"line {line}: instance {name} has pins {sorted(unknown)} that {cell} lacks")
        instance_name = "X" + spice_name(name)
        if instance_name.lower() in instance_names:
            raise NetlistError(f"line {line}: instance name {instance_name} used twice")
        instance_names.add(instance_name.lower())
        nodes = []
        for pin in pins[:-2]:
            if pin not in instance["pins"]:
                raise NetlistError(f"line {line}: pin {pin} of instance {name} ({cell}) is missing")
            reference = instance["pins"][pin]
            if reference is None:
                nodes.append(node(("open", f"{name}_{pin}")))
            else:
                nodes.append(node(net_key(module, reference)))
        lines.append(" ".join([instance_name, *nodes, *SUPPLIES, cell]))
    if not lines:
        raise NetlistError(f"module {top} has no cell instances")

    header = [f".subckt {top}"]
    for port in ports + list(SUPPLIES):
        if len(header[-1]) + len(port) > 78:
            header.append("+")
        header[-1] += " " + port
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Verilog gate netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--kit", type=Path, help="kit standard-cell SPICE library")
    parser.add_argument("--top")
    parser.add_argument("--ports", help="subcircuit port order before VDD VSS, buses as NAME[first:last]")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("give --kit or set PDK_ROOT")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    try:
        text = convert(args.verilog.read_text(), read_kit_pins(kit), args.top, args.ports)
    except (NetlistError, OSError, ValueError) as error:
        print(f"spice_netlist: error: {args.verilog}: {error}", file=sys.stderr)
        return 1

    source = f"* {args.verilog.name} mapped to kit cells by {Path(__file__).name}\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_name(args.output.name + ".partial")
    partial.write_text(source + text)
    partial.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
