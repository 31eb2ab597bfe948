import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import ilfd as ilfd_bench  # noqa: E402
from model import characterise, ilfd_code, ilfd_lock, measure  # noqa: E402
from model import loop  # noqa: E402
from model import fit as blocks  # noqa: E402
from model.spice import SimulationError, code_sources, corner_from_environment, transient  # noqa: E402

F_REF = 125e6
DIVIDE = 32
F_TARGET = DIVIDE * F_REF
PERIOD = 1 / F_REF
VMID = 0.85
STEP = "5p"
OPTIONS = "method=trap klu reltol=2e-3"
RETRY_OPTIONS = "method=trap klu reltol=1e-3"
GEAR_OPTIONS = "method=gear klu reltol=1e-3"
ATTEMPTS = (OPTIONS, RETRY_OPTIONS, GEAR_OPTIONS)
CYCLES = 10
PRESET_TIME = 60e-9                                   # varactor bias, ILFD and dividers settle by then
TRIM_WINDOW = 20e-9                                   # the preset's frequency is read over its last 20 ns
START_ERROR = 500e-12                                 # fb ahead of ref at the first loop edge
CLOSE_DELAY = 300e-12                                 # pump enabled this long after the first reference edge
REFERENCE_NUDGES = (0.0, 1e-12, -1e-12)               # reference train moved on a time step collapse at its edge
CYCLES_ERROR = 100e-12                                # preset error of the cycles runs, fb ahead and behind
LOCK_STEP = 20e-12                                    # fb ahead and behind at the first edge of the lock-step runs
LOCK_STEP_CYCLES = 16
JUDGED_CYCLES = 16                                    # reference cycles at the end of the loop run
SPUR_CYCLES = 20                                      # reference cycles at the end of the loop run for its 125 MHz tone
CLK2G_DIVIDE = 2                                      # VCO cycles a clk2g cycle
EDGE_ORDERS = (12, 14)                                # drift orders of the clk2g edge fit, which must agree
EDGE_AGREEMENT_DB = 1.0

# ILFD code step of the stop run
STOP_CYCLES = 10                                      # reference cycles judged after the step
REF_MIDPOINT = 50e-12                                 # the reference's 100 ps edge crosses mid-rail this late
CODE_DELAY = 200e-12                                  # controller register to code bits, after the reference edge
CODE_EDGE = 100e-12
CODE_SOURCE_OHM = 50
FLAG_READ = 100e-12                                   # flags read this long before the edge that ends a cycle
SWING_CHUNK = 2e-9                                    # the ilfd bench's judge takes the swing over 2 ns pieces

# Length of the closed run in reference cycles after the pump is enabled. With the pump's charge
# linear near zero error the loop settles through the slow tail of the filter's zero. From the
# 500 ps preset (about 550 ps at the first edge) the error stays under 25 ps, half the lock row,
# from cycle 121, 93 and 123 at tt, ss and ff (settled_cycle in the clean-clone CI run of
# 9cb3a9c), where it still falls by 0.1 to 0.6 ps a cycle. How far the preset vctl lies from the
# vctl the loop settles to moves that tail by several ps (design failures, whole loop). Each
# corner's allowance is its settling plus four cycles, and its run ends 5 cycles of margin and the
# 16 judged cycles after that; a corner not measured takes the slowest. The row
# loop_settled_before_judging fails a run that settles later than its allowance.
SETTLE_CYCLES = {"tt": 125, "ss": 97, "ff": 127}
SETTLED_ERROR = 25e-12
MARGIN_CYCLES = 5


def settle_cycles(corner):
    """Cycles the loop run allows the corner to settle under SETTLED_ERROR."""
    return SETTLE_CYCLES.get(corner.name, max(SETTLE_CYCLES.values()))


def loop_cycles(corner):
    """Reference cycles of the closed loop run at the corner."""
    return settle_cycles(corner) + MARGIN_CYCLES + JUDGED_CYCLES

# Time limits of single ngspice calls, in minutes
PRESET_MINUTES = 15
CYCLES_MINUTES = 25
LOOP_MINUTES = 70


def note(text):
    print(text, file=sys.stderr, flush=True)


# BAND AND ILFD PRESETS

def ilfd_walk(corner, band):
    """Slip-free ILFD codes at vmid around the reset offset, the chosen code and the VCO frequency there.

    Each code is judged by a 61 ns run of the model's band deck with the ilfd bench's verdict,
    and walked and chosen by the ilfd bench's rule.
    """
    runs = {}

    def locked(code):
        if code not in runs:
            runs[code] = characterise.band_with_ilfd(corner, band, VMID, code)
        return runs[code][1]["locked"]

    clean = ilfd_code.slip_free_run(locked, min(max(band + ilfd_code.RESET_OFFSET, 0), 15))
    if not clean:
        raise SimulationError(f"no ILFD code locks at VCO band {band} and vmid")
    chosen = ilfd_code.choose_code(clean, ilfd_code.RUN_WIDTH)
    # the walk may step over the chosen code, and it assumes the run has no hole
    if not locked(chosen):
        raise SimulationError(f"ILFD code {chosen}, chosen from codes {clean[0]} to {clean[-1]}, does not lock")
    return chosen, clean, runs[chosen][0]


def vco_frequency(corner, band, ilfd_band, vctl):
    return characterise.vco_tuning(corner, band, [vctl], ilfd_band=ilfd_band)[0]


# WHOLE LOOP

def retried(corner, name, deck, vectors, stop, minutes, attempts=ATTEMPTS):
    """transient at the first of attempts whose time step holds; the options used and the run.

    A run at reltol 2e-3 now and then stalls with its time step too small (on the ILFD's deep
    n-well diode at ff, on the enable source at ss) where the same deck runs through at 1e-3,
    and gear, which damps trap's ringing, is the last resort.
    """
    for options in attempts:
        try:
            return options, transient(corner, name, deck, vectors, stop, step=STEP, minutes=minutes, top=True,
                                      options=options)
        except SimulationError as error:
            if "Timestep too small" not in str(error) or options == attempts[-1]:
                raise
        print(f"{name}: time step too small at {options}, run again")


TOP_NODES = ("clk2g", "clk2gb", "fb", "win", "win_narrow", "vctl")

# dcc_en rises 1 ns into the run. With it low the DCC holds its integrators at their null, so
# they leave the operating point from there and not from a rail.
DCC_START = 1e-9

# A 100 ps current pulse into one side of each tank starts the oscillators at once, where
# a perfectly balanced start waits on rounding noise.
KICK = """ikick_vco 0 x1.vco_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)
ikick_ilfd 0 x1.ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)"""


def state_nodes(vdd):
    """Logic levels of the parked loop with divclk, fb and ref low, for the operating point.

    Without them the operating point is a stack of mid-rail balance points (the DCC inverter
    chain, the dynamic dividers, the PFD latches) on which gmin and source stepping fail at ff.
    The nodes are released at the first time step.
    """
    high, low = vdd, 0.0
    return {
        # DCC chain, out high and outb low
        "xdcc.pa": low, "xdcc.qa": high, "divclk": low, "xdcc.ra": low, "clk2g": high,
        "xdcc.pb": high, "xdcc.qb": low, "xdcc.rb": high, "clk2gb": low,
        # first TSPC with its clock low
        "xdiv_a.state": low, "xdiv_a.n1": high, "xdiv_a.n2": high, "div_a": high, "div_a_b": low,
        # second TSPC with its clock high
        "xdiv_b.state": high, "xdiv_b.n1": low, "xdiv_b.n2": low, "div_b": low, "div_b_b": high,
        # Johnson counter at q1 = q2 = 0
        "xdiv_c.clkb": high, "xdiv_c.clkp": low,
        "xdiv_c.d1": high, "xdiv_c.m1": high, "xdiv_c.mb1": low, "xdiv_c.mf1": high,
        "xdiv_c.s1": high, "xdiv_c.q1": low, "xdiv_c.sf1": high,
        "xdiv_c.m2": low, "xdiv_c.mb2": high, "xdiv_c.mf2": low,
        "xdiv_c.s2": high, "xdiv_c.q2": low, "xdiv_c.qi": high, "fb": low,
        # PFD cleared, window latch low
        "xpfd.ua": high, "xpfd.uqb": high, "xpfd.uqr": high, "xpfd.ux": low, "xpfd.ut": high,
        "up": low, "upb": high,
        "xpfd.da": high, "xpfd.dqb": high, "xpfd.dqr": high, "xpfd.dx": low, "xpfd.dt": high,
        "dn": low, "dnb": high,
        "xpfd.rst": low, "xpfd.either_b": high, "xpfd.late_b": high, "xpfd.late": low, "xpfd.early": high,
        "xpfd.wq": low, "xpfd.wqb": high, "xpfd.win_b": high, "win": low,
        "xpfd.narrow_either_b": high, "xpfd.narrow_either_s": high, "xpfd.narrow_ramp": high,
        "xpfd.narrow_late": low, "xpfd.narrow_early": high, "xpfd.narrow_common": low,
        "xpfd.narrow_q": low, "xpfd.narrow_qb": high, "xpfd.win_narrow_b": high, "win_narrow": low,
    }


def subcircuit_nodes(*paths):
    """Node names used inside each subcircuit of the given netlists."""
    nodes, cell = {}, None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = words[1]
                nodes[cell] = set(words[2:])
            elif keyword == ".ends":
                cell = None
            elif cell is not None:
                nodes[cell].update(word for word in words[1:] if "=" not in word)
    return nodes


def initial_conditions(corner, vctl):
    """The .ic line of the loop decks, and the state nodes that the present cells no longer have.

    Other cells are edited while the loop is simulated, and ngspice only warns about an .ic on
    a missing node, so a state node is kept only where its cell still names it.
    """
    top = ROOT / "cells" / "escort_top.spice"
    nodes = subcircuit_nodes(corner.netlist, top)
    instances = {}
    for line in top.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances[words[0].lower()] = words[-1]

    # filter at the start vctl, C1 inside the lpf included
    levels = {"x1.cp_out": vctl, "vctl": vctl, "x1.xlpf.zero": vctl}
    missing = []
    for node, level in state_nodes(corner.vdd).items():
        if node in TOP_NODES:
            levels[node] = level
            continue
        instance, _, inner = node.rpartition(".")
        if instance and inner not in nodes.get(instances.get(instance, ""), ()):
            missing.append(node)
            continue
        levels[f"x1.{node}"] = level
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items()), missing


def stepped_code_sources(prefix, start, end, at, vdd, codes=16):
    """Bank code bits that move from start to end at time at.

    A bit that changes comes from a source through 50 ohm with a 100 ps edge, as every logic
    input of the benches; the others stay as code_sources writes them.
    """
    if not (0 <= start < codes and 0 <= end < codes) or start == end:
        raise ValueError(f"no code step from {start} to {end} in a bank of {codes} codes")
    steady = code_sources(prefix, start, vdd).splitlines()
    lines = []
    for bit in range(4):
        before, after = (vdd if code >> bit & 1 else 0 for code in (start, end))
        if before == after:
            lines.append(steady[bit])
            continue
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 pwl(0 {before} {at:.6e} {before} "
                     f"{at + CODE_EDGE:.6e} {after})")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} {CODE_SOURCE_OHM}")
    return "\n".join(lines)


def loop_deck(corner, band, ilfd_band, vctl, first_ref=None, close=None, ilfd_step=None):
    """Whole transistor loop with the filter preset and a kick on both tanks.

    Without first_ref the reference stays low and the pump is parked. ilfd_step, (code, delay),
    moves the ILFD code to code that long after the first reference edge.
    """
    vdd = corner.vdd
    conditions, _ = initial_conditions(corner, vctl)
    if ilfd_step is None:
        ilfd_sources = code_sources('ib', ilfd_band, vdd)
    else:
        code, delay = ilfd_step
        ilfd_sources = stepped_code_sources('ib', ilfd_band, code, first_ref + delay, vdd)
    if first_ref is None:
        reference = "vref ref_source 0 0"
        pump = "vcp_en cp_en 0 0"
    else:
        reference = (f"vref ref_source 0 pulse(0 {vdd} {first_ref:.6e} 100p 100p "
                     f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
        pump = f"vcp_en cp_en 0 pwl(0 0 {close:.6e} 0 {close + 100e-12:.6e} {vdd})"
    return f"""vdd vdd 0 {vdd}
{reference}
rref ref_source ref 50
{pump}
vbias_en bias_en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vdcc_en dcc_en 0 pwl(0 0 {DCC_START:.4e} 0 {DCC_START + 100e-12:.4e} {vdd})
{code_sources('vb', band, vdd)}
{ilfd_sources}
x1 vdd 0 ref bias_en cp_en hold holdb dcc_en vb0 vb1 vb2 vb3 ib0 ib1 ib2 ib3 clk2g clk2gb fb win win_narrow vctl escort_top
* serializer load, 100 fF of input and 50 fF of wire
cclk2g clk2g 0 150f
cclk2gb clk2gb 0 150f
* controller input on win, win_narrow and fb
xwin_load win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwin_load_n win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnarrow_load narrow_b win_narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnarrow_load_n narrow_b win_narrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb_load fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfb_load_n fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
{conditions}
{KICK}
"""


def loop_transient(corner, name, deck, vectors, stop, minutes, attempts=ATTEMPTS):
    """A whole-loop transient that must start from its own operating point; the options used and the run.

    ngspice drops the .ic presets when it falls back to a transient operating point, and it
    only warns about an .ic on a node that a cell no longer has, so both fail the run here.
    """
    options, (t, columns) = retried(corner, name, deck, vectors, stop, minutes, attempts=attempts)
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    for line in log.splitlines():
        if "IC on non-existent node" in line or "Transient op started" in line:
            raise SimulationError(f"{name}: {line.strip()}")
    return options, t, dict(zip(vectors, columns))


PRESET_VECTORS = ["v(fb)", "v(x1.vco_p)", "v(x1.vco_n)"]
CYCLES_VECTORS = ["v(ref)", "v(fb)", "v(x1.vco_p)", "v(x1.vco_n)"]
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(clk2g)", "v(vctl)", "i(vdd)"]


def find_vctl(corner, band, ilfd_band, f_vmid, tolerance=1e6, tries=5):
    """Secant search for the VCO at the target, on the oscillator with its real loads.

    f_vmid is the frequency at vmid that the code's lock run measured on the same deck.
    Returns a simulated vctl, the frequency there and the local tuning slope in Hz/V.
    """
    points = [(VMID, f_vmid)]
    vctl = VMID
    for attempt in range(tries):
        if attempt:
            points.append((vctl, vco_frequency(corner, band, ilfd_band, vctl)))
        if abs(points[-1][1] - F_TARGET) < tolerance:
            break
        if len(points) == 1:
            vctl += 0.1 if points[-1][1] < F_TARGET else -0.1
            continue
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise SimulationError(f"VCO band {band} does not tune between {v0:.3f} and {v1:.3f} V")
        vctl = float(np.clip(v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0), 0.3, 1.4))
    else:
        raise SimulationError(f"vctl search missed {F_TARGET / 1e9:.3f} GHz by over {tolerance / 1e6:.1f} MHz "
                              f"after {tries} tries: {points}")

    found, f_found = points[-1]
    if len(points) == 1:
        # The slope needs a second point; the result stays the one that met the tolerance
        probe = found + 0.05
        points.append((probe, vco_frequency(corner, band, ilfd_band, probe)))
    (v0, f0), (v1, f1) = points[-2:]
    return found, f_found, (f1 - f0) / (v1 - v0)


def preset_run(corner, band, ilfd_band, vctl, stop=PRESET_TIME):
    """The whole loop with the reference low and the pump parked, until start-up has settled."""
    options, t, waves = loop_transient(corner, "preset", loop_deck(corner, band, ilfd_band, vctl), PRESET_VECTORS,
                                       stop, PRESET_MINUTES)
    vco = waves["v(x1.vco_p)"] - waves["v(x1.vco_n)"]
    f_vco = measure.frequency(t, vco, 0.0, start=stop - TRIM_WINDOW)
    return options, f_vco, measure.edge_times(t, waves["v(fb)"], corner.vdd / 2)


def trim_vctl(corner, band, ilfd_band, vctl, slope, tolerance=1.5e6, tries=3):
    """Trim the preset on the parked loop, which pulls the VCO a few MHz from the oscillator bench."""
    trials = []
    for _ in range(tries):
        options, f_loop, fb_edges = preset_run(corner, band, ilfd_band, vctl)
        trials.append((round(vctl, 4), round(f_loop / 1e9, 5)))
        if abs(f_loop - F_TARGET) < tolerance:
            return vctl, f_loop, fb_edges, options
        vctl -= (f_loop - F_TARGET) / slope
    raise SimulationError(f"parked loop missed {F_TARGET / 1e9:.3f} GHz by over {tolerance / 1e6:.1f} MHz "
                          f"after {tries} tries (vctl V, GHz): {trials}")


@dataclass
class Preset:
    band: int
    ilfd_band: int
    clean: list
    vctl: float
    f_vco: float
    f_loop: float
    fb_edges: np.ndarray
    options: str                                      # ngspice options of the parked run
    walked: bool = True                               # ILFD code from the trim's walk, not the reset offset


def run_end(locked, start, codes=16):
    """High end of a slip-free run from start: down while its code fails, then up while the next one locks.

    locked(code) is the verdict of one trial. The end must lie below the bank's last code, so
    that a code lies past it.
    """
    end = start
    while not locked(end):
        if end == 0:
            raise SimulationError(f"no ILFD code from {start} down locks")
        end -= 1
    while end + 1 < codes and locked(end + 1):
        end += 1
    if end == codes - 1:
        raise SimulationError(f"the slip-free run reaches the bank's high end, code {end}, so no code lies past it")
    return end


def bench_verdict(corner, band, vctl, slope, tries=3):
    """locked(code) from the ilfd bench's own runs and judge, with the VCO within its tolerance of the target.

    The bench starts both tanks from 200 mV, as for a running ILFD whose code changes. The band
    runs of the walk once started from rest, and in the stop runs at tt and ss on the working tree
    of 000f5b8 (extracted ILFD core) the code above their run's end built up too slowly for the
    judged window there, yet held lock in the closed loop. They now start as the bench does, but
    the stop mode keeps the bench's own runs, whose end is the one the ilfd bench reports.
    """
    text = Path(corner.netlist).read_text()
    runner = ilfd_bench.Runner(corner, {"both": corner.netlist}, ilfd_bench.device_terminals(text, "ilfd"),
                               ilfd_lock.corner_swing(corner), vco_coil=not ilfd_bench.coil_inside_vco(text))
    target = F_TARGET / 1e9
    setting = {"vctl": vctl}
    verdicts = {}

    def locked(code):
        if code in verdicts:
            return verdicts[code]["locked"]
        for _ in range(tries):
            result = runner.run("both", band, code, setting["vctl"])
            miss = result["fin"] - target
            if abs(miss) <= ilfd_bench.TOLERANCE_GHZ:
                break
            setting["vctl"] -= miss * 1e9 / slope
        else:
            raise SimulationError(f"the ilfd bench's VCO missed {target:.3f} GHz with ILFD code {code} after "
                                  f"{tries} runs (got {result['fin']:.4f} GHz)")
        verdicts[code] = result
        word = "locked" if result["locked"] else ilfd_lock.outside(result)["word"]
        print(f"ILFD code {code} on the ilfd bench at vctl {setting['vctl']:.4f} V: input {result['fin']:.4f} GHz, "
              f"swing {result['swing']:.3f} V, {word}")
        return result["locked"]

    return locked


def reset_code(corner, band):
    """The ILFD code that band search leaves at the reset offset, with the VCO frequency at vmid, when
    one trial of the walk's judge shows it locked; None otherwise."""
    code = min(max(band + ilfd_code.RESET_OFFSET, 0), 15)
    f_vmid, result = characterise.band_with_ilfd(corner, band, VMID, code)
    return (code, f_vmid) if result["locked"] else None


def presets(corner, at_high_end=False, from_reset=False):
    """Band, ILFD code and vctl for the whole loop, found as the controller and the filter preset would.

    With at_high_end the ILFD code is the high end of its slip-free run at the target, on the ilfd
    bench from the end of the walk. With from_reset it is the code band search hands to the trim,
    where that code locks, and the walk's otherwise.
    """
    band = characterise.nearest_band(corner, F_TARGET)
    start = reset_code(corner, band) if from_reset else None
    if start is None:
        ilfd_band, clean, f_vmid = ilfd_walk(corner, band)
    else:
        (ilfd_band, f_vmid), clean = start, [start[0]]
    vctl, f_vco, slope = find_vctl(corner, band, ilfd_band, f_vmid)
    if at_high_end:
        ilfd_band = run_end(bench_verdict(corner, band, vctl, slope), clean[-1])
    vctl, f_loop, fb_edges, options = trim_vctl(corner, band, ilfd_band, vctl, slope)
    return Preset(band, ilfd_band, clean, vctl, f_vco, f_loop, fb_edges, options, walked=start is None)


@dataclass
class ClosedLoop:
    t: np.ndarray
    waves: dict
    close: float
    ref_edges: np.ndarray                             # reference edges after the pump is enabled
    fb_edges: np.ndarray
    errors: np.ndarray                                # fb minus ref at each reference edge, positive when fb lags


def closed_loop(corner, preset, name, preset_error, settle_time, vectors, minutes, ilfd_step=None):
    """Close the loop on the parked run's fb with the first reference edge preset_error after an fb edge.

    A positive preset_error puts fb ahead of ref. The run repeats the parked run exactly up to
    the first reference edge, so it keeps the parked run's options; the pump is enabled 300 ps
    after that edge, once the PFD has cleared the state the parked fb left in it.

    At ff the time step collapsed right at the first reference edge's breakpoint under trap at
    both tolerances, and ran through with the edge 1 ps earlier or later: a stall of the solver
    at that instant. A stalled run is therefore repeated with the whole reference train moved by
    1 ps (the start error is measured, not assumed) rather than under gear, which runs the VCO
    about 0.4% away from the trap-found preset.

    ilfd_step, (code, delay), steps the ILFD code that long after the first reference edge.
    """
    fb_edges = preset.fb_edges[preset.fb_edges > PRESET_TIME - 2.5 * PERIOD]
    if len(fb_edges) < 2 or not 7e-9 < np.diff(fb_edges).mean() < 9e-9:
        raise SimulationError(f"feedback clock did not start cleanly: edges {fb_edges}")
    step = {} if ilfd_step is None else {"ilfd_step": ilfd_step}
    for nudge in REFERENCE_NUDGES:
        first_ref = fb_edges[0] + preset_error + nudge
        close = first_ref + CLOSE_DELAY
        stop = close + settle_time + 0.5 * PERIOD
        deck = loop_deck(corner, preset.band, preset.ilfd_band, preset.vctl, first_ref, close, **step)
        try:
            _, t, waves = loop_transient(corner, name, deck, vectors, stop, minutes, attempts=(preset.options,))
            break
        except SimulationError as error:
            if "Timestep too small" not in str(error) or nudge == REFERENCE_NUDGES[-1]:
                raise
        print(f"{name}: time step too small with the first reference edge at {first_ref * 1e9:.4f} ns, "
              f"reference moved")
    ref_edges = measure.edge_times(t, waves["v(ref)"], corner.vdd / 2)
    fb_edges = measure.edge_times(t, waves["v(fb)"], corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > close]
    return ClosedLoop(t, waves, close, ref_edges, fb_edges, measure.phase_errors(ref_edges, fb_edges))


def describe(corner, preset):
    print(f"corner {corner.name}: VCO band {preset.band}, ILFD band {preset.ilfd_band} "
          f"({f'slip-free {preset.clean}' if preset.walked else 'the reset offset, locked'}), "
          f"{preset.f_vco / 1e9:.4f} GHz on the oscillator bench and "
          f"{preset.f_loop / 1e9:.4f} GHz in the parked loop ({preset.options}), vctl preset {preset.vctl:.4f} V")
    _, missing = initial_conditions(corner, preset.vctl)
    if missing:
        print(f"state nodes the cells no longer have, left without .ic: {' '.join(missing)}")


def settled_from(errors, limit):
    """First cycle from which every phase error stays within limit; len(errors) when the last one does not."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.isfinite(errors).all():
        raise ValueError(f"phase errors to judge settling are missing or not finite: {errors}")
    outside = np.flatnonzero(np.abs(errors) > limit)
    return int(outside[-1]) + 1 if len(outside) else 0


def print_errors(run):
    for k, error in enumerate(run.errors):
        print(f"  cycle {k:3d}  ref {run.ref_edges[k] * 1e9:9.3f} ns  error {error * 1e12:8.1f} ps")


def transistor_lock(corner, preset):
    """Whole transistor loop from START_ERROR, with the reference and fb edges and the phase errors."""
    cycles = loop_cycles(corner)
    run = closed_loop(corner, preset, "loop", START_ERROR, cycles * PERIOD, LOOP_VECTORS, LOOP_MINUTES)
    if len(run.errors) < cycles:
        raise SimulationError(f"the loop run holds {len(run.errors)} reference cycles, not {cycles}")
    return run


def loop_figures(corner):
    # As in the cycles runs, any code that locks holds the loop, and the loop's figures are the
    # PFD's; the code band search hands to the trim saves the walk's nine or so 61 ns trials
    preset = presets(corner, from_reset=True)
    describe(corner, preset)
    run = transistor_lock(corner, preset)
    print_errors(run)

    t, vdd = run.t, corner.vdd
    tail = t >= t[-1] - JUDGED_CYCLES * PERIOD
    power = measure.average_power(t[tail], run.waves["i(vdd)"][tail], vdd)
    duty = measure.duty_cycle(t[tail], run.waves["v(clk2g)"][tail], vdd / 2)
    print(f"lock_err_ps = {np.abs(run.errors[-JUDGED_CYCLES:]).max() * 1e12:.2f}")
    print(f"start_err_ps = {abs(run.errors[0]) * 1e12:.2f}")
    print(f"closed_cycles = {loop_cycles(corner)}")
    settled = settled_from(run.errors, SETTLED_ERROR)
    print(f"settled_cycle = {settled}")
    # the judged cycles sit MARGIN_CYCLES after the corner's set settling length; this run's own
    # settling must come by then
    print(f"settle_margin_cycles = {settle_cycles(corner) - settled}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"clk2g_duty_pct = {duty:.2f}")
    print(f"vctl_final_v = {run.waves['v(vctl)'][-1]:.4f}")
    return preset, run


def cycles_figures(corner):
    # Any code that locks starts the loop in lock, as in the loop run
    preset = presets(corner, from_reset=True)
    describe(corner, preset)

    counts, signs = [], []
    for label, preset_error in (("ahead", CYCLES_ERROR), ("behind", -CYCLES_ERROR)):
        # the reference edge starts REF_MIDPOINT before it crosses mid-rail, where the error is read
        run = closed_loop(corner, preset, f"cycles_{label}", preset_error - REF_MIDPOINT, CYCLES * PERIOD,
                          CYCLES_VECTORS, CYCLES_MINUTES)
        t = run.t
        vco = run.waves["v(x1.vco_p)"] - run.waves["v(x1.vco_n)"]
        parked = (t > run.close - 8e-9) & (t < run.close)
        closing = t > t[-1] - 5 * PERIOD
        f_parked = measure.frequency(t[parked], vco[parked], 0.0)
        f_closed = measure.frequency(t[closing], vco[closing], 0.0)
        counts.append(measure.count_errors(measure.edge_times(t, vco, 0.0), run.fb_edges[run.fb_edges > run.close],
                                           DIVIDE))
        signs.append(measure.correction_sign(run.errors[0], f_closed - f_parked))
        print(f"fb {label} of ref by {CYCLES_ERROR * 1e12:.0f} ps")
        print_errors(run)
        print(f"  VCO {f_parked / 1e9:.5f} GHz parked, {f_closed / 1e9:.5f} GHz over the last five cycles, "
              f"{counts[-1]} count errors, sign {signs[-1]}")

    print(f"count_errors = {max(counts)}")
    print(f"correction_sign = {min(signs)}")
    return preset


def lock_step(corner, preset, fit):
    """The loop that holds lock: a loop fitted to the transistor loop's response to a small phase step.

    Two runs closed at the preset vctl with fb LOCK_STEP ahead and behind of the first reference
    edge; half their difference is the response to a LOCK_STEP step with the trim's frequency
    offset and the VCO's warm-up taken out. The model's loop near lock, from the fit's charge
    table, is set beside it.
    """
    runs = [closed_loop(corner, preset, f"step_{label}", error, LOCK_STEP_CYCLES * PERIOD, ["v(ref)", "v(fb)"],
                        CYCLES_MINUTES) for label, error in (("ahead", LOCK_STEP), ("behind", -LOCK_STEP))]
    count = min(len(run.errors) for run in runs)
    if count < LOCK_STEP_CYCLES:
        raise SimulationError(f"the lock-step runs hold {count} reference cycles, not {LOCK_STEP_CYCLES}")
    step = 0.5 * (runs[0].errors[:count] - runs[1].errors[:count])

    parameters = loop.parameters_at(fit, preset.band, preset.vctl, F_REF)
    bandwidth, margin, scale, misfit = loop.step_fit(parameters, step, CLOSE_DELAY)
    near = loop.near_lock(parameters)
    near_bandwidth, near_margin = loop.bandwidth_and_margin(near)

    print(f"half the difference of fb {LOCK_STEP * 1e12:.0f} ps ahead and behind of ref at the preset vctl")
    for k, error in enumerate(step):
        print(f"  cycle {k:3d}  {error * 1e12:8.2f} ps")
    print(f"loop fitted to the step: pump current times {scale:.3f} of the average {parameters.i_cp * 1e6:.1f} uA, "
          f"largest misfit {misfit:.1f}% of the step; the charge table's slope near lock is {near.i_cp * 1e6:.1f} uA, "
          f"Kvco at the preset vctl {parameters.k_vco / 1e6:.1f} MHz/V")
    print(f"lock_step_bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"lock_step_pm_deg = {margin:.2f}")
    print(f"lock_step_misfit_pct = {misfit:.2f}")
    print(f"near_lock_bw_mhz = {near_bandwidth / 1e6:.4f}")
    print(f"near_lock_pm_deg = {near_margin:.2f}")
    agreement = max(abs(near_bandwidth / bandwidth - 1), abs(near_margin / margin - 1))
    print(f"near_lock_agree_pct = {100 * agreement:.2f}")


# ILFD CODE STEP

STOP_VECTORS = ["v(ref)", "v(fb)", "v(x1.vco_p)", "v(x1.vco_n)", "v(x1.ilfd_p)", "v(x1.ilfd_n)", "v(win)",
                "v(win_narrow)"]


def fb_offsets(ref_edges, fb_edges):
    """fb minus ref at each reference edge, from the fb edge nearest it within half a reference period.

    A reference edge with no fb edge that close gets nan.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if ref.ndim != 1 or len(ref) < 2 or np.any(np.diff(ref) <= 0):
        raise ValueError(f"reference edges must be two or more rising times: {ref}")
    if fb.ndim != 1 or not np.isfinite(fb).all():
        raise ValueError(f"fb edges must be finite times: {fb}")
    half = 0.5 * float(np.median(np.diff(ref)))
    offsets = []
    for edge in ref:
        near = fb[(fb >= edge - half) & (fb < edge + half)] - edge
        offsets.append(near[np.argmin(np.abs(near))] if len(near) else np.nan)
    return np.array(offsets)


def cycle_swings(t, out, bounds, chunk=SWING_CHUNK):
    """Smallest peak of one side of a differential output over the pieces of each cycle between bounds.

    Each cycle is cut into pieces of about chunk, and a side's peak is a quarter of the difference's
    peak to peak, as in the ilfd bench's judge.
    """
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if t.ndim != 1 or t.shape != out.shape or not np.isfinite(out).all():
        raise ValueError("t and out must be 1-D finite arrays of equal length")
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0) or bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError(f"cycle bounds must rise inside the record: {bounds}")
    swings = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        cuts = np.linspace(start, stop, max(int(round((stop - start) / chunk)), 1) + 1)
        peaks = []
        for low, high in zip(cuts[:-1], cuts[1:]):
            inside = (t >= low) & (t < high)
            if np.count_nonzero(inside) < 10:
                raise ValueError(f"fewer than ten samples from {low * 1e9:.3f} to {high * 1e9:.3f} ns")
            peaks.append(0.25 * np.ptp(out[inside]))
        swings.append(min(peaks))
    return np.array(swings)


def logic_levels(t, v, times, vdd):
    """Levels of a logic signal at the given times, True for high; a level between 20% and 80% of vdd fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.isfinite(v).all():
        raise ValueError("t and v must be 1-D finite arrays of equal length")
    if len(times) == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"read times must lie inside the record: {times}")
    levels = np.interp(times, t, v)
    between = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if between.any():
        raise ValueError(f"logic level {levels[between][0]:.3f} V of {vdd} V is neither high nor low")
    return levels >= 0.8 * vdd


def late_slips(offsets, vco_period, ref_period):
    """VCO periods by which fb falls back against the reference from one cycle to the next.

    offsets are fb minus ref of consecutive reference cycles, nan where a cycle has no fb edge.
    Each step is taken within half a reference period, and one later than half a VCO period
    counts as that many whole periods. Earlier steps and pairs with a missing edge count nothing,
    and at least one pair must have both edges.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or np.isinf(offsets).any():
        raise ValueError(f"offsets must be finite or nan: {offsets}")
    if not 0 < 2 * vco_period < ref_period:
        raise ValueError(f"VCO period {vco_period} and reference period {ref_period} do not fit")
    steps = np.diff(offsets)
    steps = steps[np.isfinite(steps)]
    if len(steps) == 0:
        raise ValueError("no two neighbouring cycles both have an fb edge")
    steps = (steps + 0.5 * ref_period) % ref_period - 0.5 * ref_period
    late = steps[steps > 0.5 * vco_period]
    return int(np.sum(np.round(late / vco_period)))


def stop_figures(corner):
    """The locked loop at the high end of the ILFD's slip-free run, stepped one code past it.

    The run starts with ref's mid-rail crossing on an fb edge. The code steps just after the second
    reference edge, and the ten cycles judged begin at the reference edges after the step. The
    flags of the first cycle come from the parked PFD, whose fb side has waited since the preset.
    """
    preset = presets(corner, at_high_end=True)
    describe(corner, preset)
    code_from, code_to = preset.ilfd_band, preset.ilfd_band + 1
    print(f"ILFD code {code_from} to {code_to}, {CODE_DELAY * 1e12:.0f} ps after reference edge 1")

    # the record ends half a cycle after the edge that closes the last judged cycle
    delay = PERIOD + REF_MIDPOINT + CODE_DELAY
    run = closed_loop(corner, preset, "stop", -REF_MIDPOINT, (STOP_CYCLES + 2) * PERIOD, STOP_VECTORS,
                      CYCLES_MINUTES, ilfd_step=(code_to, delay))
    t, waves, vdd = run.t, run.waves, corner.vdd
    first_ref = run.close - CLOSE_DELAY
    step_time = first_ref + delay
    ref_edges = measure.edge_times(t, waves["v(ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > first_ref - 0.5 * PERIOD]
    if len(ref_edges) < STOP_CYCLES + 3 or not ref_edges[0] < step_time < ref_edges[2]:
        raise SimulationError(f"the stop run holds {len(ref_edges)} reference edges from {first_ref * 1e9:.3f} ns, "
                              f"{STOP_CYCLES + 3} needed around the step at {step_time * 1e9:.3f} ns")
    ref_edges = ref_edges[:STOP_CYCLES + 3]

    # cycle 0 runs the start code, the step falls in cycle 1, and cycles 2 to 11 are judged
    offsets = fb_offsets(ref_edges[:-1], run.fb_edges)
    swings = cycle_swings(t, waves["v(x1.ilfd_p)"] - waves["v(x1.ilfd_n)"], ref_edges)
    read = ref_edges[1:] - FLAG_READ
    win = logic_levels(t, waves["v(win)"], read, vdd)
    narrow = logic_levels(t, waves["v(win_narrow)"], read, vdd)
    vco = waves["v(x1.vco_p)"] - waves["v(x1.vco_n)"]
    after = t >= ref_edges[2]
    vco_period = 1 / measure.frequency(t[after], vco[after], 0.0)

    print("  cycle     ref ns   fb - ref ps  ILFD swing V  win  win_narrow")
    for k, edge in enumerate(ref_edges[:-1]):
        label = {0: "start", 1: "step"}.get(k, f"{k - 1:5d}")
        fb = "none" if np.isnan(offsets[k]) else f"{offsets[k] * 1e12:8.1f}"
        print(f"  {label:>5}  {edge * 1e9:9.3f}  {fb:>12}  {swings[k]:12.4f}  {int(win[k]):3d}  {int(narrow[k]):10d}")

    half = 0.5 * PERIOD
    judged = slice(2, STOP_CYCLES + 2)
    edges = run.fb_edges[(run.fb_edges >= ref_edges[2] - half) & (run.fb_edges < ref_edges[STOP_CYCLES + 1] + half)]
    print(f"VCO period {vco_period * 1e12:.2f} ps after the step")
    print(f"stop_fb_edges = {len(edges)}")
    print(f"stop_swing_before_v = {swings[0]:.4f}")
    print(f"stop_swing_v = {swings[judged][-5:].min():.4f}")
    print(f"stop_win = {int(np.count_nonzero(win[judged]))}")
    print(f"stop_win_narrow = {int(np.count_nonzero(narrow[judged]))}")
    print(f"stop_code_from = {code_from}")
    print(f"stop_code_to = {code_to}")
    # cycle 1's edge comes before the step reaches fb, so the steps are counted from it
    compared = offsets[1:STOP_CYCLES + 2]
    if np.count_nonzero(np.isfinite(compared[:-1]) & np.isfinite(compared[1:])):
        print(f"stop_slips = {late_slips(compared, vco_period, PERIOD)}")
    else:
        print("fb has no two edges in neighbouring cycles after the step, so it has no slips to count")
    return preset


# REFERENCE SPUR OF THE WHOLE LOOP

def spur_figures(corner, run, fit, band):
    """125 MHz tone of vctl and of clk2g's edge times over the end of the loop run, and the spurs they give.

    loop_spur_dbc is the sideband at the VCO, as the spur bench's ref_spur_dbc, with the fit's
    tuning slope at the window's mean vctl. clk2g_spur_dbc is the sideband at clk2g from its rising
    edges, and is left out when the edge fit depends on its drift order.
    """
    t, vctl = run.t, run.waves["v(vctl)"]
    stop = t[-1]
    start = stop - SPUR_CYCLES * PERIOD
    tone = measure.reference_tone(t, vctl, F_REF, start, stop)
    inside = (t >= start) & (t <= stop)
    level = np.trapezoid(vctl[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    kvco = fit.k_vco(band, level)

    edges = measure.edge_times(t, run.waves["v(clk2g)"], corner.vdd / 2)
    window = edges[(edges >= start) & (edges < stop)]
    if len(window) < 2:
        raise ValueError(f"clk2g has {len(window)} rising edges in the last {SPUR_CYCLES} reference cycles")
    f_clk2g = (len(window) - 1) / (window[-1] - window[0])
    moved = [measure.edge_modulation(edges, F_REF, start, stop, order=order) for order in EDGE_ORDERS]
    implied = measure.fm_displacement(kvco, tone, F_REF, CLK2G_DIVIDE * f_clk2g)

    print(f"clk2g edges at 125 MHz over the last {SPUR_CYCLES} cycles: {abs(moved[0]) * 1e15:.2f} fs at "
          f"{np.degrees(np.angle(moved[0])):.0f} deg, vctl's tone implies {abs(implied) * 1e15:.2f} fs at "
          f"{np.degrees(np.angle(implied)):.0f} deg")
    print(f"vctl_ref_uv = {abs(tone) * 1e6:.1f}")
    print(f"vctl_mean_v = {level:.4f}")
    print(f"kvco_loop_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"loop_spur_dbc = {measure.fm_spur_dbc(kvco, abs(tone), F_REF):.2f}")
    spurs = [measure.pm_spur_dbc(displacement, f_clk2g) for displacement in moved]
    if abs(spurs[0] - spurs[1]) > EDGE_AGREEMENT_DB:
        print(f"clk2g's edge spur reads {spurs[0]:.2f} and {spurs[1]:.2f} dBc at drift orders "
              f"{EDGE_ORDERS[0]} and {EDGE_ORDERS[1]}, so it is not given")
        return
    print(f"clk2g_pm_fs = {abs(moved[0]) * 1e15:.2f}")
    print(f"clk2g_spur_dbc = {spurs[0]:.2f}")


def loop_mode(corner):
    """The transistor loop, then the fitted model from the same band, preset and start error."""
    preset, run = loop_figures(corner)
    vctl = run.waves["v(vctl)"]
    # the pump's charge table takes fb's edges as the divider drives them in this run
    closed = run.t > run.close
    fb_ramps = blocks.divider_edges(run.t[closed], run.waves["v(fb)"][closed], corner.vdd)
    fit = blocks.measure_loop_fit(corner, preset.band, preset.ilfd_band, preset.vctl, fb_ramps, log=note,
                                  span=(float(vctl.min()), float(vctl.max())))
    # The model starts from the error the transistor run measured at its first edge, not the nominal
    # one, and from its VCO as trimmed. The VCO has still been warming up since the kick at 0 s, so
    # the model is told when the trim read it and when the first reference edge came.
    percent, model_errors = loop.agreement(fit, preset.band, preset.vctl, -run.errors[0], CLOSE_DELAY, run.errors,
                                           offset=preset.f_loop - F_TARGET, first_edge=run.close - CLOSE_DELAY,
                                           trimmed_at=PRESET_TIME - TRIM_WINDOW / 2)
    parameters = loop.parameters_at(fit, preset.band, preset.vctl, F_REF)
    bandwidth, margin = loop.bandwidth_and_margin(parameters)
    fitted, scale, misfit = loop.transient_bandwidth(parameters, run.errors, CLOSE_DELAY)
    print(f"linear loop fitted to the run: pump current times {scale:.3f}, largest misfit {misfit:.1f}% of the start")
    print(f"bw_model_mhz = {bandwidth / 1e6:.4f}")
    print(f"pm_model_deg = {margin:.2f}")
    print(f"bw_transient_mhz = {fitted / 1e6:.4f}")
    for k, (transistor, model) in enumerate(zip(run.errors, model_errors)):
        print(f"  cycle {k:3d}  transistor {transistor * 1e12:8.1f} ps  model {model * 1e12:8.1f} ps")
    print(f"agree_pct = {percent:.2f}")
    spur_figures(corner, run, fit, preset.band)
    lock_step(corner, preset, fit)
    return preset


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    figures = {"loop": loop_mode, "cycles": cycles_figures, "stop": stop_figures}.get(mode)
    if figures is None:
        print("usage: loop.py loop|cycles|stop", file=sys.stderr)
        return 2
    # A run killed at its time limit still leaves its presets and cycles in the log
    sys.stdout.reconfigure(line_buffering=True)
    started = time.time()
    try:
        preset = figures(corner_from_environment())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if preset is not None:
        print(f"vco_band = {preset.band}")
        print(f"ilfd_band = {preset.ilfd_band}")
        print(f"vctl_preset_v = {preset.vctl:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
