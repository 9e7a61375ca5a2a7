#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist and drop its shorted dummies."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """Join continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    models = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise ValueError(f"no single kit model in: {line}")
    index = models[0]
    parameters = OrderedDict()
    for word in words[index + 1:]:
        if "=" not in word:
            raise ValueError(f"unparsed parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = float(value)
    return words[0], words[1:index], words[index], parameters


def merge(text):
    """Netlist text with parallel devices merged into mult and m and shorted devices dropped.

    Returns the text and the counts of devices read, kept and dropped.
    """
    output, groups, order = [], {}, []
    read = dropped = 0
    for line in logical_lines(text):
        if not line[:1].lower() == "x":
            if line.lower().startswith(".ends"):
                output.extend(render(groups, order))
                groups, order = {}, []
            output.append(line)
            continue
        read += 1
        name, nodes, model, parameters = parse_device(line)
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"a MOS device needs four nodes: {line}")
            if nodes[2] < nodes[0]:
                nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
                parameters = OrderedDict((SWAPPED.get(key, key), value) for key, value in parameters.items())
        size = tuple(parameters.get(key) for key in ("w", "l"))
        key = (model, tuple(nodes), size)
        count = parameters.pop("m", 1.0) * parameters.pop("mult", 1.0)
        if key not in groups:
            groups[key] = [name, count, OrderedDict((k, v if k in ("w", "l") else v * count)
                                                    for k, v in parameters.items())]
            order.append(key)
        else:
            group = groups[key]
            group[1] += count
            for k, v in parameters.items():
                if k in ("w", "l"):
                    continue
                group[2][k] = group[2].get(k, 0.0) + v * count
    kept = sum(1 for line in output if line[:1].lower() == "x")
    return "\n".join(output) + "\n", read, kept, dropped


def render(groups, order):
    """One X line for each group, with areas and perimeters per device and mult and m for the count.

    The kit divides each device's mismatch by sqrt(l*w*mult) and reads no m there, so a merged
    device gets mult as well as m, or it would keep one finger's mismatch.
    """
    lines = []
    for key in order:
        model, nodes, _ = key
        name, count, sums = groups[key]
        values = [f"{k}={v if k in ('w', 'l') else v / count:.6g}" for k, v in sums.items()]
        multiplier = f" mult={count:g} m={count:g}" if count != 1 else ""
        lines.append(f"{name} {' '.join(nodes)} {model} {' '.join(values)}{multiplier}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist extracted by signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args()
    try:
        text, read, kept, dropped = merge(Path(args.source).read_text())
    except (OSError, ValueError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    if kept == 0:
        print(f"merge_extracted: {args.source}: no device left", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    header = f"* written by scripts/merge_extracted.py from {args.source}: parallel fingers merged\n"
    Path(args.target).write_text(header + text)
    print(f"merge_extracted: {args.source}: {read} devices, {dropped} shorted dropped, {kept} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
