#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure  # noqa: E402
from model.spice import SimulationError, code_sources, corner_from_environment, run_deck, transient  # noqa: E402
from vco import DIRECT, code_lines, frequency_ghz, simulate, sweep_label  # noqa: E402

FREF = 125e6
PERIOD = 1 / FREF
FIRST_EDGE = 2e-9
STEP = "10p"
PROBE_CYCLES = 24                                     # as long as the lock run, so a probe reads the drift the lock run reads
CYCLES = 24
WINDOW = 8
C_FILTER = 34.5e-12                                   # C1, C2, C3 and the pump and VCO loads, for the first step
TARGET_HZ = 4.0e9
VCTL_ENDS = (0.45, 1.25)
KVCO_SPAN = 0.05
GAIN_POINTS = (0.40, 0.50, 0.80, 0.90, 1.20, 1.30)
CONVERGED_DB = 1.0
RESOLVED_DB = 2.0
RELTOL = 1e-3
TIGHT_RELTOL = 1e-4
ADVANCE_TOLERANCE = 0.5e-12
ADVANCE_LIMIT = 1e-9
SEARCH_STEPS = 8
LEAST_STEP = 5e-12
NEAR_STEP = 3e-12
SETTLED_PS = 1.0
RUN_MINUTES = 6
TIGHT_MINUTES = 20

SLOW_RATIOS = np.linspace(0.05, 0.95, 91)
FAST_RATIOS = np.linspace(0.0, 0.6, 13)
START_CYCLE = 2

CELLS = ("pfd", "cp", "lpf", "bias", "vco", "vco_coil", "ilfd", "ilfd_coil")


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


def cycle_drift(t, v, first_edge, period, first_cycle, last_cycle):
    """Drift of v in V/s once its start-up has decayed, from one sample a cycle.

    v is sampled half a period before each reference edge. The steps between samples are fitted
    as a constant plus a fast and a slow decaying exponential, and the constant is the drift. A
    decay too slow to separate within the record raises ValueError.
    """
    cycles = np.arange(first_cycle, last_cycle + 1)
    times = first_edge + cycles * period - period / 2
    if len(cycles) < 8 or times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("drift window lies outside the record or is too short")
    steps = np.diff(np.interp(times, t, v))
    index = np.arange(len(steps))
    best = None
    for slow in SLOW_RATIOS:
        for fast in FAST_RATIOS[FAST_RATIOS < slow]:
            basis = np.column_stack([np.ones_like(steps), slow ** index, fast ** index])
            fit, *_ = np.linalg.lstsq(basis, steps, rcond=None)
            error = float(np.sum((basis @ fit - steps) ** 2))
            if best is None or error < best[0]:
                best = (error, slow, fit[0])
    if best[1] == SLOW_RATIOS[-1]:
        raise ValueError("start-up does not decay within the record")
    return float(best[2] / period)


def settled_spur(early, late, limit):
    """The late window's spur, once the early window agrees with it within limit dB."""
    if not (np.isfinite(early) and np.isfinite(late)):
        raise ValueError("spur window figure is not finite")
    if abs(late - early) > limit:
        raise ValueError(f"spur moved {late - early:+.2f} dB between windows ({early:.2f} to {late:.2f} dBc)")
    return late


def resolved_spur(loose, tight, limit):
    """Worse of the figures at the two tolerances, and whether they agree within limit dB."""
    if not (np.isfinite(loose) and np.isfinite(tight)):
        raise ValueError("spur figure is not finite")
    return max(loose, tight), abs(loose - tight) <= limit


def find_balance(drift_of, gain, tolerance, limit, steps, least_step, near):
    """fb advance at which the drift is zero, by secant steps from advance 0 kept inside a bracket.

    gain is the expected change of drift with advance and sets the first step, at least least_step
    long. Each later step is the secant through the last two probes. Once two probes bracket the
    balance, a secant that leaves the bracket is replaced by its midpoint, so a kink in the pump's
    charge at the balance cannot make the steps circle. drift_of(advance, final) is told final when the
    step to advance is shorter than near, so the caller can give that probe the lock run's length.

    Returns the advance of the first probe whose drift over the local slope puts it within tolerance
    of the balance, and that slope. An advance beyond limit, a flat drift or more than the given
    number of steps raises ValueError.
    """
    probes = []

    def probe(advance, step):
        if not np.isfinite(advance) or abs(advance) > limit:
            raise ValueError(f"balance search left the range at {advance:.3e} s")
        probes.append((advance, drift_of(advance, abs(step) < near)))

    probe(0.0, np.inf)
    first = -probes[0][1] / gain
    if abs(first) < least_step:
        first = least_step if first >= 0 else -least_step
    probe(first, first)

    while True:
        (advance_a, drift_a), (advance_b, drift_b) = probes[-2:]
        if drift_b == drift_a:
            raise ValueError(f"drift does not change between advances {advance_a:.3e} and {advance_b:.3e} s")
        slope = (drift_b - drift_a) / (advance_b - advance_a)
        miss = drift_b / slope
        if abs(miss) < tolerance:
            return float(advance_b), float(slope)
        if len(probes) >= steps + 2:
            raise ValueError(f"balance search did not converge in {steps} steps, last advance {advance_b:.3e} s")

        new_advance = advance_b - miss
        ends = sorted(probes)
        brackets = [(left, right) for (left, d_left), (right, d_right) in zip(ends, ends[1:]) if d_left * d_right < 0]
        if brackets and not any(left < new_advance < right for left, right in brackets):
            left, right = min(brackets, key=lambda pair: min(abs(pair[0] - advance_b), abs(pair[1] - advance_b)))
            new_advance = 0.5 * (left + right)
        probe(new_advance, new_advance - advance_b)


# DECKS

def pump_body(vdd, levels):
    lines = [f"VDD vdd 0 {vdd}"]
    for side, (up, upb, dn, dnb) in (("up", ("vdd", "0", "0", "vdd")), ("dn", ("0", "vdd", "vdd", "0"))):
        lines += [f"xbias_{side} vdd 0 vdd icp_{side} ivco_{side} vinj_{side} vbp_{side} vmid_{side} bias",
                  f"XLV_{side} ivco_{side} ivco_{side} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 "
                  "pd=8.58 ps=8.58 $ diode for the 50 uA VCO reference, as the tail mirror input",
                  f"xcp_{side} vdd 0 {up} {upb} {dn} {dnb} vdd icp_{side} out_{side} cp",
                  f"V{side.upper()} out_{side} 0 {levels[0]}"]
    return "\n".join(lines)


def pump_currents(corner, levels):
    control = []
    for level in levels:
        control += [f"alter VUP dc = {level}", f"alter VDN dc = {level}", "op",
                    f"echo pump {level:.4f} $&i(VUP) $&i(VDN)"]
    text = run_deck(corner, "pump", pump_body(corner.vdd, levels), control, RUN_MINUTES)
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "pump":
            # current into a holding source is positive, so the down current reads negative
            currents[float(words[1])] = (float(words[2]), -float(words[3]))
    found = {}
    for level in levels:
        key = round(level, 4)
        if key not in currents:
            raise SimulationError(f"no pump currents at vctl {level:.3f} V")
        i_up, i_dn = currents[key]
        if not (20e-6 < i_up < 1e-3 and 20e-6 < i_dn < 1e-3):
            raise SimulationError(f"pump current out of range at {level:.3f} V: up {i_up:.3e} A, dn {i_dn:.3e} A")
        found[level] = (i_up, i_dn)
    return found


def lock_body(vdd, code, level, advance):
    return "\n".join([
        f"VDD vdd 0 {vdd}",
        f"VCP vdd_cp 0 {vdd}",
        f"VEN en_src 0 {vdd}",
        "REN en_src en 50",
        f"VHB holdb 0 {vdd}",
        "VHD hold 0 0",
        f"VREF ref_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        "RREF ref_src ref 50",
        f"VFB fb_src 0 pulse(0 {vdd} {FIRST_EDGE - advance:.6e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        "RFB fb_src fb 50",
        "xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias",
        "XLV ivco_ref ivco_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XLV_up",
        "xpfd vdd 0 ref fb up upb dn dnb win win_narrow pfd",
        "XWP win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 "
        "$ controller input, minimum 2:1",
        "XWN win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XWP",
        "XNP narrow_b win_narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 "
        "ps=2.26 $ as XWP, on win_narrow",
        "XNN narrow_b win_narrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XWP",
        "xcp vdd_cp 0 up upb dn dnb en icp_ref cp_out cp",
        "xlpf vdd 0 cp_out vctl hold holdb vmid lpf",
        code_sources("b", code, vdd),
        "xvco vdd 0 vctl b0 b1 b2 b3 0 vcop vcon vco",
        "xcoil vcop vcon 0 vco_coil",
        f".ic v(cp_out)={level:.4f} v(vctl)={level:.4f} v(xlpf.zero)={level:.4f}",
    ])


# RUNS

def vco_gain(corner):
    """Band nearest 4.0 GHz at 0.85 V, the vctl that gives 4.0 GHz in it, and Kvco in Hz/V around each vctl."""
    vdd = corner.vdd
    found = {}

    def run(name, points):
        runs = [(sweep_label(code, vctl), code_lines(code, vdd) + [f"alter VCTL dc = {vctl}"])
                for code, vctl in points if (code, vctl) not in found]
        if runs:
            records = simulate(corner, name, DIRECT, runs, ["v(outp)", "v(outn)"])
            for code, vctl in points:
                if (code, vctl) not in found:
                    found[code, vctl] = 1e9 * frequency_ghz(records[sweep_label(code, vctl)])

    def at_mid(code):
        run(f"gain_band_{code}", [(code, 0.85)])
        return found[code, 0.85]

    code = measure.nearest_band(at_mid, TARGET_HZ)
    run("gain_curve", [(code, vctl) for vctl in GAIN_POINTS])
    curve = np.array([found[code, vctl] for vctl in GAIN_POINTS])
    if not (np.all(np.diff(curve) > 0) or np.all(np.diff(curve) < 0)):
        raise SimulationError(f"band {code} is not monotonic in vctl")
    if not min(curve) <= TARGET_HZ <= max(curve):
        raise SimulationError(f"band {code} does not reach {TARGET_HZ / 1e9:.1f} GHz")
    locked = round(float(np.polyval(np.polyfit(curve, GAIN_POINTS, 2), TARGET_HZ)), 3)
    run("gain_lock", [(code, round(locked - KVCO_SPAN, 3)), (code, round(locked + KVCO_SPAN, 3))])

    gains = {}
    for vctl in (VCTL_ENDS[0], locked, VCTL_ENDS[1]):
        low, high = round(vctl - KVCO_SPAN, 3), round(vctl + KVCO_SPAN, 3)
        gains[vctl] = (found[code, high] - found[code, low]) / (high - low)
        if abs(gains[vctl]) < 10e6:
            raise SimulationError(f"vco gain {gains[vctl] / 1e6:.1f} MHz/V at {vctl:.3f} V is too small to be real")
    return code, locked, gains


def lock_run(corner, name, code, level, advance, cycles, reltol=RELTOL, minutes=RUN_MINUTES):
    stop = FIRST_EDGE + cycles * PERIOD
    t, (vctl, cp_out, up, dn, i_cp) = transient(
        corner, name, lock_body(corner.vdd, code, level, advance), ["v(vctl)", "v(cp_out)", "v(up)", "v(dn)", "i(vcp)"],
        stop, step=STEP, minutes=minutes, options=f"method=trap reltol={reltol:g}")
    if t[-1] < stop - 0.01 * PERIOD:
        raise SimulationError(f"{name} run stopped early")
    for signal in (up, dn):
        if len(measure.edge_times(t, signal, corner.vdd / 2)) < cycles - 1:
            raise SimulationError(f"the PFD did not pulse every cycle in the {name} run")
    return t, vctl, i_cp


def window_spur(t, vctl, gain):
    """Spur of the last window of a lock run, checked against the window before it."""
    end = FIRST_EDGE + CYCLES * PERIOD
    if t[-1] < end - 0.01 * PERIOD:
        raise ValueError(f"lock record ends at {t[-1]:.4e} s, before {end:.4e} s")

    # The deck's stop time is printed to seven digits, so the record can end a rounding short of end.
    end = min(end, t[-1])
    start = end - WINDOW * PERIOD
    ripple = tone_amplitude(t, vctl, FREF, start, end)
    early = spur_dbc(gain, tone_amplitude(t, vctl, FREF, start - WINDOW * PERIOD, start), FREF)
    return settled_spur(early, spur_dbc(gain, ripple, FREF), CONVERGED_DB), early, ripple


def balanced_lock(corner, tag, code, level, gain):
    """Lock run at the fb advance that cancels the pump's net charge, the static phase offset of the loop.

    Short probes find the balance, and the lock run gives the tone there. The first cycles start the
    filter with a kick that decays over about four cycles, so each probe takes the drift left once it
    has gone. A probe reached by a step under NEAR_STEP is run as long as the lock run, and becomes it
    if its own drift puts it at the balance.
    """
    probes, records = [], []

    def drift_of(advance, final):
        cycles = CYCLES if final else PROBE_CYCLES
        name = f"{'lock' if final else 'probe'}_{tag}_{len(probes)}"
        record = lock_run(corner, name, code, level, advance, cycles)
        drift = cycle_drift(record[0], record[1], FIRST_EDGE, PERIOD, START_CYCLE, cycles - 1)
        probes.append((advance, drift))
        records.append(record if final else None)
        print(f"# {name}: advance {advance * 1e12:.2f} ps, drift {drift * 1e-3:+.4f} mV/us", file=sys.stderr, flush=True)
        return drift

    advance, slope = find_balance(drift_of, gain, ADVANCE_TOLERANCE, ADVANCE_LIMIT, SEARCH_STEPS, LEAST_STEP, NEAR_STEP)
    record = records[-1]
    residual = probes[-1][1]
    if record is None:
        advance -= residual / slope
        record = lock_run(corner, f"lock_{tag}", code, level, advance, CYCLES)
        residual = cycle_drift(record[0], record[1], FIRST_EDGE, PERIOD, START_CYCLE, CYCLES - 1)
    miss = residual / slope
    steps = ", ".join(f"{value * 1e12:.2f} ps {drift * 1e-3:+.4f}" for value, drift in probes)
    print(f"# {tag}: probes {steps} mV/us; advance {advance * 1e12:.2f} ps leaves {residual * 1e-3:+.4f} mV/us, "
          f"{miss * 1e12:+.2f} ps", file=sys.stderr)
    if abs(miss) > SETTLED_PS * 1e-12:
        raise SimulationError(f"advance {advance * 1e12:.2f} ps at {tag} misses the balance by {miss * 1e12:+.2f} ps")
    return advance, slope, record


def ripple_at(corner, tag, code, level, kvco, gain):
    advance, slope, (t, vctl, i_cp) = balanced_lock(corner, tag, code, level, gain)
    spur, early, ripple = window_spur(t, vctl, kvco)
    inside = t >= FIRST_EDGE + (CYCLES - WINDOW) * PERIOD
    print(f"# {tag}: spur {early:.2f} dBc early, {spur:.2f} dBc late", file=sys.stderr)
    return {
        "advance": advance,
        "slope": slope,
        "spur": spur,
        "ripple": ripple,
        "level": float(np.mean(vctl[inside])),
        "power": measure.average_power(t[inside], i_cp[inside], corner.vdd),
    }


def tight_spur(corner, tag, code, level, advance, kvco):
    # The ripple is near ngspice's relative tolerance on vctl, so the worst lock run is repeated
    # at a tenth of it. A figure that moves by more than RESOLVED_DB is only a bound.
    t, vctl, _ = lock_run(corner, f"tight_{tag}", code, level, advance, CYCLES, TIGHT_RELTOL, TIGHT_MINUTES)
    spur, early, _ = window_spur(t, vctl, kvco)
    residual = cycle_drift(t, vctl, FIRST_EDGE, PERIOD, START_CYCLE, CYCLES - 1)
    print(f"# tight_{tag}: reltol {TIGHT_RELTOL:g}, spur {early:.2f} dBc early, {spur:.2f} dBc late, "
          f"drift {residual * 1e-3:+.4f} mV/us", file=sys.stderr)
    return spur


# MAIN

def main():
    corner = corner_from_environment()
    cells = Path(corner.netlist).read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in cells]
    if missing:
        raise SimulationError(f"{', '.join(missing)} missing from the netlist")
    print("# note: vctl loaded by the real VCO with its tail off, varactor at its DC bias", file=sys.stderr)

    # VCO band and gain, short open runs of the vco bench's deck
    code, locked, gains = vco_gain(corner)
    points = {"045": VCTL_ENDS[0], "lock": locked, "125": VCTL_ENDS[1]}

    # pump currents at each level, operating points only
    currents = pump_currents(corner, sorted({*points.values(), 0.85}))
    icp = 0.5 * sum(currents[0.85])

    # Balance search and lock run at each level. A longer fb advance gives more dn charge, so the drift
    # falls with it. Within a probe C1 charges little through R1, so the drift is steeper than the
    # whole filter gives, and each level starts from the slope measured at the level before.
    gain = -icp / (C_FILTER * PERIOD)
    results = {}
    for tag, level in points.items():
        results[tag] = ripple_at(corner, tag, code, level, gains[level], gain)
        gain = results[tag]["slope"]

    # worst level again at the tight tolerance
    worst = max(results, key=lambda tag: results[tag]["spur"])
    loose = results[worst]["spur"]
    tight = tight_spur(corner, worst, code, points[worst], results[worst]["advance"], gains[points[worst]])
    bound, resolved = resolved_spur(loose, tight, RESOLVED_DB)
    if not resolved:
        print(f"# spur at {worst}: {loose:.2f} dBc at reltol {RELTOL:g} and {tight:.2f} dBc at {TIGHT_RELTOL:g} "
              f"differ by more than {RESOLVED_DB:g} dB, so ref_spur_dbc is a bound, not a resolved tone",
              file=sys.stderr)

    print(f"ref_spur_dbc = {bound:.2f}")
    print(f"spur_resolved = {int(resolved)}")
    print(f"spur_loose_dbc = {loose:.2f}")
    print(f"spur_tight_dbc = {tight:.2f}")
    print(f"spur_tight_vctl_v = {points[worst]:.3f}")
    print(f"vco_band = {code}")
    print(f"vctl_lock_v = {locked:.3f}")
    for tag, level in points.items():
        result = results[tag]
        i_up, i_dn = currents[level]
        print(f"spur_{tag}_dbc = {result['spur']:.2f}")
        print(f"kvco_{tag}_mhz_per_v = {abs(gains[level]) / 1e6:.1f}")
        print(f"ripple_{tag}_uv = {result['ripple'] * 1e6:.3f}")
        print(f"static_offset_{tag}_ps = {result['advance'] * 1e12:.2f}")
        print(f"vctl_mean_{tag}_v = {result['level']:.3f}")
        print(f"i_up_{tag}_ua = {i_up * 1e6:.2f}")
        print(f"i_dn_{tag}_ua = {i_dn * 1e6:.2f}")
        print(f"mismatch_{tag}_pct = {mismatch_pct(i_up, i_dn):.2f}")
    i_up, i_dn = currents[0.85]
    print(f"i_up_085_ua = {i_up * 1e6:.2f}")
    print(f"i_dn_085_ua = {i_dn * 1e6:.2f}")
    print(f"mismatch_085_pct = {mismatch_pct(i_up, i_dn):.2f}")
    print(f"cp_power_mw = {results['lock']['power'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
