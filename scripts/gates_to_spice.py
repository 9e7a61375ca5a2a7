"""Gate-level DWA logic as a SPICE subcircuit."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PORTS = ["p1", "strobe", "pd", "dwa_en", *(f"th{i}" for i in range(7)), *(f"sel{i}" for i in range(7)),
         "d0", "d1", "d2", "preset", "presetn", "VDDA", "VSSA"]
SUPPLIES = {"VPWR": "VDDA", "VPB": "VDDA", "VGND": "VSSA", "VNB": "VSSA"}
RENAMED = {"therm": "th", "sel": "sel", "d": "d", "preset_n": "presetn"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENTIFIER}\s*(?:\[\d+\])?"


def kit_cells(text):
    """Pins in order and transistor count of each subcircuit in the kit's SPICE."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name and words[0][0] in "XxMm":
            cells[name]["devices"] += 1
    return cells


def lef_outputs(text):
    """Output pins of each macro in a LEF."""
    outputs = {}
    for macro, body in re.findall(r"(?ms)^MACRO (\S+)$(.*?)^END \1$", text):
        pins = re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body)
        outputs[macro] = {pin for pin, text in pins if re.search(r"DIRECTION\s+OUTPUT", text)}
    return outputs


def def_masters(text):
    """Count of each master among the DEF's components."""
    section = re.search(r"(?ms)^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text)
    if not section:
        raise ValueError("the DEF has no COMPONENTS section")
    return Counter(re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", section[1]))


def clean(name):
    """A net name as one word that starts with a letter: no escape, its bit index joined by underscores."""
    name = re.sub(r"\s+", "", name.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() else f"n{name}"


def port_node(name):
    """The dwa_logic port of a module port bit, or None for one that dwa_logic leaves inside."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", re.sub(r"\s+", "", name.lstrip("\\")))
    base, bit = match[1], match[2]
    node = RENAMED.get(base, base) + (bit or "")
    return node if node in PORTS else None


def parse_verilog(text):
    """Ports, aliases and cell instances of a flat structural Verilog module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text)
    if len(modules) != 1:
        raise ValueError(f"{len(modules)} modules in the netlist, one expected")
    _, _, body = modules[0]
    ports = {}
    aliases = []
    instances = []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
        if declaration:
            if declaration[1] == "wire":
                continue
            for name in re.split(r"\s*,\s*", declaration[4].strip()):
                if declaration[2] is None:
                    ports[name] = declaration[1]
                else:
                    high, low = int(declaration[2]), int(declaration[3])
                    for bit in range(min(high, low), max(high, low) + 1):
                        ports[f"{name}[{bit}]"] = declaration[1]
            continue
        assignment = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET}|1'b[01])", statement, re.S)
        if assignment:
            aliases.append((assignment[1], assignment[2]))
            continue
        instance = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not instance:
            raise ValueError(f"unreadable statement: {statement[:80]!r}")
        connections = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({NET}|1'b[01])?\s*\)", instance[3]):
            connections[pin] = net.strip() or None
        instances.append((instance[1], instance[2].strip(), connections))
    return ports, aliases, instances


def convert(verilog, kit_spice, lef, def_text, source="6_final.v"):
    """The subcircuit dwa_logic, from the flow's netlist and DEF, on the kit's cells."""
    cells = kit_cells(kit_spice)
    outputs = lef_outputs(lef)
    ports, aliases, instances = parse_verilog(verilog)

    # Join aliased nets, and name each net after a port where it reaches one
    parent = {}

    def root(net):
        net = re.sub(r"\s+", "", net)
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        parent[root(left)] = root(right)
    names = {}
    for port in ports:
        node = port_node(port)
        if node:
            if root(port) in names and names[root(port)] != node:
                raise ValueError(f"ports {names[root(port)]} and {node} are joined")
            names[root(port)] = node
    tied = [name for net, name in names.items() if net in ("1'b0", "1'b1")]
    if tied:
        raise ValueError(f"ports tied to a constant by assign: {', '.join(tied)}")
    missing = [port for port in PORTS if port not in ("VDDA", "VSSA") and port not in names.values()]
    if missing:
        raise ValueError(f"the netlist lacks the ports {', '.join(missing)}")

    def node(net):
        net = root(net)
        if net in ("1'b0", "1'b1"):
            return "VSSA" if net == "1'b0" else "VDDA"
        if net in names:
            return names[net]
        name = clean(net)
        if name in PORTS:
            name = f"{name}_inner"
        return name

    # Write one line for each cell with transistors
    lines = []
    used = Counter()
    dangling = 0
    for master, name, connections in instances:
        if master not in cells:
            raise ValueError(f"cell {master} of {name} is not in the kit's SPICE")
        nodes = []
        for pin in cells[master]["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(node(connections[pin]))
            elif pin in outputs.get(master, set()):
                dangling += 1
                nodes.append(f"open{dangling}")
            else:
                raise ValueError(f"input {pin} of {name} ({master}) is not connected")
        unknown = set(connections) - set(cells[master]["pins"])
        if unknown:
            raise ValueError(f"{name} ({master}) connects pins the kit's cell lacks: {', '.join(sorted(unknown))}")
        lines.append(f"X{clean(name)} {' '.join(nodes)} {master}")
        used[master] += 1

    # Add physical cells with transistors from the DEF, and note the others
    placed = def_masters(def_text)
    physical = {master: count - used[master] for master, count in placed.items() if count > used[master]}
    notes = []
    for master, count in sorted(physical.items()):
        if master not in cells:
            raise ValueError(f"placed cell {master} is not in the kit's SPICE")
        if cells[master]["devices"] == 0:
            notes.append(f"* {count} x {master}, no transistors")
            continue
        for index in range(count):
            nodes = [SUPPLIES.get(pin) for pin in cells[master]["pins"]]
            if None in nodes:
                raise ValueError(f"physical cell {master} has a signal pin")
            lines.append(f"Xphysical_{clean(master)}_{index} {' '.join(nodes)} {master}")
        notes.append(f"* {count} x {master}, included")
        used[master] += count
    for master, count in used.items():
        if placed.get(master, 0) != count:
            raise ValueError(f"{master}: {count} in the netlist, {placed.get(master, 0)} placed")

    transistors = sum(cells[master]["devices"] * count for master, count in used.items())
    header = [
        "* DWA logic, gate level",
        f"* Generated by scripts/gates_to_spice.py from the flow's {source} and DEF. Do not edit.",
        f"* {sum(used.values())} cells with {transistors} transistors on VDDA, wells on the rails.",
        "* Placed cells without transistors:",
        *[note for note in notes if note.endswith("no transistors")],
        "* Placed physical cells with transistors:",
        *([note for note in notes if note.endswith("included")] or ["* none"]),
        "",
        f".subckt dwa_logic {' '.join(PORTS)}",
    ]
    return "\n".join(header + lines + [".ends dwa_logic", ""]), sum(used.values()), transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("def_file", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("lef", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    print(f"gates_to_spice: reading {args.verilog} and {args.def_file}")
    try:
        text, count, transistors = convert(args.verilog.read_text(), args.kit_spice.read_text(),
                                           args.lef.read_text(), args.def_file.read_text(), args.verilog.name)
    except (OSError, ValueError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"gates_to_spice: {count} cells, {transistors} transistors, written to {args.output}")


if __name__ == "__main__":
    main()
