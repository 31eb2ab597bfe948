import itertools
from dataclasses import replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares, minimize_scalar

from model import ilfd_code, ilfd_lock, measure, spice
from model.loop import LoopFit, network_matrix, pump_extra
from model.params import VCTL_GRID

F_REF = 125e6
PERIOD = 1 / F_REF
VMID = 0.85

# PFD OUTPUTS
# Flags that the pfd cell drives after dnb, in port order. Every pfd instance of the fit is built
# from this list, and each flag listed gets its own threshold run.
PFD_FLAGS = ("win", "win_narrow")
FLAG_FIELDS = {"win": "window", "win_narrow": "window_narrow"}


def pfd_instance(name="xpfd", suffix=""):
    ports = ["ref", "fb", "up", "upb", "dn", "dnb", *PFD_FLAGS]
    return f"{name} vdd 0 {' '.join(port + suffix for port in ports)} pfd"


# Loads that every bias fixture carries, so the bias sees its real outputs. Each coil is its DC
# path, so the tanks stay still and a run takes the step that the pump or the PFD needs.
BIAS_AND_STILL_TANKS = """xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xvco vdd 0 vctl_osc vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco
rvco_coil vco_p vco_n 3.3
xilfd vdd 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
rilfd_coil1 ilfd_p tapp 0.86
rilfd_coil2 tapp ct 0.86
rilfd_coil3 ct tapn 0.86
rilfd_coil4 tapn ilfd_n 0.86
vvctl_osc vctl_osc 0 0.85
"""


def _codes(vdd, band=8):
    return spice.code_sources("vb", band, vdd) + "\n" + spice.code_sources("ib", band, vdd)


# PUMP

def pump_currents(corner, vctls=VCTL_GRID):
    """Up and down currents of the pump into an output held at each vctl, with the leakage taken off."""
    vdd = corner.vdd
    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    currents = {}
    for name, (up, upb, dn, dnb) in states.items():
        body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_STILL_TANKS}
vup up 0 {up}
vupb upb 0 {upb}
vdn dn 0 {dn}
vdnb dnb 0 {dnb}
xcp vdd 0 up upb dn dnb en icp_ref out cp
vout out 0 0.85
"""
        data = corner.folder / f"pump_{name}.txt"
        control = ["save i(vout)", f"dc vout {vctls[0]} {vctls[-1]} 0.01", f"wrdata {data} i(vout)"]
        spice.run_deck(corner, f"pump_{name}", body, control, minutes=5)
        sweep, (current,) = measure.read_wrdata(data)
        currents[name] = np.interp(vctls, sweep, current)
    # ngspice counts a source's current from + to - inside it, so pump current into out is positive
    i_up = currents["up"] - currents["off"]
    i_down = currents["off"] - currents["down"]
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise spice.SimulationError(f"pump current of the wrong sign: up {i_up}, down {i_down}")
    return list(i_up), list(i_down)


# PFD RESET PULSE

def pulse_widths(t, v, level):
    """Widths of the high pulses of v that start and end inside the record."""
    rises = measure.edge_times(t, v, level, rising=True)
    falls = measure.edge_times(t, v, level, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete high pulse")
    return np.array(widths)


def reset_pulse(corner):
    """Width of the up and down pulses for coincident ref and fb edges, on the pump as load."""
    vdd = corner.vdd
    edges = f"pulse(0 {vdd} 2n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})"
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_STILL_TANKS}
vref ref_src 0 {edges}
rref ref_src ref 50
vfb fb_src 0 {edges}
rfb fb_src fb 50
{pfd_instance()}
xcp vdd 0 up upb dn dnb en icp_ref out cp
vout out 0 0.85
"""
    # Edges at 2, 10 and 18 ns; the first is left out, so each output gives two pulses. The mean
    # width at a 5 ps step is within 0.15 ps of that at 2 ps at tt, ss and ff (the decks of the
    # clean-clone CI run of 8956d05, run again at both steps), at half the CPU time.
    t, (up, dn) = spice.transient(corner, "reset_pulse", body, ["v(up)", "v(dn)"], 3 * PERIOD, step="5p",
                                  minutes=5)
    later = t > PERIOD
    widths = np.concatenate([pulse_widths(t[later], up[later], vdd / 2),
                             pulse_widths(t[later], dn[later], vdd / 2)])
    return float(np.mean(widths))


# PUMP CHARGE A CYCLE

CHARGE_ERRORS = (-1000e-12, -400e-12, -150e-12, -50e-12, -20e-12, 0.0, 20e-12, 50e-12, 150e-12, 400e-12, 1000e-12)
CHARGE_FIRST_EDGE = 2e-9
CHARGE_LEAD = 3e-9                                      # a cycle's charge counts from this long before its ref edge


SOURCE_EDGE = 100e-12                                   # ref's and, unless told, fb's 0 to 100 % ramp


def feedback_source(vdd, edges, rise=None, fall=None):
    """fb as a source of straight ramps, high for half a reference period from each rising edge.

    Without rise and fall each ramp takes SOURCE_EDGE from the given time, as ref's do. rise and
    fall, 10 to 90 % times such as the divider's (divider_edges), give ramps of 1.25 times them,
    placed so that they cross half vdd where a SOURCE_EDGE ramp from the same time would: the
    phase error stays fb minus ref at half vdd.
    """
    def ramp(tenth_to_ninetieth):
        if tenth_to_ninetieth is None:
            return SOURCE_EDGE
        if not 0 < tenth_to_ninetieth < PERIOD / 4:
            raise ValueError(f"an fb edge of {tenth_to_ninetieth * 1e12:.0f} ps is not an edge")
        return tenth_to_ninetieth / 0.8

    up, down = ramp(rise), ramp(fall)
    points = ["0 0"]
    for edge in edges:
        middle = edge + SOURCE_EDGE / 2
        points += [f"{middle - up / 2:.6e} 0", f"{middle + up / 2:.6e} {vdd}",
                   f"{middle + PERIOD / 2 - down / 2:.6e} {vdd}", f"{middle + PERIOD / 2 + down / 2:.6e} 0"]
    return f"vfb fb_src 0 pwl({' '.join(points)})"


def pump_fixture(vdd, fb_edges, load, fb_ramps=(None, None)):
    """Bias, pfd and pump with ref from CHARGE_FIRST_EDGE on, fb at the given edges and load on the pump output.

    The first fb edge must come with the first ref edge. The pfd's clocked nodes have no DC
    level, and at ff (schematic at ce466f1) a lone first fb edge reset the pfd before ref came,
    so that every later cycle paired each ref edge with the fb edge after it. Edges that come
    together clear it. fb_ramps, fb's 10 to 90 % rise and fall, go to feedback_source.
    """
    if abs(fb_edges[0] - CHARGE_FIRST_EDGE) > 1e-15:
        raise ValueError("the first fb edge must come with the first ref edge")
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_STILL_TANKS}
vref ref_src 0 pulse(0 {vdd} {CHARGE_FIRST_EDGE:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
rref ref_src ref 50
{feedback_source(vdd, fb_edges, *fb_ramps)}
rfb fb_src fb 50
{pfd_instance()}
{load}
"""


def charge_deck(vdd, errors, vout, fb_ramps=(None, None)):
    """pfd and pump into an output held at vout, with fb moved against ref by each error in turn.

    Returns the deck body and the reference edges of the cycles counted, one for each error.
    """
    ref_edges = CHARGE_FIRST_EDGE + PERIOD * np.arange(1, len(errors) + 1)
    load = f"xcp vdd 0 up upb dn dnb en icp_ref out cp\nvout out 0 {vout:.4f}"
    return pump_fixture(vdd, [CHARGE_FIRST_EDGE, *(ref_edges + np.asarray(errors))], load, fb_ramps), ref_edges


def cycle_charges(t, current, ref_edges, lead=CHARGE_LEAD, period=PERIOD):
    """Charge of current over each reference cycle, counted from lead before its edge."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(ref_edges, dtype=float) - lead
    if len(starts) == 0 or starts[0] < t[0] or starts[-1] + period > t[-1]:
        raise ValueError("the record must hold every counted cycle")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    return np.interp(starts + period, t, charge) - np.interp(starts, t, charge)


def pump_charges(corner, vout, fb_ramps, errors=CHARGE_ERRORS):
    """Charge that the pfd and pump put into an output held at vout in one reference cycle, at each
    phase error (fb minus ref), up positive, with fb's 10 to 90 % rise and fall fb_ramps.

    The slope of the charge within a few tens of ps of zero is the gain of the loop that holds lock.
    The table takes fb's edges as the divider drives them in the loop. With the divider deck's
    edges in place of 100 ps ones the slope within 20 ps of zero moved by 0.4 to 1.5 % at tt, ss
    and ff and the zero-charge point by up to about 17 ps (charge decks on the netlists of the
    clean-clone CI run of 7e62a8c).
    """
    body, ref_edges = charge_deck(corner.vdd, errors, vout, fb_ramps)
    stop = ref_edges[-1] - CHARGE_LEAD + PERIOD + 0.1e-9
    # 5 ps steps give the charges of 2 ps steps within 0.1 fC at tt in half the time
    t, (current,) = spice.transient(corner, "pump_charge", body, ["i(vout)"], stop, step="5p", minutes=10)
    # ngspice counts a source's current from + to - inside it, so pump current into out is positive
    charges = cycle_charges(t, current, ref_edges)
    if np.any(np.diff(charges) * np.sign(np.diff(errors)) <= 0):
        raise spice.SimulationError(f"pump charge a cycle does not follow the phase error: "
                                    f"{' '.join(f'{q * 1e15:.1f}' for q in charges)} fC")
    return [float(q) for q in charges]


# PUMP OUTPUT CAPACITANCE

CAPACITANCE_LEAD = 800e-12
CAPACITANCE_CYCLES = 6


def pump_into_filter(corner, c_vctl, vctl, lead=CAPACITANCE_LEAD, cycles=CAPACITANCE_CYCLES):
    """C1's node and cp_out halfway through each reference cycle, with the pfd and pump driving the
    filter from rest at vctl and fb ahead of ref by lead in every cycle after the first."""
    vdd = corner.vdd
    ref_edges = CHARGE_FIRST_EDGE + PERIOD * np.arange(1, cycles + 1)
    load = f"""xcp vdd 0 up upb dn dnb en icp_ref cp_out cp
vhold hold 0 0
vholdb holdb 0 {vdd}
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
* vctl load: the VCO's measured varactor and well capacitance
cvco vctl 0 {c_vctl:.4e}
.ic v(cp_out)={vctl:.4f} v(xlpf.zero)={vctl:.4f} v(vctl)={vctl:.4f}"""
    body = pump_fixture(vdd, [CHARGE_FIRST_EDGE, *(ref_edges - lead)], load)
    samples = ref_edges + PERIOD / 2
    t, (v1, vp) = spice.transient(corner, "pump_filter", body, ["v(xlpf.zero)", "v(cp_out)"],
                                  samples[-1] + 0.5e-9, step="5p", minutes=10)
    v1, vp = np.interp(samples, t, v1), np.interp(samples, t, vp)
    if np.any(np.diff(np.concatenate(([vctl], vp))) >= 0):
        raise spice.SimulationError(f"cp_out does not fall in every cycle of fb ahead: {np.round(vp, 4)} V")
    return v1, vp


def filter_under_pulses(p, lead, cycles):
    """C1's node and cp_out of the model's filter halfway through each cycle of a fixed fb lead, after
    a cycle of coincident edges from rest at vctl0, with the charge table's extra put on C2 at each reset."""
    keep = [0, 1, 2, 4]

    def step(current, dt, x):
        return expm(network_matrix(p, current, 0.0, 0.0)[np.ix_(keep, keep)] * dt) @ x

    x = np.array([p.vctl0, p.vctl0, p.vctl0, 1.0])
    x = step(0.0, p.reset_delay, x)
    x[1] += pump_extra(p, 0.0) / p.c2
    x = step(0.0, PERIOD - p.reset_delay - lead, x)
    samples = []
    for _ in range(cycles):
        x = step(-p.i_cp, lead, x)
        x = step(0.0, p.reset_delay, x)
        x[1] += pump_extra(p, -lead) / p.c2
        x = step(0.0, PERIOD / 2 - p.reset_delay, x)
        samples.append(x[:2].copy())
        x = step(0.0, PERIOD / 2 - lead, x)
    return np.array(samples).T


def output_capacitance(p, v1, vp, lead=CAPACITANCE_LEAD, most=5e-12):
    """Capacitance on cp_out beside C2 that brings the model's filter onto the pump-driven one."""
    measured = np.concatenate([v1, vp])

    def misfit(extra):
        model = filter_under_pulses(replace(p, c2=p.c2 + extra), lead, len(v1))
        return np.sum((np.concatenate(model) - measured) ** 2)

    result = minimize_scalar(misfit, bounds=(0.0, most), method="bounded", options={"xatol": 1e-16})
    if not 0.001 * most < result.x < 0.99 * most:
        raise ValueError(f"the pump's output capacitance fit ends at its bound ({result.x * 1e15:.0f} fF)")
    return float(result.x)


# VCO RESPONSE TO VCTL

def lag_fit(times, stepped, held, step_at, step, settle=2e-9):
    """Static gain, the part of it that comes late and its time constant, from a vctl step.

    The VCO moves by gain * step * (1 - fraction * exp(-t / time)) after the step, because the
    varactor gates are AC-coupled and at first follow part of the step.
    """
    times = np.asarray(times, dtype=float)
    after = times > step_at + settle
    if np.count_nonzero(after) < 10:
        raise ValueError("the record holds too few frequency readings after the step")
    x = times[after] - step_at
    moved = (np.asarray(stepped, dtype=float) - np.asarray(held, dtype=float))[after]

    def residual(values):
        gain, fraction, time = values
        return (gain * 1e6 * step * (1 - fraction * np.exp(-x / (time * 1e-9))) - moved) / 1e6

    result = least_squares(residual, [150.0, 0.15, 100.0], bounds=([1.0, 0.0, 1.0], [2000.0, 0.9, 2000.0]))
    gain, fraction, time = result.x
    if not result.success or time > 0.99 * 2000.0:
        raise ValueError(f"the vctl step's response does not settle in the record (time {time:.0f} ns)")
    return float(gain * 1e6), float(fraction), float(time * 1e-9)


def warm_up_fit(times, held, start=20e-9):
    """Final frequency, the rise still to come at the start, and its time constant, of a VCO at fixed vctl.

    Each swing settles within about 20 ns of the kick, and from then on the varactor gates' bias
    drifts with the swing they rectify.
    """
    times = np.asarray(times, dtype=float)
    later = times >= start
    if np.count_nonzero(later) < 10:
        raise ValueError("the record holds too few frequency readings after the swing settles")
    x, y = times[later], np.asarray(held, dtype=float)[later]

    def residual(values):
        final, amplitude, time = values
        return (final * 1e6 - amplitude * 1e6 * np.exp(-x / (time * 1e-9)) - y) / 1e6

    result = least_squares(residual, [y[-1] / 1e6, 5.0, 100.0], bounds=([y[-1] / 1e6 - 100, -100.0, 1.0],
                                                                       [y[-1] / 1e6 + 100, 100.0, 2000.0]))
    final, amplitude, time = result.x
    if not result.success or time > 0.99 * 2000.0:
        raise ValueError(f"the VCO's warm-up does not settle in the record (time {time:.0f} ns)")
    return float(final * 1e6), float(amplitude * 1e6), float(time * 1e-9)


# FILTER

def filter_impedance(corner, c_vctl, frequencies):
    """cp_out and vctl voltages for 1 A into cp_out, the VCO's vctl capacitance as load, hold open.

    The idle pump sits on cp_out, enabled with both switches off, so the fit's C2 holds its
    output capacitance; the part that its switching adds comes from pump_into_filter.
    """
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_STILL_TANKS}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb en icp_ref cp_out cp
vhold hold 0 0
vholdb holdb 0 {vdd}
iin 0 cp_out dc 0 ac 1
* the pump's leakage would move cp_out through a large resistor, so its DC level comes through a coil
lbias cp_out vmid 1e6
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
* vctl load: the VCO's measured varactor and well capacitance
cvco vctl 0 {c_vctl:.4e}
"""
    data = corner.folder / "filter.txt"
    control = ["save v(cp_out) v(vctl)",
               f"ac dec 20 {frequencies[0]:.3e} {frequencies[1]:.3e}",
               f"wrdata {data} v(cp_out) v(vctl)"]
    spice.run_deck(corner, "filter", body, control, minutes=5)
    return _read_complex(data)


def _read_complex(path):
    """Read ac wrdata (frequency, real, imaginary per vector)."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] % 3:
        raise ValueError(f"{path}: {rows.shape[1]} columns, expected triples")
    f = rows[:, 0]
    vectors = [rows[:, k + 1] + 1j * rows[:, k + 2] for k in range(0, rows.shape[1], 3)]
    return f, vectors


def filter_model(values, f):
    """cp_out and vctl voltages of R1-C1 || C2, then R3 into C3, for 1 A into cp_out."""
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * np.asarray(f)
    z1 = r1 + 1 / (s * c1)
    z3 = r3 + 1 / (s * c3)
    z_cp = 1 / (1 / z1 + s * c2 + 1 / z3)
    return z_cp, z_cp / (s * c3 * z3)


def fit_filter(f, z_cp, z_vctl, guess=(15e3, 28e-12, 1e-12, 5e3, 0.6e-12)):
    """R1, C1, C2, R3 and C3 (C3 with the vctl load) fitted to both measured responses."""
    scale = np.array(guess)

    def residual(x):
        model_cp, model_vctl = filter_model(x * scale, f)
        return np.concatenate([np.log(model_cp / z_cp).view(float), np.log(model_vctl / z_vctl).view(float)])

    result = least_squares(residual, np.ones(5), bounds=(0.05, 20))
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise ValueError(f"filter fit left {np.max(np.abs(result.fun)):.3f} of error")
    return tuple(float(v) for v in result.x * scale)


# DIVIDER

def stage_delays(input_edges, output_edges):
    """Delay of each output edge after the latest input edge before it."""
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    delays = []
    for edge in np.asarray(output_edges, dtype=float):
        before = inputs[inputs < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no output edge follows an input edge")
    return np.array(delays)


def division_ratio(input_rises, output_rises):
    """Input rising edges in each whole output period, which must be the same in every period."""
    inputs = np.asarray(input_rises, dtype=float)
    outputs = np.asarray(output_rises, dtype=float)
    if len(outputs) < 3:
        raise ValueError(f"only {len(outputs)} output edges, at least three are needed")
    counts = {int(np.count_nonzero((inputs >= start) & (inputs < end))) for start, end in zip(outputs, outputs[1:])}
    if len(counts) != 1 or 0 in counts:
        raise ValueError(f"input edges per output period vary: {sorted(counts)}")
    return counts.pop()


def divider(corner):
    """divclk to fb through both TSPC stages and the static pair: the delay, stage by stage, the ratio,
    and fb's 10 to 90 % rise and fall into the pfd."""
    vdd = corner.vdd
    period = 1 / 2e9
    body = f"""vdd vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
rsrc src clk 200
cwire clk 0 15f
xa vdd 0 clk a a_b div2_tspc
xb vdd 0 a b b_b div2_tspc
xc vdd 0 b fb div4_static
vref ref 0 0
{pfd_instance()}
.ic v(xa.state)=0 v(xb.state)=0
"""
    t, (clk, a, b, fb) = spice.transient(corner, "divider", body, ["v(clk)", "v(a)", "v(b)", "v(fb)"],
                                         40e-9, step="2p", minutes=5)
    later = t > 10e-9
    edges = {name: np.sort(np.concatenate([measure.edge_times(t[later], v[later], vdd / 2, rising=True),
                                           measure.edge_times(t[later], v[later], vdd / 2, rising=False)]))
             for name, v in (("clk", clk), ("a", a), ("b", b), ("fb", fb))}
    total = 0.0
    for source, target in (("clk", "a"), ("a", "b"), ("b", "fb")):
        total += float(np.median(stage_delays(edges[source], edges[target])))
    ratio = division_ratio(measure.edge_times(t[later], clk[later], vdd / 2),
                           measure.edge_times(t[later], fb[later], vdd / 2))
    return total, ratio, divider_edges(t[later], fb[later], vdd)


def divider_edges(t, v, vdd):
    """Median 10 to 90 % rise and fall of v, each edge timed between its own two crossings."""
    ramps = []
    for rising in (True, False):
        starts = measure.edge_times(t, v, (0.1 if rising else 0.9) * vdd, rising=rising)
        ends = measure.edge_times(t, v, (0.9 if rising else 0.1) * vdd, rising=rising)
        times = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if len(times) < 2:
            raise spice.SimulationError(f"fb has {len(times)} whole {'rising' if rising else 'falling'} edges")
        ramps.append(float(np.median(times)))
    return tuple(ramps)


# ILFD

def ilfd_free_running(corner, codes=range(16), stop=12e-9, window=6e-9):
    """Free-running ILFD frequency of each bank code.

    The VCO's tail input is left open, so its diode holds the tail off and the VCO only loads the gates.
    """
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{spice.code_sources("vb", 8, vdd)}
{spice.code_sources("ib", 0, vdd)}
xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xpump_input icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvco vdd 0 vctl vb0 vb1 vb2 vb3 vco_tail vco_p vco_n vco
xvco_coil vco_p vco_n 0 vco_coil
vvctl vctl 0 0.85
xilfd vdd 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil
xdcc vdd 0 ilfd_p ilfd_n en clk2g clk2gb divclk dcc
xdiv vdd 0 divclk div_q div_qb div2_tspc
cclk2g clk2g 0 150f
cclk2gb clk2gb 0 150f
ikick 0 ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)
"""
    control = ["save v(ilfd_p) v(ilfd_n)"]
    files = {}
    for code in codes:
        # reset before alter: reset reads the deck again and would undo the new code
        control += ["reset"] + [f"alter vib{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        files[code] = corner.folder / f"ilfd_free_{code}.txt"
        control += [f"tran 5p {stop:.4e} {stop - window:.4e} 5p", f"wrdata {files[code]} v(ilfd_p) v(ilfd_n)",
                    "destroy all"]
    spice.run_deck(corner, "ilfd_free", body, control, minutes=10)
    frequencies = []
    for code in codes:
        t, (p, n) = measure.read_wrdata(files[code])
        keep = np.concatenate(([True], np.diff(t) > 0))
        frequencies.append(measure.frequency(t[keep], (p - n)[keep], 0.0))
    return frequencies


ILFD_CODES = (0, 4, 8, 12, 15)


def ilfd_bank_curve(codes, frequencies, every=range(16)):
    """Free-running frequency of every code from a few, through a quadratic in code of 1/f^2.

    1/f^2 is the tank capacitance over a constant, and the binary bank adds it nearly linearly.
    """
    codes = np.asarray(codes, dtype=float)
    inverse_square = 1 / np.asarray(frequencies, dtype=float) ** 2
    if len(codes) < 3:
        raise ValueError("the bank curve needs at least three codes")
    coefficients = np.polyfit(codes, inverse_square, 2)
    residual = np.max(np.abs(np.polyval(coefficients, codes) / inverse_square - 1))
    if residual > 0.01:
        raise ValueError(f"the bank curve misses a measured code by {100 * residual:.1f}% in 1/f^2")
    return [float(1 / np.sqrt(np.polyval(coefficients, code))) for code in every]


def ilfd_windows(free_running, run_width):
    """VCO input range that each code locks, centred on twice its free-running frequency.

    The width is run_width codes of the local bank step, the slip-free run that the
    ilfd bench measures at 4.0 GHz.
    """
    centres = 2 * np.asarray(free_running, dtype=float)
    steps = np.abs(np.gradient(centres))
    return [(float(c - run_width * s / 2), float(c + run_width * s / 2)) for c, s in zip(centres, steps)]


def scaled_windows(free_running, code, low, high):
    """Lock window of every code from the measured window of one, scaled by the bank's frequency ratio."""
    free_running = np.asarray(free_running, dtype=float)
    if not low < high:
        raise ValueError(f"lock window {low / 1e9:.4f} to {high / 1e9:.4f} GHz is empty")
    ratios = free_running / free_running[code]
    return [(float(low * ratio), float(high * ratio)) for ratio in ratios]


def width_in_codes(free_running, code, low, high, codes=16):
    """Lock window of one code in codes of the bank's local input step, rounded, 1 to codes - 1."""
    steps = np.abs(np.gradient(2 * np.asarray(free_running, dtype=float)))
    return int(np.clip(round((high - low) / steps[code]), 1, codes - 1))


def trim_code(fit, target, start):
    """Code that the trim keeps at target input, from the fit's windows and run width."""
    clean = ilfd_code.slip_free_run(lambda code: fit.ilfd_locks(code, target), start)
    if not clean:
        raise ValueError(f"no ILFD window holds {target / 1e9:.4f} GHz")
    return ilfd_code.choose_code(clean, fit.run_width), clean


def drive_setting(fit, target, vmid=VMID):
    """VCO band and vctl for an input frequency, nearest vmid; beyond the reach, the band's end.

    Returns (band, vctl, inside), inside False when no band reaches target on the grid.
    """
    best = None
    for band, curve in enumerate(fit.bands):
        vctl = fit.vctl_for(band, target)
        if vctl is not None and (best is None or abs(vctl - vmid) < abs(best[1] - vmid)):
            best = (band, vctl)
    if best is not None:
        return best[0], best[1], True
    ends = [(band, vctl, fit.f_vco(band, vctl)) for band in range(len(fit.bands))
            for vctl in (fit.vctl_grid[0], fit.vctl_grid[-1])]
    band, vctl, _ = min(ends, key=lambda end: abs(end[2] - target))
    return band, vctl, False


GUESS_SPAN = 50e6   # a guessed edge is bracketed by runs this far apart, then bisected to half of it


def lock_edges(run, fit, centre, steps=4, guess=None):
    """Low and high VCO input edges of one ILFD code's lock window, by bisection.

    run(band, vctl) gives (input frequency, locked). The code must lock at centre. Each side
    probes the VCO's reach first; a side locked there is a bound of the window, not its edge,
    and is returned as the frequency reached. Otherwise the edge is the middle of the last
    locked and unlocked inputs after steps bisections. With guess, predicted (low, high) edges
    (either None for no guess), a side whose guess lies inside the reach runs at the guess and
    GUESS_SPAN beyond it (or within it, where the guess slipped) first, and bisects until its two
    inputs are half of GUESS_SPAN apart, at most steps times; its reach is tried only where both
    of those lock. Every run counts at the frequency it reached. Returns ((low, high), (low is a
    bound, high is a bound), runs).
    """
    runs = []

    def probe(target):
        band, vctl, _ = drive_setting(fit, target)
        fin, locked = run(band, vctl)
        runs.append((band, round(vctl, 4), fin, locked))
        return fin, locked

    middle, locked = probe(centre)
    if not locked:
        raise ValueError(f"the code does not lock at {middle / 1e9:.4f} GHz")
    reach = (min(min(curve) for curve in fit.bands), max(max(curve) for curve in fit.bands))
    edges, bounds = [], []
    for side, (direction, far) in enumerate(((-1, reach[0]), (1, reach[1]))):
        good, bad = middle, None

        def take(fin, locked):
            nonlocal good, bad
            if direction * (fin - good) <= 0:
                if not locked:
                    raise ValueError(f"the code slips at {fin / 1e9:.4f} GHz inside its locked range")
            elif locked and (bad is None or direction * (bad - fin) > 0):
                good = fin
            elif not locked and (bad is None or direction * (bad - fin) > 0):
                bad = fin

        guessed = guess is not None and guess[side] is not None and direction * (guess[side] - middle) > 0 \
            and direction * (far - guess[side]) > GUESS_SPAN
        if guessed:
            take(*probe(guess[side]))
            take(*probe(guess[side] + direction * (GUESS_SPAN if bad is None else -GUESS_SPAN)))
        if bad is None:
            fin, locked = probe(far)
            if locked:
                edges.append(fin if direction * (fin - good) > 0 else good)
                bounds.append(True)
                continue
            if direction * (fin - good) <= 0:
                raise ValueError(f"the reach probe at {fin / 1e9:.4f} GHz is not beyond {good / 1e9:.4f} GHz")
            take(fin, locked)
        for _ in range(steps):
            if guessed and abs(bad - good) <= GUESS_SPAN / 2:
                break
            take(*probe(0.5 * (good + bad)))
        edges.append(0.5 * (good + bad))
        bounds.append(False)
    return tuple(edges), tuple(bounds), runs


# VCO BANDS

def band_table(corner, vctl, offset, codes=range(16)):
    """VCO frequency of every band at one vctl, and whether the ILFD locks there at the given offset."""
    from model import characterise

    runs = [characterise.band_with_ilfd(corner, code, vctl, min(max(code + offset, 0), 15)) for code in codes]
    return [f for f, _ in runs], [result["locked"] for _, result in runs]


def windows_through_bands(windows, at_vmid, locks, offset):
    """Lock windows corrected by the measured lock of each band's ILFD code at its own frequency.

    The windows from the free-running frequencies miss the capacitance that the injection
    adds, so each band's measurement at the reset offset overrides them at that point: a
    locked band widens its code's window to reach half a VCO step beyond the band, and a band
    that does not lock cuts its code's window just short of the band.
    """
    windows = [list(window) for window in windows]
    steps = np.abs(np.gradient(np.asarray(at_vmid, dtype=float)))
    for band, (f, locked) in enumerate(zip(at_vmid, locks)):
        low, high = windows[min(max(band + offset, 0), len(windows) - 1)]
        if locked:
            low, high = min(low, f - steps[band] / 2), max(high, f + steps[band] / 2)
        elif low <= f <= high:
            if f - low < high - f:
                low = f + 1e6
            else:
                high = f - 1e6
        windows[min(max(band + offset, 0), len(windows) - 1)] = [low, high]
    return [(float(low), float(high)) if low < high else None for low, high in windows]


def band_curves(at_vmid, measured, vmid, grid):
    """Tuning curve of every band on the vctl grid.

    Bands measured over the grid keep their own curve. Every other band takes the
    shape of the nearest measured band, shifted to its own frequency at vmid.
    """
    curves = []
    for code, f_mid in enumerate(at_vmid):
        if code in measured:
            curves.append(list(measured[code]))
            continue
        nearest = min(measured, key=lambda known: abs(known - code))
        shape = np.asarray(measured[nearest]) - np.interp(vmid, grid, measured[nearest])
        curves.append(list(f_mid + shape))
    return curves


# HOLD

HOLD_CLOSE = 100e-9
HOLD_STOP = 10e-6
HOLD_TOLERANCE = 0.01


def hold_run(corner):
    """vctl from 0 V through the hold switch, the bias and the filter loaded as in the hold bench.

    Returns (t, vctl) from the hold edge. The oscillators' coils are their DC paths only, so the
    tanks stay still over the 10 us.
    """
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold_src 0 pwl(0 0 {HOLD_CLOSE:.4e} 0 {HOLD_CLOSE + 100e-12:.4e} {vdd})
vholdb holdb_src 0 pwl(0 {vdd} {HOLD_CLOSE:.4e} {vdd} {HOLD_CLOSE + 100e-12:.4e} 0)
rhold hold_src hold 50
rholdb holdb_src holdb 50
xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xcp vdd 0 0 vdd 0 vdd 0 icp_ref cp_out cp
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
xvco vdd 0 vctl 0 0 0 0 ivco_ref vco_p vco_n vco
rvco_coil vco_p vco_n 3.3
xilfd vdd 0 vco_p vco_n 0 0 0 0 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
rilfd_coil1 ilfd_p tapp 0.86
rilfd_coil2 tapp ct 0.86
rilfd_coil3 ct tapn 0.86
rilfd_coil4 tapn ilfd_n 0.86
.ic v(cp_out)=0 v(vctl)=0 v(xlpf.zero)=0
"""
    t, (vctl,) = spice.transient(corner, "hold", body, ["v(vctl)"], HOLD_STOP, step="2n", minutes=5)
    later = t >= HOLD_CLOSE
    return t[later] - HOLD_CLOSE, vctl[later]


def settle_time(t, v, tolerance=HOLD_TOLERANCE, still=2e-3, tail=1e-6):
    """Time after which v stays within tolerance of its final value, and that value.

    The record must end flat: over its last tail, v must move less than still.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 3 or t[-1] - t[0] <= tail:
        raise ValueError("the record is shorter than its flat tail")
    final = float(v[-1])
    if abs(final - np.interp(t[-1] - tail, t, v)) > still:
        raise ValueError(f"v still moves at the end of the record ({final:.4f} V)")
    outside = np.flatnonzero(np.abs(v - final) > tolerance)
    if len(outside) == 0:
        return float(t[0]), final
    k = outside[-1]
    if k + 1 >= len(t):
        raise ValueError("v never settles")
    # interpolate the last crossing of the tolerance band
    e0, e1 = abs(v[k] - final), abs(v[k + 1] - final)
    return float(t[k] + (e0 - tolerance) / (e0 - e1) * (t[k + 1] - t[k])), final


def plant_hold_settle(fit, r_hold, v_start=0.0, tolerance=HOLD_TOLERANCE, points=4000):
    """Settling time of the plant's vctl from v_start to fit.vmid with the hold closed and the pump off."""
    from model.plant import Controls, Plant

    plant = Plant(replace(fit, r_hold=r_hold), F_REF, vctl=v_start)
    plant.controls = Controls(vco_band=0, bias_en=True, lpf_hold=True)
    a = plant.matrix(0.0, fit.vmid)[:3, :]
    # the phase row is left out; the filter's nodes do not depend on it
    a = np.delete(a, 3, axis=1)
    x = np.array([v_start, v_start, v_start, 1.0])
    slowest = r_hold * (fit.c1 + fit.c2 + fit.c3) + fit.r1 * fit.c1 + fit.r3 * fit.c3
    stop = 20 * slowest
    dt = stop / points
    step = expm(np.vstack([a, np.zeros(4)]) * dt)
    states = [x]
    for _ in range(points):
        states.append(step @ states[-1])
    t = dt * np.arange(points + 1)
    vctl = np.array(states)[:, 2]
    outside = np.flatnonzero(np.abs(vctl - fit.vmid) > tolerance)
    return float(t[outside[-1] + 1]) if len(outside) else 0.0


def hold_resistance(fit, settle, v_start=0.0, tolerance=HOLD_TOLERANCE, steps=40):
    """Hold resistance that gives the plant the measured settling time, by bisection in log r_hold."""
    low, high = np.log(1.0), np.log(1e9)
    if not plant_hold_settle(fit, np.exp(low), v_start, tolerance) < settle < plant_hold_settle(
            fit, np.exp(high), v_start, tolerance):
        raise ValueError(f"no hold resistance from 1 ohm to 1 Gohm settles in {settle * 1e6:.3f} us")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if plant_hold_settle(fit, np.exp(middle), v_start, tolerance) < settle:
            low = middle
        else:
            high = middle
    return float(np.exp(0.5 * (low + high)))


# WINDOW THRESHOLDS

WINDOW_FIRST_EDGE = 2e-9
WINDOW_CYCLES = 2
WINDOW_SPAN = (0.0, 1000e-12)
WINDOW_STEPS = 6
WINDOW_RUNS = itertools.count(1)


def window_deck(corner, flag, offsets):
    """pfd driving the pump, ref ahead of fb by offsets[0] in copy a and fb ahead of ref by offsets[1] in copy b."""
    if flag not in PFD_FLAGS:
        raise ValueError(f"the pfd has no flag {flag}")
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd icp_ref ivco_ref vinj vbp vmid bias",
             "xlv ivco_ref ivco_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    for suffix, (ref_delay, fb_delay) in (("_a", (0.0, offsets[0])), ("_b", (offsets[1], 0.0))):
        for name, delay in (("ref", ref_delay), ("fb", fb_delay)):
            start = WINDOW_FIRST_EDGE + delay
            lines += [f"v{name}{suffix} {name}_src{suffix} 0 pulse(0 {vdd} {start:.4e} 100p 100p "
                      f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
                      f"r{name}{suffix} {name}_src{suffix} {name}{suffix} 50"]
        lines += [pfd_instance(f"xpfd{suffix}", suffix),
                  f"xcp{suffix} vdd 0 up{suffix} upb{suffix} dn{suffix} dnb{suffix} vdd icp_ref out{suffix} cp",
                  f"xcf{suffix} out{suffix} 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50",
                  f".ic v(out{suffix})=0.85"]
        for other in PFD_FLAGS:
            node = f"{other}{suffix}"
            lines += [f"xcw_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4",
                      f"xwp_{node} {node}_b {node} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 "
                      "pd=2.26 ps=2.26",
                      f"xwn_{node} {node}_b {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 "
                      "pd=1.42 ps=1.42"]
    return "\n".join(lines) + "\n"


def flags_at(corner, flag, offsets):
    """Whether flag is high in the last reference cycle, ref leading by offsets[0] and fb by offsets[1]."""
    sample = WINDOW_FIRST_EDGE + (WINDOW_CYCLES - 0.5) * PERIOD + max(offsets)
    stop = sample + 0.5e-9
    t, columns = spice.transient(corner, f"window_{flag}_{next(WINDOW_RUNS):02d}", window_deck(corner, flag, offsets),
                                 [f"v({flag}_a)", f"v({flag}_b)"], stop, step="5p", minutes=5)
    return [bool(np.interp(sample, t, column) > 0.5 * corner.vdd) for column in columns]


def joint_bisection(probe, brackets, steps):
    """Thresholds of several flags at once, each between a quiet low and a flagged high.

    probe(points) gives whether each flag is set at its point. A flag that was never seen quiet,
    or never seen set, fails, because its threshold may then lie outside its bracket. Returns the
    middle of each final bracket and the width of the brackets.
    """
    brackets = [[float(low), float(high)] for low, high in brackets]
    widths = {high - low for low, high in brackets}
    seen = [[False, False] for _ in brackets]
    for _ in range(steps):
        middles = [0.5 * (low + high) for low, high in brackets]
        for bracket, middle, flagged, both in zip(brackets, middles, probe(middles), seen):
            bracket[1 if flagged else 0] = middle
            both[bool(flagged)] = True
    if not all(all(both) for both in seen):
        raise ValueError(f"a flag was not seen both quiet and set within its bracket: {brackets}")
    return [0.5 * (low + high) for low, high in brackets], max(widths) / 2 ** steps


def window_threshold(corner, flag, span=WINDOW_SPAN, steps=WINDOW_STEPS):
    """Phase errors at which flag turns on, with ref ahead and with fb ahead."""
    (ref_ahead, fb_ahead), _ = joint_bisection(lambda points: flags_at(corner, flag, points), [span, span], steps)
    return ref_ahead, fb_ahead


# START TIME

def swing_up_time(t, swing, level, chunk=1e-9):
    """End of the last chunk in which the peak of swing is below level; fails if the last chunk is."""
    t = np.asarray(t, dtype=float)
    starts = np.arange(t[0], t[-1] - chunk, chunk)
    peaks = np.array([np.max(np.abs(swing[(t >= start) & (t < start + chunk)]), initial=0.0) for start in starts])
    if len(peaks) == 0:
        raise ValueError("the record is shorter than one chunk")
    low = np.flatnonzero(peaks < level)
    if len(low) and low[-1] == len(peaks) - 1:
        raise ValueError(f"the swing is below {level:.3f} V at the end of the record")
    return float(starts[low[-1]] + chunk) if len(low) else float(starts[0])


def running_time(edges, period, tolerance=0.1):
    """Time from which every interval between edges is within tolerance of period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise ValueError(f"only {len(edges)} edges")
    bad = np.flatnonzero(np.abs(np.diff(edges) / period - 1) > tolerance)
    if len(bad) and bad[-1] >= len(edges) - 3:
        raise ValueError("the edges are not regular at the end of the record")
    return float(edges[bad[-1] + 1]) if len(bad) else float(edges[0])


def start_time(t, waves, vdd, enabled_at, least_swing, tail=20e-9):
    """Time from the enable edge until the VCO and ILFD swings are up and the first divider runs.

    A swing is up at half its peak over the last tail and, for the ILFD, at least least_swing on
    each side. The amplitudes still wander by 10 to 20% for about 100 ns after the start, so a
    level near the final peak is not crossed for good within the record. The divider runs once
    its period stays within 10% of four VCO periods.
    """
    vco = waves["vco_p"] - waves["vco_n"]
    ilfd = waves["ilfd_p"] - waves["ilfd_n"]
    end = t >= t[-1] - tail
    vco_edges = measure.edge_times(t[end], vco[end], 0.0)
    if len(vco_edges) < 10:
        raise ValueError("the VCO does not oscillate at the end of the record")
    vco_period = (vco_edges[-1] - vco_edges[0]) / (len(vco_edges) - 1)
    times = {
        "vco": swing_up_time(t, vco, 0.5 * np.max(np.abs(vco[end]))),
        "ilfd": swing_up_time(t, ilfd, max(0.5 * np.max(np.abs(ilfd[end])), 2 * least_swing)),
        "divider": running_time(measure.edge_times(t, waves["div_q"], 0.5 * vdd), 4 * vco_period),
    }
    return max(times.values()) - enabled_at, {name: value - enabled_at for name, value in times.items()}


# LOOP GAIN

LOCAL_GRID = (0.65, 0.85, 1.05)


def local_grid(curves, targets, grid, full=VCTL_GRID):
    """grid widened by one point of full on each side where a band's curve does not reach its target.

    curves[band] holds the band's frequencies on grid and targets is a list of (band, frequency).
    Returns None when every target is reached; fails when a band is short at an end of full.
    """
    grid = list(grid)
    full = list(full)
    sides = set()
    for band, target in targets:
        curve = curves[band]
        if min(curve) <= target <= max(curve):
            continue
        sides.add(0 if abs(curve[0] - target) < abs(curve[-1] - target) else -1)
    if not sides:
        return None
    for side in sorted(sides, reverse=True):
        k = full.index(grid[side]) + (1 if side else -1)
        if not 0 <= k < len(full):
            raise spice.SimulationError(f"a kept band does not reach its target over vctl {full[0]} to {full[-1]} V")
        grid.insert(len(grid) if side else 0, full[k])
    return grid


def filter_and_reset(corner, fit, band, vctl, ilfd_band, log):
    """The filter fitted with the VCO's vctl capacitance at vctl as its load, and the PFD reset pulse."""
    from model import characterise

    c_vctl = characterise.vctl_capacitance(corner, band, vctl, ilfd_band=ilfd_band)
    f, (z_cp, z_vctl) = filter_impedance(corner, c_vctl, (1e4, 1e9))
    fit.r1, fit.c1, fit.c2, fit.r3, fit.c3 = fit_filter(f, z_cp, z_vctl)
    log(f"vctl capacitance of the VCO at {vctl:.3f} V: {c_vctl * 1e15:.0f} fF; filter R1 {fit.r1 / 1e3:.2f} kohm, "
        f"C1 {fit.c1 * 1e12:.2f} pF, C2 {fit.c2 * 1e12:.3f} pF, R3 {fit.r3 / 1e3:.2f} kohm, "
        f"C3 with the VCO {fit.c3 * 1e12:.3f} pF")
    fit.reset_pulse = reset_pulse(corner)
    log(f"PFD reset pulse {fit.reset_pulse * 1e12:.0f} ps")
    return c_vctl


def measure_loop_gain(corner, references, log=print):
    """The parts of the fit that the loop gain needs, for the band that band search keeps for each reference.

    The bands are found by bisection at vmid on short oscillator runs. Each kept band is tuned
    over the grid points around its lock, and the fit's other bands stay empty. The pump's charge
    a cycle (with fb's edges from the divider run), its switched output capacitance and the VCO's
    lag behind vctl come from their own runs at the lock of 125 MHz.
    Returns the LoopFit and the kept band of each reference.
    """
    from model import characterise

    offset = ilfd_code.RESET_OFFSET
    delay, ratio, fb_ramps = divider(corner)
    divide = 2 * ratio
    log(f"divider {ratio} divclk cycles a fb cycle, so {divide} VCO cycles; delay {delay * 1e12:.0f} ps")

    found = {}

    def tuning(band, vctl):
        key = (band, round(vctl, 4))
        if key not in found:
            found[key] = characterise.vco_tuning(corner, band, [vctl], ilfd_band=min(max(band + offset, 0), 15))[0]
        return found[key]

    kept = {f_ref: measure.nearest_band(lambda code: tuning(code, VMID), divide * f_ref) for f_ref in references}
    log(f"bands at vmid: {' '.join(f'{band}:{f / 1e9:.4f}' for (band, _), f in sorted(found.items()))} GHz; "
        f"kept {' '.join(f'{f_ref / 1e6:.1f} MHz:{band}' for f_ref, band in kept.items())}")

    grid = list(LOCAL_GRID)
    for _ in range(len(VCTL_GRID)):
        curves = {band: [tuning(band, vctl) for vctl in grid] for band in set(kept.values())}
        wider = local_grid(curves, [(band, divide * f_ref) for f_ref, band in kept.items()], grid)
        if wider is None:
            break
        grid = wider
    for band, curve in sorted(curves.items()):
        log(f"VCO band {band} over vctl {grid}: {' '.join(f'{f / 1e9:.4f}' for f in curve)} GHz")

    i_up, i_down = pump_currents(corner, grid)
    log(f"pump up {' '.join(f'{i * 1e6:.1f}' for i in i_up)} uA, "
        f"down {' '.join(f'{i * 1e6:.1f}' for i in i_down)} uA over the same vctl")
    fit = LoopFit(corner=corner.name, divide=divide, vctl_grid=grid,
                  bands=[curves.get(band, []) for band in range(16)], i_up=i_up, i_down=i_down, divider_delay=delay)

    main_band = kept[min(kept, key=lambda f_ref: abs(f_ref - F_REF))]
    locked = fit.vctl_for(main_band, divide * F_REF)
    ilfd_band = min(max(main_band + offset, 0), 15)
    c_vctl = filter_and_reset(corner, fit, main_band, locked, ilfd_band, log)
    loop_response_parts(corner, fit, main_band, ilfd_band, locked, c_vctl, fb_ramps, log)
    return fit, kept


# WHOLE FIT

RESET_BAND = 8                                          # VCO_RESET of the controller


def measure_fit(corner, log=print):
    """Every block measured at the corner, gathered into a Fit, for the cold starts."""
    from model import characterise
    from model.params import Fit

    grid = list(VCTL_GRID)
    offset = ilfd_code.RESET_OFFSET

    def ilfd_at(band):
        return min(max(band + offset, 0), 15)

    # DIVIDER
    delay, ratio, _ = divider(corner)
    divide = 2 * ratio
    target = divide * F_REF
    log(f"divider {ratio} divclk cycles a fb cycle, so {divide} VCO cycles; delay {delay * 1e12:.0f} ps")

    # BAND TABLE AT THE RESET OFFSET
    at_vmid, locks = band_table(corner, VMID, offset)
    log(f"VCO at vmid, bands 0 to 15: {' '.join(f'{f / 1e9:.4f}' for f in at_vmid)} GHz")
    log(f"ILFD at the reset offset {offset}, bands 0 to 15: {' '.join('L' if lock else '-' for lock in locks)}"
        " (L locked)")

    # TUNING
    # Only the band of the middle reference is tuned over vctl; the others take its shape
    main_band = measure.nearest_band(lambda code: at_vmid[code], target)
    measured = {main_band: [at_vmid[main_band] if vctl == VMID else
                            characterise.vco_tuning(corner, main_band, [vctl], ilfd_band=ilfd_at(main_band))[0]
                            for vctl in grid]}
    log(f"VCO band {main_band} over vctl {grid}: {' '.join(f'{f / 1e9:.4f}' for f in measured[main_band])} GHz")
    bands = band_curves(at_vmid, measured, VMID, grid)

    # PUMP AND FILTER
    i_up, i_down = pump_currents(corner, grid)
    log(f"pump up {' '.join(f'{i * 1e6:.1f}' for i in i_up)} uA, "
        f"down {' '.join(f'{i * 1e6:.1f}' for i in i_down)} uA over the same vctl")
    fit = Fit(corner=corner.name, divide=divide, vctl_grid=grid, bands=bands, i_up=i_up, i_down=i_down,
              offset_locks=locks, divider_delay=delay)
    locked = fit.vctl_for(main_band, target)
    if locked is None:
        raise spice.SimulationError(f"band {main_band} does not reach {target / 1e9} GHz")
    filter_and_reset(corner, fit, main_band, locked, ilfd_at(main_band), log)

    # ILFD WINDOWS
    measured_codes = ilfd_free_running(corner, ILFD_CODES)
    log(f"ILFD free-running at codes {ILFD_CODES}: {' '.join(f'{f / 1e9:.4f}' for f in measured_codes)} GHz")
    free_running = ilfd_bank_curve(ILFD_CODES, measured_codes)

    # The first code to measure comes from windows of the ilfd bench's typical width
    fit.run_width = ilfd_code.RUN_WIDTH
    fit.ilfd_windows = windows_through_bands(ilfd_windows(free_running, fit.run_width), at_vmid, locks, offset)
    start = ilfd_at(main_band)
    code, clean = trim_code(fit, target, start)
    # A measured window can move the trim's choice to the next code, whose window is then measured
    # once. Where one side of the window is the VCO's reach rather than an edge, the scaled windows
    # of the codes beyond that side are too narrow there, and measuring the next code moves the
    # choice on again: at ff codes 9, 10 and 11 moved it to 10, 11 and 12 (coldstart bench, signoff
    # sim on the tree of 817667e), so a third attempt does not settle it (design failure notes)
    for attempt in range(2):
        def run(band, vctl, code=code):
            frequency, result = characterise.band_with_ilfd(corner, band, vctl, code,
                                                            name=f"edge_i{code}_b{band}_v{vctl:.4f}")
            return frequency, result["locked"]

        # the second code's edges are guessed from the first one's, scaled by the bank's curve, where
        # the first one's were edges rather than the reach
        guess = None if attempt == 0 else tuple(None if bound else edge for edge, bound in zip(scaled[code], bounds))
        (low, high), bounds, runs = lock_edges(run, fit, target, guess=guess)
        log(f"ILFD code {code} (trim run {clean[0]} to {clean[-1]}): runs (band, vctl, GHz, locked) "
            + " ".join(f"({band} {vctl} {fin / 1e9:.4f} {'L' if lock else '-'})" for band, vctl, fin, lock in runs))
        log(f"ILFD code {code} locks from {low / 1e9:.4f}{' (bound)' if bounds[0] else ''} "
            f"to {high / 1e9:.4f}{' (bound)' if bounds[1] else ''} GHz")
        fit.run_width = width_in_codes(free_running, code, low, high)
        scaled = scaled_windows(free_running, code, low, high)
        # The scaled windows are exact only at the measured code. The band table, which judges the
        # ILFD at the reset offset in every band as band search meets it, still moved 0, 5 and 5 of
        # them at tt, ss and ff (coldstart bench, extracted ILFD core), so its correction stays.
        fit.ilfd_windows = windows_through_bands(scaled, at_vmid, locks, offset)
        moved = sum(before != after for before, after in zip(scaled, fit.ilfd_windows))
        log(f"run width {fit.run_width} codes; the band table moves {moved} of the scaled windows")
        chosen, clean = trim_code(fit, target, start)
        if chosen == code:
            break
        log(f"the trim would keep code {chosen} on these windows, not {code}")
        code = chosen

    # HOLD
    t, vctl = hold_run(corner)
    settle, fit.vmid = settle_time(t, vctl)
    fit.r_hold = hold_resistance(fit, settle)
    log(f"hold from 0 V: vctl within {HOLD_TOLERANCE * 1e3:.0f} mV of {fit.vmid:.4f} V after {settle * 1e6:.3f} us, "
        f"r_hold {fit.r_hold / 1e3:.1f} kohm in the plant")

    # WINDOW THRESHOLDS
    for flag in PFD_FLAGS:
        ref_ahead, fb_ahead = window_threshold(corner, flag)
        setattr(fit, FLAG_FIELDS[flag], 0.5 * (ref_ahead + fb_ahead))
        log(f"{flag} sets at {ref_ahead * 1e12:.0f} ps with ref ahead and {fb_ahead * 1e12:.0f} ps with fb ahead")
    for flag, name in FLAG_FIELDS.items():
        if flag not in PFD_FLAGS:
            log(f"{name} keeps its default: the pfd cell has no {flag} port")

    # START TIME
    t, waves, enabled_at = characterise.start_up(corner, RESET_BAND, ilfd_at(RESET_BAND), VMID)
    fit.start_time, parts = start_time(t, waves, corner.vdd, enabled_at, ilfd_lock.corner_swing(corner))
    log(f"start from bias_en: {', '.join(f'{name} {value * 1e9:.0f} ns' for name, value in parts.items())}")
    return fit


def bracket_grid(low, high, margin=0.05, full=VCTL_GRID):
    """Points of full from the last at or below low - margin to the first at or above high + margin.

    The model interpolates the tuning curve and the pump currents linearly between grid points,
    so on these points it gives what the whole grid gives for any vctl inside the margin.
    """
    full = sorted(full)
    if not low <= high:
        raise ValueError(f"vctl range {low} to {high} is empty")
    first = max([k for k, v in enumerate(full) if v <= low - margin], default=0)
    last = min([k for k, v in enumerate(full) if v >= high + margin], default=len(full) - 1)
    return full[first:last + 1]


def loop_response_parts(corner, fit, band, ilfd_band, vctl, c_vctl, fb_ramps, log):
    """The LoopFit's parts from their own block runs at vctl, side by side: the pump's charge a
    cycle with fb's 10 to 90 % rise and fall fb_ramps, its output capacitance, and the VCO's lag
    behind vctl and its warm-up."""
    from concurrent.futures import ThreadPoolExecutor

    from model import characterise
    from model.loop import parameters_at

    with ThreadPoolExecutor(max_workers=spice.side_by_side(3)) as pool:
        response = pool.submit(characterise.vctl_response, corner, band, vctl, ilfd_band=ilfd_band,
                               workers=spice.side_by_side(2))
        charged = pool.submit(pump_charges, corner, vctl, fb_ramps)
        into_filter = pool.submit(pump_into_filter, corner, c_vctl, vctl)
        fit.charge_errors, fit.charges = list(CHARGE_ERRORS), charged.result()
        log(f"pump charge a cycle, fb rising in {fb_ramps[0] * 1e12:.0f} ps and falling in {fb_ramps[1] * 1e12:.0f} ps "
            "(10 to 90 %), at fb minus ref " + ", ".join(
            f"{error * 1e12:.0f} ps {charge * 1e15:.1f}" for error, charge in zip(fit.charge_errors, fit.charges))
            + " fC")
        v1, vp = into_filter.result()
        times, stepped, held = response.result()
    fit.c_pump = output_capacitance(parameters_at(fit, band, vctl, F_REF), v1, vp)
    log(f"pump output capacitance {fit.c_pump * 1e15:.0f} fF beside C2, from {CAPACITANCE_CYCLES} cycles of fb "
        f"{CAPACITANCE_LEAD * 1e12:.0f} ps ahead into the filter")
    gain, fit.lag_fraction, fit.lag_time = lag_fit(times, stepped, held, characterise.RESPONSE_AT,
                                                   characterise.RESPONSE_STEP)
    fit.vctl_gain, fit.vctl_gain_at = gain, (band, vctl)
    _, fit.warm_amplitude, fit.warm_time = warm_up_fit(times, held)
    log(f"VCO after a {characterise.RESPONSE_STEP * 1e3:.0f} mV vctl step: {gain / 1e6:.1f} MHz/V, of which "
        f"{100 * fit.lag_fraction:.1f}% comes with a {fit.lag_time * 1e9:.0f} ns time constant; warm-up "
        f"{fit.warm_amplitude / 1e6:.2f} MHz from the start with {fit.warm_time * 1e9:.0f} ns")


def measure_loop_fit(corner, band, ilfd_band, vctl, fb_ramps, log=print, span=None):
    """The parts of the fit that the loop's response from a phase step needs, for one band.

    The linear loop of measure_linear_loop, to which the LoopFit adds the pump's charge a cycle
    (with fb's 10 to 90 % rise and fall fb_ramps, as the run compared with has them) and its
    output capacitance, and the VCO's lag behind vctl and its warm-up, each from its own block
    run at the preset vctl.
    """
    fit, c_vctl = measure_linear_loop(corner, band, ilfd_band, vctl, log, span)
    loop_response_parts(corner, fit, band, ilfd_band, vctl, c_vctl, fb_ramps, log)
    return fit


def measure_linear_loop(corner, band, ilfd_band, vctl, log=print, span=None):
    """The band's tuning curve, the pump, the filter with the VCO's vctl capacitance at vctl, and
    the PFD reset pulse, as a LoopFit without its response parts, and that vctl capacitance.

    Other bands keep this band's curve; they are not used. span, the lowest and highest vctl of
    the run the model is compared with, limits the curve and the pump to the grid points around
    it (bracket_grid); without it the whole grid is run.
    """
    from model import characterise

    grid = list(VCTL_GRID) if span is None else bracket_grid(min(*span, vctl), max(*span, vctl))
    curve = characterise.vco_tuning(corner, band, grid, ilfd_band=ilfd_band)
    log(f"VCO band {band} over vctl {grid}: {' '.join(f'{f / 1e9:.4f}' for f in curve)} GHz")
    i_up, i_down = pump_currents(corner, grid)
    fit = LoopFit(corner=corner.name, vctl_grid=grid, bands=[curve] * 16, i_up=i_up, i_down=i_down,
                  ilfd_windows=[None] * 16)
    c_vctl = characterise.vctl_capacitance(corner, band, vctl, ilfd_band=ilfd_band)
    f, (z_cp, z_vctl) = filter_impedance(corner, c_vctl, (1e4, 1e9))
    fit.r1, fit.c1, fit.c2, fit.r3, fit.c3 = fit_filter(f, z_cp, z_vctl)
    fit.reset_pulse = reset_pulse(corner)
    log(f"pump {np.mean(i_up) * 1e6:.1f} uA up and {np.mean(i_down) * 1e6:.1f} uA down, vctl capacitance "
        f"{c_vctl * 1e15:.0f} fF, C3 with it {fit.c3 * 1e12:.3f} pF, reset pulse {fit.reset_pulse * 1e12:.0f} ps")
    return fit, c_vctl
