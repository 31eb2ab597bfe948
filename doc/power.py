#!/usr/bin/env python3
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as loop_bench  # noqa: E402
from model import measure  # noqa: E402
from model.spice import Corner, SimulationError  # noqa: E402

TOP = ROOT / "cells" / "escort_top.spice"
SPLIT = "escort_top_split"
PRESET_LINE = re.compile(r"corner (\w+): VCO band (\d+), ILFD band (\d+) .* vctl preset ([0-9.]+) V")


# TOP LEVEL WITH ONE SUPPLY A BLOCK

def top_instances(text):
    """Port list of escort_top and its instances as (name, nodes, cell), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, instances = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            instances.append((words[0].lower(), words[1:-1], words[-1]))
    if not ports or not instances:
        raise ValueError("no escort_top subcircuit with instances")
    return ports, instances


def supplied_blocks(instances):
    """Instances whose first node is vdd, by block name (the instance name without its x)."""
    return [name[1:] for name, nodes, _ in instances if nodes and nodes[0] == "vdd"]


def split_top(text):
    """escort_top with every block's vdd on its own port vdd_BLOCK; returns the subcircuit and the blocks."""
    ports, instances = top_instances(text)
    blocks = supplied_blocks(instances)
    lines = [f".subckt {SPLIT} {' '.join(ports)} {' '.join('vdd_' + block for block in blocks)}"]
    for name, nodes, cell in instances:
        if name[1:] in blocks:
            nodes = ["vdd_" + name[1:]] + nodes[1:]
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {SPLIT}")
    return "\n".join(lines), blocks


def split_deck(deck, subcircuit, blocks, vdd):
    """The loop bench's deck with its escort_top instance moved onto the split top and a source a block."""
    found = [line for line in deck.splitlines() if line.startswith("x1 ") and line.endswith(" escort_top")]
    if len(found) != 1:
        raise ValueError("the loop deck has no single x1 escort_top instance")
    instance = found[0][:-len("escort_top")] + " ".join("vdd_" + block for block in blocks) + " " + SPLIT
    sources = "\n".join(f"vsupply_{block} vdd_{block} 0 {vdd}" for block in blocks)
    return deck.replace(found[0], f"{subcircuit}\n{sources}\n{instance}")


# OPERATING POINT

def corner_from_folder(folder, out):
    """A Corner on the header and netlist that a signoff bench run left in folder."""
    header, netlist = Path(folder) / "header.spice", Path(folder) / "cells.spice"
    for path in (header, netlist):
        if not path.exists():
            raise SimulationError(f"{path} is missing")
    text = header.read_text()
    vdd = re.search(r"^\.param vdd=([0-9.]+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    if vdd is None or temp is None:
        raise SimulationError(f"{header} gives no vdd or temperature")
    name = text.splitlines()[0].lstrip("* ").strip()
    out.mkdir(parents=True, exist_ok=True)
    return Corner(header=str(header), netlist=str(netlist), folder=out, vdd=float(vdd.group(1)), name=name,
                  temp=float(temp.group(1)))


def logged_preset(log):
    """Band, ILFD code and vctl preset that a loop bench run printed."""
    for line in Path(log).read_text().splitlines():
        match = PRESET_LINE.search(line)
        if match:
            return match.group(1), int(match.group(2)), int(match.group(3)), float(match.group(4))
    raise SimulationError(f"{log} holds no loop preset")


def parked_preset(corner, band, ilfd_band, vctl):
    """The loop bench's preset at a given band, code and vctl, from one parked run."""
    options, f_loop, fb_edges = loop_bench.preset_run(corner, band, ilfd_band, vctl)
    return loop_bench.Preset(band, ilfd_band, [], vctl, f_loop, f_loop, fb_edges, options)


# SUPPLY POWER

def block_power(t, waves, blocks, vdd, cycles):
    """mW of each block's supply, and of the deck's own vdd, over the last cycles reference periods."""
    tail = t >= t[-1] - cycles * loop_bench.PERIOD
    found = {block: measure.average_power(t[tail], waves[f"i(vsupply_{block})"][tail], vdd) * 1e3
             for block in blocks}
    found["controller input loads"] = measure.average_power(t[tail], waves["i(vdd)"][tail], vdd) * 1e3
    return found


def measure_logged_power(command_log):
    """The loop bench's own power_mw in its command.log, or None."""
    for line in Path(command_log).read_text().splitlines():
        if line.startswith("power_mw = "):
            return float(line.split("=")[1])
    return None


def main():
    parser = argparse.ArgumentParser(description="Supply power of each block in the locked transistor loop")
    parser.add_argument("netlists", help="a signoff bench run folder holding header.spice and cells.spice")
    parser.add_argument("out", help="folder for the decks and the results")
    parser.add_argument("--preset", help="a loop bench's command.log whose preset is taken instead of searched")
    parser.add_argument("--json", default=str(ROOT / "doc" / "power.json"), help="results file")
    parser.add_argument("--name", default="the run of the netlists' folder", help="the run's name for the datasheet")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    started = time.time()
    out = Path(args.out).resolve()
    try:
        corner = corner_from_folder(args.netlists, out)
        subcircuit, blocks = split_top(TOP.read_text())
        plain = loop_bench.loop_deck
        loop_bench.loop_deck = lambda *a, **k: split_deck(plain(*a, **k), subcircuit, blocks, corner.vdd)

        # PRESET AND CLOSED RUN
        if args.preset:
            name, band, ilfd_band, vctl = logged_preset(args.preset)
            if name != corner.name:
                raise SimulationError(f"the preset is from corner {name}, the netlists from {corner.name}")
            preset = parked_preset(corner, band, ilfd_band, vctl)
        else:
            preset = loop_bench.presets(corner)
        loop_bench.describe(corner, preset)
        vectors = loop_bench.LOOP_VECTORS + [f"i(vsupply_{block})" for block in blocks]
        closed_cycles = loop_bench.loop_cycles(corner)
        run = loop_bench.closed_loop(corner, preset, "loop", loop_bench.START_ERROR,
                                     closed_cycles * loop_bench.PERIOD, vectors, loop_bench.LOOP_MINUTES)
        if len(run.errors) < closed_cycles:
            raise SimulationError(f"the loop run holds {len(run.errors)} reference cycles")
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # RESULTS
    cycles = loop_bench.JUDGED_CYCLES
    power = block_power(run.t, run.waves, blocks, corner.vdd, cycles)
    total = sum(power.values())
    lock_error = float(np.abs(run.errors[-cycles:]).max() * 1e12)
    for block, value in power.items():
        print(f"{block:24s} {value:8.3f} mW")
    print(f"{'sum':24s} {total:8.3f} mW")
    print(f"lock error over the last {cycles} cycles {lock_error:.1f} ps")
    logged = measure_logged_power(args.preset) if args.preset else None
    result = {
        "corner": corner.name, "netlists": args.netlists, "run": args.name, "run_power_mw": logged,
        "preset": {"vco_band": preset.band, "ilfd_band": preset.ilfd_band, "vctl_v": round(preset.vctl, 4),
                   "from": args.preset or "searched"},
        "cycles_closed": closed_cycles, "cycles_averaged": cycles, "lock_err_ps": round(lock_error, 2),
        "vctl_final_v": round(float(run.waves["v(vctl)"][-1]), 4),
        "power_mw": {block: round(value, 4) for block, value in power.items()}, "sum_mw": round(total, 4),
        "run_minutes": round((time.time() - started) / 60, 2),
    }
    Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
