"""Lock verdict of the VCO-driven ILFD, shared by the ilfd bench and the model's band table."""
import numpy as np

from model import measure

STOP_NS = 61
WINDOW_NS = 40
DRIFT_LIMIT = 0.02  # input periods over the window

# Smallest 2 GHz sine, peak each side through 200 ohm, at which the dcc toggles divclk from
# below 10% to above 90% of vdd into div2_tspc. It is measured with the corrector held at its
# trip point, where its integrator settles over microseconds, far beyond one lock trial. The
# values come from amplitude steps of the dcc bench's deck with en low, run outside CI and not
# repeated there.
# The four crossing corners of make crossings are measured the same way: slow_cold (ss, 1.71 V,
# -40 C) fails at 0.22 V and toggles at 0.26 V, fast_hot (ff, 1.71 V, 125 C, passives low) fails
# at 0.03 V, slow_passives_low (ss, 1.71 V, 125 C, passives low) at 0.08 V, and
# fast_passives_high (ff, 1.89 V, -40 C, passives high) at 0.02 V.
MIN_SWING_V = {"tt": 0.06, "ss": 0.10, "ff": 0.03,
               "slow_cold": 0.26, "fast_hot": 0.04, "slow_passives_low": 0.10, "fast_passives_high": 0.03}


class LockError(RuntimeError):
    pass


def min_swing(corner_name):
    """Swing limit of a corner; a corner with no measured limit takes the largest."""
    return MIN_SWING_V.get(corner_name, max(MIN_SWING_V.values()))


def judge(t, nodes, vdd, min_swing):
    """Lock verdict over the last WINDOW_NS of a run.

    nodes holds vco_p, vco_n, ilfd_p, ilfd_n and div_q, the first divider's output.
    A run is locked when the ILFD output and the first divider's output both
    hold their place on the VCO edge train with no slip, the output drifts
    less than DRIFT_LIMIT input periods, and the swing never falls below
    what the dcc needs.
    """
    keep = t >= t[-1] - WINDOW_NS * 1e-9
    t = t[keep]
    vco = (nodes["vco_p"] - nodes["vco_n"])[keep]
    out = (nodes["ilfd_p"] - nodes["ilfd_n"])[keep]
    vco_edges = measure.edge_times(t, vco, 0.0)
    if len(vco_edges) < 40:
        raise LockError("the VCO is not oscillating")
    fin = (len(vco_edges) - 1) / (vco_edges[-1] - vco_edges[0])
    out_edges = measure.edge_times(t, out, 0.0)
    divider_edges = measure.edge_times(t, nodes["div_q"][keep], 0.5 * vdd)
    swing = output_swing(t, out, vco_edges)

    slips = -1
    drift = float("inf")
    locked = False
    enough = len(vco_edges) // 2 - 2
    if len(out_edges) >= enough and len(divider_edges) >= enough // 2 - 1:
        slips = max(measure.slip_count(vco_edges, out_edges, 2), measure.slip_count(vco_edges, divider_edges, 4))
        drift = measure.phase_drift(vco_edges, out_edges, 2)
        locked = slips == 0 and drift < DRIFT_LIMIT and swing >= min_swing

    middle = 0.5 * (nodes["ilfd_p"] + nodes["ilfd_n"])[keep]
    result = {
        "fin": fin / 1e9,
        "locked": bool(locked),
        "slips": slips,
        "drift": float(drift),
        "swing": swing,
        "cm": float(np.mean(middle)),
        "vgs": float(np.mean(nodes["xilfd.g3"][keep] - middle)) if "xilfd.g3" in nodes else float("nan"),
    }
    if "i(vddi)" in nodes:
        result["power"] = measure.average_power(t, nodes["i(vddi)"][keep], vdd) * 1e3
    return result


def output_swing(t, out, vco_edges):
    """Smallest peak swing of one output side over any 2 ns of the window."""
    chunks = np.arange(vco_edges[0], t[-1], 2e-9)
    peaks = []
    for start in chunks[:-1]:
        inside = (t >= start) & (t < start + 2e-9)
        if np.count_nonzero(inside) > 10:
            peaks.append(0.25 * np.ptp(out[inside]))
    if not peaks:
        raise LockError("the judged window is shorter than 2 ns")
    return float(min(peaks))
