#!/usr/bin/env python3
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

WORK = ROOT / "build" / "sizing"
HERE = ROOT / "sizing"

LENGTHS = (0.15, 0.3, 0.5)  # um
WIDTH = 5.0  # um
VDS = 0.9
VGS_STEP = 0.025
VGS_START = 0.1
VGS_STOP = 1.8

INVERTER_WN = 0.42  # um, minimum nfet_01v8 width
INVERTER_WP = 0.84  # um
FANOUTS = (1, 4)

CORNERS = {
    "tt": {"vdd": 1.80, "temp": 27, "rescap": ("nom", "nom", "typical", "typical")},
    "ss": {"vdd": 1.71, "temp": 125, "rescap": ("high", "high", "high", "high")},
    "ff": {"vdd": 1.89, "temp": -40, "rescap": ("low", "low", "low", "low")},
}


# KIT HEADER

def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        sys.exit(f"no sky130A models under {combined}")
    return combined


def header(corner):
    # The same files that signoff includes, loaded directly because the
    # kit's .lib call costs about 12 s a run.
    kit = kit_path()
    res, cap, res_name, cap_name = CORNERS[corner]["rescap"]
    files = [
        f"continuous/parameters_fet_{corner}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner}.spice",
        f"corners/{corner}/specialized_cells.spice",
        f"rescap/res_{res_name}__cap_{cap_name}.spice",
        f"rescap/res_{res_name}__cap_{cap_name}__lin.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {kit / name}" for name in files]
    lines += [
        ".option num_threads=1",
        f".temp {CORNERS[corner]['temp']}",
    ]
    return "\n".join(lines)


def mosfet(name, drain, gate, source, body, device, width, length):
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"ad={junction:.4g} as={junction:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def run_ngspice(deck_name, text):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / deck_name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, capture_output=True, text=True, timeout=120)
    (WORK / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck}, see {deck.stem}.log")


# DEVICE SWEEP

def sweep_device(device):
    sign = -1 if device.startswith("pfet") else 1
    internal = [f"@m.xm{k}.msky130_fd_pr__{device}" for k in range(len(LENGTHS))]
    quantities = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")

    lines = [f"* {device} gm/ID sweep", header("tt"), f"vd d 0 {sign * VDS}", "vg g 0 0"]
    lines += [mosfet(f"xm{k}", "d", "g", "0", "0", device, WIDTH, length) for k, length in enumerate(LENGTHS)]
    vectors = [f"{name}[{quantity}]" for name in internal for quantity in quantities]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
        "wrdata sweep_" + device + ".txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    run_ngspice(f"sweep_{device}.sp", "\n".join(lines) + "\n")

    vgs, columns = measure.read_wrdata(WORK / f"sweep_{device}.txt")
    if len(columns) != len(vectors):
        sys.exit(f"{device}: expected {len(vectors)} vectors, read {len(columns)}")

    rows = []
    for k, length in enumerate(LENGTHS):
        block = columns[k * len(quantities):(k + 1) * len(quantities)]
        current, gm, gds, vth, intrinsic, cgso, cgdo, cgbo = (np.abs(column) for column in block)

        # The model's cgg leaves out the overlap capacitances, which are a
        # third of the total at L 0.15, so fT uses the sum.
        cgg = intrinsic + cgso + cgdo + cgbo
        for index in range(len(vgs)):
            rows.append({
                "l_um": length,
                "vgs_v": round(float(abs(vgs[index])), 4),
                "id_ua": current[index] * 1e6,
                "gm_us": gm[index] * 1e6,
                "gds_us": gds[index] * 1e6,
                "gm_id": gm[index] / current[index],
                "id_w_ua_um": current[index] * 1e6 / WIDTH,
                "cgg_ff": cgg[index] * 1e15,
                "ft_ghz": gm[index] / (2 * np.pi * cgg[index]) / 1e9,
                "vth_v": vth[index],
            })
    return rows


def write_table(path, comment, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def at_gm_id(rows, length, target):
    # Take the crossing nearest strong inversion, because the short pfet has
    # a second gm/ID hump below threshold.
    chosen = sorted((row for row in rows if row["l_um"] == length), key=lambda row: row["vgs_v"])
    for upper, lower in zip(chosen[::-1], chosen[-2::-1]):
        if upper["gm_id"] <= target <= lower["gm_id"]:
            share = (target - upper["gm_id"]) / (lower["gm_id"] - upper["gm_id"])
            return {key: upper[key] + share * (lower[key] - upper[key]) for key in ("vgs_v", "ft_ghz", "id_w_ua_um")}
    return None


# INVERTER DELAY

def inverter(name, node_in, node_out):
    return [
        mosfet(f"{name}n", node_out, node_in, "0", "0", "nfet_01v8", INVERTER_WN, 0.15),
        mosfet(f"{name}p", node_out, node_in, "vdd", "vdd", "pfet_01v8", INVERTER_WP, 0.15),
    ]


def inverter_delay(corner, fanout):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"* inverter FO{fanout} delay at {corner}", header(corner), f"vdd vdd 0 {vdd}"]
    lines.append(f"vin src 0 pulse(0 {vdd} 0.2n 100p 100p 0.9n 2n)")
    lines.append("rin src s0 50")

    # Four stages, each loaded by fanout copies, so the measured third stage
    # sees a realistic input edge and a load whose own output swings.
    for stage in range(4):
        lines += inverter(f"xs{stage}", f"s{stage}", f"s{stage + 1}")
        for copy in range(fanout - 1):
            lines += inverter(f"xd{stage}_{copy}", f"s{stage + 1}", f"d{stage}_{copy}")
    for copy in range(fanout):
        lines += inverter(f"xe{copy}", "s4", f"e{copy}")

    lines += [
        ".control",
        "tran 1p 4.2n",
        f"wrdata inverter_{corner}_fo{fanout}.txt v(s2) v(s3)",
        ".endc",
        ".end",
    ]
    run_ngspice(f"inverter_{corner}_fo{fanout}.sp", "\n".join(lines) + "\n")

    t, (v_in, v_out) = measure.read_wrdata(WORK / f"inverter_{corner}_fo{fanout}.txt")
    half = vdd / 2
    settled = t > 2.0e-9
    in_rise = measure.edge_times(t[settled], v_in[settled], half, rising=True)
    in_fall = measure.edge_times(t[settled], v_in[settled], half, rising=False)
    out_rise = measure.edge_times(t[settled], v_out[settled], half, rising=True)
    out_fall = measure.edge_times(t[settled], v_out[settled], half, rising=False)
    if not (len(in_rise) and len(in_fall) and len(out_rise) and len(out_fall)):
        sys.exit(f"inverter {corner} FO{fanout}: missing edges")
    tphl = np.min(measure.phase_errors(in_rise, out_fall))
    tplh = np.min(measure.phase_errors(in_fall, out_rise))
    if tphl <= 0 or tplh <= 0:
        sys.exit(f"inverter {corner} FO{fanout}: output edge before input edge")
    return {
        "corner": corner,
        "vdd_v": vdd,
        "temp_c": CORNERS[corner]["temp"],
        "fanout": fanout,
        "tphl_ps": tphl * 1e12,
        "tplh_ps": tplh * 1e12,
        "tp_ps": 0.5 * (tphl + tplh) * 1e12,
    }


# MAIN

def main():
    # tables go to sizing/ unless another folder is given, as the rebuild check in CI does
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        rows = sweep_device(device)
        write_table(out / f"{device}.csv",
                    f"Generated by sizing/sweep.py: sky130_fd_pr__{device} at tt and 27 C, "
                    f"W {WIDTH:g} um, |VDS| {VDS:g} V, fT from gm and the gate capacitance with overlap", rows)
        for length in (0.15, 0.5):
            for target in (10, 15):
                point = at_gm_id(rows, length, target)
                if point is None:
                    sys.exit(f"{device} L {length}: gm/ID {target} is outside the sweep")
                summary.append(f"{device:10s} L {length:4.2f}  gm/ID {target:2d}  |VGS| {point['vgs_v']:.3f} V  "
                               f"fT {point['ft_ghz']:6.2f} GHz  ID/W {point['id_w_ua_um']:7.3f} uA/um")

    delays = [inverter_delay(corner, fanout) for corner in CORNERS for fanout in FANOUTS]
    write_table(out / "inverter_delay.csv",
                f"Generated by sizing/sweep.py: minimum inverter (Wn {INVERTER_WN:g} um, Wp {INVERTER_WP:g} um, "
                "L 0.15 um), delay to 50% of vdd", delays)
    for row in delays:
        summary.append(f"inverter {row['corner']} FO{row['fanout']}  tphl {row['tphl_ps']:.1f} ps  "
                       f"tplh {row['tplh_ps']:.1f} ps  mean {row['tp_ps']:.1f} ps")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
