import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import characterise, measure, spice

BOLTZMANN = 1.380649e-23
STEP = "2p"                                     # 125 points a VCO cycle
OPTIONS = "method=trap reltol=1e-3 klu"
SETTLE = 6e-9
KICK_WIDTH = 10e-12
KICK_CHARGE = 10e-15                            # about 0.5 % of the tank's charge swing
KICKS = 20
SPACING = 1.5e-9                                # six VCO cycles; the phase settles in about 1 ns
PHASES = 24
BAND = (1e4, 50e6)

# Nodes that the kicks charge and that the noise runs hold, as named inside one oscillator copy.
# ilfd_n takes ilfd_p's response half an ILFD period later, because the ILFD and both injections
# are symmetric under that shift; vco_n is kicked on its own.
VCO_NODES = ("vco_p", "vco_n", "xvco.tail")
ILFD_NODES = ("ilfd_p", "ilfd_n")
KICKED = {"vco_p": ("vco_p",), "vco_n": ("vco_n",), "tail": ("xvco.tail",), "ilfd": ("ilfd_p",)}

GROUPS = (("pair", r"xvco\.xm[np][12]\b"), ("tail", r"xvco\.xm[td]\b|xvco\.xcf\b"),
          ("varactor", r"xvco\.x(mv|rg|rv|dw|cc)"), ("bank switches", r"xvco\.x(ms|r[a-e]|mi|cg|ca|cb)"),
          ("coil loss", r"xvco_coil\."), ("bias", r"xbias\."), ("ilfd", r"xilfd(_coil)?\."),
          ("dcc", r"xdcc\.xm([1-9]|1[0-4]|3[6-9]|4[01])\b|xdcc\.x[rc]"), ("buffer", r"xdcc\.xm"),
          ("pump", r"xcp\."), ("filter R1", r"xlpf\.xr1\b"), ("filter R3", r"xlpf\.xr3\b"),
          ("filter", r"xlpf\."), ("loads", r"."))


def group_of(generator):
    """Device group of a noise generator's vector name (onoise.m.xosc.xvco.xmn1.msky130...id)."""
    for name, pattern in GROUPS:
        if re.search(pattern, generator):
            return name
    return "loads"


def generator_kind(generator):
    """flicker or white, from the generator's suffix."""
    return "flicker" if generator.endswith(("1overf", "_1overf")) else "white"


# OSCILLATOR COPIES

def copy_lines(corner, name, band, ilfd_band, vctl):
    """One oscillator copy driven at vctl through R3 and C3, as the tuning runs drive it."""
    cell = characterise.oscillator(corner, band, ilfd_band, kick="").replace(".subckt oscillator", f".subckt osc_{name}")
    return [cell, f"vtune_{name} tune_{name} 0 {vctl}",
            f"XR3_{name} tune_{name} vctl_{name} 0 sky130_fd_pr__res_high_po w=1.41 l=20.50",
            f"XC3_{name} vctl_{name} 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
            f"x{name} vctl_{name} osc_{name}"]


def running_start(names):
    """Both tanks from 200 mV, the ilfd bench's start."""
    return ".ic " + " ".join(f"v(x{c}.vco_p)=1.0 v(x{c}.vco_n)=0.8 v(x{c}.ilfd_p)=0.9 v(x{c}.ilfd_n)=0.7 "
                             f"v(x{c}.divclk)=0 v(x{c}.div_a)=0" for c in names)


def kick_times(start=SETTLE, kicks=KICKS, spacing=SPACING, period=500e-12):
    """Kick times that walk once over an ILFD period, one extra twenty-fourth of it each."""
    return [start + k * spacing + k * period / kicks for k in range(kicks)]


def kick_source(name, node, times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    return f"ik_{name} 0 {node} pwl({' '.join(points)})"


def kick_run(corner, label, band, ilfd_band, vctl, node, charges, times, minutes=30):
    """Copies with the same kicks at node, one for each charge, beside a copy kicked by nothing.

    Every copy carries the same piecewise-linear source, so all take the same time steps and
    the phase differences carry no step-size noise. Returns t and, for every copy, its
    (vco_p - vco_n, ilfd_p - ilfd_n) waveforms, the unkicked copy first.
    """
    names = ["ref"] + [f"k{k}" for k in range(len(charges))]
    lines = []
    for name, charge in zip(names, [0.0, *charges]):
        lines += copy_lines(corner, name, band, ilfd_band, vctl)
        lines.append(kick_source(name, f"x{name}.{node}", times, charge))
    lines.append(running_start(names))
    vectors = [f"v(x{c}.{n})" for c in names for n in ("vco_p", "vco_n", "ilfd_p", "ilfd_n")]
    vectors.append("v(xref.xvco.tail)")
    stop = times[-1] + SPACING + 0.5e-9
    t, columns = spice.transient(corner, f"kick_{label}", "\n".join(lines), vectors, stop, step=STEP,
                                 minutes=minutes, options=OPTIONS)
    waves = [(columns[4 * k] - columns[4 * k + 1], columns[4 * k + 2] - columns[4 * k + 3]) for k in range(len(names))]
    return t, waves, columns


def rising(t, v):
    """Rising zero crossings of v, linearly interpolated."""
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def crossings(t, v):
    """Zero crossings of v in both directions, linearly interpolated."""
    k = np.where(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def matched(reference, other):
    """Crossings of other paired with the reference's nearest, with their time differences."""
    k = np.clip(np.searchsorted(other, reference), 1, len(other) - 1)
    nearest = np.where(np.abs(other[k] - reference) < np.abs(other[k - 1] - reference), other[k], other[k - 1])
    return nearest - reference


def kick_responses(t, reference, kicked, times, spacing=SPACING):
    """Phase response to each kick, from the VCO's and the ILFD's crossings against the unkicked copy.

    Returns, for every kick, its phase in ILFD periods after the unkicked ILFD's last rising
    crossing, the VCO's lasting phase step (radians of the VCO), and the area under the ILFD's
    phase lead over half the VCO's step (radians of the ILFD times seconds), which decays as
    the ILFD pulls back into lock.
    """
    vco_ref, ilfd_ref = rising(t, reference[0]), rising(t, reference[1])
    vco_lag = matched(vco_ref, rising(t, kicked[0]))
    ilfd_both = crossings(t, reference[1])
    ilfd_lag = matched(ilfd_both, crossings(t, kicked[1]))
    f_vco = 1 / np.median(np.diff(vco_ref))
    f_ilfd = 1 / np.median(np.diff(ilfd_ref))
    results = []
    for t0 in times:
        before = (vco_ref > t0 - 0.7e-9) & (vco_ref < t0)
        after = (vco_ref > t0 + spacing - 0.6e-9) & (vco_ref < t0 + spacing - 0.02e-9)
        if before.sum() < 2 or after.sum() < 2:
            raise ValueError(f"too few VCO crossings around the kick at {t0 * 1e9:.3f} ns")
        base = np.mean(vco_lag[before])
        vco_step = -2 * np.pi * f_vco * (np.mean(vco_lag[after]) - base)

        last = ilfd_ref[ilfd_ref < t0]
        phase = (t0 - last[-1]) * f_ilfd
        window = (ilfd_both > t0) & (ilfd_both < t0 + spacing - 0.02e-9)
        ilfd_base = np.mean(ilfd_lag[(ilfd_both > t0 - 1.1e-9) & (ilfd_both < t0)])
        # the ILFD's phase against half the VCO's, both in ILFD radians, integrated from the kick
        lead = -2 * np.pi * f_ilfd * (ilfd_lag[window] - ilfd_base)
        vco_now = -2 * np.pi * f_vco * (np.interp(ilfd_both[window], vco_ref, vco_lag) - base)
        relative = lead - vco_now / 2
        samples = ilfd_both[window]
        area = float(relative[0] * (samples[0] - t0) + np.trapezoid(relative, samples))
        results.append((phase, vco_step, area))
    return np.array(results), f_vco, f_ilfd


def periodic(phases, values, grid):
    """values sampled at phases in [0, 1) interpolated onto grid, periodically."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


# HELD-NODE NOISE

def read_ascii_raw(path):
    """Every plot of an ASCII rawfile as {vector: real values}, in the order written."""
    plots, lines, k = [], path.read_text().splitlines(), 0
    while k < len(lines):
        if not lines[k].startswith("Title:"):
            k += 1
            continue
        header = {}
        while not lines[k].startswith("Variables:"):
            key, _, value = lines[k].partition(":")
            header[key.strip()] = value.strip()
            k += 1
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[k + 1 + j].split()[1] for j in range(count)]
        k += count + 2
        values = np.zeros((points, count))
        for point in range(points):
            while not lines[k].strip():
                k += 1
            first = lines[k].split()
            values[point, 0] = float(first[1].split(",")[0])
            for j in range(1, count):
                values[point, j] = float(lines[k + j].split()[0].split(",")[0])
            k += count
        plots.append({name: values[:, j] for j, name in enumerate(names)})
    return plots


def run_noise(corner, name, body, analyses, minutes=5):
    """One deck, one noise analysis for each (output, (low, high, points a decade)).

    Returns, for each analysis, the frequencies, {generator: density in output units} and
    every vector of its spectrum plot.
    """
    control, plots = ["set filetype=ascii"], 0
    for k, (output, (low, high, points)) in enumerate(analyses):
        # a sweep adds an integrated plot after its spectrum, a single frequency does not
        control += [f"noise v({output}) vnin dec {points} {low:.4e} {high:.4e} 1",
                    f"setplot noise{plots + 1}", f"write {corner.folder / f'{name}_{k}.raw'} all"]
        plots += 2 if high > low else 1
    spice.run_deck(corner, name, body + "\nvnin nin 0 dc 0 ac 1\nrnin nin 0 1k", control, minutes,
                   options="method=trap")
    results = []
    for k in range(len(analyses)):
        columns = read_ascii_raw(corner.folder / f"{name}_{k}.raw")[0]
        f = columns.pop("frequency")
        totals = _totals(columns)
        generators = {vector: density for vector, density in columns.items()
                      if vector.startswith("onoise") and vector != "onoise_spectrum" and vector not in totals}
        results.append((f, generators, columns))
    return results


def _totals(columns):
    """Each device's total, which ngspice lists beside its generators (onoise.m.x...msky130_fd_pr__nfet_01v8)."""
    parents = set()
    for vector in columns:
        parents.add(vector.rsplit(".", 1)[0])
        parents.add(vector.rsplit("_", 1)[0])
    return parents

def weighted_output(holds, weights, label):
    """CCVS chain whose top node is the weighted sum of the held nodes' currents."""
    lines, below = [], "0"
    for k, (node, weight) in enumerate(zip(holds, weights)):
        above = f"{label}{k}"
        lines.append(f"h{label}{k} {above} {below} vh{k} {weight:.6e}")
        below = above
    return lines, below


def held_body(corner, band, ilfd_band, vctl, voltages, outputs):
    """One oscillator copy with its tank and tail nodes held at one phase's voltages.

    outputs maps a label to the weights of the held nodes' currents.
    """
    lines = copy_lines(corner, "osc", band, ilfd_band, vctl)
    holds = list(voltages)
    for k, node in enumerate(holds):
        lines.append(f"vh{k} xosc.{node} 0 dc {voltages[node]:.6f} ac 0")
    tops = {}
    for label, weights in outputs.items():
        chain, top = weighted_output(holds, [weights[node] for node in holds], label)
        lines += chain
        tops[label] = top
    return "\n".join(lines), tops


def phase_noise_runs(corner, band, ilfd_band, vctl, states, weights, analyses, workers=4):
    """Held-node noise at every phase, one deck a phase.

    states[k] holds the node voltages of phase k, weights[label][k] the weights of the held
    nodes' currents for each output, and analyses lists (label, frequencies). Returns, for
    each analysis, its frequencies and {generator: densities over phases by frequency}.
    """
    def one(k):
        body, tops = held_body(corner, band, ilfd_band, vctl, states[k], {label: weights[label][k] for label in weights})
        return run_noise(corner, f"held_{k:02d}", body, [(tops[label], frequencies) for label, frequencies in analyses])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        per_phase = list(pool.map(one, range(len(states))))
    tables = []
    for j in range(len(analyses)):
        f = per_phase[0][j][0]
        names = set().union(*(per_phase[k][j][1] for k in range(len(states))))
        table = {name: np.array([per_phase[k][j][1].get(name, np.zeros_like(f)) for k in range(len(states))])
                 for name in names}
        tables.append((f, table))
    return tables


# LOOP SHAPING

def closed_loop(parameters, f):
    """Open-loop gain G and the closed loop's low-pass H = G / (1 + G) and high-pass 1 / (1 + G)."""
    from model import loop

    g = loop.open_loop_gain(parameters, f)
    return g, g / (1 + g), 1 / (1 + g)


def integrate(f, density, band=BAND):
    """Integral of a one-sided density over the band, on a log grid."""
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    values = np.interp(np.log10(grid), np.log10(f), density)
    return float(np.trapezoid(values, grid))


def jitter_ps(f, phase_density, carrier):
    """rms jitter in ps of a one-sided phase density in rad^2/Hz at the carrier, over BAND."""
    return 1e12 * np.sqrt(integrate(f, phase_density)) / (2 * np.pi * carrier)


def interpolate_log(f_from, values, f_to):
    """Log-log interpolation of a positive density, flat beyond its ends."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(values)))


def folded(f_noise, density, f_sample, f_out, harmonics=20):
    """A density sampled at the crossings, folded into baseband: sum over k of S(|f + k fs|) and S(|k fs - f|)."""
    total = interpolate_log(f_noise, density, f_out)
    for k in range(1, harmonics + 1):
        for shifted in (k * f_sample + f_out, k * f_sample - f_out):
            inside = shifted <= f_noise[-1]
            total = total + np.where(inside, interpolate_log(f_noise, density, np.clip(shifted, f_noise[0], None)), 0.0)
    return total


# PHASE DIFFUSION

def diffusion(t, v, lags=range(1, 17), start=0.0):
    """Slope in s^2 a cycle of the variance of the timing error grown over m cycles.

    The variance of t[i + m] - t[i] - m T over every i is fitted by a + b m, so a constant
    white part (rounding of the crossings, amplitude noise) stays out of b.
    """
    edges = rising(t, v)
    edges = edges[edges > start]
    period = np.median(np.diff(edges))
    lags = [m for m in lags if m < len(edges) // 4]
    if len(lags) < 3:
        raise ValueError(f"only {len(edges)} cycles for the diffusion fit")
    variances = [np.var(edges[m:] - edges[:-m] - m * period) for m in lags]
    slope, offset = np.polyfit(lags, variances, 1)
    return float(slope), float(period), lags, variances


# BLOCK NOISE DECKS

LOW = (1e4, 1e8, 5)                             # flicker and the baseband of white noise
EDGE = (1e4, 2e10, 5)                           # crossings sample up to the chain's own bandwidth


def pump_noise(corner, vctl):
    """Pump output current noise with up and dn both on, as during the PFD's reset pulse in lock."""
    vdd = corner.vdd
    from model.fit import BIAS_AND_STILL_TANKS

    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{spice.code_sources("vb", 8, vdd)}
{spice.code_sources("ib", 8, vdd)}
{BIAS_AND_STILL_TANKS}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xcp vdd 0 up upb dn dnb en icp_ref out cp
vout out 0 dc {vctl:.4f}
hsense sense 0 vout 1
"""
    ((f, generators, _),) = run_noise(corner, "pump_noise", body, [("sense", LOW)])
    return f, generators


def filter_noise(corner, vctl, c_vctl):
    """Noise voltage at vctl of the filter alone, its pump side open, the VCO's vctl capacitance as load."""
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vvmid vmid 0 0.85
vbias cp_dc 0 {vctl:.4f}
rdc cp_out cp_dc 1e12
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
cvco vctl 0 {c_vctl:.4e}
"""
    ((f, generators, _),) = run_noise(corner, "filter_noise", body, [("vctl", LOW)])
    return f, generators


def varactor_noise(corner, band, ilfd_band, vctl, common, k_vco):
    """Frequency noise in Hz/rtHz of the varactor gates' bias network, the tank held at its common mode.

    The four gates share Kvco equally: the varactor sees only gate minus vctl, so their
    sensitivities add up to -Kvco, and the split between the two bias levels is not measured.
    """
    lines = copy_lines(corner, "osc", band, ilfd_band, vctl)
    lines += [f"vhp xosc.vco_p 0 {common:.4f}", f"vhn xosc.vco_n 0 {common:.4f}"]
    below = "0"
    for k, gate in enumerate(("ghp", "ghn", "glp", "gln")):
        lines.append(f"eg{k} sg{k} {below} xosc.xvco.{gate} 0 {-k_vco / 4:.6e}")
        below = f"sg{k}"
    ((f, generators, _),) = run_noise(corner, "varactor_noise", "\n".join(lines), [(below, LOW)])
    return f, generators


def edge_noise(corner, band, ilfd_band, vctl, common, f_ilfd):
    """Noise at clk2g with the DCC's inputs held at their crossing, and the gain from the inputs to clk2g."""
    lines = copy_lines(corner, "osc", band, ilfd_band, vctl)
    lines += [f"vip xosc.ilfd_p 0 dc {common:.4f} ac 0.5", f"vin xosc.ilfd_n 0 dc {common:.4f} ac 0.5 180"]
    body = "\n".join(lines)
    ((f, generators, _),) = run_noise(corner, "edge_noise", body, [("xosc.clk2g", EDGE)])
    data = corner.folder / "edge_gain.txt"
    spice.run_deck(corner, "edge_gain", body, [f"ac lin 1 {f_ilfd:.6e} {f_ilfd:.6e}", f"wrdata {data} v(xosc.clk2g)"],
                   minutes=5)
    row = np.loadtxt(data, ndmin=2)[0]
    return f, generators, float(np.hypot(row[1], row[2]))


def tank_noise(corner, band, ilfd_band, vctl, common, f_vco):
    """Noise current density into each tank node, held at its common mode, at the VCO's frequency."""
    lines = copy_lines(corner, "osc", band, ilfd_band, vctl)
    lines += [f"vhp xosc.vco_p 0 {common:.4f}", f"vhn xosc.vco_n 0 {common:.4f}", "hsense sense 0 vhp 1"]
    ((_, _, columns),) = run_noise(corner, "tank_noise", "\n".join(lines), [("sense", (f_vco, f_vco, 1))])
    return float(columns["onoise_spectrum"][-1]) ** 2


def swing_run(corner, label, band, ilfd_band, vctl, stop=14e-9, window=4e-9):
    """One copy at its lock: the VCO's common mode, the ILFD's differential swing and its slope at the crossing."""
    lines = copy_lines(corner, "ref", band, ilfd_band, vctl) + [running_start(["ref"])]
    vectors = ["v(xref.vco_p)", "v(xref.vco_n)", "v(xref.ilfd_p)", "v(xref.ilfd_n)"]
    t, (p, n, ip, im) = spice.transient(corner, f"swing_{label}", "\n".join(lines), vectors, stop, step=STEP,
                                        start=stop - window, options=OPTIONS)
    return crossing_figures(t, p, n, ip, im)


def crossing_figures(t, p, n, ip, im):
    """VCO and ILFD frequencies, common modes, ILFD peak swing (one side) and differential slope at the crossing."""
    diff = ip - im
    slopes = np.gradient(diff, t)
    edges = rising(t, diff)
    slope = float(np.mean(np.interp(edges, t, slopes)))
    return {"f_vco": 1 / np.median(np.diff(rising(t, p - n))), "f_ilfd": 1 / np.median(np.diff(edges)),
            "vco_common": float(np.mean(p + n) / 2), "ilfd_common": float(np.mean(ip + im) / 2),
            "ilfd_swing": float((np.max(diff) - np.min(diff)) / 4), "ilfd_slope": slope}


def random_run(corner, band, ilfd_band, vctl, sigma, sample, stop):
    """The free-running oscillator copy with seeded random currents into both tank nodes."""
    lines = copy_lines(corner, "ref", band, ilfd_band, vctl) + [running_start(["ref"])]
    lines += [f"irp 0 xref.vco_p trrandom(2 {sample:.3e} 0 {sigma:.4e} 0)",
              f"irn 0 xref.vco_n trrandom(2 {sample:.3e} 0 {sigma:.4e} 0)"]
    t, (p, n) = spice.transient(corner, "random", "\n".join(lines), ["v(xref.vco_p)", "v(xref.vco_n)"], stop,
                                step=STEP, options=OPTIONS, minutes=30)
    return t, p - n
