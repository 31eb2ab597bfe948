import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "escort" / "spec"
CORNERS = ("tt", "ss", "ff")
VCTL = [0.45, 0.85, 1.25]
PERIOD = 8e-9
DPI = 90


def tuning_curves(out):
    """Every band at each corner: the vco bench's runs as points, the coldstart bench's fit as lines."""
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = np.loadtxt(RUNS / "vco" / corner / "bands.txt")
        fit = json.loads((RUNS / "coldstart" / corner / "fit.json").read_text())
        for band in fit["bands"]:
            axis.plot(fit["vctl_grid"], np.array(band) / 1e9, color="tab:orange", linewidth=0.6)
        for row in table:
            axis.plot(VCTL, row[1:], ".-", color="tab:blue", linewidth=0.5, markersize=3)
        axis.axhspan(3.92, 4.08, color="tab:green", alpha=0.15)
        axis.axvspan(VCTL[0], VCTL[-1], color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctl (V)")
    axes[0].set_ylabel("VCO frequency (GHz)")
    axes[0].plot([], [], ".-", color="tab:blue", linewidth=0.5, markersize=3, label="vco bench")
    axes[0].plot([], [], color="tab:orange", linewidth=0.6, label="coldstart fit")
    axes[0].legend(fontsize=7, loc="lower right")
    fig.suptitle("VCO bands 0 (top) to 15, VCO schematic loaded by the extracted ILFD core", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def model_comparison(log):
    """(cycle, transistor ps, model ps) rows that the loop bench printed."""
    cycles = []
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "cycle" and words[2] == "transistor" and words[5] == "model":
            cycles.append((int(words[1]), float(words[3]), float(words[6])))
    if not cycles:
        raise SystemExit(f"no model comparison in {log}")
    return (np.array(column) for column in zip(*cycles))


def cycle_levels(t, v, period=PERIOD):
    """Mean, least and largest of v over each whole period from the start of the record."""
    edges = np.arange(t[0], t[-1] - period, period)
    middle, low, high = [], [], []
    for start in edges:
        inside = (t >= start) & (t < start + period)
        middle.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        low.append(v[inside].min())
        high.append(v[inside].max())
    return edges + period / 2, np.array(middle), np.array(low), np.array(high)


def lock_transient(corner, out):
    folder = RUNS / "loop" / corner
    t, (ref, fb, clk2g, vctl, supply) = measure.read_wrdata(folder / "loop.txt")
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, vctl = t[keep], vctl[keep]
    index, transistor, model = model_comparison(folder / "command.log")
    centre, middle, low, high = cycle_levels(t, vctl)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5))
    top.plot(index, transistor, ".", markersize=3, label="transistors")
    top.plot(index, model, "-", linewidth=0.8, label="fitted model")
    top.axhspan(-50, 50, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("reference cycle after the pump is enabled")
    top.legend(fontsize=8)
    bottom.fill_between(centre * 1e6, low, high, color="tab:blue", alpha=0.2, linewidth=0, label="range in the cycle")
    bottom.plot(centre * 1e6, middle, linewidth=0.8, label="mean over the cycle")
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    fig.suptitle(f"Whole loop at {corner}, schematics with the extracted ILFD core, against the model fitted at "
                 f"{corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def main():
    tuning_curves(ROOT / "doc" / "vco_bands.png")
    missing = [corner for corner in CORNERS if not (RUNS / "loop" / corner / "loop.txt").exists()]
    for corner in CORNERS:
        if corner not in missing:
            lock_transient(corner, ROOT / "doc" / f"lock_{corner}.png")
    if missing:
        print(f"no loop run at {', '.join(missing)} under {RUNS}, so those lock plots are not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
