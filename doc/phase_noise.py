import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LARGEST = 7                                     # lines drawn one by one; the rest are summed


def read(path):
    with open(path) as handle:
        rows = list(csv.reader(handle))
    names = rows[0][1:]
    values = np.array([[float(x) for x in row] for row in rows[1:]])
    return values[:, 0], dict(zip(names, values[:, 1:].T))


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/escort/spec/jitter/tt"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "phase_noise.png"
    f, lines = read(run / "phase_noise.csv")
    total = lines.pop("total")
    band = (f >= 1e4) & (f <= 50e6)
    order = sorted(lines, key=lambda name: -np.trapezoid(lines[name][band], f[band]))
    fig, axis = plt.subplots(figsize=(6.4, 3.8))
    for name in order[:LARGEST]:
        axis.semilogx(f, 10 * np.log10(lines[name] / 2), linewidth=0.9, label=name)
    rest = sum(lines[name] for name in order[LARGEST:])
    if np.any(rest > 0):
        axis.semilogx(f, 10 * np.log10(np.maximum(rest, 1e-30) / 2), linewidth=0.8, color="0.6", label="the rest")
    axis.semilogx(f, 10 * np.log10(total / 2), color="k", linewidth=1.4, label="total")
    axis.axvspan(1e4, 50e6, color="0.93", zorder=0)
    axis.set_xlim(1e3, 1e9)
    axis.set_ylim(-180, -80)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at clk2g (dBc/Hz)")
    axis.set_title("phase noise at 2.0 GHz by source, tt (estimate)", fontsize=9)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
