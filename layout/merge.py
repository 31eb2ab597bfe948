#!/usr/bin/env python3
"""Magic's extraction of a drawn cell with each transistor's parallel fingers joined into one instance.

Magic writes every finger of a multi-finger device as its own transistor, so the drawn ILFD core
holds 138 of them where its schematic has 27 transistors. ngspice evaluates each one at every
iteration: they were more than half of the transistors of an ILFD trial of the coldstart bench,
whose 21.1 s of CPU became 12.3 s with them joined, over the same 12274 time points. Fingers of one model
with the same gate, body, width and length between the same two nets are joined into one instance
with m fingers, each with the mean area and perimeter that its drain and source nets carry, so the
total junction area and perimeter on every net stay as drawn. Every other line, the extracted
capacitances included, is kept as Magic wrote it.

    layout/merge.py IN.spice OUT.spice
"""
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIDES = (("ad", "pd"), ("as", "ps"))
# what Magic writes for a sky130 transistor; any other parameter (nrd, sa, ...) could differ from
# finger to finger and would be lost in the join, so it stops the script
KNOWN = {"w", "l", "m", "nf", "ad", "as", "pd", "ps"}


class Group:
    """Fingers that join into one instance, named after and oriented as the first of them."""

    def __init__(self, name, drain, source, parameters):
        self.name, self.drain, self.source = name, drain, source
        self.parameters = dict(parameters)
        self.fingers = 0.0
        self.area = {}
        self.perimeter = {}

    def add(self, drain, source, parameters):
        count = float(parameters.get("m", 1))
        self.fingers += count
        for net, (area, perimeter) in zip((drain, source), SIDES):
            self.area[net] = self.area.get(net, 0.0) + count * float(parameters.get(area, 0))
            self.perimeter[net] = self.perimeter.get(net, 0.0) + count * float(parameters.get(perimeter, 0))

    def line(self, gate, body, model):
        parameters = dict(self.parameters)
        # a finger whose drain and source are one net (a dummy) shares that net's area between them
        share = 2 if self.drain == self.source else 1
        for net, (area, perimeter) in zip((self.drain, self.source), SIDES):
            parameters[area] = f"{self.area[net] / self.fingers / share:.9g}"
            parameters[perimeter] = f"{self.perimeter[net] / self.fingers / share:.9g}"
        parameters["m"] = f"{self.fingers:g}"
        words = [self.name, self.drain, gate, self.source, body, model]
        return " ".join(words + [f"{key}={value}" for key, value in parameters.items()])


def parameters_of(words):
    pairs = [word.split("=", 1) for word in words]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"a transistor parameter is not key=value: {' '.join(words)}")
    return {key.lower(): value for key, value in pairs}


def merge(lines):
    """The netlist's lines with parallel fingers joined, each group where its first finger stood."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not TRANSISTOR.fullmatch(words[5]):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        parameters = parameters_of(words[6:])
        unknown = sorted(set(parameters) - KNOWN)
        if unknown:
            raise ValueError(f"{words[0]} has {', '.join(unknown)}, which a join of fingers would not keep")
        if "nf" in parameters and float(parameters["nf"]) != 1:
            raise ValueError(f"{words[0]} has nf={parameters['nf']}; Magic writes one finger an instance")
        key = (model, gate, body, frozenset((drain, source)), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = Group(words[0], drain, source, parameters)
            out.append((key, gate, body, model))
        groups[key].add(drain, source, parameters)
    return [item if isinstance(item, str) else groups[item[0]].line(*item[1:]) for item in out]


def main(source, target):
    lines = Path(source).read_text().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if len(line.split()) > 5 and TRANSISTOR.fullmatch(line.split()[5]))
    after = sum(1 for line in merged if len(line.split()) > 5 and TRANSISTOR.fullmatch(line.split()[5]))
    header = f"* written by layout/merge.py from {source}: {before} transistor fingers joined into {after} instances"
    Path(target).write_text("\n".join([header, *merged]) + "\n")
    print(f"wrote {target}: {before} fingers, {after} instances")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
