import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402

WINDOW = 100e-9


def duty_pct(t, v, level, start):
    rising = measure.edge_times(t, v, level, rising=True)
    falling = measure.edge_times(t, v, level, rising=False)
    rising = rising[rising >= start]
    if len(rising) < 20:
        raise ValueError(f"only {len(rising)} rising edges after {start * 1e9:.0f} ns")

    first, last = rising[0], rising[-1]
    falling = falling[(falling > first) & (falling < last)]
    if len(falling) != len(rising) - 1:
        raise ValueError("rising and falling edges do not alternate")
    high = np.sum(falling - rising[:-1])
    return 100.0 * high / (last - first)


def load(path):
    t, columns = measure.read_wrdata(path)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])

    t, (out, outb, supply, vc, vm) = load(os.path.join(folder, "dcc_closed.txt"))
    start = t[-1] - WINDOW
    closed = duty_pct(t, out, vdd / 2, start)
    closed_b = duty_pct(t, outb, vdd / 2, start)
    keep = t >= start
    power = measure.average_power(t[keep], supply[keep], vdd)

    t_open, (out_open, *_) = load(os.path.join(folder, "dcc_open.txt"))
    opened = duty_pct(t_open, out_open, vdd / 2, t_open[-1] - WINDOW)

    print(f"duty_pct = {closed:.3f}")
    print(f"duty_outb_pct = {closed_b:.3f}")
    print(f"duty_open_pct = {opened:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vc_offset_mv = {1e3 * np.mean(vc[keep] - vm[keep]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
