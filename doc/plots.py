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
    t, (ref, fb, clk2g, vctl, supply) = measure.read_wrdata(folder / "loop.txt")
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, vctl = t[keep], vctl[keep]

    # per-cycle errors of both, as the loop bench printed them
    cycles = []
    for line in (folder / "command.log").read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "cycle" and words[2] == "transistor" and words[5] == "model":
            cycles.append((int(words[1]), float(words[3]), float(words[6])))
    if not cycles:
        raise SystemExit(f"no model comparison in {folder / 'command.log'}")
    index, transistor, model = (np.array(column) for column in zip(*cycles))

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5))
    top.plot(index, transistor, ".", markersize=3, label="transistors")
    top.plot(index, model, "-", linewidth=0.8, label="fitted model")
    top.axhspan(-50, 50, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("reference cycle after the pump is enabled")
    top.legend(fontsize=8)
    bottom.plot(t[::20] * 1e6, vctl[::20], linewidth=0.6)
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (us)")
    fig.suptitle("Whole loop at tt, schematic, signoff bench loop, against the model fitted at tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    tuning_curves(ROOT / "doc" / "vco_bands.png")
    if (RUNS / "loop" / "tt" / "loop.txt").exists():
        lock_transient(ROOT / "doc" / "lock_tt.png")
    else:
        print(f"no loop run at tt under {RUNS}, so lock_tt.png is not drawn", file=sys.stderr)
