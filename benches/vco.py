#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.ilfd_lock import output_swing  # noqa: E402
from model.spice import SimulationError, corner_from_environment, run_deck  # noqa: E402

CODES = range(16)
VCTL = (0.45, 0.85, 1.25)
TARGET_GHZ = 4.0
SPAN_GHZ = (3.92, 4.08)
STEP = "4.5p"
STOP_NS = 7
WINDOW_NS = 3
FILTER_STOP_NS = 16
FILTER_WINDOW_NS = 8
PROBE_V = 0.05
CHARGE_VCTL = 0.85
CHARGE_STEP_V = 0.04
CHARGE_BEFORE_NS = (2, 6)
CHARGE_AFTER_NS = (8, 13)
OPTIONS = "method=trap gminsteps=0 bypass=1"
DRIVE_GHZ = (3.80, 4.20)  # the ilfd lock rows' span, 3.85 to 4.15 GHz, and 50 MHz each side
MINUTES = 15

# pump reference input
LOADS = """
.subckt pump_input in vss
XM in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_input
"""

DUT = "XDUT vddv 0 vctl b0 b1 b2 b3 ibias outp outn vco"

# vctl from a source through 1 kohm, or through R3 and C3 of the lpf cell
DIRECT = """VCTL vctl_base 0 0.85
VSTEP vctl_src vctl_base pwl(0 0 1 0)
RCTL vctl_src vctl_in 1k
VMETER vctl_in vctl 0"""
FILTER = """VCP cp_base 0 0.85
VSTEP cp cp_base pwl(0 0 1 0)
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}
XLPF vdd 0 cp vctl_lpf hold holdb vmid lpf
VMETER vctl_lpf vctl 0"""

TERMINALS = {"sky130_fd_pr__nfet_01v8": "dgsb", "sky130_fd_pr__nfet_01v8_lvt": "dgsb", "sky130_fd_pr__pfet_01v8": "dgsb",
             "sky130_fd_pr__res_high_po": ("r0", "r1", "b"), "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
             "sky130_fd_pr__model__parasitic__diode_pd2nw": "ac"}


# DEVICES AND THEIR TERMINALS

def subckt_devices(text, cell):
    """Devices of one subcircuit as (name, model, nodes), with its port list."""
    ports, devices, inside = None, [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            model, nodes = names[-1], names[:-1]
            if model not in TERMINALS or len(nodes) != len(TERMINALS[model]):
                raise ValueError(f"{words[0]}: unknown device {model} with {len(nodes)} nodes")
            devices.append((words[0], model, nodes))
        elif inside and keyword[0] in "rcl":
            devices.append((words[0], keyword[0], words[1:3]))
        elif inside:
            raise ValueError(f"{cell}: no terminal list for {words[0]}")
    if ports is None or not devices:
        raise ValueError(f"no subcircuit {cell} with devices")
    return ports, devices


def terminal_nets(ports, devices, instance_nodes, instance):
    """Bench net of every node the devices use: ports by position, inner nodes by path."""
    if len(ports) != len(instance_nodes):
        raise ValueError(f"{instance} has {len(instance_nodes)} nodes for {len(ports)} ports")
    nets = dict(zip(ports, instance_nodes))
    for _, _, nodes in devices:
        for node in nodes:
            nets.setdefault(node, f"{instance}.{node}")
    return nets


def max_terminal_voltage(devices, voltage):
    """Largest |v(a) - v(b)| over every pair of terminals of every device.

    voltage(node) gives the node's waveform. Returns (volts, device, node a, node b).
    """
    worst = (-1.0, None, None, None)
    for name, _, nodes in devices:
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                a, b = nodes[first], nodes[second]
                if a == b:
                    continue
                across = float(np.max(np.abs(voltage(a) - voltage(b))))
                if across > worst[0]:
                    worst = (across, name, a, b)
    if worst[1] is None:
        raise ValueError("no device has two distinct terminals")
    return worst


# RIPPLE AND CHARGE AT VCTL

def harmonic_amplitude(t, v, tank, harmonic):
    """Amplitude of v at a harmonic of the tank, over the whole tank cycles of the record."""
    edges = measure.edge_times(t, tank, 0.0)
    if len(edges) < 4:
        raise ValueError(f"only {len(edges)} tank cycles in the record")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    inside = (t >= edges[0]) & (t <= edges[-1])
    phasor = np.trapezoid(v[inside] * np.exp(-2j * np.pi * harmonic * frequency * t[inside]), t[inside])
    return float(2 * abs(phasor) / (t[inside][-1] - t[inside][0]))


def cycle_mean(t, v, tank, start, stop):
    """Mean of v over the whole tank cycles between start and stop."""
    edges = measure.edge_times(t, tank, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise ValueError(f"only {len(edges)} tank cycles between {start:.3e} and {stop:.3e} s")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    return float((np.interp(edges[-1], t, area) - np.interp(edges[0], t, area)) / (edges[-1] - edges[0]))


def charge(t, i):
    return np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))


def step_capacitance(stepped, flat, step, before, after):
    """dQ/dV from a stepped run and an unstepped twin, each given as (t, current, tank).

    The charge is averaged over whole tank cycles in the window before the step and in the
    window after it. The twin's charge over the same windows takes out the start-up drift of
    the gate and switch bias networks.
    """
    if step == 0:
        raise ValueError("step must not be zero")
    if not before[0] < before[1] < after[0] < after[1]:
        raise ValueError("the window before the step must end before the window after it")
    moved = []
    for t, i, tank in (stepped, flat):
        if before[0] < t[0] or after[1] > t[-1]:
            raise ValueError("a charge window lies outside the record")
        q = charge(t, i)
        moved.append(cycle_mean(t, q, tank, *after) - cycle_mean(t, q, tank, *before))
    return (moved[0] - moved[1]) / step


# DECKS

def bench_body(corner, drive):
    # A 100 ps current pulse into one side of each tank starts it. An .ic across a coil
    # forces amperes through it at the operating point, which the coupled ILFD coil cannot solve.
    vdd = corner.vdd
    lines = [LOADS,
             f"VDD vdd 0 {vdd}",
             f"VDDV vddv 0 {vdd}",
             f"VDDI vddi 0 {vdd}",
             f"VEN en 0 {vdd}",
             drive.format(vdd=vdd),
             "XBIAS vdd 0 en icp_ref ibias vinj vbp vmid bias",
             "XPUMP icp_ref 0 pump_input"]
    for bit in range(4):
        lines += [f"VB{bit} b{bit}_src 0 0", f"RB{bit} b{bit}_src b{bit} 50", f"VI{bit} ib{bit} 0 0"]
    lines += [DUT,
              "XCOIL outp outn 0 vco_coil",
              "XILFD vddi 0 outp outn ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
              "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
              "IKICK 0 outp pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)",
              "IKICKI 0 ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)"]
    return "\n".join(lines)


def code_lines(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"alter VB{bit} dc = {level}", f"alter VI{bit} dc = {level}"]
    return lines


def simulate(corner, name, drive, runs, vectors, stop_ns=STOP_NS, start_ns=STOP_NS - WINDOW_NS):
    """Runs (label, control lines) in one deck; returns {label: (t, {vector: column})}."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("run_*.txt"):
        old.unlink()
    # Each run starts from reset, because a later operating point on the coupled ILFD coil
    # starts from the last run's state and lands on a false solution. The alter lines follow it.
    control = ["set wr_vecnames"]
    for label, lines in runs:
        control += ["reset", f"save {' '.join(vectors)}", *lines]
        control.append(f"tran {STEP} {stop_ns}n {start_ns}n {STEP}")
        control.append(f"wrdata {folder / f'run_{label}.txt'} {' '.join(vectors)}")
        control.append("destroy all")
    run_deck(corner, name, bench_body(corner, drive), control, MINUTES, options=OPTIONS)

    found = {}
    for label, _ in runs:
        path = folder / f"run_{label}.txt"
        if not path.exists():
            raise SimulationError(f"ngspice wrote no data for {name} run {label}")
        t, columns = measure.read_wrdata(path)
        keep = np.concatenate(([True], np.diff(t) > 0))
        found[label] = t[keep], {vector: column[keep] for vector, column in zip(vectors, columns)}
    return found


def least_drive(runs, band=DRIVE_GHZ):
    """Smallest tank swing over the runs whose frequency lies in band, as the ILFD bench measures its output.

    runs maps a label to (t, {vector: column}) with v(outp) and v(outn). The swing is one
    side's peak, a quarter of the differential peak to peak, the least over any 2 ns of the
    run. Returns (swing, common mode, frequency in GHz, label) of the run with the least.
    """
    least = None
    for label, (t, v) in runs.items():
        tank = v["v(outp)"] - v["v(outn)"]
        edges = measure.edge_times(t, tank, 0.0)
        if len(edges) < 4:
            raise ValueError(f"run {label} holds {len(edges)} tank edges")
        fin = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9
        if not band[0] <= fin <= band[1]:
            continue
        swing = output_swing(t, tank, edges)
        if least is None or swing < least[0]:
            middle = 0.5 * (v["v(outp)"] + v["v(outn)"])
            least = (swing, float(np.mean(middle[t >= edges[0]])), fin, label)
    if least is None:
        raise ValueError(f"no run lies between {band[0]} and {band[1]} GHz")
    return least


def frequency_ghz(run):
    t, v = run
    return measure.frequency(t, v["v(outp)"] - v["v(outn)"], 0.0) / 1e9


def sweep_label(code, vctl):
    return f"{code}_{vctl:.3f}"


# MAIN

def main():
    corner = corner_from_environment()
    vdd = corner.vdd
    ports, devices = subckt_devices(Path(corner.netlist).read_text(), "vco")
    nets = terminal_nets(ports, devices, DUT.split()[1:-1], "xdut")
    probed = sorted({net for net in nets.values() if net != "0"})
    vectors = [f"v({net})" for net in probed] + ["i(vddv)"]

    def sweep(name, drive, points, **window):
        runs = [(sweep_label(code, vctl), code_lines(code, vdd) + [f"alter VCTL dc = {vctl}"])
                for code, vctl in points]
        return simulate(corner, name, drive, runs, vectors, **window)

    # ALL BANDS
    bands = sweep("bands", DIRECT, [(code, vctl) for code in CODES for vctl in VCTL])
    table = np.array([[frequency_ghz(bands[sweep_label(code, vctl)]) for vctl in VCTL] for code in CODES])

    ranges = [tuple(row) for row in table]
    low, high = measure.band_coverage(ranges, TARGET_GHZ)
    overlap = measure.band_overlap_pct(ranges, *SPAN_GHZ)
    nearest = int(np.argmin(np.abs(table[:, 1] - TARGET_GHZ)))
    reach = float(np.min(np.abs(np.diff(table, axis=1)))) * 1e3

    # LOCAL GAIN OF THE NEAREST BAND
    row = table[nearest]
    if not (np.all(np.diff(row) > 0) or np.all(np.diff(row) < 0)):
        raise ValueError(f"band {nearest} is not monotonic in vctl")
    if not min(row) <= TARGET_GHZ <= max(row):
        raise ValueError(f"band {nearest} does not reach {TARGET_GHZ} GHz")
    estimate = float(np.polyval(np.polyfit(row, VCTL, 2), TARGET_GHZ))
    probes = (0.80, 0.90, round(estimate - PROBE_V, 3), round(estimate + PROBE_V, 3))
    local = sweep("nearest", DIRECT, [(nearest, vctl) for vctl in probes])
    f_local = [frequency_ghz(local[sweep_label(nearest, vctl)]) for vctl in probes]
    kvco = (f_local[1] - f_local[0]) / (probes[1] - probes[0]) * 1e3
    kvco_lock = (f_local[3] - f_local[2]) / (probes[3] - probes[2]) * 1e3
    vctl_target = estimate + (TARGET_GHZ - (f_local[2] + f_local[3]) / 2) / kvco_lock * 1e3
    t, v = bands[sweep_label(nearest, 0.85)]
    power = measure.average_power(t, v["i(vddv)"], vdd) * 1e3

    # CHARGE AT VCTL
    # vctl steps by CHARGE_STEP_V around CHARGE_VCTL with the tank running. The window after
    # the step ends 7 ns later, because in these transients the varactor model draws a DC
    # current at vctl that drifts over tens of ns, and a longer window would count it as charge.
    level = CHARGE_VCTL - CHARGE_STEP_V / 2
    at = CHARGE_BEFORE_NS[1]
    charge_runs = [("flat", code_lines(nearest, vdd) + [f"alter VCTL dc = {level}"]),
                   ("stepped", code_lines(nearest, vdd) + [f"alter VCTL dc = {level}",
                                f"alter @vstep[pwl] = [ 0 0 {at}n 0 {at + 0.1}n {CHARGE_STEP_V} ]"])]
    charged = simulate(corner, "charge", DIRECT, charge_runs, ["v(outp)", "v(outn)", "i(vmeter)"],
                       stop_ns=CHARGE_AFTER_NS[1], start_ns=0)
    records = [(t, v["i(vmeter)"], v["v(outp)"] - v["v(outn)"]) for t, v in (charged["stepped"], charged["flat"])]
    capacitance = step_capacitance(*records, CHARGE_STEP_V, [edge * 1e-9 for edge in CHARGE_BEFORE_NS],
                                   [edge * 1e-9 for edge in CHARGE_AFTER_NS])

    # THROUGH THE FILTER'S OUTPUT NETWORK
    # The start-up charge of the varactors settles through R3 for several ns, so Kvco is taken
    # against the mean vctl at the VCO over the window, not the source.
    lock_points = (round(vctl_target - PROBE_V, 3), round(vctl_target, 3), round(vctl_target + PROBE_V, 3))
    lock_runs = [(sweep_label(nearest, vctl), code_lines(nearest, vdd) + [f"alter VCP dc = {vctl}"])
                 for vctl in lock_points]
    filtered = simulate(corner, "filter", FILTER, lock_runs, vectors, stop_ns=FILTER_STOP_NS,
                        start_ns=FILTER_STOP_NS - FILTER_WINDOW_NS)
    f_filtered, v_filtered = [], []
    for vctl in lock_points:
        t, v = filtered[sweep_label(nearest, vctl)]
        tank = v["v(outp)"] - v["v(outn)"]
        f_filtered.append(frequency_ghz((t, v)))
        v_filtered.append(cycle_mean(t, v["v(vctl)"], tank, t[0], t[-1]))
    kvco_filtered = (f_filtered[2] - f_filtered[0]) / (v_filtered[2] - v_filtered[0]) * 1e3
    t, v = filtered[sweep_label(nearest, lock_points[1])]
    ripple = harmonic_amplitude(t, v["v(vctl)"], v["v(outp)"] - v["v(outn)"], 2) * 1e3

    # LEAST DRIVE FOR THE ILFD
    # Runs after start-up only, as for the device voltages below
    drives = {}
    for deck, runs in (("bands", bands), ("nearest", local), ("filter", filtered)):
        drives.update({f"{deck} {label}": run for label, run in runs.items()})
    drive = least_drive(drives)

    # DEVICE VOLTAGES
    # Every band at both vctl ends and mid range, the local probes and the filter runs, all
    # taken after start-up. The charge runs hold their start-up and are left out.
    worst = (-1.0,)
    for deck, runs in (("bands", bands), ("nearest", local), ("filter", filtered)):
        for label, (_, v) in runs.items():
            def voltage(node, v=v):
                net = nets[node]
                return 0.0 if net == "0" else v[f"v({net})"]
            found = max_terminal_voltage(devices, voltage)
            if found[0] > worst[0]:
                code, vctl = label.split("_")
                worst = (*found, f"band {code} at vctl {vctl} V in the {deck} runs")

    # REPORT
    np.savetxt(corner.folder / "bands.txt", np.column_stack([np.arange(16), table]), fmt="%2d %.4f %.4f %.4f",
               header="code  f(0.45 V)  f(0.85 V)  f(1.25 V) in GHz")
    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"band_nearest = {nearest}")
    print(f"f_mid_ghz = {table[nearest, 1]:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"vctl_4ghz_v = {vctl_target:.3f}")
    print(f"kvco_lock_mhz_per_v = {kvco_lock:.1f}")
    print(f"kvco_lock_lpf_mhz_per_v = {kvco_filtered:.1f}")
    print(f"f_lock_lpf_ghz = {f_filtered[1]:.4f}")
    print(f"vctl_ripple_mv = {ripple:.1f}")
    print(f"vctl_cap_ff = {capacitance * 1e15:.0f}")
    print(f"reach_low_ghz = {table.min():.4f}")
    print(f"reach_high_ghz = {table.max():.4f}")
    print(f"band_reach_mhz = {reach:.1f}")
    print(f"power_mw = {power:.2f}")
    print(f"swing_least_v = {drive[0]:.3f}")
    print(f"common_mode_v = {drive[1]:.3f}")
    deck, label = drive[3].split()
    code, vctl = label.split("_")
    print(f"note: least swing between {DRIVE_GHZ[0]} and {DRIVE_GHZ[1]} GHz in band {code} at vctl {vctl} V "
          f"in the {deck} runs, {drive[2]:.4f} GHz", file=sys.stderr)
    print(f"max_terminal_v = {worst[0]:.3f}")
    print(f"largest terminal voltage on {worst[1]}, between {worst[2]} and {worst[3]}, {worst[4]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
