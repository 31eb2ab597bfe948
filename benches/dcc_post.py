import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import measure  # noqa: E402

HELD = (50e-9, 150e-9)
WINDOW = 100e-9
SWINGS = {"typical": "dcc_typical.txt", "least": "dcc_least.txt"}


def duty_pct(t, v, level, start, stop):
    keep = (t >= start) & (t <= stop)
    return measure.duty_cycle(t[keep], v[keep], level)


def duty_drift(t, waves, level, stop, window):
    """Largest change of any wave's duty, in %, from the window before the last to the last.

    The runs end once the corrector has settled; this shows how far it still moves.
    """
    return max(abs(duty_pct(t, wave, level, stop - window, stop) - duty_pct(t, wave, level, stop - 2 * window,
                                                                            stop - window))
               for wave in waves)


def worse(values):
    return max(values, key=lambda value: abs(value - 50.0))


def load(path):
    t, columns = measure.read_wrdata(path)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    settled = {}

    for swing, name in SWINGS.items():
        t, (out, outb, divclk, div_q, vca, vcb, vi, inp, supply) = load(os.path.join(folder, name))
        start, stop = t[-1] - WINDOW, t[-1]
        keep = t >= start
        held_window = (t >= HELD[0]) & (t <= HELD[1])

        raw = duty_pct(t, inp, np.mean(inp[held_window]), *HELD)
        held = worse([duty_pct(t, wave, vdd / 2, *HELD) for wave in (out, outb)])
        settled[swing] = worse([duty_pct(t, wave, vdd / 2, start, stop) for wave in (out, outb)])
        drift = duty_drift(t, (out, outb), vdd / 2, stop, WINDOW)
        divided = measure.frequency(t[keep], div_q[keep], vdd / 2)

        print(f"input_duty_{swing}_pct = {raw:.3f}")
        print(f"duty_held_{swing}_pct = {held:.3f}")
        print(f"duty_{swing}_pct = {settled[swing]:.3f}")
        print(f"duty_drift_{swing}_pct = {drift:.3f}")
        print(f"corrected_{swing}_pct = {abs(held - 50) - abs(settled[swing] - 50):.3f}")
        print(f"divclk_duty_{swing}_pct = {duty_pct(t, divclk, vdd / 2, start, stop):.3f}")
        print(f"divider_{swing}_ghz = {divided * 1e-9:.4f}")
        print(f"vca_{swing}_mv = {1e3 * np.mean(vca[keep] - vi[keep]):.1f}")
        print(f"vcb_{swing}_mv = {1e3 * np.mean(vcb[keep] - vi[keep]):.1f}")
        if swing == "typical":
            print(f"power_mw = {measure.average_power(t[keep], supply[keep], vdd) * 1e3:.3f}")

    print(f"duty_pct = {worse(settled.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
