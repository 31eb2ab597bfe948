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
VCTL = [0.45, 0.85, 1.25]


def tuning_curves(out):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, ["tt", "ss", "ff"]):
        table = np.loadtxt(RUNS / "vco" / corner / "bands.txt")
        for row in table:
            axis.plot(VCTL, row[1:], color="tab:blue", linewidth=0.8)
        axis.axhspan(3.92, 4.08, color="tab:green", alpha=0.15)
        axis.set_title(corner)
        axis.set_xlabel("vctl (V)")
    axes[0].set_ylabel("VCO frequency (GHz)")
    fig.suptitle("VCO bands, schematic, signoff bench vco", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def lock_transient(out):
    folder = RUNS / "loop" / "tt"
    t, (ref, fb, p, n, vctl, supply) = measure.read_wrdata(folder / "loop.txt")
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, ref, fb, vctl = t[keep], ref[keep], fb[keep], vctl[keep]
    vdd = ref.max()
    ref_edges = measure.edge_times(t, ref, vdd / 2)
    errors = measure.phase_errors(ref_edges, measure.edge_times(t, fb, vdd / 2))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ref_edges * 1e6, errors * 1e12, ".", markersize=3)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    bottom.plot(t[::20] * 1e6, vctl[::20], linewidth=0.6)
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us)")
    fig.suptitle("Whole loop on transistors at tt, schematic, signoff bench loop", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    tuning_curves(ROOT / "doc" / "vco_bands.png")
    if (RUNS / "loop" / "tt" / "loop.txt").exists():
        lock_transient(ROOT / "doc" / "lock_tt.png")
    else:
        print(f"no loop run at tt under {RUNS}, so lock_tt.png is not drawn", file=sys.stderr)
