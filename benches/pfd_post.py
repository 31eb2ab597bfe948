import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

OFFSETS_PS = [-600, -300, -100, 0, 100, 300, 600]
LAST_CYCLES = 3
PERIOD = 8e-9


def load(folder, offset):
    path = os.path.join(folder, f"pfd_{offset}")
    t, columns = measure.read_wrdata(path)

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def pulse_widths(t, v, level, start):
    rises = measure.edge_times(t, v, level, rising=True)
    falls = measure.edge_times(t, v, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    level = 0.5 * vdd
    results = {}

    for offset in OFFSETS_PS:
        t, (ref, fb, up, upb, dn, dnb, win, supply) = load(folder, offset)
        start = t[-1] - LAST_CYCLES * PERIOD
        up_widths = pulse_widths(t, up, level, start)
        dn_widths = pulse_widths(t, dn, level, start)
        if len(up_widths) < LAST_CYCLES - 1 or len(dn_widths) < LAST_CYCLES - 1:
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

        # WINDOW FLAG OVER THE LAST CYCLES
        window = t >= start
        win_high = np.all(win[window] > level)
        win_low = np.all(win[window] < level)
        if not (win_high or win_low):
            print(f"error: win is not a steady level at {offset} ps")
            return 1

        results[offset] = {
            "up": 1e12 * np.mean(up_widths),
            "dn": 1e12 * np.mean(dn_widths),
            "skew": 1e12 * max(skews),
            "win": 1 if win_high else 0,
            "power": 1e3 * measure.average_power(t[window], supply[window], vdd),
        }

    for offset in OFFSETS_PS:
        label = f"m{-offset}" if offset < 0 else f"p{offset}"
        print(f"pfd_up_ps_{label} = {results[offset]['up']:.1f}")
        print(f"pfd_dn_ps_{label} = {results[offset]['dn']:.1f}")
        print(f"win_{label} = {results[offset]['win']}")

    print(f"pfd_up_ps = {results[300]['up']:.1f}")
    print(f"pfd_dn_ps = {results[-300]['dn']:.1f}")
    print(f"pfd_reset_ps = {0.5 * (results[0]['up'] + results[0]['dn']):.1f}")
    print(f"pfd_net_ps_p100 = {results[100]['up'] - results[100]['dn']:.1f}")
    print(f"pfd_net_ps_m100 = {results[-100]['up'] - results[-100]['dn']:.1f}")
    print(f"pfd_skew_ps = {max(result['skew'] for result in results.values()):.1f}")
    print(f"win_300 = {max(results[300]['win'], results[-300]['win'])}")
    print(f"win_600 = {min(results[600]['win'], results[-600]['win'])}")
    print(f"pfd_power_mw = {results[0]['power']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
