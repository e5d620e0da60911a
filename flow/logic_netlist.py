"""SPICE subcircuit of the routed control logic, on the kit's standard cells with its extracted wiring."""

import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}


class NetlistError(ValueError):
    pass


def kit_ports(text):
    """{cell: ports in the order of its .subckt line} of the kit's SPICE library."""
    text = re.sub(r"\n\+", " ", text)
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines()) if words and words[0].lower() == ".subckt"}


def rtl_ports(text):
    """[(name, msb, lsb)] of the RTL module's ANSI header, in order; msb is None for a single bit."""
    header = re.search(r"\bmodule\s+\w+\s*\((.*?)\);", text, re.S)
    if not header:
        raise NetlistError("the RTL has no module header")
    ports = []
    for declaration in re.sub(r"//[^\n]*", "", header[1]).split(","):
        found = re.fullmatch(r"\s*(?:input|output|inout)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*", declaration)
        if not found:
            raise NetlistError(f"unreadable port declaration '{declaration.strip()}'")
        msb, lsb, name = found.groups()
        ports.append((name, None if msb is None else int(msb), None if lsb is None else int(lsb)))
    return ports


def bits(ports):
    """Verilog names of every port bit, buses from msb to lsb."""
    names = []
    for name, msb, lsb in ports:
        if msb is None:
            names.append(name)
        else:
            step = -1 if msb >= lsb else 1
            names += [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]
    return names


def node(net):
    """A SPICE node name for a Verilog net: escaped names and bit selects lose their punctuation."""
    net = net.strip()
    if net in CONSTANTS:
        return CONSTANTS[net]
    net = net.lstrip("\\").strip()
    return re.sub(r"_+$", "", re.sub(r"[^A-Za-z0-9_]+", "_", net)) or "_"


def wire_capacitance(spef):
    """{net: farads} of the extracted nets, each net's total with its coupling taken to ground."""
    units = re.search(r"(?m)^\*C_UNIT\s+(\d+(?:\.\d*)?)\s+(FF|PF|NF)\s*$", spef)
    if not units:
        raise NetlistError("the SPEF has no capacitance unit")
    scale = float(units[1]) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}[units[2]]
    names = {}
    if "*NAME_MAP" in spef:
        section = re.split(r"(?m)^\*(?:PORTS|D_NET)\b", spef.split("*NAME_MAP", 1)[1], maxsplit=1)[0]
        names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", section))
    nets = re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", spef)
    if not nets:
        raise NetlistError("the SPEF has no net")
    found = {}
    for name, total in nets:
        net = re.sub(r"\\(.)", r"\1", names.get(name, name))
        try:
            found[net] = float(total) * scale
        except ValueError:
            raise NetlistError(f"net {net} has an unreadable capacitance '{total}'") from None
    return found


def netlist_module(text):
    """Ports with widths, and instances as (cell, name, {pin: net}), of a flat structural Verilog module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise NetlistError("the netlist has no module")
    if re.search(r"\bassign\b", module[3]):
        raise NetlistError("the netlist has assign statements, which this writer does not join")
    widths = {}
    for direction, msb, lsb, names in re.findall(r"(?m)^\s*(input|output|inout)\b\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", module[3]):
        for name in names.split(","):
            widths[name.strip()] = (None, None) if msb == "" else (int(msb), int(lsb))
    instances = []
    for cell, name, pins in re.findall(r"(?m)^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((\s*\..*?)\);", module[3], re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            if pin in connections:
                raise NetlistError(f"{name.strip()} connects {pin} twice")
            connections[pin] = net
        instances.append((cell, name.strip(), connections))
    return module[1], widths, instances


def spice(netlist, rtl, kit, wires):
    """The subcircuit text, ports in the RTL's order, every cell's pins in its kit subcircuit's order, each net's wiring beside."""
    module, widths, instances = netlist_module(netlist)
    ports = rtl_ports(rtl)
    if {name: (msb, lsb) for name, msb, lsb in ports} != widths:
        raise NetlistError(f"the netlist's ports {sorted(widths)} differ from the RTL's")
    names, lines = {}, []

    def named(net):
        spice_name = node(net)
        if names.setdefault(spice_name.lower(), net.strip()) != net.strip() and spice_name not in SUPPLIES:
            raise NetlistError(f"nets {names[spice_name.lower()]} and {net.strip()} would share the node {spice_name}")
        return spice_name

    port_nodes = [named(bit) for bit in bits(ports)]
    for cell, name, connections in instances:
        if cell not in kit:
            raise NetlistError(f"{name} is a {cell}, which the kit's SPICE library lacks")
        order = kit[cell]
        signals = [pin for pin in order if pin not in SUPPLIES]
        if set(connections) - set(signals):
            raise NetlistError(f"{name} ({cell}) has pins {sorted(set(connections) - set(signals))} that the kit's subcircuit lacks")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connections.get(pin, ""):
                nodes.append(named(connections[pin]))
            else:
                nodes.append(named(f"unconnected_{node(name)}_{pin}"))
        lines.append(f"X{node(name)} {' '.join(nodes)} {cell}")
    for net, farads in wires.items():
        spice_name = node(net)
        if spice_name.lower() not in names:
            raise NetlistError(f"the extracted net {net} is not in the netlist")
        lines.append(f"Xwire_{spice_name} {spice_name} VSS cparasitic c={farads * 1e15:.4f}f")
    if len({line.split()[0].lower() for line in lines}) != len(lines):
        raise NetlistError("two instances share a SPICE name")
    header = f".subckt {module} {' '.join(SUPPLIES)} {' '.join(port_nodes)}"
    return "\n".join([header, *lines, f".ends {module}", ""])


def main(arguments):
    if len(arguments) != 5:
        raise NetlistError("usage: logic_netlist.py NETLIST.v RTL.sv KIT.spice NETLIST.spef OUT.spice")
    netlist, rtl, kit, spef, out = map(Path, arguments)
    text = spice(netlist.read_text(), rtl.read_text(), kit_ports(kit.read_text()), wire_capacitance(spef.read_text()))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Generated by flow/logic_netlist.py from {netlist.name} and {spef.name} of the OpenROAD flow; do not edit\n" + text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
