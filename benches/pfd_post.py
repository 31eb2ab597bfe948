import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

OFFSETS_PS = [-600, -300, -250, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 250, 300, 600]
SLOPE_SPANS_PS = [10, 20, 50]
STOP_RUNS = ["quiet", "flagged"]
LAST_CYCLES = 3
PERIOD = 8e-9
FIRST_EDGE = 2e-9
QUIET_BEFORE_EDGE = 1.5e-9
STOP_CYCLES = 5
SETTLE = 1e-9


def load(folder, run):
    path = os.path.join(folder, f"pfd_{run}")
    t, columns = measure.read_wrdata(path)

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def pulses(t, v, level, start, high=True):
    """(start, end) of every pulse of v beyond level that begins at or after start."""
    starts = measure.edge_times(t, v, level, rising=high)
    ends = measure.edge_times(t, v, level, rising=not high)
    found = []
    for begin in starts[starts >= start]:
        later = ends[ends > begin]
        if len(later):
            found.append((begin, later[0]))
    return np.array(found).reshape(-1, 2)


def overlaps(first, second):
    """Time both pulse trains are active, one value for each pulse of first that meets one of second."""
    found = []
    for begin, end in first:
        for other_begin, other_end in second:
            common = min(end, other_end) - max(begin, other_begin)
            if common > 0:
                found.append(common)
    return np.array(found)


def held_level(t, v, level, start, stop):
    """1 if v stays high from start to stop, 0 if it stays low."""
    if t[0] > start:
        raise ValueError(f"record starts at {1e9 * t[0]:.2f} ns, after {1e9 * start:.2f} ns")
    if t[-1] < stop:
        raise ValueError(f"record ends at {1e9 * t[-1]:.2f} ns, before {1e9 * stop:.2f} ns")
    inside = v[(t >= start) & (t <= stop)]
    if len(inside) == 0:
        raise ValueError("no samples in the judged cycles")
    if np.all(inside > level):
        return 1
    if np.all(inside < level):
        return 0
    raise ValueError("not a steady level")


def steady_flag(t, v, level, start):
    """1 if v stays high from start to the end of the record, 0 if it stays low."""
    return held_level(t, v, level, start, t[-1])


def stop_cycles(t, ref, fb, level, cycles, period):
    """fb edge before the last, and the start and end of the whole reference cycles after the last.

    The cycles start at the first reference edge at least half a period after the last fb edge,
    the first that finds no fb edge to pair with.
    """
    fb_edges = measure.edge_times(t, fb, level)
    if len(fb_edges) < 2:
        raise ValueError(f"{len(fb_edges)} fb edges before the stop, expected at least 2")
    ref_edges = measure.edge_times(t, ref, level)
    ref_edges = ref_edges[ref_edges > fb_edges[-1] + period / 2]
    if len(ref_edges) < cycles:
        raise ValueError(f"{len(ref_edges)} reference edges after the last fb edge, expected {cycles}")
    start = ref_edges[0]
    end = start + cycles * period
    if t[-1] < end:
        raise ValueError(f"record ends {1e9 * (end - t[-1]):.2f} ns before the last stopped cycle does")
    if np.any(fb[(t >= start) & (t <= end)] > level):
        raise ValueError("fb does not stay low after its last edge")
    return fb_edges[-2], start, end


def stop_levels(t, ref, fb, up, win, win_narrow, level):
    """Flags and up over the reference cycles after fb stops, each 1 or 0."""
    previous, start, end = stop_cycles(t, ref, fb, level, STOP_CYCLES, PERIOD)

    # Flags are judged from the reset before the last one, so a flag that the last reset still
    # changes has not settled and fails.
    return {
        "win": held_level(t, win, level, previous + SETTLE, end),
        "win_narrow": held_level(t, win_narrow, level, previous + SETTLE, end),
        "up": held_level(t, up, level, start + SETTLE, end),
    }


def both_sides(flags, offset):
    if offset not in flags or -offset not in flags:
        raise ValueError(f"no flag at {offset} and -{offset} ps")
    return flags[offset], flags[-offset]


def worst_for_quiet(flags, offset):
    """Flag at the worse of offset and -offset for a row that wants no flag."""
    return max(both_sides(flags, offset))


def worst_for_flag(flags, offset):
    """Flag at the worse of offset and -offset for a row that wants a flag."""
    return min(both_sides(flags, offset))


def cycle_steps(t, v, first_edge, period, quiet):
    """Change of v over each whole reference cycle, sampled quiet seconds before each edge."""
    samples = np.arange(first_edge + period - quiet, t[-1], period)
    if len(samples) < 2:
        raise ValueError("record holds fewer than two whole cycles")
    return np.diff(np.interp(samples, t, v))


def gain_ratio(steps, small_ps, large_ps):
    """Pump charge against phase error on the weaker side of zero, over that across a larger error.

    A dead zone shows as a ratio near 0, because one side of zero then moves out by little or nothing.
    """
    large = (steps[large_ps] - steps[-large_ps]) / (2 * large_ps)
    if large <= 0:
        raise ValueError("the pump does not move out with the phase error")
    sides = ((steps[small_ps] - steps[0]) / small_ps, (steps[0] - steps[-small_ps]) / small_ps)
    return min(sides) / large


def slope_ratios(steps, small_ps, large_ps):
    """Charge slope over small_ps on each side of zero against the slope across plus and minus large_ps."""
    large = (steps[large_ps] - steps[-large_ps]) / (2 * large_ps)
    if large <= 0:
        raise ValueError("the pump does not move out with the phase error")
    above = (steps[small_ps] - steps[0]) / small_ps / large
    below = (steps[0] - steps[-small_ps]) / small_ps / large
    return above, below


def furthest_from_one(ratios):
    return max(ratios, key=lambda ratio: abs(np.log(ratio)) if ratio > 0 else np.inf)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    level = 0.5 * vdd
    results = {}
    steps = {}
    flags = {"win": {}, "win_narrow": {}}

    for offset in OFFSETS_PS:
        t, (ref, fb, up, upb, dn, dnb, win, win_narrow, out, supply) = load(folder, offset)
        start = t[-1] - LAST_CYCLES * PERIOD
        up_pulses = pulses(t, up, level, start)
        dn_pulses = pulses(t, dn, level, start)
        if len(up_pulses) < LAST_CYCLES - 1 or len(dn_pulses) < LAST_CYCLES - 1:
            print(f"error: missing up or dn pulses at {offset} ps")
            return 1

        # COMPLEMENT SKEW AT MID SUPPLY
        skews = []
        for true, complement in ((up, upb), (dn, dnb)):
            for rising in (True, False):
                edges = measure.edge_times(t, true, level, rising)
                others = measure.edge_times(t, complement, level, not rising)
                edges = edges[edges >= start]
                others = others[others >= start - 1e-9]
                for edge in edges:
                    nearest = others[np.argmin(np.abs(others - edge))]
                    skews.append(abs(nearest - edge))

        # WINDOW FLAGS OVER THE LAST CYCLES
        for name, flag in (("win", win), ("win_narrow", win_narrow)):
            try:
                flags[name][offset] = steady_flag(t, flag, level, start)
            except ValueError as error:
                print(f"error: {name} at {offset} ps: {error}")
                return 1

        steps[offset] = float(np.mean(cycle_steps(t, out, FIRST_EDGE, PERIOD, QUIET_BEFORE_EDGE)[1:]))
        window = t >= start
        results[offset] = {
            "up": 1e12 * np.mean(np.diff(up_pulses, axis=1)),
            "dn": 1e12 * np.mean(np.diff(dn_pulses, axis=1)),
            "skew": 1e12 * max(skews),
            "power": 1e3 * measure.average_power(t[window], supply[window], vdd),
        }

        # OUTPUT SWITCH GATES AT ZERO ERROR
        if offset == 0:
            # upb drives the output PMOS switch, so the reset pulse is upb low against dn high
            output_up = pulses(t, upb, level, start, high=False)
            reset = overlaps(output_up, dn_pulses)
            if len(reset) < LAST_CYCLES - 1 or len(output_up) != len(dn_pulses):
                print("error: the output switches do not overlap at zero phase error")
                return 1
            switch_skew = np.abs(output_up - dn_pulses).max()
            swing = []
            for begin, end in up_pulses:
                inside = (t >= begin - 100e-12) & (t <= end + 100e-12)
                swing += [up[inside].max(), dn[inside].max(), vdd - upb[inside].min(), vdd - dnb[inside].min()]
            results["reset"] = 1e12 * np.mean(reset)
            results["switch_skew"] = 1e12 * switch_skew
            results["swing"] = 100 * min(swing) / vdd

    # FB STOPS
    stops = {}
    for name in STOP_RUNS:
        t, (ref, fb, up, upb, dn, dnb, win, win_narrow, out, supply) = load(folder, f"stop_{name}")
        try:
            stops[name] = stop_levels(t, ref, fb, up, win, win_narrow, level)
        except ValueError as error:
            print(f"error: fb stop behind a {name} cycle: {error}")
            return 1

    large = (steps[100] - steps[-100]) / 200
    print(f"reset_pulse_ps = {results['reset']:.1f}")
    print(f"switch_skew_ps = {results['switch_skew']:.1f}")
    print(f"gate_swing_pct = {results['swing']:.1f}")
    print(f"gain_small_pct = {100 * gain_ratio(steps, 20, 100):.1f}")
    print(f"pump_offset_ps = {-steps[0] / large:.1f}")
    for span in SLOPE_SPANS_PS:
        above, below = slope_ratios(steps, span, 600)
        print(f"slope_above_{span} = {above:.3f}")
        print(f"slope_below_{span} = {below:.3f}")
        print(f"slope_ratio_{span} = {furthest_from_one((above, below)):.3f}")
    for offset in OFFSETS_PS:
        label = f"m{-offset}" if offset < 0 else f"p{offset}"
        print(f"pfd_up_ps_{label} = {results[offset]['up']:.1f}")
        print(f"pfd_dn_ps_{label} = {results[offset]['dn']:.1f}")
        print(f"out_step_mv_{label} = {1e3 * steps[offset]:.3f}")
        print(f"win_{label} = {flags['win'][offset]}")
        print(f"win_narrow_{label} = {flags['win_narrow'][offset]}")

    print(f"pfd_up_ps = {results[300]['up']:.1f}")
    print(f"pfd_dn_ps = {results[-300]['dn']:.1f}")
    print(f"pfd_net_ps_p100 = {results[100]['up'] - results[100]['dn']:.1f}")
    print(f"pfd_net_ps_m100 = {results[-100]['up'] - results[-100]['dn']:.1f}")
    print(f"pfd_skew_ps = {max(results[offset]['skew'] for offset in OFFSETS_PS):.1f}")
    print(f"win_300 = {worst_for_quiet(flags['win'], 300)}")
    print(f"win_600 = {worst_for_flag(flags['win'], 600)}")
    print(f"win_narrow_100 = {worst_for_quiet(flags['win_narrow'], 100)}")
    print(f"win_narrow_200 = {worst_for_flag(flags['win_narrow'], 200)}")
    print(f"win_narrow_250 = {worst_for_flag(flags['win_narrow'], 250)}")
    print(f"win_250 = {worst_for_quiet(flags['win'], 250)}")
    for name in STOP_RUNS:
        print(f"win_stop_{name} = {stops[name]['win']}")
        print(f"win_narrow_stop_{name} = {stops[name]['win_narrow']}")
        print(f"up_stop_{name} = {stops[name]['up']}")
    print(f"pfd_power_mw = {results[0]['power']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"error: {error}")
        sys.exit(1)
