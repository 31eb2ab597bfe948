import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure

SETTLE_PERIODS = 3
RATIO = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, "divider_*")))
    if len(paths) != 4:
        print(f"error: expected 4 divider runs, found {len(paths)}")
        return 1

    ratios = []
    power_mw = None
    for path in paths:
        frequency = 1e6 * float(os.path.basename(path)[len("divider_"):])
        t, columns = measure.read_wrdata(path)

        # ngspice repeats a time point at some breakpoints
        keep = np.concatenate(([True], np.diff(t) > 0))
        t = t[keep]
        clk, fb, supply = (column[keep] for column in columns)
        level = 0.5 * np.max(clk)
        clock_edges = measure.edge_times(t, clk, level)
        fb_edges = measure.edge_times(t, fb, level)[SETTLE_PERIODS:]
        if len(fb_edges) < 10:
            print(f"error: only {len(fb_edges)} fb edges at {frequency / 1e9:g} GHz")
            return 1

        # INPUT EDGES PER OUTPUT PERIOD
        counts = np.diff(np.searchsorted(clock_edges, fb_edges))
        ratios.append(counts)
        label = f"{frequency / 1e6:.0f}"
        print(f"div_ratio_{label} = {np.mean(counts):.3f}")

        # CHAIN POWER OVER WHOLE OUTPUT PERIODS
        if abs(frequency - 2.0e9) < 1e6:
            window = (t >= fb_edges[0]) & (t <= fb_edges[-1])
            vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
            power_mw = 1e3 * measure.average_power(t[window], supply[window], vdd)

    if power_mw is None:
        print("error: no 2 GHz run")
        return 1

    every = np.concatenate(ratios)
    if np.all(every == RATIO):
        print(f"div_ratio = {RATIO:.3f}")
    else:
        print(f"div_ratio = {np.mean(every):.3f}")
    print(f"div_power_mw = {power_mw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
