#!/usr/bin/env python3
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402
from model.ilfd_code import RESET_OFFSET, RUN_WIDTH, choose_code, slip_free_run  # noqa: E402
from model.ilfd_lock import STOP_NS, WINDOW_NS, LockError, judge, least_swing, outside  # noqa: E402

TARGET_GHZ = 4.0
SPAN_GHZ = (3.85, 4.15)
SEARCH_GHZ = (3.55, 4.45)
SINGLE_SEARCH_GHZ = (3.70, 4.30)
SINGLE_STEP_GHZ = 0.1  # each injection device alone: steps and resolution, to hold the core mode's time
OUTWARD_GHZ = 0.1   # a run aimed at the span's edge may land up to half of this beyond it
RESOLUTION_GHZ = 0.01  # the ss low end is a swing edge within 20 MHz of the 3.85 GHz limit
BISECT_RUNS = 6   # 300 MHz from the span's edge to the search's bound, halved to under 10 MHz
TOLERANCE_GHZ = 0.01
STEP = "5p"
RETRY_STEP = "4p"
TRIAL_OPTIONS = "method=trap klu reltol=2e-3"  # the model's band runs' options
GEAR_OPTIONS = "method=gear klu reltol=2e-3"
RUN_MINUTES = 5
RC_RUN_MINUTES = 60  # a core extracted with resistance runs some ten times slower
WALK_LIMIT = 16
START_CODE = 7
MODES = ("full", "lock", "core", "single", "point")

# CORE ALONE
# The drive on injp and injn is the VCO's least swing between 3.80 and 4.20 GHz, the lock rows'
# span and 50 MHz each side (swing_least_v, one side's peak as output_swing() takes it), less
# 10 %, at that run's common mode (common_mode_v). The figures come from `signoff sim
# signoff/escort.toml vco --corner C --samples 0` on the tree of 7d81ecd (the VCO's
# fixed MIMs at 21.29 um, the redrawn ILFD core and its 29.6 um injection devices extracted):
# 0.678 V at tt (band 9, vctl 0.45 V), 0.518 V at ss (band 7, 0.45 V) and 0.804 V at ff (band 12,
# 0.45 V). Each corner keeps its own figure, because the VCO that drives the core sits on the same
# die at the same corner. The margin covers the VCO's slow decay after the vco bench's 7 ns runs
# and the harmonics that a sine leaves out.
CORE_DRIVE_V = {"tt": (0.610, 0.914), "ss": (0.466, 0.909), "ff": (0.724, 0.943)}  # peak, common mode
# The DCC's least input as the full bench measures it, clean-clone CI run of 3fabffc
CORE_LEAST_SWING_V = {"tt": 0.060, "ss": 0.100, "ff": 0.030}
# vbp: the bias cell's diode XM8 at the 40 uA that its NMOS mirror XM7 sinks
BIAS_DIODE = "sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
BIAS_CURRENT_A = 40e-6
# vinj: the bias cell's follower output at each corner, the hold bench's vinj_v (`signoff sim
# signoff/escort.toml hold --corner C --samples 0` on the bias cell that this table was written with)
CORE_VINJ_V = {"tt": 1.456, "ss": 1.434, "ff": 1.458}
# Each output carries the dcc's input network; the divider hangs on divclk, behind the dcc.
# Cwire_inp 20 fF, plus XCa (2.0 fF/um2 over 11.45 um squared, 262 fF) in series with na:
#   XM3 and XM4 gates at 2/3 of Cox W Leff (8.2 and 8.3 fF/um2)        4.8 fF
#   their gate overlaps to the rails                                     0.75 fF
#   their gate overlaps to pa, times 5 for the stage's gain of 4        3.7 fF
#   half of XRfa's body (0.106 fF/um2, 0.35 by 102 um)                 1.9 fF
#   drains and drain overlaps of XM36 and XM37                          1.5 fF
# 12.7 fF, 12.1 fF in series with XCa, 32 fF in all. An .ac run of the dcc cell alone at 2 GHz
# and tt reads 27.8 fF.
LOAD_F = 32e-15

# pump reference input
LOADS = """
.subckt pump_input in vss
XM in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_input
"""

# Bench nets on the ports of the two cells whose devices the voltage row covers
PORTS = {
    "ilfd": ("xilfd", ["vddi", "0", "vco_p", "vco_n", "ib0", "ib1", "ib2", "ib3", "vinj", "vbp", "ilfd_p",
                       "ilfd_n", "tapp", "tapn", "ct"]),
    "vco": ("xvco", ["vdd", "0", "vctl", "vb0", "vb1", "vb2", "vb3", "ivco_ref", "vco_p", "vco_n"]),
}
NODES = ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_q", "i(vddi)"]


class BenchError(RuntimeError):
    pass


# NETLIST

def subckt_lines(text, cell):
    inside = False
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            ports = words[2:]
            if inside:
                yield number, "ports", ports
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            yield number, "line", words


def base(net):
    """The net that a piece of an extraction with resistance (NET__piece) belongs to."""
    return net.split("__")[0]


def injection_devices(text):
    """Injection devices of the ilfd as {"a": [(line, words)], "b": [...]}.

    They are found by their channel nodes, outp-outn for the tank injection (a)
    and tapp-tapn for the tap injection (b), so the layout's device names do
    not matter.
    """
    found = {"a": [], "b": []}
    for number, kind, words in subckt_lines(text, "ilfd"):
        if kind == "line" and words[0].upper().startswith("X") and len(words) > 5 and "nfet" in words[5]:
            channel = {base(words[1]), base(words[3])}
            if channel == {"outp", "outn"}:
                found["a"].append((number, words))
            elif channel == {"tapp", "tapn"}:
                found["b"].append((number, words))
    for side, devices in found.items():
        if not devices:
            raise BenchError(f"no injection device {side} found in the ilfd netlist")
    return found


def capacitors(text, cell="ilfd"):
    """Capacitors of a cell as (line, words, kind), kind "mim" for the kit's MIM and "wire" for a bare C."""
    for number, kind, words in subckt_lines(text, cell):
        if kind != "line" or len(words) < 4:
            continue
        if words[0].upper().startswith("X") and "cap_mim" in words[3]:
            yield number, words, "mim"
        elif words[0].upper().startswith("C"):
            yield number, words, "wire"


def injection_variant(text, keep):
    """Copy of the netlist in which only the kept injection device is driven.

    The other device keeps its gate at vinj through its own resistor, so it still loads the
    tank in triode; only its coupling MIM from injp is moved to vss. The extracted wiring
    capacitance between injp and that gate, mostly the MIM's plate overlap, moves with it.
    """
    other = "b" if keep == "a" else "a"
    gates = {base(words[2]) for _, words in injection_devices(text)[other]}
    if len(gates) != 1:
        raise BenchError(f"injection device {other} has gates on {sorted(gates)}, expected one net")
    gate = gates.pop()
    lines = text.splitlines()
    couplings = []
    for number, words, kind in capacitors(text):
        if {base(words[1]), base(words[2])} != {"injp", gate}:
            continue
        lines[number] = " ".join(["vss" if base(word) == "injp" and index in (1, 2) else word
                                  for index, word in enumerate(words)])
        if kind == "mim":
            couplings.append(words[0])
    if len(couplings) != 1:
        raise BenchError(f"{len(couplings)} MIMs between injp and {gate}, the gate of injection device {other}, "
                         f"expected one")
    return "\n".join(lines) + "\n"


def scale_fixed_caps(text, scale):
    """Copy of the netlist with the fixed tank MIMs, those across outp and outn, scaled in capacitance.

    Width and length each take the square root of the scale.
    """
    if not scale > 0:
        raise BenchError(f"capacitance scale {scale} is not positive")
    root = float(np.sqrt(scale))
    lines = text.splitlines()
    found = 0
    for number, words, kind in capacitors(text):
        if kind != "mim" or {base(words[1]), base(words[2])} != {"outp", "outn"}:
            continue
        sized = []
        for word in words:
            key, _, value = word.partition("=")
            if key.lower() in ("w", "l") and value:
                word = f"{key}={float(value) * root:.6g}"
            sized.append(word)
        if sized == words:
            raise BenchError(f"fixed MIM {words[0]} has no w and l")
        lines[number] = " ".join(sized)
        found += 1
    if not found:
        raise BenchError("no MIM across outp and outn found in the ilfd netlist")
    return "\n".join(lines) + "\n"


def device_terminals(text, cell):
    """Terminal nets of every transistor and diode of a cell, as bench net names."""
    instance, nets = PORTS[cell]
    ports = None
    devices = []
    for _, kind, words in subckt_lines(text, cell):
        if kind == "ports":
            ports = dict(zip(words, nets))
            continue
        if not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
        count = words.index(model) - 1 if model else 0
        if "fet" in model or "diode" in model:
            # a piece of a port's net is read at the port
            terminals = [ports.get(base(net), f"{instance}.{net}") for net in words[1:1 + count]]
            devices.append((f"{cell} {words[0]}", terminals))
    if ports is None or not devices:
        raise BenchError(f"no devices of {cell} found in the netlist")
    return devices


def coil_inside_vco(text):
    return any(kind == "line" and words[0].upper().startswith("X") and "vco_coil" in words[1:]
               for _, kind, words in subckt_lines(text, "vco"))


# DECK

def deck(vdd, vco_code, ilfd_code, vctl, vco_coil):
    lines = [
        LOADS,
        f"VDD vdd 0 {vdd}",
        f"VDDI vddi 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VCTL vctl_src 0 {vctl}",
        "RCTL vctl_src vctl 1k",
        "XBIAS vdd 0 en icp_ref ivco_ref vinj vbp vmid bias",
        "XPUMP icp_ref 0 pump_input",
        spice.code_sources("vb", vco_code, vdd),
        spice.code_sources("ib", ilfd_code, vdd),
        "XVCO vdd 0 vctl vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco",
        "XVCOIL vco_p vco_n 0 vco_coil" if vco_coil else "",
        "XILFD vddi 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
        "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
        "XDCC vdd 0 ilfd_p ilfd_n en clk2g clk2gb divclk dcc",
        "XDIV vdd 0 divclk div_q div_qb div2_tspc",
        "XSERP vdd 0 clk2g serp serializer_input",
        "XSERN vdd 0 clk2gb sern serializer_input",
        ".subckt serializer_input vdd vss in y",
        "XMp y in vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58",
        "XMn y in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58",
        ".ends serializer_input",
        # Both tanks start from 200 mV, near the ILFD's locked swing: the range is that of a running
        # ILFD whose input moves, as after calibration. The model's band runs start the same way; a
        # start from rest is the coldstart bench's start run, and the VCO's own start is the vco bench's.
        ".ic v(vco_p)=1.0 v(vco_n)=0.8 v(ilfd_p)=0.9 v(ilfd_n)=0.7 v(divclk)=0 v(div_q)=0",
    ]
    return "\n".join(lines)


def core_deck(vdd, ilfd_code, fin_ghz, drive, vinj):
    peak, middle = drive
    lines = [
        f"VDD vdd 0 {vdd}",
        f"VDDI vddi 0 {vdd}",
        # bias sources standing in for the bias cell's outputs
        f"XMBP vbp vbp vdd vdd {BIAS_DIODE}",
        f"IBP vbp 0 {BIAS_CURRENT_A}",
        f"VINJ vinj 0 {vinj:.4f}",
        spice.code_sources("ib", ilfd_code, vdd),
        # the VCO's two phases
        f"VINP injp 0 SIN({middle} {peak} {fin_ghz * 1e9:.6e} 0 0 0)",
        f"VINN injn 0 SIN({middle} {peak} {fin_ghz * 1e9:.6e} 0 0 180)",
        "XILFD vddi 0 injp injn ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
        "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
        f"CDCCP ilfd_p 0 {LOAD_F:.3e}",
        f"CDCCN ilfd_n 0 {LOAD_F:.3e}",
        # the full bench's 200 mV start
        ".ic v(ilfd_p)=0.9 v(ilfd_n)=0.7",
    ]
    return "\n".join(lines)


def settled_transient(corner, name, body, vectors, minutes=RUN_MINUTES):
    """One trial's transient, tried again with a finer step and then with gear when trap stalls.

    Trap now and then stalls near a bank switch; gear damps the ringing that stalls it.
    """
    for step, options in ((STEP, TRIAL_OPTIONS), (RETRY_STEP, TRIAL_OPTIONS), (STEP, GEAR_OPTIONS)):
        try:
            t, columns = spice.transient(corner, name, body, vectors, STOP_NS * 1e-9, step=step,
                                         start=(STOP_NS - WINDOW_NS - 1) * 1e-9, minutes=minutes,
                                         options=options)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or options == GEAR_OPTIONS:
                raise
            print(f"note: {name} stalled at {step} with {options}, run again", file=sys.stderr)
    (corner.folder / f"{name}.txt").unlink()
    return t, columns


class Runner:
    def __init__(self, corner, netlists, terminals, min_swing, vco_coil=True):
        self.corner = corner
        self.netlists = netlists
        self.terminals = terminals
        self.vco_coil = vco_coil
        self.min_swing = min_swing
        self.minutes = RUN_MINUTES
        self.count = 0
        nets = {net for _, nets in terminals for net in nets}
        self.probes = sorted(net for net in nets if self.constant(net, 0, 0) is None and net not in NODES)

    def constant(self, net, vco_code, ilfd_code):
        vdd = self.corner.vdd
        fixed = {"0": 0.0, "vdd": vdd, "vddi": vdd}
        for bit in range(4):
            fixed[f"vb{bit}"] = vdd if vco_code >> bit & 1 else 0.0
            fixed[f"ib{bit}"] = vdd if ilfd_code >> bit & 1 else 0.0
        return fixed.get(net)

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.count += 1
        name = f"run{self.count:03d}"
        corner = dataclasses.replace(self.corner, netlist=self.netlists[variant])
        vectors = [f"v({net})" if not net.startswith("i(") else net for net in NODES + self.probes]
        body = deck(corner.vdd, vco_code, ilfd_code, vctl, self.vco_coil)
        t, columns = settled_transient(corner, name, body, vectors, self.minutes)
        nodes = dict(zip(NODES + self.probes, columns))
        for _, nets in self.terminals:
            for net in nets:
                if net not in nodes:
                    nodes[net] = np.full_like(t, self.constant(net, vco_code, ilfd_code))
        result = judge(t, nodes, corner.vdd, self.min_swing)
        result["stress"], result["stress_at"] = terminal_stress(t, nodes, self.terminals)
        print(f"{name} {variant} vco {vco_code} vctl {vctl:.3f} ilfd {ilfd_code}: input {result['fin']:.4f} GHz, "
              f"slips {result['slips']}, drift {result['drift']:.3f}, swing {result['swing']:.3f} V, "
              f"{'locked' if result['locked'] else 'not locked'}", file=sys.stderr, flush=True)
        return result


class CoreRunner:
    """Trials of the ILFD core and its coil alone, driven by a sine, judged without the divider."""

    def __init__(self, corner, drive, min_swing, vinj, netlists=None):
        self.corner = corner
        self.drive = drive
        self.vinj = vinj
        self.min_swing = min_swing
        self.netlists = netlists or {"both": corner.netlist}
        self.minutes = RUN_MINUTES
        self.count = 0

    def run(self, ilfd_code, fin_ghz, variant="both"):
        self.count += 1
        name = f"core{self.count:03d}"
        corner = dataclasses.replace(self.corner, netlist=self.netlists[variant])
        body = core_deck(corner.vdd, ilfd_code, fin_ghz, self.drive, self.vinj)
        t, columns = settled_transient(corner, name, body, ["v(injp)", "v(injn)", "v(ilfd_p)", "v(ilfd_n)"])
        nodes = dict(zip(["vco_p", "vco_n", "ilfd_p", "ilfd_n"], columns))
        result = judge(t, nodes, corner.vdd, self.min_swing, divider=False)
        print(f"{name} {variant} ilfd {ilfd_code} at {fin_ghz:.4f} GHz: input {result['fin']:.4f} GHz, "
              f"slips {result['slips']}, "
              f"drift {result['drift']:.3f}, swing {result['swing']:.3f} V, "
              f"{'locked' if result['locked'] else 'not locked'}", file=sys.stderr, flush=True)
        return result


# DEVICE VOLTAGES

def terminal_stress(t, nodes, terminals):
    """Largest voltage across any two terminals of any listed device over the window."""
    keep = t >= t[-1] - WINDOW_NS * 1e-9
    worst, where = 0.0, ""
    for device, nets in terminals:
        for i, first in enumerate(nets):
            for second in nets[i + 1:]:
                value = float(np.max(np.abs(nodes[first][keep] - nodes[second][keep])))
                if value > worst:
                    worst, where = value, f"{device} {first}-{second}"
    return worst, where


# VCO TUNING

class Tuning:
    """Frequency of the VCO against band code and vctl, learnt from every run."""

    # Kvco starts at 150 MHz/V, and its sign is learnt like its size.
    def __init__(self, step_ghz=-0.047, gain_ghz_per_v=0.15):
        self.samples = []
        self.step = step_ghz
        self.gain = gain_ghz_per_v

    def add(self, code, vctl, fin):
        self.samples.append((code, vctl, fin))
        slopes = [(f1 - f0) / (v1 - v0) for c0, v0, f0 in self.samples for c1, v1, f1 in self.samples
                  if c0 == c1 and v1 - v0 > 0.01]
        if slopes:
            gain = float(np.median(slopes))
            self.gain = gain if abs(gain) >= 0.02 else np.copysign(0.02, gain)
        centres = self.centres()
        if len(centres) >= 2:
            codes = np.array(sorted(centres))
            self.step = min(float(np.polyfit(codes, [centres[c] for c in codes], 1)[0]), -0.005)

    def centres(self):
        found = {}
        for code, vctl, fin in self.samples:
            found.setdefault(code, []).append(fin - self.gain * (vctl - 0.85))
        return {code: float(np.mean(values)) for code, values in found.items()}

    def predict(self, code, vctl):
        centres = self.centres()
        near = min(centres, key=lambda c: abs(c - code))
        return centres[near] + self.step * (code - near) + self.gain * (vctl - 0.85)

    def furthest(self, direction):
        """The band and vctl that the model puts furthest out in direction."""
        return max(((code, vctl) for code in range(16) for vctl in (0.45, 1.25)),
                   key=lambda point: direction * self.predict(*point))

    def setting(self, target):
        best = None
        for code in range(16):
            vctl = 0.85 + (target - self.predict(code, 0.85)) / self.gain
            if 0.45 <= vctl <= 1.25 and (best is None or abs(vctl - 0.85) < abs(best[1] - 0.85)):
                best = (code, round(vctl, 4))
        if best is None:
            raise BenchError(f"the VCO cannot reach {target:.3f} GHz between vctl 0.45 and 1.25 V")
        return best


def drive(runner, tuning, variant, ilfd_code, target, within, tries=3, beyond=0.0):
    """Run at the VCO setting nearest target, moving vctl until the input is within the tolerance.

    With beyond set, a run that overshoots the target by up to that much in the
    direction of its sign is taken as well.
    """
    code, vctl = tuning.setting(target)
    for _ in range(tries):
        result = runner.run(variant, code, ilfd_code, vctl)
        tuning.add(code, vctl, result["fin"])
        miss = result["fin"] - target
        if abs(miss) <= within or (beyond and 0 <= np.sign(beyond) * miss <= abs(beyond)):
            return result
        vctl = round(vctl + (target - result["fin"]) / tuning.gain, 4)
        if not 0.45 <= vctl <= 1.25:
            code, vctl = tuning.setting(target)
    raise BenchError(f"the VCO did not reach {target:.3f} GHz (got {result['fin']:.4f})")


# LOCK RANGE

def end_search(aim, probe, ilfd_code, centre, direction, first, resolution, search, furthest=None):
    """Furthest locked input from the centre run in one direction, to within resolution, in GHz.

    aim(target) returns a run near target, or raises BenchError where the drive cannot
    reach it; probe(target) returns one run aimed at target wherever it lands, and may raise
    in the same way, when furthest() gives the run the drive takes furthest out instead. The
    search reaches first (the span's edge, which must be reached), then tries the search's
    bound, and bisects between the last locked and the first unlocked input; a bisection step that
    probe cannot set ends the bisection there. Every run counts
    at the frequency it reached, so a run that misses its target still moves an end. Returns
    the end, whether it is a lock edge (a run beyond it slipped) rather than the search's bound
    or the drive's reach, and the swing of the locked run at the end.
    """
    edge = SPAN_GHZ[0] if direction < 0 else SPAN_GHZ[1]
    limit = search[0] if direction < 0 else search[1]
    good, swing = centre["fin"], centre["swing"]
    bad = None

    def take(result):
        nonlocal good, swing, bad
        fin = result["fin"]
        if result["locked"]:
            if direction * (fin - good) > 0:
                good, swing = fin, result["swing"]
            return
        if direction * (fin - good) <= 0:
            raise BenchError(f"code {ilfd_code} slips at {fin:.4f} GHz inside its locked range")
        if bad is None or direction * (bad - fin) > 0:
            bad = fin

    try:
        take(aim(first))
    except BenchError:
        if direction * (first - edge) <= 1e-9:
            raise
        print(f"note: the VCO does not reach {first:.3f} GHz, so the search ends there", file=sys.stderr)
        return good, False, swing
    if bad is None and direction * (limit - good) > resolution:
        try:
            result = probe(limit)
        except BenchError:
            if furthest is None:
                raise
            print(f"note: the tuning learnt so far puts {limit:.3f} GHz beyond the VCO's reach, so the search "
                  "tries its furthest setting", file=sys.stderr)
            result = furthest()
        take(result)
    for _ in range(BISECT_RUNS):
        if bad is None or abs(bad - good) <= resolution:
            break
        target = 0.5 * (good + bad)
        try:
            result = probe(target)
        except BenchError:
            # The end then stays at the last locked run, which a run beyond it bounds
            print(f"note: the tuning learnt so far sets no band to {target:.3f} GHz, so the end stays at the last "
                  f"locked input, {good:.4f} GHz, {abs(bad - good) * 1e3:.0f} MHz short of the first unlocked one",
                  file=sys.stderr)
            break
        take(result)
    return good, bad is not None, swing


def lock_end(runner, tuning, variant, ilfd_code, centre, direction, first, step, resolution, search=SEARCH_GHZ):
    """end_search with the VCO as the drive, tuned by band and vctl; a run at the span's edge may
    overshoot it outward by half of step."""
    def aim(target):
        return drive(runner, tuning, variant, ilfd_code, target, TOLERANCE_GHZ, beyond=direction * 0.5 * step)

    def run(code, vctl):
        result = runner.run(variant, code, ilfd_code, vctl)
        tuning.add(code, vctl, result["fin"])
        return result

    def probe(target):
        return run(*tuning.setting(target))

    def furthest():
        return run(*tuning.furthest(direction))

    return end_search(aim, probe, ilfd_code, centre, direction, first, resolution, search, furthest)


def lock_range(runner, tuning, variant, ilfd_code, centre, first, step, resolution, search=SEARCH_GHZ):
    """Both ends as ((low, edge, swing), (high, edge, swing)), or None when the centre does not lock."""
    if not centre["locked"]:
        return None
    return tuple(lock_end(runner, tuning, variant, ilfd_code, centre, direction, start, step, resolution, search)
                 for direction, start in zip((-1, 1), first))


def core_range(runner, ilfd_code, centre):
    """Both ends of the core's range under the sine, which lands on every frequency it is set to."""
    def trial(target):
        return runner.run(ilfd_code, target)

    if not centre["locked"]:
        raise BenchError(f"the chosen code {ilfd_code} does not lock at {TARGET_GHZ} GHz")
    return tuple(end_search(trial, trial, ilfd_code, centre, direction, start, RESOLUTION_GHZ, SEARCH_GHZ)
                 for direction, start in zip((-1, 1), SPAN_GHZ))


def single_range(runner, variant, ilfd_code, centre):
    """Both ends of one injection device's range alone, to 0.1 GHz, or None where it does not lock."""
    def trial(target):
        return runner.run(ilfd_code, target, variant)

    if not centre["locked"]:
        return None
    return tuple(end_search(trial, trial, ilfd_code, centre, direction, start, SINGLE_STEP_GHZ,
                            SINGLE_SEARCH_GHZ)
                 for direction, start in zip((-1, 1), (TARGET_GHZ - SINGLE_STEP_GHZ, TARGET_GHZ + SINGLE_STEP_GHZ)))


# CODE CHOICE

def slip_free_codes(runner, code, vctl, start, results):
    """Run of slip-free codes at one VCO setting around a start code, by the shared walk."""
    def locked(ilfd_code):
        if ilfd_code not in results:
            results[ilfd_code] = runner.run("both", code, ilfd_code, vctl)
        return results[ilfd_code]["locked"]

    clean = slip_free_run(locked, start, WALK_LIMIT)
    if not clean:
        raise BenchError("no ILFD code locks at 4.0 GHz")
    return clean


def fill_codes(runner, code, vctl, clean, results, chosen):
    """Run the codes the fb step and the range need that the walk stepped over; each must lock.

    Those are the two codes at each end of the run, whose step is the one the trim meets at a
    slip edge, and the chosen code.
    """
    wanted = {clean[0], clean[-1], chosen}
    if len(clean) > 1:
        wanted |= {clean[0] + 1, clean[-1] - 1}
    for ilfd_code in sorted(wanted):
        if ilfd_code not in results:
            results[ilfd_code] = runner.run("both", code, ilfd_code, vctl)
        if not results[ilfd_code]["locked"]:
            raise BenchError(f"code {ilfd_code} slips inside the slip-free run {clean[0]} to {clean[-1]}")


def neighbour_steps(codes, phases):
    """Phase steps between codes one apart, from phases along the sorted codes that were run."""
    return [b - a for (first, a), (second, b) in zip(zip(codes, phases), zip(codes[1:], phases[1:]))
            if second - first == 1]


def past_ends(runner, code, vctl, clean, results, codes=16):
    """What the ILFD does one code past each end of the run, as {"low": ..., "high": ...}.

    A side whose end is the bank end has no such code and is left out. The
    walk has run most of these codes already.
    """
    found = {}
    for side, past in (("low", clean[0] - 1), ("high", clean[-1] + 1)):
        if not 0 <= past < codes:
            continue
        if past not in results:
            results[past] = runner.run("both", code, past, vctl)
        if results[past]["locked"]:
            raise BenchError(f"code {past} past the slip-free run {clean[0]} to {clean[-1]} locks")
        found[side] = dict(outside(results[past]), code=past)
    return found


# FB STEP

def unwrap(offsets, periods):
    """Offsets along the run made continuous, each step taken within half a period.

    An offset is known only modulo the VCO period, because the ILFD can lock
    to either of two VCO edges; a step between neighbouring codes is far
    under half a period, so the nearest copy is the right one.
    """
    if len(offsets) != len(periods) or not offsets:
        raise ValueError("one period is needed for every offset")
    phases = [float(offsets[0])]
    for index in range(1, len(offsets)):
        period = 0.5 * (periods[index] + periods[index - 1])
        step = (offsets[index] - offsets[index - 1] + 0.5 * period) % period - 0.5 * period
        phases.append(phases[-1] + step)
    return phases


def code_phases(results, clean, train="divider"):
    """Edges of one train against the VCO edges for every slip-free code, in ps, continuous along the run.

    fb follows the first divider one to one in time. The ILFD output ("out")
    leaves out the dcc, whose delay grows as the swing falls towards the
    end codes.
    """
    offsets, periods = [], []
    for ilfd_code in clean:
        edges = results[ilfd_code]["edges"]
        offsets.append(measure.edge_offset(edges["vco"], edges[train]) * 1e12)
        periods.append(1e3 / results[ilfd_code]["fin"])
    return unwrap(offsets, periods)


# MAIN

def print_choice(chosen, clean, low, high):
    """The chosen code, the slip-free run and the chosen code's lock range with its edge flags and swings."""
    print(f"code_chosen = {chosen}")
    print(f"code_low = {clean[0]}")
    print(f"code_high = {clean[-1]}")
    for side, (value, is_edge, swing) in (("low", low), ("high", high)):
        print(f"lock_{side}_ghz = {value:.4f}")
        print(f"lock_{side}_edge = {int(is_edge)}")
        print(f"lock_{side}_swing_v = {swing:.4f}")


def print_singles(single):
    """Swing at 4.0 GHz and lock range of each injection device alone."""
    for keep, (alone, ends) in single.items():
        print(f"swing_{keep}_v = {alone['swing']:.3f}")
        if ends is None:
            print(f"note: injection {keep} alone does not lock at {alone['fin']:.4f} GHz, swing "
                  f"{alone['swing'] * 1e3:.1f} mV", file=sys.stderr)
            continue
        (lo, lo_edge, _), (hi, hi_edge, _) = ends
        print(f"lock_low_{keep}_ghz = {lo:.4f}")
        print(f"lock_high_{keep}_ghz = {hi:.4f}")
        print(f"lock_low_{keep}_edge = {int(lo_edge)}")
        print(f"lock_high_{keep}_edge = {int(hi_edge)}")


def print_bounds(low, high):
    for side, (value, is_edge, swing) in (("low", low), ("high", high)):
        what = "a lock edge" if is_edge else "the search's bound, the range reaches at least this far"
        print(f"note: lock_{side}_ghz {value:.4f} is {what}, swing {swing * 1e3:.1f} mV there", file=sys.stderr)


def core(corner, netlists, single=False):
    """The core and its coil alone under the VCO's least drive: the calibrated code and its lock range,
    or with single each injection device alone, the other's gate held at vinj without drive."""
    if any(corner.name not in table for table in (CORE_DRIVE_V, CORE_LEAST_SWING_V, CORE_VINJ_V)):
        raise BenchError(f"no core drive, dcc limit or vinj for corner {corner.name}")
    drive = CORE_DRIVE_V[corner.name]
    least = CORE_LEAST_SWING_V[corner.name]
    vinj = CORE_VINJ_V[corner.name]
    print(f"note: sine of {drive[0]:.3f} V peak each side at {drive[1]:.3f} V, vinj {vinj:.3f} V, judged against "
          f"{least:.3f} V", file=sys.stderr, flush=True)
    runner = CoreRunner(corner, drive, least, vinj, netlists)

    # SLIP-FREE CODES AT 4.0 GHZ
    results = {}

    def locked(ilfd_code):
        if ilfd_code not in results:
            results[ilfd_code] = runner.run(ilfd_code, TARGET_GHZ)
        return results[ilfd_code]["locked"]

    clean = slip_free_run(locked, START_CODE, WALK_LIMIT)
    if not clean:
        raise BenchError(f"no ILFD code locks at {TARGET_GHZ} GHz")
    chosen = choose_code(clean, RUN_WIDTH)
    if not locked(chosen):
        raise BenchError(f"code {chosen} slips inside the slip-free run {clean[0]} to {clean[-1]}")

    # EACH INJECTION ALONE
    if single:
        singles = {}
        for keep in ("a", "b"):
            alone = runner.run(chosen, TARGET_GHZ, keep)
            singles[keep] = alone, single_range(runner, keep, chosen, alone)
        print(f"code_chosen = {chosen}")
        print_singles(singles)
        print(f"runs = {runner.count}")
        return 0

    # LOCK RANGE
    low, high = core_range(runner, chosen, results[chosen])
    print_choice(chosen, clean, low, high)
    print_bounds(low, high)
    print(f"swing_v = {results[chosen]['swing']:.3f}")
    print(f"runs = {runner.count}")
    return 0


def main(mode="full", scale=None, *point):
    """mode "full" measures every ILFD figure; "lock" only the chosen code and its lock range with the
    VCO's drive; "core" the same on the core and its coil alone under a sine, and "single" the lock range of
    each injection device alone there. scale multiplies the
    fixed tank MIM's capacitance. "point" runs one ILFD code (in place of scale) at one VCO code
    and vctl, for the core extracted with resistance, whose runs are too slow for a search."""
    if mode not in MODES:
        raise BenchError(f"unknown mode {mode!r}, expected one of {', '.join(MODES)}")
    corner = spice.corner_from_environment()
    text = Path(corner.netlist).read_text()
    if mode == "point":
        if scale is None or len(point) != 2:
            raise BenchError("point needs an ILFD code, a VCO code and a vctl")
        ilfd_code, vco_code, vctl = int(scale), int(point[0]), float(point[1])
        scale = None
    if scale is not None:
        scale = float(scale)
        text = scale_fixed_caps(text, scale)
        path = corner.folder / "netlist_scaled.spice"
        path.write_text(text)
        corner = dataclasses.replace(corner, netlist=str(path))
        print(f"fixed_cap_scale = {scale:.4f}")
    bodies = {base(words[4]) for devices in injection_devices(text).values() for _, words in devices}
    if len(bodies) != 1 or not bodies <= {"ct", "vss"}:
        raise BenchError(f"injection device bodies on {sorted(bodies)}, expected one of ct and vss")
    netlists = {"both": corner.netlist}
    if mode == "single":
        for keep in ("a", "b"):
            path = corner.folder / f"netlist_{keep}.spice"
            path.write_text(injection_variant(text, keep))
            netlists[keep] = str(path)
    if mode in ("core", "single"):
        return core(corner, netlists, single=mode == "single")
    terminals = device_terminals(text, "ilfd")

    # DCC'S LEAST INPUT
    least = least_swing(corner)
    print(f"note: the dcc toggles divclk fully from {least * 1e3:.0f} mV", file=sys.stderr, flush=True)

    # The vco cell may hold its own coil, so vco_coil is added only where it does not.
    runner = Runner(corner, netlists, terminals, least, vco_coil=not coil_inside_vco(text))
    if any("__" in net for _, nets in terminals for net in nets):
        runner.minutes = RC_RUN_MINUTES
    tuning = Tuning()
    if mode == "point":
        result = runner.run("both", vco_code, ilfd_code, vctl)
        print(f"code_chosen = {ilfd_code}")
        print(f"input_ghz = {result['fin']:.4f}")
        print(f"locked = {int(result['locked'])}")
        print(f"swing_v = {result['swing']:.4f}")
        print(f"common_mode_v = {result['cm']:.3f}")
        print(f"runs = {runner.count}")
        return 0

    # VCO AT THE TARGET
    first = runner.run("both", 7, START_CODE, 0.85)
    tuning.add(7, 0.85, first["fin"])
    if abs(first["fin"] - TARGET_GHZ) <= TOLERANCE_GHZ:
        centre = first
    else:
        centre = drive(runner, tuning, "both", START_CODE, TARGET_GHZ, TOLERANCE_GHZ)
    code, vctl = tuning.samples[-1][:2]

    # SLIP-FREE CODES AT 4.0 GHZ
    # The walk starts where the reset offset puts the ILFD, as the trim does
    results = {START_CODE: centre}
    clean = slip_free_codes(runner, code, vctl, min(max(code + RESET_OFFSET, 0), 15), results)
    chosen = choose_code(clean, RUN_WIDTH)
    if mode == "lock":
        if chosen not in results:
            results[chosen] = runner.run("both", code, chosen, vctl)
        low, high = lock_range(runner, tuning, "both", chosen, results[chosen], SPAN_GHZ, OUTWARD_GHZ,
                               RESOLUTION_GHZ)
        print_choice(chosen, clean, low, high)
        print_bounds(low, high)
        print(f"runs = {runner.count}")
        return 0
    fill_codes(runner, code, vctl, clean, results, chosen)
    centre = results[chosen]
    beyond = past_ends(runner, code, vctl, clean, results)
    measured = [ilfd_code for ilfd_code in clean if ilfd_code in results]
    phases = code_phases(results, measured)
    output_phases = code_phases(results, measured, "out")

    # LOCK RANGE
    # Each injection device alone is the core mode's, on the drawn core under the VCO's least drive.
    low, high = lock_range(runner, tuning, "both", chosen, centre, SPAN_GHZ, OUTWARD_GHZ, RESOLUTION_GHZ)

    # Every locked run of both injections counts, so on and off bank switches are both covered
    stressed = [result for result in results.values() if result["locked"]]
    worst = max(stressed, key=lambda result: result["stress"])

    print(f"least_swing_v = {least:.3f}")
    print(f"vco_code = {code}")
    print_choice(chosen, clean, low, high)
    print(f"run_width = {len(clean)}")
    print_bounds(low, high)

    for side in ("low", "high"):
        if side not in beyond:
            print(f"note: the run ends at the bank's {side} end, so no code lies past it", file=sys.stderr)
            continue
        found = beyond[side]
        print(f"beyond_{side}_code = {found['code']}")
        print(f"beyond_{side}_swing_v = {found['swing']:.4f}")
        print(f"beyond_{side}_stops = {int(found['word'] == 'stops')}")
        if found["slips_per_us"] is None:
            print(f"note: code {found['code']} past the {side} end stops, swing {found['swing'] * 1e3:.1f} mV "
                  f"and a still divider, so it has no slip rate", file=sys.stderr)
        else:
            print(f"beyond_{side}_slips_per_us = {found['slips_per_us']:.1f}")
            print(f"note: code {found['code']} past the {side} end {found['word']}, swing "
                  f"{found['swing'] * 1e3:.1f} mV, {found['slips_per_us']:.1f} slips per us, first divider "
                  f"{'running' if found['divider_runs'] else 'still'}", file=sys.stderr)

    for ilfd_code, phase, output in zip(measured, phases, output_phases):
        print(f"note: code {ilfd_code} first divider at {phase:.1f} ps, ILFD output at {output:.1f} ps "
              f"on the VCO edges", file=sys.stderr)
    if len(clean) > 1:
        # steps between codes one apart, which include both ends of the run; the span is over the codes run
        print(f"code_step_ps = {np.max(np.abs(neighbour_steps(measured, phases))):.1f}")
        print(f"phase_span_ps = {np.ptp(phases):.1f}")
        print(f"ilfd_step_ps = {np.max(np.abs(neighbour_steps(measured, output_phases))):.1f}")
        print(f"ilfd_span_ps = {np.ptp(output_phases):.1f}")
    else:
        print("note: the run is one code, so there is no step between codes", file=sys.stderr)

    print(f"inj_vgs_v = {centre['vgs']:.3f}")
    print(f"max_terminal_v = {worst['stress']:.3f}")
    print(f"note: largest terminal voltage on {worst['stress_at']}", file=sys.stderr)
    print(f"swing_v = {centre['swing']:.3f}")
    print(f"common_mode_v = {centre['cm']:.3f}")
    print(f"power_mw = {centre['power']:.2f}")
    print(f"runs = {runner.count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:5]))
    except (BenchError, LockError, spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
