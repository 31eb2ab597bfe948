"""Lock verdict of the VCO-driven ILFD, shared by the ilfd bench and the model's band table."""
import numpy as np

from model import measure, spice

STOP_NS = 61
WINDOW_NS = 40
DRIFT_LIMIT = 0.02  # input periods over the window
STOP_SWING_V = 0.005  # an output under this with a still divider has stopped
STILL_NS = 20  # the divider must be still over this end of the window

# DCC'S LEAST INPUT
SWING_HIGH_V = 0.32
SWING_STEPS = 5  # 0.32 V over 2**5, so 10 mV
SWING_HZ = 2e9
SWING_SOURCE_OHM = 200
SWING_STOP_NS = 20
SWING_WINDOW_NS = 10
SWING_STEP = "5p"


class LockError(RuntimeError):
    pass


def judge(t, nodes, vdd, min_swing, divider=True):
    """Lock verdict over the last WINDOW_NS of a run.

    nodes holds vco_p, vco_n, ilfd_p, ilfd_n and, with divider, div_q, the first
    divider's output. A run is locked when the ILFD output and the first
    divider's output both hold their place on the VCO edge train with no slip,
    the output drifts less than DRIFT_LIMIT input periods, and the swing never
    falls below what the dcc needs. Without divider the verdict rests on the
    ILFD output alone, and the edges hold no divider train.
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
    divider_edges = measure.edge_times(t, nodes["div_q"][keep], 0.5 * vdd) if divider else None
    swing = output_swing(t, out, vco_edges)

    slips = -1
    drift = float("inf")
    locked = False
    enough = len(vco_edges) // 2 - 2
    if len(out_edges) >= enough and (not divider or len(divider_edges) >= enough // 2 - 1):
        slips = measure.slip_count(vco_edges, out_edges, 2)
        if divider:
            slips = max(slips, measure.slip_count(vco_edges, divider_edges, 4))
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
        "edges": {"vco": vco_edges, "out": out_edges},
        "end": float(t[-1]),
    }
    if divider:
        result["edges"]["divider"] = divider_edges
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


# OUTSIDE THE RUN

def outside(result):
    """What a trial that does not lock does: "stops", "slips" or "holds", with its slip rate.

    A stop is a swing under STOP_SWING_V with the divider still over the last
    STILL_NS of the window; an output that dies inside the window still
    clocks the divider a few times at its start. Otherwise the slips of the
    ILFD output (and of the divider, where it runs to the end and its edges
    span one of its own periods, four input periods) are counted in input
    periods over the judged window; "holds" means none, so the trial failed
    on its swing or its drift.
    """
    edges = result["edges"]
    divider_runs = bool(np.any(edges["divider"] > result["end"] - STILL_NS * 1e-9))
    if result["swing"] < STOP_SWING_V and not divider_runs:
        return {"word": "stops", "swing": result["swing"], "slips_per_us": None, "divider_runs": False}
    counts = []
    if len(edges["out"]) >= 2:
        counts.append(measure.slip_count(edges["vco"], edges["out"], 2))
    if divider_runs and clocked_periods(edges["vco"], edges["divider"]) >= 4:
        counts.append(measure.slip_count(edges["vco"], edges["divider"], 4))
    if not counts:
        raise LockError(f"an output of {result['swing'] * 1e3:.1f} mV with no edges neither stops nor runs")
    slips = max(counts)
    return {"word": "slips" if slips else "holds", "swing": result["swing"],
            "slips_per_us": slips / (WINDOW_NS * 1e-3), "divider_runs": divider_runs}


def clocked_periods(in_edges, out_edges):
    """Input edges inside the span of the output edges; a divider that clocks twice and stops spans
    less than one of its periods, and its edges hold no slip count."""
    if len(out_edges) < 2:
        return 0
    return int(np.count_nonzero((in_edges >= out_edges[0]) & (in_edges <= out_edges[-1])))


# DCC'S LEAST INPUT

def full_toggles(t, v, vdd, period):
    """True when v goes below 10% and above 90% of vdd in every whole period of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if not np.all(np.isfinite(v)):
        raise ValueError("non-finite value in the record")
    periods = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods < 2:
        raise ValueError(f"the record holds {periods} periods, two needed")
    for index in range(periods):
        inside = (t >= t[0] + index * period) & (t <= t[0] + (index + 1) * period)
        if np.count_nonzero(inside) < 4:
            raise ValueError("fewer than four samples in a period")
        if v[inside].min() > 0.1 * vdd or v[inside].max() < 0.9 * vdd:
            return False
    return True


def bisect_swing(toggles, high=SWING_HIGH_V, steps=SWING_STEPS):
    """Smallest amplitude at which toggles(amplitude) holds, to high / 2**steps, from 1 + steps runs.

    No input toggles nothing, so zero is the lower end without a run. The
    upper end must toggle, or there is no least input to find.
    """
    if not toggles(high):
        raise LockError(f"the dcc does not toggle divclk at {high:.3f} V")
    low = 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if toggles(middle):
            high = middle
        else:
            low = middle
    return high


def dcc_deck(vdd, amplitude):
    lines = [
        f"VDD vdd 0 {vdd}",
        "VEN en 0 0",
        f"VINP srcp 0 SIN(0.8 {amplitude:.6f} {SWING_HZ:.6e} 0 0 0)",
        f"VINN srcn 0 SIN(0.8 {amplitude:.6f} {SWING_HZ:.6e} 0 0 180)",
        f"RSP srcp inp {SWING_SOURCE_OHM}",
        f"RSN srcn inn {SWING_SOURCE_OHM}",
        "XDCC vdd 0 inp inn en out outb divclk dcc",
        "XDIV vdd 0 divclk div_q div_qb div2_tspc",
    ]
    return "\n".join(lines)


def dcc_toggles(corner, amplitude, minutes=5):
    """One short run of the held dcc from a 2 GHz sine of the given peak, judged over its last window."""
    name = f"least_{amplitude * 1e3:05.1f}mv".replace(".", "p")
    stop = SWING_STOP_NS * 1e-9
    t, (divclk,) = spice.transient(corner, name, dcc_deck(corner.vdd, amplitude), ["v(divclk)"], stop,
                                   step=SWING_STEP, start=stop - SWING_WINDOW_NS * 1e-9, minutes=minutes)
    keep = t >= stop - SWING_WINDOW_NS * 1e-9
    return full_toggles(t[keep], divclk[keep], corner.vdd, 1 / SWING_HZ)


_LEAST_SWING = {}


def corner_swing(corner):
    """least_swing of a corner, measured once a process for each netlist and corner folder.

    Every band run of the coldstart bench and of the loop presets is judged by it, and the
    bisection costs six dcc runs.
    """
    key = (str(corner.header), str(corner.netlist), str(corner.folder))
    if key not in _LEAST_SWING:
        _LEAST_SWING[key] = least_swing(corner)
    return _LEAST_SWING[key]


def least_swing(corner, toggles=None):
    """Least ILFD output, in V peak each side, that the dcc turns into a full divclk at this corner.

    The corrector is held (en low), so its integrators sit at the injectors'
    null, as at the start of a lock trial; running, it settles over
    microseconds, far beyond one trial.
    """
    if toggles is None:
        def toggles(amplitude):
            return dcc_toggles(corner, amplitude)
    return bisect_swing(toggles)
