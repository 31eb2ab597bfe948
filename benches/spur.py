#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
PROBE_CYCLES = 20
CYCLES = 28
WINDOW = 10
STEP = "10p"
C_FILTER = 29.5e-12
MIN_STEP = 20e-12
VCTL_POINTS = (0.45, 0.85, 1.25)
KVCO_POINTS = (0.75, 0.95)
TARGET_HZ = 4.0e9
VCO_STOP_NS = 5
VCO_FROM_NS = 2
CONVERGED_DB = 1.0

# STAND-INS
# Used only while the netlist lacks the real cell; each one is reported on stderr.
# The stand-in PFD matches q and qb with a pass gate in place of the extra inverter.
PFD_STANDIN = """
.subckt pfd_half vdd vss clk rst q qb
XP1 x clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 x rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 y clk z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 z x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 ya y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 ya y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP7 qb ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7 qb ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8 yb vss y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 yb vdd y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP9 q yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9 q yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_half

.subckt pfd_standin vdd vss ref fb up upb dn dnb win
xref vdd vss ref rst up upb pfd_half
xfb vdd vss fb rst dn dnb pfd_half
XP1 rstb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 rstb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 rstb up mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 mid dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 d1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN3 d1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 rst d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 rst d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 win vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd_standin
"""

# ILFD injection input as seen from the VCO, biased from the real bias cell
INJECTION_STANDIN = """
.subckt injection_load in vss vinj tank
XC in gate sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR gate vinj vss sky130_fd_pr__res_high_po w=0.35 l=43
XM tank gate tank vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=0.73 as=1.45 pd=10.58 ps=21.16
CW in vss 30f
.ends injection_load
"""


class SimulationError(RuntimeError):
    pass


# MEASUREMENT

def tone_amplitude(t, v, frequency, start, stop):
    """Amplitude of the component of v at frequency over [start, stop].

    The record is resampled on a uniform grid and a straight line is removed
    first, so a slow drift of the node does not leak into the result. The
    window should hold a whole number of periods.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("window lies outside the record")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite sample")

    points = max(4096, int(round((stop - start) * frequency)) * 256)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, t, v)
    samples = samples - np.polyval(np.polyfit(grid, samples, 1), grid)
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(2 * np.abs(phasor))


def spur_dbc(kvco_hz_per_v, amplitude, fref):
    """Narrow-band FM sideband of a tone on vctl, in dBc."""
    beta = abs(kvco_hz_per_v) * amplitude / fref
    if beta <= 0:
        raise ValueError("spur needs a non-zero gain and amplitude")
    return float(20 * np.log10(beta / 2))


def mismatch_pct(i_up, i_dn):
    return 100 * (i_up - i_dn) / (0.5 * (i_up + i_dn))


# DECKS

def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ".option num_threads=1 method=trap"]


def pump_deck(header, netlist, vdd):
    lines = header_lines("spur pump currents", header, netlist)
    lines += [
        f"VDD vdd 0 {vdd}",
        "xbias_up vdd 0 vdd icp_up ivco_up vinj_up vbp_up vmid_up bias",
        "xbias_dn vdd 0 vdd icp_dn ivco_dn vinj_dn vbp_dn vmid_dn bias",
        "RVU ivco_up 0 10k",
        "RVD ivco_dn 0 10k",
        "xup vdd 0 vdd 0 0 vdd vdd icp_up out_up cp",
        "xdn vdd 0 0 vdd vdd 0 vdd icp_dn out_dn cp",
        "VUP out_up 0 0.85",
        "VDN out_dn 0 0.85",
        ".control",
        "set num_threads=1",
    ]
    for vctl in VCTL_POINTS:
        lines += [
            f"alter VUP dc = {vctl}",
            f"alter VDN dc = {vctl}",
            "op",
            f"echo pump {vctl} $&i(VUP) $&i(VDN)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def lock_deck(header, netlist, vdd, pfd, code, cycles, lead, wavefile):
    stop = cycles * PERIOD
    lines = header_lines("spur lock run", header, netlist)
    lines += [PFD_STANDIN if pfd == "pfd_standin" else ""]
    lines += [
        f"VDD vdd 0 {vdd}",
        f"VCP vdd_cp 0 {vdd}",
        f"VEN en_src 0 {vdd}",
        "REN en_src en 50",
        f"VHB holdb 0 {vdd}",
        "VHD hold 0 0",
        f"VREF ref_src 0 pulse(0 {vdd} 1n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "RREF ref_src ref 50",
        f"VFB fb_src 0 pulse(0 {vdd} {1e-9 - lead:.6e} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "RFB fb_src fb 50",
        "xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias",
        "RVCO ivco_ref 0 10k",
        f"xpfd vdd 0 ref fb up upb dn dnb win {pfd}",
        "XWP win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        "XWN win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "xcp vdd_cp 0 dn dnb up upb en icp_ref cp_out cp",
        "xlpf vdd 0 cp_out vctl hold holdb vmid lpf",
        *bank_sources(code, vdd),
        "xvco vdd 0 vctl b0 b1 b2 b3 vss_tail vcop vcon vco",
        "xcoil vcop vcon 0 vco_coil",
        "RTAIL vss_tail 0 1",
        ".ic v(cp_out)=0.85 v(vctl)=0.85 v(xlpf.zero)=0.85",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"tran {STEP} {stop:.4e} 0 {STEP}",
        f"wrdata {wavefile} v(vctl) v(cp_out) v(up) v(dn) i(VCP)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bank_sources(code, vdd):
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"VB{bit} b{bit}_src 0 {level}", f"RB{bit} b{bit}_src b{bit} 50"]
    return lines


def vco_deck(header, netlist, vdd, ilfd, runs, outdir):
    lines = header_lines("spur vco gain", header, netlist)
    lines += [
        f"VDD vdd 0 {vdd}",
        "xbias vdd 0 vdd icp_ref ivco_ref vinj vbp vmid bias",
        "RCP icp_ref 0 10k",
        "VCTL vctl_src 0 0.85",
        "RCTL vctl_src vctl 1k",
    ]
    for bit in range(4):
        lines += [f"VB{bit} b{bit}_src 0 0", f"RB{bit} b{bit}_src b{bit} 50"]
    lines += [
        "xvco vdd 0 vctl b0 b1 b2 b3 ivco_ref outp outn vco",
        "xcoil outp outn 0 vco_coil",
    ]
    if ilfd:
        lines += [
            "xilfd vdd 0 outp outn b0 b1 b2 b3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd",
            "xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil",
            ".ic v(outp)=1.0 v(outn)=0.8 v(ilfd_p)=0.9 v(ilfd_n)=0.7",
        ]
    else:
        lines += [
            INJECTION_STANDIN,
            "xinjp outp 0 vinj vmid injection_load",
            "xinjn outn 0 vinj vmid injection_load",
            ".ic v(outp)=1.0 v(outn)=0.8",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
    ]
    for code, vctl in runs:
        for bit in range(4):
            lines.append(f"alter VB{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [
            f"alter VCTL dc = {vctl}",
            f"tran 2p {VCO_STOP_NS}n 0 2p",
            f"wrdata {outdir / f'vco_{code}_{vctl:.2f}.txt'} v(outp) v(outn)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

def run_ngspice(deck, path, log):
    path.write_text(deck)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise SimulationError(f"ngspice failed on {path.name}, see {Path(log).name}")
    return text


def pump_currents(header, netlist, vdd, workdir):
    text = run_ngspice(pump_deck(header, netlist, vdd), workdir / "pump.sp", workdir / "pump.log")
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "pump":
            # current into a holding source is positive, so the down current reads negative
            currents[float(words[1])] = (float(words[2]), -float(words[3]))
    missing = [v for v in VCTL_POINTS if v not in currents]
    if missing:
        raise SimulationError(f"no pump currents at vctl {missing}")
    for i_up, i_dn in currents.values():
        if not (20e-6 < i_up < 1e-3 and 20e-6 < i_dn < 1e-3):
            raise SimulationError(f"pump current out of range: up {i_up:.3e} A, dn {i_dn:.3e} A")
    return currents


def vco_frequency(outdir, code, vctl):
    t, (outp, outn) = measure.read_wrdata(outdir / f"vco_{code}_{vctl:.2f}.txt")
    return measure.frequency(t, outp - outn, 0.0, start=VCO_FROM_NS * 1e-9)


def vco_gain(header, netlist, vdd, ilfd, workdir):
    outdir = workdir / "vco"
    outdir.mkdir(exist_ok=True)
    centre = {}

    def at(code, vctl=0.85):
        if (code, vctl) not in centre:
            name = f"vco_{code}_{vctl:.2f}"
            run_ngspice(vco_deck(header, netlist, vdd, ilfd, [(code, vctl)], outdir),
                        workdir / f"{name}.sp", workdir / f"{name}.log")
            centre[code, vctl] = vco_frequency(outdir, code, vctl)
        return centre[code, vctl]

    code = measure.nearest_band(at, TARGET_HZ)

    kvco = (at(code, KVCO_POINTS[1]) - at(code, KVCO_POINTS[0])) / (KVCO_POINTS[1] - KVCO_POINTS[0])
    print(f"# vco band {code}: {at(code) / 1e9:.4f} GHz at 0.85 V, "
          f"gain {kvco / 1e6:+.1f} MHz/V", file=sys.stderr)
    if abs(kvco) < 10e6:
        raise SimulationError(f"vco gain {kvco / 1e6:.1f} MHz/V is too small to be real")
    return kvco, code


def lock_run(header, netlist, vdd, pfd, code, workdir, name, cycles, lead):
    wavefile = workdir / f"{name}.txt"
    run_ngspice(lock_deck(header, netlist, vdd, pfd, code, cycles, lead, wavefile),
                workdir / f"{name}.sp", workdir / f"{name}.log")
    t, (vctl, cp_out, up, dn, i_cp) = measure.read_wrdata(wavefile)
    if t[-1] < (cycles - 0.01) * PERIOD:
        raise SimulationError(f"{name} run stopped early")
    end = 1e-9 + (cycles - 1) * PERIOD
    for signal in (up, dn):
        if len(measure.edge_times(t, signal, vdd / 2)) < cycles - 2:
            raise SimulationError(f"the PFD did not pulse every cycle in the {name} run")
    return t, vctl, i_cp, end


def drift(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.polyfit(t[inside], v[inside], 1)[0])


def lock_ripple(header, netlist, vdd, pfd, code, icp, workdir):
    # Open loop, the pump's dynamic imbalance ramps vctl. The fb advance that
    # cancels the ramp is the static phase offset the closed loop settles at,
    # found by one estimate from the filter capacitance and one secant step.
    def probe(name, lead):
        t, vctl, _, end = lock_run(header, netlist, vdd, pfd, code, workdir, name, PROBE_CYCLES, lead)
        return drift(t, vctl, end - 8 * PERIOD, end)

    first = probe("probe0", 0.0)
    guess = -first * C_FILTER / icp * PERIOD
    if abs(guess) < MIN_STEP:
        guess = MIN_STEP
    second = probe("probe1", guess)
    if second == first:
        raise SimulationError("fb lead does not move the drift")
    lead = guess * first / (first - second)
    if abs(lead) > 1e-9:
        raise SimulationError(f"static offset {lead * 1e12:.0f} ps is beyond a locked loop")

    t, vctl, i_cp, end = lock_run(header, netlist, vdd, pfd, code, workdir, "lock", CYCLES, lead)
    start = end - WINDOW * PERIOD
    late = tone_amplitude(t, vctl, FREF, start, end)
    early = tone_amplitude(t, vctl, FREF, start - WINDOW * PERIOD, start)
    residual = drift(t, vctl, start, end)
    inside = t >= start
    power = measure.average_power(t[inside], i_cp[inside], vdd)
    level = float(np.mean(vctl[inside]))
    print(f"# fb lead {lead * 1e12:.1f} ps, drift {first * 1e-3:.3f} mV/us with none, "
          f"{second * 1e-3:.3f} at {guess * 1e12:.1f} ps, {residual * 1e-3:.3f} at that advance", file=sys.stderr)
    return late, early, power, level, lead


# MAIN

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    cells = Path(netlist).read_text()
    for needed in ("cp", "lpf", "bias", "vco", "vco_coil"):
        if f".subckt {needed} " not in cells:
            print(f"error: {needed} is missing from the netlist", file=sys.stderr)
            return 1
    pfd = "pfd" if ".subckt pfd " in cells else "pfd_standin"
    ilfd = ".subckt ilfd " in cells and ".subckt ilfd_coil " in cells
    if pfd != "pfd":
        print("# note: PFD stand-in from kit devices, cells/pfd.spice is not in the netlist", file=sys.stderr)
    if not ilfd:
        print("# note: ILFD input stand-in on the VCO, cells/ilfd.spice is not in the netlist", file=sys.stderr)
    print("# note: vctl loaded by the real VCO with its tail off, varactor at its DC bias", file=sys.stderr)

    try:
        currents = pump_currents(header, netlist, vdd, workdir)
        kvco, code = vco_gain(header, netlist, vdd, ilfd, workdir)
        icp = 0.5 * sum(currents[0.85])
        late, early, power, level, lead = lock_ripple(header, netlist, vdd, pfd, code, icp, workdir)
        spur = spur_dbc(kvco, late, FREF)
        previous = spur_dbc(kvco, early, FREF)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# vctl {level:.3f} V, ripple {late * 1e6:.2f} uV at 125 MHz, "
          f"previous window {early * 1e6:.2f} uV, pump power {power * 1e3:.3f} mW", file=sys.stderr)
    if abs(spur - previous) > CONVERGED_DB and max(spur, previous) > -80:
        print(f"error: spur moved {spur - previous:+.1f} dB between windows, not settled", file=sys.stderr)
        return 1

    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"kvco_mhz_per_v = {abs(kvco) / 1e6:.1f}")
    for vctl in VCTL_POINTS:
        i_up, i_dn = currents[vctl]
        tag = f"{round(vctl * 100):03d}"
        print(f"i_up_{tag}_ua = {i_up * 1e6:.2f}")
        print(f"i_dn_{tag}_ua = {i_dn * 1e6:.2f}")
        print(f"mismatch_{tag}_pct = {mismatch_pct(i_up, i_dn):.2f}")
    print(f"cp_power_mw = {power * 1e3:.3f}")
    print(f"static_offset_ps = {lead * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
