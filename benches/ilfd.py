#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

TARGET_GHZ = 4.0
SPAN_GHZ = (3.85, 4.15)
SEARCH_GHZ = (3.75, 4.25)
COARSE_GHZ = 0.05
FINE_GHZ = 0.01
STEP = "5p"
STOP_NS = 21
WINDOW_NS = 10
DRIFT_LIMIT = 0.1  # input periods over the window
MIN_SWING_V = 0.1

# pump reference input and serializer load
LOADS = """
.subckt pump_input in vss
XM in in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_input
"""


class BenchError(RuntimeError):
    pass


# NETLIST VARIANTS

def injection_devices(text):
    """Injection devices of the ilfd as {"a": [(line, words)], "b": [...]}.

    They are found by their channel nodes, outp-outn for the tank injection (a)
    and tapp-tapn for the tap injection (b), so the layout's device names do
    not matter.
    """
    inside = False
    found = {"a": [], "b": []}
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "ilfd"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].upper().startswith("X") and len(words) > 5 and "nfet" in words[5]:
            channel = {words[1], words[3]}
            if channel == {"outp", "outn"}:
                found["a"].append((number, words))
            elif channel == {"tapp", "tapn"}:
                found["b"].append((number, words))
    for side, devices in found.items():
        if not devices:
            raise BenchError(f"no injection device {side} found in the ilfd netlist")
    return found


def injection_variant(text, keep):
    """Copy of the netlist with the other injection gate tied to vss."""
    lines = text.splitlines()
    for number, words in injection_devices(text)["b" if keep == "a" else "a"]:
        lines[number] = " ".join(words[:2] + ["vss"] + words[3:])
    return "\n".join(lines) + "\n"


# DECK

def coil_inside_vco(text):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "vco"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].upper().startswith("X") and "vco_coil" in words[1:]:
            return True
    return False


def deck(header, netlist, vdd, vco_code, ilfd_code, vctl, data, vco_coil):
    lines = [
        "ilfd bench",
        f".include {header}",
        f".include {netlist}",
        LOADS,
        f"VDD vdd 0 {vdd}",
        f"VDDI vddi 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VCTL vctl_src 0 {vctl}",
        "RCTL vctl_src vctl 1k",
        "XBIAS vdd 0 en icp_ref ivco_ref vinj vbp vmid bias",
        "XPUMP icp_ref 0 pump_input",
    ]
    for bit in range(4):
        lines.append(f"VVB{bit} vb{bit} 0 {vdd if (vco_code >> bit) & 1 else 0}")
        lines.append(f"VIB{bit} ib{bit} 0 {vdd if (ilfd_code >> bit) & 1 else 0}")
    lines += [
        "XVCO vdd 0 vctl vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco",
        "XVCOIL vco_p vco_n 0 vco_coil" if vco_coil else "",
        "XILFD vddi 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
        "XILFDCOIL ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
        "XDCC vdd 0 ilfd_p ilfd_n en clk2g clk2gb divclk dcc",
        "XDIV vdd 0 divclk div_q div_qb div2_tspc",
        "CSP clk2g 0 150f",
        "CSN clk2gb 0 150f",
        ".ic v(vco_p)=1.0 v(vco_n)=0.8 v(ilfd_p)=0.9 v(ilfd_n)=0.7",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {STOP_NS}n {STOP_NS - WINDOW_NS - 1}n",
        f"wrdata {data} v(vco_p) v(vco_n) v(ilfd_p) v(ilfd_n) v(ct) v(tapp) v(tapn) "
        "v(xilfd.g3) v(xilfd.g4) v(xilfd.sp3) v(xilfd.sn3) v(xilfd.sp0) v(vinj) v(vbp) i(VDDI)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


NAMES = ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "ct", "tapp", "tapn", "g3", "g4", "sp3", "sn3", "sp0", "vinj", "vbp",
         "supply"]


class Runner:
    def __init__(self, workdir, header, netlists, vdd, vco_coil=True, body="vss"):
        self.body = body
        self.vco_coil = vco_coil
        self.workdir = workdir
        self.header = header
        self.netlists = netlists
        self.vdd = vdd
        self.count = 0

    def run(self, variant, vco_code, ilfd_code, vctl):
        self.count += 1
        name = f"run{self.count:03d}"
        data = self.workdir / f"{name}.txt"
        deckfile = self.workdir / f"{name}.sp"
        deckfile.write_text(deck(self.header, self.netlists[variant], self.vdd, vco_code, ilfd_code, vctl, data,
                                 self.vco_coil))
        with open(self.workdir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deckfile)], stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not data.exists():
            raise BenchError(f"ngspice failed on {deckfile}")
        t, columns = measure.read_wrdata(data)
        data.unlink()
        result = judge(t, dict(zip(NAMES, columns)), self.vdd, self.body)
        print(f"{name} {variant} vco {vco_code} vctl {vctl:.3f} ilfd {ilfd_code}: input {result['fin']:.4f} GHz, "
              f"slips {result['slips']}, drift {result['drift']:.3f}, swing {result['swing']:.3f} V, "
              f"{'locked' if result['locked'] else 'not locked'}", file=sys.stderr)
        return result


# LOCK JUDGEMENT

def judge(t, nodes, vdd, body_node):
    vco = nodes["vco_p"] - nodes["vco_n"]
    out = nodes["ilfd_p"] - nodes["ilfd_n"]
    start = t[-1] - WINDOW_NS * 1e-9
    keep = t >= start
    vco_edges = measure.edge_times(t[keep], vco[keep], 0.0)
    out_edges = measure.edge_times(t[keep], out[keep], 0.0)
    if len(vco_edges) < 10:
        raise BenchError("the VCO is not oscillating")
    fin = (len(vco_edges) - 1) / (vco_edges[-1] - vco_edges[0])
    swing = 0.5 * (np.max(nodes["ilfd_p"][keep]) - np.min(nodes["ilfd_p"][keep]))

    locked = False
    drift = float("inf")
    slips = -1
    if swing > MIN_SWING_V and len(out_edges) >= 4:
        slips = measure.slip_count(vco_edges, out_edges, 2)
        inner = out_edges[(out_edges > vco_edges[0]) & (out_edges < vco_edges[-1])]
        position = np.interp(inner, vco_edges, np.arange(len(vco_edges)))
        residue = position - 2 * np.arange(len(inner))
        drift = float(np.ptp(residue)) if len(inner) > 1 else float("inf")
        locked = slips == 0 and drift < DRIFT_LIMIT

    middle = 0.5 * (nodes["ilfd_p"] + nodes["ilfd_n"])

    # STEADY-STATE TERMINAL VOLTAGES
    # ILFD core, injection (body from the netlist), bank switches, and the VCO outputs
    zero = np.zeros_like(t)
    v = dict(nodes, vdd=zero + vdd, vss=zero)
    body = v[body_node]
    pairs = {
        "tank": v["ilfd_p"] - v["ilfd_n"], "pair drain": v["ilfd_p"], "top source": v["vdd"] - v["ct"],
        "inj gate-body": v["g3"] - body, "tap gate-body": v["g4"] - body,
        "inj gate-drain": np.maximum(abs(v["g3"] - v["ilfd_p"]), abs(v["g3"] - v["ilfd_n"])),
        "tap gate-drain": np.maximum(abs(v["g4"] - v["tapp"]), abs(v["g4"] - v["tapn"])),
        "inj drain-body": np.maximum(abs(v["ilfd_p"] - body), abs(v["ilfd_n"] - body)),
        "switch drain": v["sp3"], "switch channel": v["sp3"] - v["sn3"], "pull-up": v["ct"] - v["sp0"],
        "pull-up body": v["vdd"] - v["sp0"],
        "vco tank": v["vco_p"] - v["vco_n"], "vco nmos": v["vco_p"], "vco pmos": v["vdd"] - v["vco_p"],
    }
    stress = {name: float(np.max(np.abs(pair[keep]))) for name, pair in pairs.items()}
    worst = max(stress, key=stress.get)
    return {
        "fin": fin / 1e9,
        "locked": locked,
        "slips": slips,
        "drift": drift,
        "swing": float(swing),
        "cm": float(np.mean(middle[keep])),
        "stress": stress[worst],
        "stress_at": worst,
        "vgs": float(np.mean(nodes["g3"][keep] - middle[keep])),
        "power": measure.average_power(t[keep], nodes["supply"][keep], vdd) * 1e3,
    }


# VCO TUNING

class Tuning:
    """Frequency of the VCO against band code and vctl, learnt from every run."""

    # Kvco starts at the plan's -150 MHz/V, and its sign is learnt like its size.
    def __init__(self, step_ghz=-0.047, gain_ghz_per_v=-0.15):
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

    def setting(self, target):
        best = None
        for code in range(16):
            vctl = 0.85 + (target - self.predict(code, 0.85)) / self.gain
            if 0.45 <= vctl <= 1.25 and (best is None or abs(vctl - 0.85) < abs(best[1] - 0.85)):
                best = (code, round(vctl, 4))
        if best is None:
            raise BenchError(f"the VCO cannot reach {target:.3f} GHz between vctl 0.45 and 1.25 V")
        return best


def drive(runner, tuning, variant, ilfd_code, target, within, tries=4):
    """Run at the VCO setting nearest target, moving vctl until the input is within the tolerance."""
    code, vctl = tuning.setting(target)
    for _ in range(tries):
        result = runner.run(variant, code, ilfd_code, vctl)
        tuning.add(code, vctl, result["fin"])
        if abs(result["fin"] - target) <= within:
            return result
        vctl = round(vctl + (target - result["fin"]) / tuning.gain, 4)
        if not 0.45 <= vctl <= 1.25:
            code, vctl = tuning.setting(target)
    raise BenchError(f"the VCO did not reach {target:.3f} GHz (got {result['fin']:.4f})")


# LOCK RANGE

def targets(direction, step):
    """Input frequencies from the target outward to the search limit, flagged inside the span."""
    limit = SEARCH_GHZ[0] if direction < 0 else SEARCH_GHZ[1]
    count = int(round(abs(limit - TARGET_GHZ) / step))
    points = TARGET_GHZ + direction * step * np.arange(1, count + 1)
    return [(round(float(f), 4), SPAN_GHZ[0] - 1e-6 <= f <= SPAN_GHZ[1] + 1e-6) for f in points]


def lock_range(runner, tuning, variant, ilfd_code, centre, step=COARSE_GHZ):
    """Ends of the slip-free input range that contains the target, in GHz.

    Inside the span every point must be reached by the VCO, or the bench fails.
    Beyond it the search stops where the VCO runs out of range.
    """
    if not centre["locked"]:
        return None, None
    ends = []
    for direction in (-1, 1):
        good = centre["fin"]
        bad = None
        for target, needed in targets(direction, step):
            try:
                result = drive(runner, tuning, variant, ilfd_code, target, FINE_GHZ)
            except BenchError:
                if needed:
                    raise
                break
            if not result["locked"]:
                bad = result["fin"]
                break
            good = result["fin"]
        while bad is not None and abs(bad - good) > FINE_GHZ:
            result = drive(runner, tuning, variant, ilfd_code, 0.5 * (good + bad), FINE_GHZ / 4)
            if result["locked"]:
                good = result["fin"]
            else:
                bad = result["fin"]
        ends.append(good)
    return ends[0], ends[1]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    text = netlist.read_text()
    netlists = {"both": str(netlist)}
    for keep in ("a", "b"):
        path = workdir / f"netlist_{keep}.spice"
        path.write_text(injection_variant(text, keep))
        netlists[keep] = str(path)
    bodies = {words[4] for devices in injection_devices(text).values() for _, words in devices}
    if len(bodies) != 1 or not bodies <= {"ct", "vss"}:
        raise BenchError(f"injection device bodies on {sorted(bodies)}, expected one of ct and vss")

    # The vco cell may hold its own coil, so vco_coil is added only where it does not.
    runner = Runner(workdir, header, netlists, vdd, vco_coil=not coil_inside_vco(text), body=bodies.pop())
    tuning = Tuning()

    # VCO AT THE TARGET
    first = runner.run("both", 8, 7, 0.85)
    tuning.add(8, 0.85, first["fin"])

    # BAND CHOICE AT 4.0 GHZ
    # Codes are tried outward from the design centre until one locks. Each end of
    # the slip-free run is then found by bisection, which assumes the run has no hole.
    centre = drive(runner, tuning, "both", 7, TARGET_GHZ, FINE_GHZ / 4)
    code, vctl = tuning.setting(TARGET_GHZ)
    results = {7: centre}
    for ilfd_code in (8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0, 15):
        if any(result["locked"] for result in results.values()):
            break
        results[ilfd_code] = runner.run("both", code, ilfd_code, vctl)
    start = next((c for c, result in results.items() if result["locked"]), None)
    if start is None:
        raise BenchError("no ILFD code locks at 4.0 GHz")
    ends = []
    for direction in (-1, 1):
        good, bad = start, (-1 if direction < 0 else 16)
        while abs(bad - good) > 1:
            trial = (good + bad) // 2 if direction > 0 else -((-good - bad) // 2)
            if trial not in results:
                results[trial] = runner.run("both", code, trial, vctl)
            if results[trial]["locked"]:
                good = trial
            else:
                bad = trial
        ends.append(good)
    chosen = (ends[0] + ends[1]) // 2
    if chosen not in results:
        results[chosen] = runner.run("both", code, chosen, vctl)
    centre = results[chosen]
    if not centre["locked"]:
        raise BenchError(f"code {chosen}, the middle of codes {ends[0]} to {ends[1]}, does not lock at 4.0 GHz")

    # LOCK RANGE, BOTH INJECTIONS AND EACH ALONE
    low, high = lock_range(runner, tuning, "both", chosen, centre)
    single = {}
    for keep in ("a", "b"):
        alone = runner.run(keep, code, chosen, vctl)
        single[keep] = lock_range(runner, tuning, keep, chosen, alone, step=2 * COARSE_GHZ)

    print(f"code_chosen = {chosen}")
    print(f"code_low = {ends[0]}")
    print(f"code_high = {ends[1]}")
    print(f"lock_low_ghz = {low:.4f}")
    print(f"lock_high_ghz = {high:.4f}")
    for keep in ("a", "b"):
        lo, hi = single[keep]
        if lo is None:
            print(f"note: injection {keep} alone does not lock at {TARGET_GHZ} GHz", file=sys.stderr)
            lo = hi = 0.0
        print(f"lock_low_{keep}_ghz = {lo:.4f}")
        print(f"lock_high_{keep}_ghz = {hi:.4f}")
    print(f"inj_vgs_v = {centre['vgs']:.3f}")
    print(f"max_terminal_v = {centre['stress']:.3f}")
    print(f"note: largest terminal voltage on {centre['stress_at']}", file=sys.stderr)
    print(f"swing_v = {centre['swing']:.3f}")
    print(f"common_mode_v = {centre['cm']:.3f}")
    print(f"power_mw = {centre['power']:.2f}")
    print(f"runs = {runner.count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
