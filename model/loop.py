from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from model.params import Fit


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
    lag_fraction: float = 0.0                       # part of a vctl step that the varactor gates follow at once
    lag_time: float = 100e-9                        # time constant of the varactor gate bias
    charge_table: tuple = None                      # (errors, pump charge a cycle); i_cp times the error without it
    f_offset: float = 0.0                           # VCO above f_vco0 at vctl0 once warm, Hz
    warm: float = 0.0                               # VCO frequency still to come from its warm-up at t = 0, Hz
    warm_time: float = 100e-9
    k_vco_small: float = None                       # Hz/V, a small vctl step's gain at vctl0, warm-up taken out


@dataclass
class LoopFit(Fit):
    """A Fit with the parts of the loop's response that the static block runs miss."""
    c_pump: float = 0.0                             # pump output capacitance on cp_out, switched nodes included
    charge_errors: list = field(default_factory=list)   # fb minus ref of the pump charge table
    charges: list = field(default_factory=list)         # pump charge a reference cycle at each error, up positive
    lag_fraction: float = 0.0
    lag_time: float = 100e-9
    warm_amplitude: float = 0.0                     # VCO frequency still to come at the oscillator start, Hz
    warm_time: float = 100e-9
    vctl_gain: float = None                         # Hz/V of the VCO's vctl step run, lag included
    vctl_gain_at: tuple = None                      # (band, vctl) of that run


def open_loop_gain(p, f):
    """Open-loop gain of the third-order loop with the PFD's half-period sampling delay.

    The VCO's gain falls to 1 - lag_fraction of its static value above 1 / (2 pi lag_time).
    """
    s = 2j * np.pi * np.asarray(f)
    z1 = p.r1 + 1 / (s * p.c1)
    z3 = p.r3 + 1 / (s * p.c3)
    z_cp = 1 / (1 / z1 + s * p.c2 + 1 / z3)
    transfer = z_cp * (1 / (s * p.c3)) / z3
    lag = 1 - p.lag_fraction * s * p.lag_time / (1 + s * p.lag_time)
    return (p.i_cp / (2 * np.pi) * transfer * 2 * np.pi * p.k_vco * lag / s / p.divide
            * np.exp(-s / (2 * p.f_ref)))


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


def loop_matrix(p, current, slope, intercept):
    """State matrix of (v1, vp, vctl, lag, warm, phase, 1) with a constant pump current.

    lag is the part of vctl that the varactor gates have followed and not yet let go of, and
    warm the VCO frequency still to come from its warm-up. The VCO runs at
    intercept + slope * (vctl - lag) + f_offset - warm.
    """
    a = np.zeros((7, 7))
    a[:3, :3] = network_matrix(p, current, slope, intercept)[:3, :3]
    a[1, 6] = current / p.c2
    a[3, 1], a[3, 2] = p.lag_fraction * a[2, 1], p.lag_fraction * a[2, 2]
    a[3, 3] = -1 / p.lag_time
    a[4, 4] = -1 / p.warm_time
    a[5, 2], a[5, 3], a[5, 4] = slope, -slope, -1.0
    a[5, 6] = intercept + p.f_offset
    return a


def pump_extra(p, error):
    """Charge of one PFD cycle beyond i_cp times its error, from the charge table; zero without one."""
    if p.charge_table is None:
        return 0.0
    errors, charges = (np.asarray(values, dtype=float) for values in p.charge_table)
    return float(np.interp(error, errors, charges - p.i_cp * errors))


def simulate(p, start_error, duration, vctl_start=None, f_ref=None, close=None):
    """Run the loop from lock with fb leading ref by start_error seconds.

    With close given, the pump stays parked until close seconds after the first reference edge.
    Each PFD cycle's charge beyond i_cp times its error is put on C2 at the reset.

    Returns the reference edges, feedback edges and phase errors (fb edge minus ref edge).
    """
    f_ref = f_ref or p.f_ref
    vctl = p.vctl0 if vctl_start is None else vctl_start
    x = np.array([vctl, vctl, vctl, 0.0, p.warm, 0.0, 1.0])
    t = 0.0
    period = 1 / f_ref
    ref_next = period + start_error
    fb_count = 1
    up = dn = False
    reset_at = None
    first = None                                    # time and sign of the cycle's first edge, +1 for ref
    error = 0.0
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
        slope, intercept = tuning_line(p, x[2] - x[3])
        a = loop_matrix(p, current, slope, intercept)
        x_end = expm(a * (t_event - t)) @ x
        fb_edge = None
        if x_end[5] >= fb_count * p.divide:
            # Newton on the VCO phase, whose slope is the VCO frequency
            dt = 0.0
            for _ in range(20):
                state = expm(a * dt) @ x
                step = (fb_count * p.divide - state[5]) / (a[5] @ state)
                dt = min(max(dt + step, 0.0), t_event - t)
                if abs(step) < 1e-16:
                    break
            fb_edge = t + dt
            t_event = fb_edge
            x_end = expm(a * dt) @ x

        x, t = x_end, t_event
        if fb_edge is not None:
            fbs.append(t)
            fb_count += 1
            if up:
                error = first[1] * (t - first[0])
            else:
                first = (t, -1)
            dn = True
        elif reset_at is not None and t >= reset_at:
            if t >= parked_until:
                x[1] += pump_extra(p, error) / p.c2
            up = dn = False
            reset_at = None
        elif t >= ref_next:
            refs.append(t)
            ref_next += period
            if dn:
                error = first[1] * (t - first[0])
            else:
                first = (t, 1)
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
    """Loop parameters of one band linearised at vctl.

    A LoopFit adds the pump's output capacitance to C2 and brings its charge table and the
    varactor gates' lag.
    """
    i_up, i_down = fit.current(vctl)
    parameters = LoopParameters(f_ref=f_ref, divide=fit.divide, i_cp=0.5 * (i_up + i_down), r1=fit.r1, c1=fit.c1,
                                c2=fit.c2, r3=fit.r3, c3=fit.c3, f_vco0=fit.divide * f_ref,
                                k_vco=fit.k_vco(band, vctl), vctl0=vctl, reset_delay=fit.reset_pulse,
                                tuning=(list(fit.vctl_grid), list(fit.bands[band])))
    if not isinstance(fit, LoopFit):
        return parameters
    table = (list(fit.charge_errors), list(fit.charges)) if fit.charges else None
    small = None
    if fit.vctl_gain is not None and fit.vctl_gain_at is not None:
        stepped_band, stepped_vctl = fit.vctl_gain_at
        if stepped_band == band and abs(stepped_vctl - vctl) < 1e-6:
            small = fit.vctl_gain
    return replace(parameters, c2=fit.c2 + fit.c_pump, charge_table=table, lag_fraction=fit.lag_fraction,
                   lag_time=fit.lag_time, k_vco_small=small)


def agreement(fit, band, vctl, start_error, close_delay, transistor_errors, offset=0.0, first_edge=None,
              trimmed_at=None):
    """Largest model-minus-transistor phase error over the run, per reference cycle, in % of the start.

    The model starts from the transistor run's band, preset vctl and start error, with its pump
    parked until the same moment after the first reference edge. offset is the VCO frequency
    above the target at the preset, as the trim measured it. With first_edge, the time of the
    run's first reference edge after its oscillators started, and trimmed_at, the middle of the
    trim's window on the same clock, the VCO goes on warming up as the LoopFit's oscillator run did.
    """
    parameters = started_parameters(fit, band, vctl, start_error, offset, first_edge, trimmed_at)
    model_errors = closed_errors(parameters, start_error, close_delay, len(transistor_errors))
    count = min(len(transistor_errors), len(model_errors))
    if count < 16:
        raise ValueError(f"only {count} reference cycles to compare")
    difference = np.abs(model_errors[:count] - np.asarray(transistor_errors[:count]))
    return float(100 * difference.max() / abs(transistor_errors[0])), model_errors[:count]


def started_parameters(fit, band, vctl, start_error, offset=0.0, first_edge=None, trimmed_at=None):
    """Loop parameters at vctl for a run that starts start_error from lock, offset Hz off its target
    as the trim measured it, with the VCO still warming up as the LoopFit's oscillator run did.

    first_edge is the time of the run's first reference edge after its oscillators started, and
    trimmed_at the middle of the trim's window on the same clock.
    """
    parameters = replace(parameters_at(fit, band, vctl, 125e6), f_offset=offset)
    period = 1 / parameters.f_ref
    if first_edge is not None and isinstance(fit, LoopFit) and fit.warm_amplitude:
        if trimmed_at is None:
            raise ValueError("the warm-up needs the time of the trim as well as the first reference edge")
        started = first_edge - period - start_error
        parameters = replace(parameters, f_offset=offset + fit.warm_amplitude * np.exp(-trimmed_at / fit.warm_time),
                             warm=fit.warm_amplitude * np.exp(-started / fit.warm_time), warm_time=fit.warm_time)
    return parameters


def closed_errors(p, start_error, close_delay, count):
    """Phase errors of the model from the first reference edge after the pump is enabled, as a run counts them."""
    period = 1 / p.f_ref
    refs, _, errors = simulate(p, start_error, (count + 3) * period, close=close_delay)
    return np.asarray(errors[refs > period + start_error + close_delay][:count])


NEAR_LOCK = 20e-12                                  # span each side of zero for the loop that holds lock


def near_lock(p, span=NEAR_LOCK):
    """p with the pump current of the charge table's slope within span of zero error, and the VCO
    gain of a small vctl step where one was measured at vctl0.

    Small noise and a small phase step see that slope, not the average current, and the VCO's
    gain over the few mV that vctl moves, not the tuning curve's over a 0.2 V grid segment; without
    a charge table p is returned as it is.
    """
    if p.charge_table is None:
        return p
    errors, charges = (np.asarray(values, dtype=float) for values in p.charge_table)
    slope = (np.interp(span, errors, charges) - np.interp(-span, errors, charges)) / (2 * span)
    if slope <= 0:
        raise ValueError("the pump charge does not rise with the phase error near zero")
    gain = p.k_vco if p.k_vco_small is None else p.k_vco_small
    if gain * p.k_vco <= 0:
        raise ValueError("the small vctl step's gain and the tuning curve's slope differ in sign")
    return replace(p, i_cp=float(slope), k_vco=float(gain))


def worse_loop(p):
    """Bandwidth and margin of the loop near lock or of the average current, whichever has the smaller margin.

    Returns the bandwidth, the margin and which loop it is, "near lock" or "average".
    """
    near = bandwidth_and_margin(near_lock(p))
    average = bandwidth_and_margin(p)
    if near[1] < average[1]:
        return near[0], near[1], "near lock"
    return average[0], average[1], "average"


def fitted_pump(base, errors, close_delay, start_error=None, lowest=0.2, highest=5.0):
    """The loop base with its pump current scaled until its errors come closest to a run's in the
    least-squares sense, from the run's first closed cycle on.

    The run starts from start_error (fb ahead of ref, the first error's opposite unless given).
    Returns the fitted loop, the scale and the largest misfit in % of the first error.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 16 or not np.isfinite(errors).all() or errors[0] == 0:
        raise ValueError("the fit needs 16 or more finite phase errors from a non-zero start")
    start = -errors[0] if start_error is None else start_error

    def model(scale):
        return closed_errors(replace(base, i_cp=scale * base.i_cp), start, close_delay, len(errors))

    def misfit(log_scale):
        return float(np.sum((model(np.exp(log_scale)) - errors) ** 2))

    result = minimize_scalar(misfit, bounds=(np.log(lowest), np.log(highest)), method="bounded",
                             options={"xatol": 1e-4})
    scale = float(np.exp(result.x))
    if not 1.01 * lowest < scale < 0.99 * highest:
        raise ValueError(f"the fitted pump scale {scale:.3f} sits at its bound")
    worst = np.abs(model(scale) - errors).max()
    return replace(base, i_cp=scale * base.i_cp), scale, float(100 * worst / abs(errors[0]))


def step_fit(p, errors, close_delay, start_error=None):
    """The loop fitted to a run's response to a small phase step, with its bandwidth and margin.

    The loop is p at its linear Kvco, with the varactor lag and the pump's capacitance kept and
    its charge table replaced by a fitted pump current (fitted_pump). Returns the bandwidth, the
    margin, the scale and the largest misfit in % of the first error.
    """
    base = replace(p, tuning=None, charge_table=None, f_offset=0.0, warm=0.0)
    fitted, scale, misfit = fitted_pump(base, errors, close_delay, start_error)
    bandwidth, margin = bandwidth_and_margin(fitted)
    return float(bandwidth), float(margin), scale, misfit


def transient_bandwidth(p, errors, close_delay, start_error=None, lowest=0.2, highest=5.0):
    """Bandwidth of the linear loop fitted to a run's phase errors from its first closed cycle on.

    The loop is p with a linear Kvco and none of the LoopFit's additions, and its pump current
    is fitted (fitted_pump). Returns the fitted loop's bandwidth, the scale, and the largest
    misfit in % of the first error.
    """
    linear = replace(p, tuning=None, lag_fraction=0.0, charge_table=None, f_offset=0.0, warm=0.0)
    fitted, scale, misfit = fitted_pump(linear, errors, close_delay, start_error, lowest, highest)
    bandwidth, _ = bandwidth_and_margin(fitted)
    return float(bandwidth), scale, misfit
