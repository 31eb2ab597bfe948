#!/usr/bin/env python3
import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# LAYOUT FACTORS
# Drawn area over the summed device area. A MIM takes its plate plus the capm spacing and its
# straps; transistors and resistors take their guard rings, taps, contacts and local wiring.
# An LC tank block is laid out as the drawn ILFD core is, so it takes that core's measured ratio.
MIM_FACTOR = 1.3
DEVICE_FACTOR = 4.0
TANK_BLOCKS = ("vco",)

# The VCO coil's model gives no size, so it is taken as large as the ILFD coil (about 320 um
# across for 3 nH), which for half the inductance is likely an upper bound.
VCO_COIL_FROM = "ilfd_coil"

KINDS = {"mos": ("fet",), "mim": ("cap_mim",), "res": ("res_high_po", "res_xhigh_po", "res_generic")}


@dataclass
class Row:
    block: str
    area_um2: float
    source: str                                     # drawn, flow or estimated
    how: str


# NETLISTS

def logical_lines(text):
    """Lines without comments, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def device_kind(model):
    for kind, words in KINDS.items():
        if model.startswith("sky130_fd_pr__") and any(word in model for word in words):
            return kind
    return None


def device_area(words):
    """(kind, um2) of one instance line split into words, or None for what has no area of its own.

    A MOSFET counts its gate (w times l, w the total width) and its drain and source areas, a
    MIM and a resistor their w times l, each times m (or mult without m). Kit diodes stand for
    the wells of devices counted already, and plain R, C and L are wire loads and coil models.
    """
    if not words or words[0][0].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"{words[0]}: no model")
    kind = device_kind(names[-1])
    if kind is None:
        return None
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    try:
        count = float(values.get("m", values.get("mult", 1)))
        area = float(values["w"]) * float(values["l"])
        if kind == "mos":
            area += float(values.get("ad", 0)) + float(values.get("as", 0))
    except KeyError as missing:
        raise ValueError(f"{words[0]}: no {missing} for its area") from None
    return kind, count * area


def subcircuit_areas(text):
    """cell -> {kind: um2} of the devices placed directly in each subcircuit."""
    found, cell = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            found[cell] = {kind: 0.0 for kind in KINDS}
        elif keyword == ".ends":
            cell = None
        elif cell is not None:
            device = device_area(words)
            if device:
                found[cell][device[0]] += device[1]
    return found


def instances(text, top="escort_top"):
    """cell -> number of instances in the top subcircuit."""
    counts, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == top
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    if not counts:
        raise ValueError(f"no instances in {top}")
    return counts


def coil_across_um(text):
    """Outer dimension of a coil from its model's comment "about N um across"."""
    match = re.search(r"about (\d+(?:\.\d+)?) um across", text)
    return float(match.group(1)) if match else None


# ESTIMATE

def estimated(devices, factor=None):
    """um2 of one cell from its device areas, MIMs and the rest each with their factor, or one factor."""
    if factor is not None:
        return factor * sum(devices.values())
    return MIM_FACTOR * devices["mim"] + DEVICE_FACTOR * (devices["mos"] + devices["res"])


def block_rows(cells=CELLS, drawn_area=None, flow_area=None, die=None):
    """Area rows of every block of escort_top, the coils and the controller.

    drawn_area is the drawn ILFD core's ilfd.area_um2, flow_area the controller's standard-cell
    area; either is left out when None. A block's estimate needs its netlist in cells.
    """
    areas = {}
    for path in sorted(Path(cells).glob("*.spice")):
        areas.update(subcircuit_areas(path.read_text()))
    counts = instances((Path(cells) / "escort_top.spice").read_text())
    tank_ratio = None
    if drawn_area is not None:
        tank_ratio = drawn_area / sum(areas["ilfd"].values())

    rows = []
    for cell, count in counts.items():
        devices = areas.get(cell)
        if devices is None:
            raise ValueError(f"no netlist for {cell}")
        label = cell if count == 1 else f"{cell} (x{count})"
        if cell.endswith("_coil"):
            source = VCO_COIL_FROM if cell == "vco_coil" else cell
            across = coil_across_um((Path(cells) / f"{source}.spice").read_text())
            if across is None:
                raise ValueError(f"{source}.spice gives no outer dimension")
            origin = "taken from the ILFD coil, its own size unrecorded" if source != cell else "from its model"
            how = f"{across:.0f} um square outline, {origin}"
            rows.append(Row(label, count * across ** 2, "estimated", how))
        elif cell == "ilfd" and drawn_area is not None:
            rows.append(Row(label, count * drawn_area, "drawn", "ilfd.area_um2 of the drawn core"))
        elif cell in TANK_BLOCKS and tank_ratio is not None:
            total = sum(devices.values())
            rows.append(Row(label, count * estimated(devices, tank_ratio), "estimated",
                            f"{total:.0f} um2 of devices times {tank_ratio:.2f}, the drawn ILFD core's ratio"))
        else:
            rows.append(Row(label, count * estimated(devices), "estimated",
                            f"{devices['mim']:.0f} um2 of MIM times {MIM_FACTOR}, "
                            f"{devices['mos'] + devices['res']:.0f} um2 of transistors and resistors "
                            f"times {DEVICE_FACTOR:g}"))
    if flow_area is not None:
        how = "standard-cell area, without fill and tap cells"
        if die is not None:
            how += f"; the flow's die is {die[0]:.2f} by {die[1]:.2f} um ({die[0] * die[1]:.0f} um2)"
        rows.append(Row("escort_ctrl", flow_area, "flow", how))
    return rows


def ilfd_check(cells=CELLS):
    """The generic estimate of the ILFD core's own schematic, to set beside its drawn area."""
    areas = subcircuit_areas((Path(cells) / "ilfd.spice").read_text())
    return estimated(areas["ilfd"])


# RUN FOLDERS

def drawn_ilfd_area(folder):
    report = Path(folder) / "report.json"
    value = json.loads(report.read_text()).get("figures", {}).get("ilfd.area_um2")
    if value is None:
        raise ValueError(f"{report} has no ilfd.area_um2")
    return float(value)


def flow_area(folder):
    log = Path(folder) / "spec" / "flow" / "tt" / "command.log"
    for line in log.read_text().splitlines():
        match = re.match(r"area_um2 = (\S+)$", line.strip())
        if match:
            return float(match.group(1))
    raise ValueError(f"{log} prints no area_um2")


def flow_die_um(folder):
    """Width and height of the controller's die in the flow's final DEF."""
    found = sorted((Path(folder) / "spec" / "flow" / "tt" / "flow").glob("results/*/escort_ctrl/*/6_final.def"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} final DEF files of the flow under {folder}")
    text = found[0].read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if units is None or die is None:
        raise ValueError(f"{found[0]} gives no units or die area")
    x0, y0, x1, y1 = (int(value) / int(units.group(1)) for value in die.groups())
    return x1 - x0, y1 - y0


def main():
    parser = argparse.ArgumentParser(description="Area of every block, drawn, from the flow or estimated")
    parser.add_argument("run", help="the models configuration's run folder (build/signoff/escort)")
    parser.add_argument("drawn", help="the drawn ILFD core's run folder (build/signoff/escort_ilfd)")
    args = parser.parse_args()
    rows = block_rows(drawn_area=drawn_ilfd_area(args.drawn), flow_area=flow_area(args.run),
                      die=flow_die_um(args.run))
    for row in rows:
        print(f"{row.block:20s} {row.area_um2:10.0f} um2  {row.source:9s}  {row.how}")
    print(f"{'total':20s} {sum(row.area_um2 for row in rows):10.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
