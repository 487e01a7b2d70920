# Gate-level Verilog to a SPICE subcircuit of kit cells

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ("vdd", "vss")
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT_LIBRARY + "/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = KIT_LIBRARY + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<escaped>\\\S+)
      | (?P<number>\d+\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{},;.:=#])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    port_names: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# Tokenise, dropping comments and attributes
def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse '{text[position:position + 20].strip()}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return Token("end", "end of file", self.tokens[-1].line if self.tokens else 1)
        return self.tokens[self.index]

    def take(self, text=None, kind=None):
        token = self.peek()
        if token.kind == "end":
            raise NetlistError(f"line {token.line}: unexpected end of file")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = text if text is not None else kind
            raise NetlistError(f"line {token.line}: expected {wanted}, found '{token.text}'")
        self.index += 1
        return token

    def modules(self):
        found = []
        while self.peek().kind != "end":
            token = self.take(kind="name")
            if token.text != "module":
                raise NetlistError(f"line {token.line}: expected module, found '{token.text}'")
            found.append(self.module())
        return found

    def module(self):
        name = self.take(kind="name").text
        ports = []
        if self.peek().text == "(":
            self.take("(")
            while self.peek().text != ")":
                ports.append(self.take(kind="name").text)
                if self.peek().text == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        module = Module(name, ports)

        while True:
            token = self.take(kind="name")
            if token.text == "endmodule":
                return module
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module, token)
            elif token.text in ("assign", "reg", "always", "initial", "parameter", "localparam"):
                raise NetlistError(
                    f"line {token.line}: '{token.text}' is not supported in a cell netlist "
                    "(map every net to kit cells, with tie cells for constants and buffers "
                    "between ports)")
            else:
                module.instances.append(self.instance(token))

    def declaration(self, module, keyword):
        if self.peek().text == "wire":
            self.take("wire")
        bits = None
        if self.peek().text == "[":
            self.take("[")
            msb = int(self.take(kind="number").text)
            self.take(":")
            lsb = int(self.take(kind="number").text)
            self.take("]")
            bits = (msb, lsb)
        while True:
            name_token = self.take(kind="name")
            name = name_token.text
            if name in module.ranges and module.ranges[name] != bits:
                raise NetlistError(f"line {name_token.line}: '{name}' declared with two widths")
            module.ranges[name] = bits
            if keyword.text != "wire":
                module.directions[name] = keyword.text
            if self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, cell_token):
        if self.peek().text == "#":
            raise NetlistError(f"line {cell_token.line}: parameters on instance of "
                               f"'{cell_token.text}' are not supported")
        name = self.take(kind="name").text
        instance = Instance(cell_token.text, name, cell_token.line)
        self.take("(")
        while self.peek().text != ")":
            self.take(".")
            pin_token = self.take(kind="name")
            self.take("(")
            if pin_token.text in instance.pins:
                raise NetlistError(f"line {pin_token.line}: pin {pin_token.text} of {name} "
                                   "connected twice")
            instance.pins[pin_token.text] = self.net() if self.peek().text != ")" else None
            self.take(")")
            if self.peek().text == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return instance

    def net(self):
        token = self.peek()
        if token.kind == "number":
            raise NetlistError(f"line {token.line}: constant '{token.text}' on a pin "
                               "(use tie cells)")
        if token.text == "{":
            raise NetlistError(f"line {token.line}: concatenation on a single-bit pin")
        name = self.take(kind="name").text
        if self.peek().text == "[":
            self.take("[")
            index = int(self.take(kind="number").text)
            if self.peek().text == ":":
                raise NetlistError(f"line {token.line}: part select of '{name}' on a single-bit pin")
            self.take("]")
            return (name, index, token.line)
        return (name, None, token.line)


def parse_verilog(text, top=None):
    modules = Parser(tokenize(text)).modules()
    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) > 1:
            names = ", ".join(module.name for module in modules)
            raise NetlistError(f"several modules ({names}): name the top one")
        return modules[0]
    for module in modules:
        if module.name == top:
            return module
    raise NetlistError(f"no module '{top}' in the netlist")


# Read the pin order of every kit cell
def read_cell_pins(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    pins = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


# Read which pins of each cell are outputs
def read_output_pins(path):
    outputs = {}
    cell = None
    pin = None
    pattern = re.compile(r'^\s*(cell|pin)\s*\(\s*"?([^")]+)"?\s*\)|^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if not match:
                continue
            if match.group(1) == "cell":
                cell = match.group(2).strip()
                outputs.setdefault(cell, set())
            elif match.group(1) == "pin":
                pin = match.group(2).strip()
            elif cell and pin and match.group(3) in ("output", "inout"):
                outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"no cell in {path}")
    return outputs


def spice_name(name, index=None):
    text = name if index is None else f"{name}[{index}]"
    text = re.sub(r"\[(\d+)\]", r"\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_bits(module):
    bits = []
    for port in module.port_names:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
        span = module.ranges.get(port)
        if span is None:
            bits.append((port, None))
        else:
            low, high = sorted(span)
            bits.extend((port, index) for index in range(low, high + 1))
    return bits


def net_key(module, net):
    name, index, line = net
    if name not in module.ranges:
        raise NetlistError(f"line {line}: net '{name}' is not declared")
    span = module.ranges[name]
    if index is None:
        if span is not None:
            raise NetlistError(f"line {line}: vector '{name}' on a single-bit pin")
        return name
    if span is None or not min(span) <= index <= max(span):
        raise NetlistError(f"line {line}: '{name}[{index}]' is out of range")
    return f"{name}[{index}]"


def convert(module, cell_pins, output_pins, source="netlist"):
    # Name the ports
    names = {}
    used = set()
    ports = []
    port_direction = {}
    for name, index in port_bits(module):
        key = name if index is None else f"{name}[{index}]"
        node = spice_name(name, index)
        if node.lower() in used or node.lower() in SUPPLY_PORTS:
            raise NetlistError(f"port '{key}' clashes with another port as '{node}'")
        used.add(node.lower())
        names[key] = node
        ports.append(node)
        port_direction[key] = module.directions[name]

    def node_of(key):
        if key not in names:
            node = spice_name(key)
            candidate = node
            count = 1
            while candidate.lower() in used or candidate.lower() in SUPPLY_PORTS:
                count += 1
                candidate = f"{node}_{count}"
            used.add(candidate.lower())
            names[key] = candidate
        return names[key]

    # Connect every instance in its cell's pin order
    lines = []
    drivers = {}
    loads = {}
    instance_names = set()
    for instance in module.instances:
        if instance.cell not in cell_pins:
            raise NetlistError(f"line {instance.line}: unknown cell '{instance.cell}' "
                               f"(instance {instance.name})")
        order = cell_pins[instance.cell]
        outputs = output_pins.get(instance.cell)
        if outputs is None:
            raise NetlistError(f"line {instance.line}: cell '{instance.cell}' has no Liberty view")
        for pin in instance.pins:
            if pin in POWER_NETS:
                raise NetlistError(f"line {instance.line}: power pin {pin} of {instance.name} "
                                   "is connected in the netlist; supplies are tied here")
            if pin not in order:
                raise NetlistError(f"line {instance.line}: cell '{instance.cell}' has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            net = instance.pins.get(pin)
            if net is None:
                if pin in outputs:
                    nodes.append(node_of(f"{instance.name}.{pin}.open"))
                    continue
                raise NetlistError(f"line {instance.line}: input {pin} of {instance.name} "
                                   f"({instance.cell}) is unconnected")
            key = net_key(module, net)
            nodes.append(node_of(key))
            if pin in outputs:
                if key in drivers:
                    raise NetlistError(f"line {instance.line}: net '{key}' has two drivers "
                                       f"({drivers[key]} and {instance.name})")
                if port_direction.get(key) == "input":
                    raise NetlistError(f"line {instance.line}: input port '{key}' is driven "
                                       f"by {instance.name}")
                drivers[key] = instance.name
            else:
                loads.setdefault(key, instance.name)
        element = "X" + spice_name(instance.name)
        if element.lower() in instance_names:
            raise NetlistError(f"line {instance.line}: instance name '{instance.name}' repeats")
        instance_names.add(element.lower())
        lines.append(wrap(f"{element} {' '.join(nodes)} {instance.cell}"))

    # Check that every used net has a source
    for key, load in loads.items():
        if key not in drivers and port_direction.get(key) not in ("input", "inout"):
            raise NetlistError(f"net '{key}' drives {load} but has no driver")
    for key, direction in port_direction.items():
        if direction == "output" and key not in drivers:
            raise NetlistError(f"output port '{key}' is not driven")

    # Put the supplies first: ngspice drops a port after the 100th whose name is also a
    # .param, and the sign-off header defines vdd, which left the logic unpowered.
    header = [
        f"* {module.name}: generated by caytapdll/verilog_spice.py from {source}, do not edit",
        wrap(f".subckt {module.name} {' '.join(list(SUPPLY_PORTS) + ports)}"),
    ]
    return "\n".join(header + lines + [f".ends {module.name}", ""])


def wrap(line, width=100):
    words = line.split()
    output = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            output.append(current)
            current = "+ " + word
        else:
            current += " " + word
    output.append(current)
    return "\n".join(output)


def kit_path(given, relative):
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError(f"PDK_ROOT is not set; give the path of {Path(relative).name}")
    return Path(root) / relative


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a "
                                                 "SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the only one)")
    parser.add_argument("--cells", help="kit SPICE netlist (default: sky130_fd_sc_hd from $PDK_ROOT)")
    parser.add_argument("--liberty", help="kit Liberty (default: sky130_fd_sc_hd typical from $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        print(f"verilog_spice: reading {arguments.netlist}")
        text = Path(arguments.netlist).read_text()
        module = parse_verilog(text, arguments.top)
        cells = read_cell_pins(kit_path(arguments.cells, KIT_SPICE))
        outputs = read_output_pins(kit_path(arguments.liberty, KIT_LIBERTY))
        spice = convert(module, cells, outputs, Path(arguments.netlist).name)
    except (NetlistError, OSError) as error:
        print(f"verilog_spice: error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(spice)
    print(f"verilog_spice: wrote {arguments.output} ({len(module.instances)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
