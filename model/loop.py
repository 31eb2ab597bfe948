from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm


@dataclass
class LoopParameters:
    f_ref: float = 125e6
    divide: int = 32
    i_cp: float = 140e-6
    r1: float = 15e3
    c1: float = 28e-12
    c2: float = 1.0e-12
    r3: float = 5e3
    c3: float = 0.2e-12 + 0.35e-12 + 0.04e-12     # MIM, varactor and vctl wire
    f_vco0: float = 4.0e9                           # at vctl0
    k_vco: float = 150e6                            # Hz/V, signed
    vctl0: float = 0.85
    reset_delay: float = 150e-12
    tuning: tuple = None                            # (vctl grid, band frequencies); linear Kvco without it


def open_loop_gain(p, f):
    """Open-loop gain of the third-order loop with the PFD's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(f)
    z1 = p.r1 + 1 / (s * p.c1)
    z3 = p.r3 + 1 / (s * p.c3)
    z_cp = 1 / (1 / z1 + s * p.c2 + 1 / z3)
    transfer = z_cp * (1 / (s * p.c3)) / z3
    return p.i_cp / (2 * np.pi) * transfer * 2 * np.pi * p.k_vco / s / p.divide * np.exp(-s / (2 * p.f_ref))


def bandwidth_and_margin(p):
    """Unity-gain frequency of the open loop and the phase margin there."""
    f = np.logspace(4, 9, 40001)
    gain = open_loop_gain(p, f)
    k = np.argmax(np.abs(gain) < 1)
    phase = np.angle(gain[k], deg=True)
    return f[k], 180 + (phase if phase < 0 else phase - 360)


@dataclass
class LoopState:
    v1: float
    vp: float
    vctl: float
    phase: float = 0.0                              # VCO cycles
    history: dict = field(default_factory=lambda: {"ref": [], "fb": []})


def network_matrix(p, current, slope, offset):
    """State matrix of (v1, vp, vctl, phase, 1) with a constant pump current.

    v1 is across C1, vp on C2 and vctl on C3; the VCO runs at offset + slope * vctl, and the
    trailing one carries the constant terms.
    """
    a = np.zeros((5, 5))
    a[0, 0], a[0, 1] = -1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1)
    a[1, 0] = 1 / (p.r1 * p.c2)
    a[1, 1] = -1 / (p.r1 * p.c2) - 1 / (p.r3 * p.c2)
    a[1, 2] = 1 / (p.r3 * p.c2)
    a[1, 4] = current / p.c2
    a[2, 1], a[2, 2] = 1 / (p.r3 * p.c3), -1 / (p.r3 * p.c3)
    a[3, 2] = slope
    a[3, 4] = offset
    return a


def tuning_line(p, vctl):
    """Slope and intercept of the VCO frequency at vctl.

    With a measured curve, its segment at vctl is used, shifted so that the preset vctl0 gives
    f_vco0 as the trimmed preset does; beyond the grid the end segments go on.
    """
    if p.tuning is None:
        return p.k_vco, p.f_vco0 - p.k_vco * p.vctl0
    grid, frequencies = (np.asarray(values, dtype=float) for values in p.tuning)
    k = int(np.clip(np.searchsorted(grid, vctl, side="right") - 1, 0, len(grid) - 2))
    slope = (frequencies[k + 1] - frequencies[k]) / (grid[k + 1] - grid[k])
    shift = p.f_vco0 - np.interp(p.vctl0, grid, frequencies)
    value = frequencies[k] + slope * (vctl - grid[k]) + shift
    return slope, value - slope * vctl


def _propagator(p, current, dt, vctl=None):
    """Exact state transition over dt with a constant pump current and the tuning line at vctl."""
    slope, intercept = tuning_line(p, p.vctl0 if vctl is None else vctl)
    return expm(network_matrix(p, current, slope, intercept) * dt)


def simulate(p, start_error, duration, vctl_start=None, f_ref=None, close=None):
    """Run the loop from lock with fb leading ref by start_error seconds.

    With close given, the pump stays parked until close seconds after the first reference edge.

    Returns the reference edges, feedback edges and phase errors (fb edge minus ref edge).
    """
    f_ref = f_ref or p.f_ref
    vctl = p.vctl0 if vctl_start is None else vctl_start
    x = np.array([vctl, vctl, vctl, 0.0, 1.0])
    t = 0.0
    period = 1 / f_ref
    ref_next = period + start_error
    fb_count = 1
    up = dn = False
    reset_at = None
    refs, fbs = [], []

    parked_until = 0.0 if close is None else period + start_error + close
    while t < duration:
        current = p.i_cp * (up - dn) if t >= parked_until else 0.0

        # next event: reference edge, PFD reset, or feedback edge
        candidates = [ref_next]
        if t < parked_until:
            candidates.append(parked_until)
        if reset_at is not None:
            candidates.append(reset_at)
        t_event = min(candidates)
        slope, intercept = tuning_line(p, x[2])
        x_end = _propagator(p, current, t_event - t, x[2]) @ x
        fb_edge = None
        if x_end[3] >= fb_count * p.divide:
            # Newton on the VCO phase, whose slope is the VCO frequency
            dt = 0.0
            for _ in range(20):
                state = _propagator(p, current, dt, x[2]) @ x
                frequency = intercept + slope * state[2]
                step = (fb_count * p.divide - state[3]) / frequency
                dt = min(max(dt + step, 0.0), t_event - t)
                if abs(step) < 1e-16:
                    break
            fb_edge = t + dt
            t_event = fb_edge
            x_end = _propagator(p, current, dt, x[2]) @ x

        x, t = x_end, t_event
        if fb_edge is not None:
            fbs.append(t)
            fb_count += 1
            dn = True
        elif reset_at is not None and t >= reset_at:
            up = dn = False
            reset_at = None
        elif t >= ref_next:
            refs.append(t)
            ref_next += period
            up = True
        if up and dn and reset_at is None:
            reset_at = t + p.reset_delay

    refs, fbs = np.array(refs), np.array(fbs)
    count = min(len(refs), len(fbs))
    return refs[:count], fbs[:count], fbs[:count] - refs[:count]


def locked_point(fit, f_ref, vmid=0.85):
    """Band that band search keeps for this reference, and the vctl where it locks."""
    from model import measure

    target = fit.divide * f_ref
    band = measure.nearest_band(lambda code: fit.f_vco(code, vmid), target)
    return band, fit.vctl_for(band, target)


def parameters_at_lock(fit, f_ref):
    """Loop parameters linearised at the locked vctl of the band the search keeps."""
    band, vctl = locked_point(fit, f_ref)
    if vctl is None:
        raise ValueError(f"band {band} does not reach {fit.divide * f_ref / 1e9:.4f} GHz")
    return band, parameters_at(fit, band, vctl, f_ref)


def parameters_at(fit, band, vctl, f_ref):
    """Loop parameters of one band linearised at vctl."""
    i_up, i_down = fit.current(vctl)
    return LoopParameters(f_ref=f_ref, divide=fit.divide, i_cp=0.5 * (i_up + i_down), r1=fit.r1, c1=fit.c1,
                          c2=fit.c2, r3=fit.r3, c3=fit.c3, f_vco0=fit.divide * f_ref,
                          k_vco=fit.k_vco(band, vctl), vctl0=vctl, reset_delay=fit.reset_pulse,
                          tuning=(list(fit.vctl_grid), list(fit.bands[band])))


def agreement(fit, band, vctl, start_error, close_delay, transistor_errors):
    """Largest model-minus-transistor phase error over the run, per reference cycle, in % of the start.

    The model starts from the transistor run's band, preset vctl and start error, with its pump
    parked until the same moment after the first reference edge.
    """
    parameters = parameters_at(fit, band, vctl, 125e6)
    period = 1 / parameters.f_ref
    count = len(transistor_errors)
    refs, _, model_errors = simulate(parameters, start_error, (count + 3) * period, close=close_delay)

    # the transistor run counts from the first reference edge after the pump is enabled
    model_errors = model_errors[refs > period + start_error + close_delay]
    count = min(count, len(model_errors))
    if count < 16:
        raise ValueError(f"only {count} reference cycles to compare")
    difference = np.abs(np.asarray(model_errors[:count]) - np.asarray(transistor_errors[:count]))
    return float(100 * difference.max() / abs(transistor_errors[0])), np.asarray(model_errors[:count])
