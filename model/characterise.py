from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import ilfd_lock, measure, spice

F_TARGET = 4.0e9
VMID = 0.85
STEP = "5p"
TUNING_STOP = 14e-9
TUNING_FROM = 6e-9
CHARGE_STEP = 0.02                                  # V, small against the varactor's curvature
CHARGE_AT = 15e-9
CHARGE_STOP = 45e-9
CHARGE_SETTLE = 10e-9

# A 100 ps current pulse into one side of each tank starts the oscillators at once, where a
# perfectly balanced start waits on rounding noise.
KICK = """ikick_vco 0 vco_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)
ikick_ilfd 0 ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)"""

OPTIONS = "method=trap klu reltol=2e-3"

# The ilfd bench's start: both tanks at 200 mV, near the ILFD's locked swing, and the dividers low
ILFD_RUNNING = (".ic v(xpoint.vco_p)=1.0 v(xpoint.vco_n)=0.8 v(xpoint.ilfd_p)=0.9 v(xpoint.ilfd_n)=0.7 "
                "v(xpoint.divclk)=0 v(xpoint.div_a)=0")

START_AT = 1e-9
START_STOP = 400e-9
# Small kicks every 5 ns stand in for the noise that starts the tanks, because a single kick
# before the bias is up dies away. Each moves a tank by about 2 mV.
START_KICK = """ikick_vco 0 vco_p pulse(0 20u 2n 50p 50p 100p 5n)
ikick_ilfd 0 ilfd_p pulse(0 20u 2n 50p 50p 100p 5n)"""


# DECKS

def oscillator(corner, band, ilfd_band, enabled=True, kick=KICK):
    """Subcircuit of the VCO with its real loads, driven at its vctl port.

    Code bits are tied to the rails, and so are the enables unless enabled is False, which adds
    an en port for the bias and the dcc. Near-idle sources for them were where ngspice stopped
    on a time step too small with two copies in one deck.
    """
    vco_bits = " ".join(code_bits(band))
    ilfd_bits = " ".join(code_bits(ilfd_band))
    enable = "vdd" if enabled else "en"
    return f""".subckt oscillator vctl{"" if enabled else " en"}
vdd vdd 0 {corner.vdd}
xbias vdd 0 {enable} icp_ref ivco_ref vinj vbp vmid bias
xcp_load icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump reference input
xvco vdd 0 vctl {vco_bits} ivco_ref vco_p vco_n vco
xvco_coil vco_p vco_n 0 vco_coil
xilfd vdd 0 vco_p vco_n {ilfd_bits} vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil
xdcc vdd 0 ilfd_p ilfd_n {enable} clk2g clk2gb divclk dcc
cclk2g clk2g 0 150f $ serializer input and wire
cclk2gb clk2gb 0 150f $ as cclk2g
xdiv_load vdd 0 divclk div_a div_a_b div2_tspc
{kick}
.ends oscillator
"""


def code_bits(code):
    """Bank bits b0 to b3 as rail names."""
    if not 0 <= code <= 15:
        raise ValueError(f"bank code {code} is outside 0 to 15")
    return ["vdd" if code >> bit & 1 else "0" for bit in range(4)]


def tank(copy):
    return [f"v({copy}.vco_p)", f"v({copy}.vco_n)"]


# TUNING CURVE

_TUNED = {}   # frequency of each tuning deck this process has run, by corner, folder, codes and vctl

def vco_tuning(corner, band, vctls, ilfd_band=None, minutes=5):
    """VCO frequency in Hz of one band at each vctl, driven through the filter's output network.

    Every vctl gets its own deck. Transients chained by alter start each operating point from
    the last oscillating state, and one of them stalled for minutes; copies side by side in one
    deck stopped on a time step too small while each ran alone.
    """
    vctls = [float(v) for v in vctls]
    if not vctls:
        raise ValueError("vco_tuning needs at least one vctl")
    ilfd_band = band if ilfd_band is None else ilfd_band
    frequencies = []
    for vctl in vctls:
        # a bench that asks for the same deck again (band search's bisection and a tuning grid
        # both at vmid) runs it once
        key = (corner.name, str(corner.folder), band, ilfd_band, vctl)
        if key in _TUNED:
            frequencies.append(_TUNED[key])
            continue
        deck = "\n".join([oscillator(corner, band, ilfd_band),
                          f"vtune tune 0 {vctl}",
                          "XR3 tune vctl 0 sky130_fd_pr__res_high_po w=1.41 l=20.50 $ R3 of the filter, 5.0 kohm",
                          "XC3 vctl 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ C3 of the filter, 0.2 pF",
                          "xpoint vctl oscillator"])
        t, (p, n) = spice.transient(corner, f"tuning_b{band}_v{vctl:.4f}", deck, tank("xpoint"), TUNING_STOP,
                                    step=STEP, start=TUNING_FROM, minutes=minutes, options=OPTIONS)
        _TUNED[key] = measure.frequency(t, p - n, 0.0, start=TUNING_FROM)
        frequencies.append(_TUNED[key])
    return frequencies


def band_with_ilfd(corner, band, vctl, ilfd_band, minutes=10, name=None):
    """VCO frequency in Hz of one band at one vctl, and the lock verdict of the ILFD at ilfd_band.

    The run starts, lasts and is judged as an ilfd bench trial: both tanks from 200 mV, 61 ns,
    judged over the last 40 ns with the first divider behind the dcc. Band search and the trim
    step the codes of tanks that run from the end of the controller's START state on, so a code's
    verdict is that of a running ILFD; the start from rest is the start run's. Judged from rest,
    a tank still building in the window was called unlocked (band 12 at ff).
    """
    deck = "\n".join([oscillator(corner, band, ilfd_band),
                      f"vtune tune 0 {vctl}",
                      "XR3 tune vctl 0 sky130_fd_pr__res_high_po w=1.41 l=20.50 $ R3 of the filter, 5.0 kohm",
                      "XC3 vctl 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ C3 of the filter, 0.2 pF",
                      "xpoint vctl oscillator",
                      ILFD_RUNNING])
    names = ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_q"]
    vectors = [f"v(xpoint.{net})" for net in ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_a"]]
    stop = ilfd_lock.STOP_NS * 1e-9
    t, columns = spice.transient(corner, name or f"band_b{band}_i{ilfd_band}", deck, vectors, stop, step=STEP,
                                 start=stop - (ilfd_lock.WINDOW_NS + 1) * 1e-9, minutes=minutes, options=OPTIONS)
    result = ilfd_lock.judge(t, dict(zip(names, columns)), corner.vdd, ilfd_lock.corner_swing(corner))
    return result["fin"] * 1e9, result


def start_up(corner, band, ilfd_band, vctl, stop=START_STOP, minutes=15):
    """Oscillators, dcc and first divider from bias_en, with vctl held.

    Returns (t, waves, enable time), waves holding vco_p, vco_n, ilfd_p, ilfd_n and div_q. The
    largest step is 25 ps, so the still start runs at long steps and the time step control
    follows the oscillation once it grows; only swings and divider periods are read.
    """
    vdd = corner.vdd
    deck = "\n".join([oscillator(corner, band, ilfd_band, enabled=False, kick=START_KICK),
                      f"vtune vctl 0 {vctl}",
                      f"ven en 0 pwl(0 0 {START_AT:.4e} 0 {START_AT + 100e-12:.4e} {vdd})",
                      "xpoint vctl en oscillator"])
    names = ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_q"]
    vectors = [f"v(xpoint.{net})" for net in ["vco_p", "vco_n", "ilfd_p", "ilfd_n", "div_a"]]
    name = f"start_b{band}_i{ilfd_band}"
    data = corner.folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    control = [f"save {' '.join(vectors)}", f"tran {STEP} {stop:.6e} 0 25p", f"wrdata {data} {' '.join(vectors)}"]
    spice.run_deck(corner, name, deck, control, minutes, options=OPTIONS)
    t, columns = measure.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], dict(zip(names, (column[keep] for column in columns))), START_AT


def nearest_band(corner, target=F_TARGET):
    """Band nearest target at vmid, by binary steps and then both neighbours."""
    found = {}

    def at_vmid(band):
        if band not in found:
            found[band] = vco_tuning(corner, band, [VMID])[0]
        return found[band]

    return measure.nearest_band(at_vmid, target)


# CAPACITANCE AT VCTL

def vctl_capacitance(corner, band, vctl, ilfd_band=None, step=CHARGE_STEP, minutes=10):
    """Capacitance in F that the oscillating VCO presents at vctl, from the charge of a small step.

    vctl is driven straight from the source here, so the charge is the VCO's own, varactors,
    their wells, their gate networks and the vctl wire included. A second run without the step
    takes out the slow charge that the start of oscillation draws through the varactor bias.
    Both copies in one deck stopped on a time step too small at ss, so they run apart.
    """
    ilfd_band = band if ilfd_band is None else ilfd_band
    ramp = 100e-12
    runs = []
    for name, level in (("step", f"pwl(0 {vctl} {CHARGE_AT:.4e} {vctl} {CHARGE_AT + ramp:.4e} {vctl + step})"),
                        ("flat", f"{vctl}")):
        deck = "\n".join([oscillator(corner, band, ilfd_band), f"vtune vctl 0 {level}", "xpoint vctl oscillator"])
        t, (current, p, n) = spice.transient(corner, f"charge_b{band}_{name}", deck, ["i(vtune)", *tank("xpoint")],
                                             CHARGE_STOP, step=STEP, minutes=minutes, options=OPTIONS)
        # ngspice gives a source's current into its positive node, so the charge it delivers is -i
        runs.append((t, -current, p - n))
    return step_capacitance(runs[0], runs[1], CHARGE_AT, step)


def step_capacitance(stepped, flat, step_at, step, settle=CHARGE_SETTLE):
    """Capacitance in F from the charge of a vctl step, against a run without it.

    stepped and flat are (t, delivered current, tank swing). Each run's delivered charge is
    averaged over pairs of its own tank cycles, which removes every harmonic of the VCO and of
    the ILFD. The difference is averaged from settle after the step to the end of the records.
    """
    if step == 0:
        raise ValueError("step must not be zero")
    middle_step, level_step = _cycle_charge(*stepped)
    middle_flat, level_flat = _cycle_charge(*flat)
    end = min(middle_step[-1], middle_flat[-1])
    if not max(middle_step[0], middle_flat[0]) < step_at < end - 2 * settle:
        raise ValueError("the records must hold tank cycles before the step and two settling times after it")
    grid = np.linspace(step_at + settle, end, 200)
    difference = np.interp(grid, middle_step, level_step) - np.interp(grid, middle_flat, level_flat)
    return float(difference.mean() / step)


def _cycle_charge(t, current, swing):
    """Delivered charge averaged over each pair of tank cycles, at the middle of the pair."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    area = np.concatenate(([0.0], np.cumsum(0.5 * (charge[1:] + charge[:-1]) * np.diff(t))))
    edges = measure.edge_times(t, swing, 0.0)[::2]
    if len(edges) < 4:
        raise ValueError("the tank does not oscillate")
    starts, ends = edges[:-1], edges[1:]
    levels = (np.interp(ends, t, area) - np.interp(starts, t, area)) / (ends - starts)
    return 0.5 * (starts + ends), levels


# VCO RESPONSE TO A VCTL STEP

RESPONSE_STEP = -0.04                               # V, the way vctl moves while fb leads
RESPONSE_AT = 30e-9
RESPONSE_STOP = 150e-9                              # five of the gate bias's 25 ns time constants after the step
RESPONSE_BLOCK = 8                                  # tank cycles a frequency reading


def tank_frequencies(t, swing, cycles=RESPONSE_BLOCK):
    """Middle time and mean frequency of each run of `cycles` tank cycles, from the rising zero crossings."""
    edges = measure.edge_times(t, swing, 0.0)
    if len(edges) < 2 * cycles + 1:
        raise ValueError(f"only {len(edges)} tank cycles, at least {2 * cycles + 1} are needed")
    starts = np.arange(0, len(edges) - cycles, cycles)
    return 0.5 * (edges[starts] + edges[starts + cycles]), cycles / (edges[starts + cycles] - edges[starts])


def vctl_response(corner, band, vctl, ilfd_band=None, step=RESPONSE_STEP, minutes=10, workers=1):
    """VCO frequency over time from the kicked start, with vctl stepped at RESPONSE_AT and with vctl held.

    vctl is driven straight from the source, as for the capacitance runs. Returns the block
    middles and frequencies of the held run and the stepped run's frequency at the same times.
    """
    ilfd_band = band if ilfd_band is None else ilfd_band

    def run(name, level):
        deck = "\n".join([oscillator(corner, band, ilfd_band), f"vtune vctl 0 {level}", "xpoint vctl oscillator"])
        t, (p, n) = spice.transient(corner, f"response_b{band}_{name}", deck, tank("xpoint"), RESPONSE_STOP,
                                    step=STEP, minutes=minutes, options=OPTIONS)
        return tank_frequencies(t, p - n)

    levels = (("step", f"pwl(0 {vctl} {RESPONSE_AT:.4e} {vctl} {RESPONSE_AT + 100e-12:.4e} {vctl + step})"),
              ("held", f"{vctl}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        (stepped_times, stepped), (times, held) = pool.map(lambda level: run(*level), levels)
    return times, np.interp(times, stepped_times, stepped), held
