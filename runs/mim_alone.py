#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

OUT = ROOT / "build" / "gds"
DEVICES_DIR = OUT / "mim_alone_devices"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "mim_alone"
SCHEMATIC = ROOT / "runs" / "mim_alone.spice"

MET3, MET4 = (70, 20), (71, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# One lone cell for each MIM size on the ILFD tank (side in um)
CELLS = {
    "mim_alone": 16.3,     # fixed MIM, one of its two halves
    "mim_alone_b0": 9.49,  # bank, weight 1
    "mim_alone_b1": 13.42,
    "mim_alone_b2": 18.97,
    "mim_alone_b3": 26.83,
}

# ILFD TANK
ILFD_PORTS = "vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct".split()
TANK_FREQUENCY = 2.0e9
COIL_DIFFERENTIAL = 3.0e-9  # cells/ilfd_coil.spice, a to b
INPUT_PER_CODE = 85e6       # ILFD input
BANK_BITS = 4
CENTRE_CODE = 7             # 4.0 GHz input at tt on the extracted core, slip-free run 3 to 11

# Small-signal bias at tt; vinj from the datasheet's bias table
VDD = 1.8
TANK_COMMON_MODE = 0.8
VINJ = 1.512


class NetlistError(ValueError):
    pass


# DRAWING

def pdk_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    return pdk


def device_name(cell):
    return f"{cell}_cap"


def generate_devices():
    DEVICES_DIR.mkdir(parents=True, exist_ok=True)
    lines = ["proc mk {name args} {",
             f"  set cell [magic::gencell_makecell sky130::{MIM} {{*}}$args]",
             "  load $cell", "  cellname rename $cell $name", "  gds write $name.gds", "}"]
    for cell, side in CELLS.items():
        lines.append(f"mk {device_name(cell)} w {side} l {side}")
        (DEVICES_DIR / f"{device_name(cell)}.gds").unlink(missing_ok=True)
    lines.append("quit -noprompt")
    (DEVICES_DIR / "devices.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                             f"{pdk_root()}/sky130A/libs.tech/magic/sky130A.magicrc", "devices.tcl"],
                            cwd=DEVICES_DIR, capture_output=True, text=True)
    missing = [cell for cell in CELLS if not (DEVICES_DIR / f"{device_name(cell)}.gds").exists()]
    if result.returncode or missing:
        sys.exit(f"magic failed ({result.returncode}), missing {missing}:\n{result.stdout[-2000:]}\n"
                 f"{result.stderr[-2000:]}")


def boxes(cell, layer):
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in
            (polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)]


def draw():
    generate_devices()
    library = gdstk.Library("mim_alone", unit=1e-6, precision=1e-9)
    for name in CELLS:
        device = next(cell for cell in gdstk.read_gds(str(DEVICES_DIR / f"{device_name(name)}.gds")).cells
                      if cell.name == device_name(name))
        library.add(device)
        top = library.new_cell(name)
        top.add(gdstk.Reference(device, (0, 0)))

        # top plate on the large met4, bottom plate on met3 under the generator's met4 strip
        met4 = sorted(boxes(device, MET4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        plate, strip = met4[-1], met4[0]
        (x0, _, x1, _), = boxes(device, MET3)
        if not x0 <= strip[0] < strip[2] <= x1:
            sys.exit(f"{name}: the met4 strip is not over the met3 plate")
        for layer, text, box in ((MET4, "top", plate), (MET3, "bottom", strip)):
            kind, datatype = LABEL[layer]
            top.add(gdstk.Label(text, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=kind, texttype=datatype))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "mim_alone.gds"))
    print(f"wrote {OUT / 'mim_alone.gds'} ({', '.join(CELLS)})")


# EXTRACTED NETLISTS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_netlist(path, cell):
    """Ports, devices and capacitors (F, summed by net pair) of one cell of a flat extracted netlist.

    Besides comments, the cell's .subckt and .ends, subcircuit calls and two-terminal capacitors,
    only resistors are read: signoff ties an untied substrate to ground through two. Any other
    line fails the read."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    ports, devices, capacitors, resistors, ended = None, [], {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 3 or words[1] != cell:
                raise NetlistError(f"{path}:{number}: unexpected .subckt line")
            ports = words[2:]
        elif ports is None or ended:
            raise NetlistError(f"{path}:{number}: line outside .subckt {cell}")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            devices.append(_device(path, number, words))
        elif head[0] in "cr" and len(words) == 4:
            try:
                value = spice_number(words[3])
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: {error}") from None
            if value < 0:
                raise NetlistError(f"{path}:{number}: negative value {value}")
            if head[0] == "r":
                resistors[words[0]] = (words[1], words[2], value)
            else:
                pair = frozenset(words[1:3])
                capacitors[pair] = capacitors.get(pair, 0.0) + value
        else:
            raise NetlistError(f"{path}:{number}: unparsed line {line.strip()[:80]!r}")
    if ports is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt {cell}")
    return {"ports": ports, "devices": devices, "capacitors": capacitors, "resistors": resistors}


def _device(path, number, words):
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = spice_number(value)
            except ValueError as error:
                raise NetlistError(f"{path}:{number}: {key}: {error}") from None
        elif params:
            raise NetlistError(f"{path}:{number}: net after a parameter")
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"{path}:{number}: device without nets or model")
    return {"name": words[0], "nets": nets[:-1], "model": nets[-1], "params": params}


def mims(netlist):
    found = [device for device in netlist["devices"] if device["model"] == MIM]
    for device in found:
        if len(device["nets"]) != 2 or not {"w", "l"} <= device["params"].keys():
            raise NetlistError(f"MIM {device['name']} needs two nets, w and l")
    return found


def between(netlist, a, b):
    return netlist["capacitors"].get(frozenset((a, b)), 0.0)


def to_others(netlist, net, exclude):
    """Capacitance from a net to every other net but those excluded."""
    return sum(value for pair, value in netlist["capacitors"].items()
               if net in pair and len(pair) == 2 and not (pair - {net}) & set(exclude))


def lone_mim(netlist):
    found = mims(netlist)
    if len(found) != 1:
        raise NetlistError(f"expected one MIM, found {len(found)}")
    device = found[0]
    if device["nets"] != ["top", "bottom"]:
        raise NetlistError(f"MIM on {' and '.join(device['nets'])}, not on top and bottom")
    others = set().union(*netlist["capacitors"]) - {"top", "bottom"}
    return {"w": device["params"]["w"], "l": device["params"]["l"], "across": between(netlist, "top", "bottom"),
            "top_to_substrate": to_others(netlist, "top", ["bottom"]),
            "bottom_to_substrate": to_others(netlist, "bottom", ["top"]), "others": sorted(others)}


def read_lone(folder):
    extracted = {}
    for cell, side in CELLS.items():
        lone = lone_mim(read_netlist(Path(folder) / f"{cell}.spice", cell))
        if abs(lone["w"] - side) > 1e-6 or abs(lone["l"] - side) > 1e-6:
            raise NetlistError(f"{cell}: extracted MIM is {lone['w']} x {lone['l']} um, drawn {side}")
        extracted[cell] = lone
    return extracted


# KIT MODEL

def kit_header(library, process):
    """The models of one section of the kit's combined library, written out with whole paths as
    signoff's header loads them, so that no .lib call is run."""
    library = Path(library)
    if not library.is_file():
        raise ValueError(f"no kit library at {library}")
    return "\n".join(_section(library, process)) + "\n"


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise ValueError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def tt_corner(work, netlist):
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header_tt.spice"
    library = Path(pdk_root()) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header.write_text(kit_header(library, "tt") + f".temp 27\n.param vdd={VDD}\n")
    return spice.Corner(header=str(header), netlist=str(netlist), folder=work, vdd=VDD, name="tt")


def capacitance(current_imag, frequency, volts=1.0):
    """Capacitance that draws this imaginary AC current from a source of the given amplitude.

    ngspice gives a source's current into its plus node, which is negative for a capacitive load."""
    value = -current_imag / (2 * math.pi * frequency * volts)
    if not value > 0:
        raise ValueError(f"imaginary current {current_imag} A is no capacitive load")
    return value


def printed(log, names):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]


def kit_capacitances(work):
    """The kit model's capacitance of each cell's schematic at tt, AC at the tank frequency."""
    body, names, control = [], [], [f"ac lin 1 {TANK_FREQUENCY:g} {TANK_FREQUENCY:g}"]
    for index, cell in enumerate(CELLS):
        body += [f"v{index} t{index} 0 dc 0 ac 1", f"x{index} t{index} 0 {cell}"]
        names.append(f"i{index}")
        control.append(f"let i{index} = imag(i(v{index}))")
    control.append("print " + " ".join(names))
    log = spice.run_deck(tt_corner(work, SCHEMATIC), "kit_mim", "\n".join(body), control, minutes=2)
    return {cell: capacitance(value, TANK_FREQUENCY) for cell, value in zip(CELLS, printed(log, names))}


# COMPARISON

def compare_rows(kit, extracted):
    rows = []
    for cell, lone in extracted.items():
        rows.append({"cell": cell, "side": lone["w"], "kit": kit[cell], "extra": lone["across"],
                     "extra_pct": 100 * lone["across"] / kit[cell], "top_substrate": lone["top_to_substrate"],
                     "bottom_substrate": lone["bottom_to_substrate"],
                     "per_area": lone["across"] / (lone["w"] * lone["l"] * 1e-12)})
    return rows


def compare(folder, work):
    extracted = read_lone(folder)
    kit = kit_capacitances(work)
    print("kit cap_mim_m3_1 at tt (ngspice AC at 2 GHz) against Magic's extraction of the lone cell; "
          "per area over the drawn w l")
    print(f"{'cell':13} {'w=l um':>7} {'kit fF':>8} {'extra fF':>9} {'extra %':>8} {'top-sub fF':>11} "
          f"{'bot-sub fF':>11} {'aF/um2':>7}")
    for row in compare_rows(kit, extracted):
        print(f"{row['cell']:13} {row['side']:7.2f} {row['kit'] * 1e15:8.1f} {row['extra'] * 1e15:9.2f} "
              f"{row['extra_pct']:8.2f} {row['top_substrate'] * 1e15:11.2f} {row['bottom_substrate'] * 1e15:11.2f} "
              f"{row['per_area'] * 1e6:7.1f}")
    others = sorted(set().union(*(lone["others"] for lone in extracted.values())))
    print(f"substrate: {', '.join(others) or 'none'}")


# TANK

def tank_capacitance(frequency=TANK_FREQUENCY, inductance=COIL_DIFFERENTIAL):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def shift(delta_c, tank_c, frequency=TANK_FREQUENCY, per_code=INPUT_PER_CODE):
    """Rise of a tank at `frequency` when delta_c leaves it, df/f = dC / (2 C); the ILFD input
    runs at twice the tank."""
    relative = delta_c / (2 * tank_c)
    input_hz = 2 * frequency * relative
    return {"relative": relative, "tank_hz": frequency * relative, "input_hz": input_hz, "codes": input_hz / per_code}


def tank_shifts(small_signal, centre_code, tank_c=None):
    """Shift at each code of {code: (with, without)}, the core's small-signal differential
    capacitance with and without the overlap.

    `centre` takes the 2.0 GHz tank at every code. `own` moves that tank by the code's
    small-signal difference from the centre code and takes that tank's own resonance."""
    tank_c = tank_capacitance() if tank_c is None else tank_c
    if centre_code not in small_signal:
        raise ValueError(f"no run at the centre code {centre_code}")
    centre_with = small_signal[centre_code][0]
    rows = []
    for code, (with_c, bare_c) in sorted(small_signal.items()):
        delta = with_c - bare_c
        own_c = tank_c + with_c - centre_with
        if not own_c > 0:
            raise ValueError(f"code {code}: tank of {own_c} F")
        own_frequency = TANK_FREQUENCY * math.sqrt(tank_c / own_c)
        rows.append({"code": code, "with": with_c, "without": bare_c, "delta": delta, "centre": shift(delta, tank_c),
                     "own_c": own_c, "own_frequency": own_frequency, "own": shift(delta, own_c, own_frequency)})
    return rows


def tank_overlap(netlist, overlap_by_side):
    """Magic's plate overlap on the tank's MIMs (a plate on outp or outn), summed by net pair,
    from the lone cells' figures by MIM side."""
    pairs = {}
    for device in mims(netlist):
        if not {"outp", "outn"} & set(device["nets"]):
            continue
        side = device["params"]["w"]
        if abs(side - device["params"]["l"]) > 1e-6:
            raise NetlistError(f"{device['name']} is not square")
        match = [value for known, value in overlap_by_side.items() if abs(known - side) < 1e-6]
        if not match:
            raise NetlistError(f"{device['name']}: no lone cell of side {side} um")
        pair = frozenset(device["nets"])
        pairs[pair] = pairs.get(pair, 0.0) + match[0]
    if frozenset(("outp", "outn")) not in pairs:
        raise NetlistError("no MIM between outp and outn")
    for pair, value in pairs.items():
        present = between(netlist, *pair)
        if present < value:
            raise NetlistError(f"{'-'.join(sorted(pair))}: {present * 1e15:.2f} fF extracted, "
                               f"less than the {value * 1e15:.2f} fF of its MIMs' overlap")
    return pairs


def without_overlap(text, pairs, cell="ilfd", renamed="ilfd_bare"):
    """The netlist text with each pair's overlap taken off its first capacitor, as cell `renamed`."""
    left = dict(pairs)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            line = " ".join([".subckt", renamed] + words[2:])
        elif words[:2] == [".ends", cell]:
            line = f".ends {renamed}"
        elif len(words) == 4 and words[0].lower().startswith("c") and frozenset(words[1:3]) in left:
            value = spice_number(words[3]) - left.pop(frozenset(words[1:3]))
            if value < 0:
                raise NetlistError(f"{words[0]} would go negative")
            line = f"{words[0]} {words[1]} {words[2]} {value:.6e}"
        lines.append(line)
    if left:
        raise NetlistError(f"no capacitor between {', '.join('-'.join(sorted(pair)) for pair in left)}")
    return "\n".join(lines) + "\n"


def tank_deck(case, cell, code):
    """outp and outn driven by 1 V differential at the common mode, the coil taps by half of it,
    ct held at the common mode with the top source off (vbp at vdd), injection inputs grounded."""
    bits = " ".join(f"b{bit}_{case}" for bit in range(BANK_BITS))
    return "\n".join([
        f"vdd_{case} vdd_{case} 0 {VDD}",
        f"vp_{case} p_{case} 0 dc {TANK_COMMON_MODE} ac 0.5",
        f"vn_{case} n_{case} 0 dc {TANK_COMMON_MODE} ac 0.5 180",
        f"vtp_{case} tp_{case} 0 dc {TANK_COMMON_MODE} ac 0.25",
        f"vtn_{case} tn_{case} 0 dc {TANK_COMMON_MODE} ac 0.25 180",
        f"vct_{case} ct_{case} 0 {TANK_COMMON_MODE}",
        f"vinj_{case} vinj_{case} 0 {VINJ}",
        f"vbp_{case} vbp_{case} 0 {VDD}",
        *(f"vb{bit}_{case} b{bit}_{case} 0 {VDD if code >> bit & 1 else 0}" for bit in range(BANK_BITS)),
        f"x_{case} vdd_{case} 0 0 0 {bits} vinj_{case} vbp_{case} p_{case} n_{case} tp_{case} tn_{case} ct_{case} {cell}",
    ])


def tank(ilfd_path, folder, work):
    extracted = read_lone(folder)
    overlap_by_side = {CELLS[cell]: lone["across"] for cell, lone in extracted.items()}
    netlist = read_netlist(ilfd_path, "ilfd")
    if netlist["ports"] != ILFD_PORTS:
        raise NetlistError(f"{ilfd_path}: ports {' '.join(netlist['ports'])}, not those of cells/ilfd.spice")
    pairs = tank_overlap(netlist, overlap_by_side)

    print(f"{ilfd_path}: Magic's plate overlap on the tank's MIMs, from the lone cells")
    print(f"{'plates':10} {'MIMs':>5} {'overlap fF':>11} {'extracted fF':>13}")
    for pair, value in sorted(pairs.items(), key=lambda item: sorted(item[0])):
        count = sum(1 for device in mims(netlist) if frozenset(device["nets"]) == pair)
        print(f"{'-'.join(sorted(pair)):10} {count:5d} {value * 1e15:11.2f} {between(netlist, *pair) * 1e15:13.2f}")
    fixed = pairs[frozenset(("outp", "outn"))]
    print(f"fixed MIM {fixed * 1e15:.2f} fF, bank MIMs {(sum(pairs.values()) - fixed) * 1e15:.2f} fF")

    # SMALL-SIGNAL RUNS
    work.mkdir(parents=True, exist_ok=True)
    both = work / "ilfd_both.spice"
    text = Path(ilfd_path).read_text()
    both.write_text(text + without_overlap(text, pairs))
    corner = tt_corner(work, both)
    small_signal = {}
    for code in (0, CENTRE_CODE, 2 ** BANK_BITS - 1):
        values = []
        for cell in ("ilfd", "ilfd_bare"):
            # One core a deck: with several in one deck the default solver moved each core's
            # AC current by up to 0.3 %, which neither a core alone nor KLU did.
            case = f"{cell}_{code}"
            control = [f"ac lin 1 {TANK_FREQUENCY:g} {TANK_FREQUENCY:g}", f"let i_{case} = imag(i(vp_{case}))",
                       f"print i_{case}"]
            log = spice.run_deck(corner, f"tank_{case}", tank_deck(case, cell, code), control, minutes=5)
            values.append(capacitance(printed(log, [f"i_{case}"])[0], TANK_FREQUENCY))
        small_signal[code] = tuple(values)

    tank_c = tank_capacitance()
    print(f"C_tank {tank_c * 1e12:.4f} pF ({TANK_FREQUENCY / 1e9:.1f} GHz, {COIL_DIFFERENTIAL * 1e9:.1f} nH), "
          f"{INPUT_PER_CODE / 1e6:.0f} MHz of input a code")
    print("core's differential capacitance at tt, small-signal at 2 GHz; rise without the overlap with C_tank, "
          f"and with the code's own tank (C_tank moved by the code's difference from code {CENTRE_CODE})")
    print(f"{'code':>4} {'with fF':>8} {'w/o fF':>8} {'dC fF':>7} {'df/f %':>7} {'input MHz':>10} {'codes':>6} "
          f"{'own pF':>7} {'own GHz':>8} {'input MHz':>10} {'codes':>6}")
    for row in tank_shifts(small_signal, CENTRE_CODE):
        centre, own = row["centre"], row["own"]
        print(f"{row['code']:4d} {row['with'] * 1e15:8.1f} {row['without'] * 1e15:8.1f} {row['delta'] * 1e15:7.2f} "
              f"{100 * centre['relative']:7.3f} {centre['input_hz'] / 1e6:+10.1f} {centre['codes']:+6.2f} "
              f"{row['own_c'] * 1e12:7.4f} {row['own_frequency'] / 1e9:8.3f} {own['input_hz'] / 1e6:+10.1f} "
              f"{own['codes']:+6.2f}")


def main():
    parser = argparse.ArgumentParser(description="lone kit MIMs of the ILFD tank against the kit's model")
    parser.add_argument("step", nargs="?", default="draw", choices=["draw", "compare", "tank"],
                        help="draw build/gds/mim_alone.gds; compare the extracted cells with the kit's model; "
                             "the tank's shift without the overlap")
    parser.add_argument("ilfd", nargs="?", default=str(EXTRACTED / "ilfd.spice"), help="extracted ILFD core, for tank")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the lone cells' extracted netlists")
    parser.add_argument("--work", default=str(WORK), help="folder for the ngspice runs")
    args = parser.parse_args()
    try:
        if args.step == "draw":
            draw()
        elif args.step == "compare":
            compare(Path(args.extracted), Path(args.work))
        else:
            tank(Path(args.ilfd), Path(args.extracted), Path(args.work))
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"mim_alone {args.step}: {error}")


if __name__ == "__main__":
    main()
