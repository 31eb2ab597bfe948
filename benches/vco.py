#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CODES = range(16)
VCTL = (0.45, 0.85, 1.25)
TARGET_GHZ = 4.0
SPAN_GHZ = (3.92, 4.08)
STEP = "4.5p"
STOP_NS = 12
WINDOW_NS = 6
PROBE_V = 0.05

# pump reference input
LOADS = """
.subckt pump_input in vss
XM in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_input
"""

SAVED = ["outp", "outn", "xdut.tail", "vctl", "xdut.ghp", "xdut.sp3", "xdut.sn3", "xdut.sp0", "xdut.sn0"]


def deck(header, netlist, vdd, outdir, runs):
    lines = [
        "vco bench",
        f".include {header}",
        f".include {netlist}",
        LOADS,
        f"VDD vdd 0 {vdd}",
        f"VDDV vddv 0 {vdd}",
        f"VDDI vddi 0 {vdd}",
        f"VEN en 0 {vdd}",
        "VCTL vctl_src 0 0.85",
        "RCTL vctl_src vctl 1k",
        "XBIAS vdd 0 en icp_ref ibias vinj vbp vmid bias",
        "XPUMP icp_ref 0 pump_input",
    ]
    for bit in range(4):
        lines.append(f"VB{bit} b{bit}_src 0 0")
        lines.append(f"RB{bit} b{bit}_src b{bit} 50")
        lines.append(f"VI{bit} ib{bit} 0 0")
    lines += [
        "XDUT vddv 0 vctl b0 b1 b2 b3 ibias outp outn vco",
        "XCOIL outp outn 0 vco_coil",
        "XILFD vddi 0 outp outn ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
        "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
        ".ic v(outp)=1.0 v(outn)=0.8 v(ilfd_p)=0.9 v(ilfd_n)=0.7",
        ".option method=trap gminsteps=0 bypass=1",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
    ]
    saved = " ".join(f"v({node})" for node in SAVED)
    for code, vctl in runs:
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"alter VB{bit} dc = {level}")
            lines.append(f"alter VI{bit} dc = {level}")
        lines.append(f"alter VCTL dc = {vctl}")
        lines.append(f"tran {STEP} {STOP_NS}n {STOP_NS - WINDOW_NS}n {STEP}")
        lines.append(f"wrdata {outdir / run_name(code, vctl)} {saved} i(VDDV)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_name(code, vctl):
    return f"run_{code}_{vctl:.3f}.txt"


def simulate(workdir, name, header, netlist, vdd, runs):
    outdir = workdir / name
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("run_*.txt"):
        old.unlink()
    deckfile = workdir / f"{name}.sp"
    deckfile.write_text(deck(header, netlist, vdd, outdir, runs))
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deckfile)], stdout=log, stderr=subprocess.STDOUT, cwd=workdir)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deckfile}")

    found = {}
    for code, vctl in runs:
        t, columns = measure.read_wrdata(outdir / run_name(code, vctl))
        nodes = dict(zip(SAVED, columns))
        nodes["supply"] = columns[len(SAVED)]
        found[code, vctl] = nodes, t
    return found


def frequency_ghz(nodes, t):
    return measure.frequency(t, nodes["outp"] - nodes["outn"], 0.0) / 1e9


def stress(nodes, vdd):
    # largest voltage across two terminals of any core, varactor or switch device
    outp, outn = nodes["outp"], nodes["outn"]
    pairs = [outp - outn, vdd - outp, vdd - outn, outp - nodes["xdut.tail"], outn - nodes["xdut.tail"],
             nodes["xdut.ghp"] - nodes["vctl"], nodes["xdut.sp3"] - nodes["xdut.sn3"], nodes["xdut.sp3"],
             nodes["xdut.sp0"] - nodes["xdut.sn0"], nodes["xdut.sp0"], outp, outn]
    return max(float(np.max(np.abs(pair))) for pair in pairs)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # ALL BANDS
    sweep = simulate(workdir, "bands", header, netlist, vdd, [(code, vctl) for code in CODES for vctl in VCTL])
    table = np.array([[frequency_ghz(*sweep[code, vctl]) for vctl in VCTL] for code in CODES])
    worst = max(stress(nodes, vdd) for nodes, _ in sweep.values())

    bands = [tuple(row) for row in table]
    low, high = measure.band_coverage(bands, TARGET_GHZ)
    overlap = measure.band_overlap_pct(bands, *SPAN_GHZ)
    nearest = int(np.argmin(np.abs(table[:, 1] - TARGET_GHZ)))
    reach = float(np.min(np.abs(np.diff(table, axis=1)))) * 1e3

    # LOCAL GAIN OF THE NEAREST BAND
    row = table[nearest]
    if not (np.all(np.diff(row) > 0) or np.all(np.diff(row) < 0)):
        raise RuntimeError(f"band {nearest} is not monotonic in vctl")
    if not min(row) <= TARGET_GHZ <= max(row):
        raise RuntimeError(f"band {nearest} does not reach {TARGET_GHZ} GHz")
    estimate = float(np.polyval(np.polyfit(row, VCTL, 2), TARGET_GHZ))
    probes = (0.80, 0.90, round(estimate - PROBE_V, 3), round(estimate + PROBE_V, 3))
    local = simulate(workdir, "nearest", header, netlist, vdd, [(nearest, vctl) for vctl in probes])
    f_local = [frequency_ghz(*local[nearest, vctl]) for vctl in probes]
    kvco = (f_local[1] - f_local[0]) / (probes[1] - probes[0]) * 1e3
    kvco_lock = (f_local[3] - f_local[2]) / (probes[3] - probes[2]) * 1e3
    vctl_target = estimate + (TARGET_GHZ - (f_local[2] + f_local[3]) / 2) / kvco_lock * 1e3
    nodes, t = sweep[nearest, 0.85]
    power = measure.average_power(t, nodes["supply"], vdd) * 1e3

    # REPORT
    np.savetxt(workdir / "bands.txt", np.column_stack([np.arange(16), table]), fmt="%2d %.4f %.4f %.4f",
               header="code  f(0.45 V)  f(0.85 V)  f(1.25 V) in GHz")
    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"band_nearest = {nearest}")
    print(f"f_mid_ghz = {table[nearest, 1]:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"vctl_4ghz_v = {vctl_target:.3f}")
    print(f"kvco_lock_mhz_per_v = {kvco_lock:.1f}")
    print(f"reach_low_ghz = {table.min():.4f}")
    print(f"reach_high_ghz = {table.max():.4f}")
    print(f"band_reach_mhz = {reach:.1f}")
    print(f"power_mw = {power:.2f}")
    print(f"stress_v = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
