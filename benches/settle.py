#!/usr/bin/env python3
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, measure, spice  # noqa: E402
from model.loop import LoopParameters, simulate  # noqa: E402

CELLS = ("bias", "pfd", "cp", "lpf", "vco", "vco_coil", "ilfd", "ilfd_coil", "dcc", "div2_tspc", "div4_static")
F_REF = 125e6
PERIOD = 1 / F_REF
DIVIDE = 32
F_TARGET = DIVIDE * F_REF
COARSE = (0.45, 0.85, 1.25)
FINE_SPAN = 0.16                                    # V each side of the estimate, past the vctl swing of a start
FINE_POINTS = 5
START_ERROR = 800e-12
CLOSE_AFTER = 300e-12                               # pump enabled after the first reference edge
PRESET_TIME = 2.5 * PERIOD
SETTLE_TIME = 2.0e-6
LOCKED = 50e-12
C3_MIM = 0.2e-12
JUDGED = 16                                         # reference cycles of the lock figure
STEP = "100p"
# The fb edge comes from a behavioural source that sets no breakpoint, so a tight truncation
# error finds it; 100 ps steps with trtol 0.3 stay within 3 ps of a run at fixed 10 ps steps.
OPTIONS = "method=trap klu reltol=1e-3 trtol=0.3"

# The plan's delay from the last VCO edge of a count to fb, which the divider bench does not
# print. A fixed delay only moves the phase at which the count starts, not the settling.
DIVIDER_DELAY = 300e-12

# tanh gain that gives the behavioural divider 10-90% edges of about 50 ps at 125 MHz
EDGE_GAIN = 2.197 / (2 * np.pi * F_REF * 50e-12)


# TUNING FIT

def fit_tuning(vctls, frequencies):
    """Quadratic f(vctl) through the measured points, highest power first, in Hz."""
    if len(vctls) < 3 or len(vctls) != len(frequencies):
        raise ValueError("the tuning fit needs three or more points")
    return np.polyfit(np.asarray(vctls, dtype=float), np.asarray(frequencies, dtype=float), 2)


def vctl_at(fit, frequency, near):
    """Root of the fitted curve at frequency nearest near."""
    roots = np.roots(fit - np.array([0, 0, frequency]))
    roots = roots[np.isreal(roots)].real
    if len(roots) == 0:
        raise ValueError(f"the fitted curve never reaches {frequency / 1e9:.4f} GHz")
    return float(roots[np.argmin(np.abs(roots - near))])


def gain(fit, vctl):
    return float(np.polyval(np.polyder(fit), vctl))


# SETTLING FIGURES

def overshoot(errors):
    """Largest error past zero, against the sign of the first error, in s (0 for none)."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or errors[0] == 0:
        raise ValueError("overshoot needs a non-zero first error")
    return float(max(0.0, np.max(-np.sign(errors[0]) * errors)))


def settling_cycle(errors, bound=LOCKED):
    """First cycle from which every error stays within bound; None when the record ends outside it."""
    outside = np.flatnonzero(np.abs(np.asarray(errors, dtype=float)) >= bound)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


# DECK

def settle_deck(corner, fit, c_vctl, vctl, first_ref=None, close=None):
    """Transistor PFD, pump, filter and bias around a fitted VCO, ILFD and divider chain.

    Without first_ref the reference stays low and the pump is parked.
    """
    vdd = corner.vdd
    if first_ref is None:
        reference = "vref ref_source 0 0"
        pump = "vcp_en cp_en 0 0"
    else:
        reference = (f"vref ref_source 0 pulse(0 {vdd} {first_ref:.6e} 100p 100p "
                     f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
        pump = f"vcp_en cp_en 0 pwl(0 0 {close:.6e} 0 {close + 100e-12:.6e} {vdd})"
    a2, a1, a0 = fit
    return f"""vdd vdd 0 {vdd}
{reference}
rref ref_source ref 50
{pump}
vbias_en bias_en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}

* BLOCKS ON TRANSISTORS
xbias vdd 0 bias_en icp_ref ivco_ref vinj vbp vmid bias
xpfd vdd 0 ref fb up upb dn dnb win win_narrow pfd
xcp vdd 0 up upb dn dnb cp_en icp_ref cp_out cp
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
xtail_load ivco_ref ivco_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ the VCO's tail mirror input
xwin_load win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ controller input on win
xwin_load_n win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xwin_load
xnarrow_load narrow_b win_narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ controller input on win_narrow
xnarrow_load_n narrow_b win_narrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xnarrow_load

* FITTED VARACTOR
* A plain capacitor, not a kit MIM, because the value was measured on the VCO at this corner and
* a MIM would scale it by the MIM corner a second time. The measured figure includes the vctl wire.
cvaractor vctl 0 {c_vctl:.5e}

* BEHAVIOURAL VCO, ILFD AND DIVIDERS
* The integrator holds the VCO's phase departure from 32 times the reference, in VCO cycles
* (1 nF charged at 1 nA per Hz), so the sine's argument stays small and exact over microseconds.
bdeviation 0 deviation i=1e-9*({a0:.8e}+({a1:.8e})*v(vctl)+({a2:.8e})*v(vctl)*v(vctl)-{F_TARGET:.6e})
cdeviation deviation 0 1n
bcount count 0 v={vdd / 2}*(1+tanh({EDGE_GAIN:.4f}*sin(2*pi*({F_REF:.6e}*(time-{DIVIDER_DELAY:.3e})+v(deviation)/{DIVIDE}))))

* DIVIDER OUTPUT STAGE
xout_p count_b count vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XM37 of div4_static
xout_n count_b count 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ XM38
xdrive_p fb count_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ XM39, drives the fb wire
xdrive_n fb count_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XM40
cfb_wire fb 0 60f $ wire 300 um
xfb_load fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ controller input on fb
xfb_load_n fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xfb_load

.ic v(cp_out)={vctl:.5f} v(vctl)={vctl:.5f} v(xlpf.zero)={vctl:.5f} v(deviation)=0
"""


def run(corner, name, deck, stop, minutes):
    return spice.transient(corner, name, deck, ["v(ref)", "v(fb)", "v(vctl)"], stop, step=STEP,
                           minutes=minutes, options=OPTIONS)


# BENCH

def characterise_vco(corner):
    band = characterise.nearest_band(corner)
    coarse = characterise.vco_tuning(corner, band, COARSE)
    estimate = vctl_at(fit_tuning(COARSE, coarse), F_TARGET, characterise.VMID)
    fine = list(np.linspace(estimate - FINE_SPAN, estimate + FINE_SPAN, FINE_POINTS))
    frequencies = characterise.vco_tuning(corner, band, fine)
    fit = fit_tuning(fine, frequencies)
    residual = np.max(np.abs(np.polyval(fit, fine) - frequencies))
    vctl = vctl_at(fit, F_TARGET, estimate)
    c_vctl = characterise.vctl_capacitance(corner, band, vctl)
    if not 0.05e-12 < c_vctl < 5e-12:
        raise spice.SimulationError(f"vctl capacitance {c_vctl:.3e} F is not a real load")
    return band, fit, residual, vctl, c_vctl, list(zip(fine, frequencies))


def settle(corner, fit, c_vctl, vctl):
    t, (ref, fb, vctl_wave) = run(corner, "preset", settle_deck(corner, fit, c_vctl, vctl), PRESET_TIME, 5)
    fb_edges = measure.edge_times(t, fb, corner.vdd / 2)
    if len(fb_edges) < 3 or not 7.9e-9 < np.diff(fb_edges).mean() < 8.1e-9:
        raise spice.SimulationError(f"feedback clock did not start cleanly: edges {fb_edges}")
    # The reference crosses mid-rail half way up its 100 ps edge
    first_ref = fb_edges[-1] + START_ERROR - 50e-12
    close = first_ref + CLOSE_AFTER
    stop = close + SETTLE_TIME + 0.5 * PERIOD

    deck = settle_deck(corner, fit, c_vctl, vctl, first_ref, close)
    t, (ref, fb, vctl_wave) = run(corner, "settle", deck, stop, 15)
    ref_edges = measure.edge_times(t, ref, corner.vdd / 2)
    ref_edges = ref_edges[ref_edges > close]
    errors = measure.phase_errors(ref_edges, measure.edge_times(t, fb, corner.vdd / 2))
    tail = t >= t[-1] - JUDGED * PERIOD
    return ref_edges, errors, float(vctl_wave[tail].mean())


def model_errors(kvco, c_vctl, vctl, duration):
    parameters = LoopParameters(k_vco=kvco, c3=C3_MIM + c_vctl,
                                f_vco0=F_TARGET, vctl0=vctl)
    # The first error is the model's parked cycle, which the bench leaves out too
    return simulate(parameters, START_ERROR, duration + PERIOD, close=CLOSE_AFTER)[2][1:]


def main():
    started = time.time()
    corner = spice.corner_from_environment()
    cells = Path(corner.netlist).read_text()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in cells]
    if missing:
        raise spice.SimulationError(f"{', '.join(missing)} missing from the netlist")

    band, fit, residual, vctl, c_vctl, points = characterise_vco(corner)
    ref_edges, errors, vctl_locked = settle(corner, fit, c_vctl, vctl)
    if len(errors) < JUDGED + 2:
        raise spice.SimulationError(f"only {len(errors)} reference cycles after the loop closed")
    kvco = gain(fit, vctl_locked)
    predicted = model_errors(gain(fit, vctl), c_vctl, vctl, SETTLE_TIME)

    print(f"corner {corner.name}: VCO band {band}, fitted through "
          + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in points)
          + f" (largest residual {residual / 1e6:.2f} MHz), vctl preset {vctl:.4f} V")
    for k, error in enumerate(errors):
        model = f"{predicted[k] * 1e12:8.1f}" if k < len(predicted) else ""
        print(f"  cycle {k:3d}  ref {ref_edges[k] * 1e9:9.3f} ns  error {error * 1e12:8.1f} ps  model {model} ps")

    settled = settling_cycle(errors)
    settled_model = settling_cycle(predicted[:len(errors)])
    print(f"lock_err_ps = {np.abs(errors[-JUDGED:]).max() * 1e12:.2f}")
    print(f"start_err_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"overshoot_ps = {overshoot(errors) * 1e12:.1f}")
    print(f"settle_cycle = {settled if settled is not None else -1}")
    print(f"model_overshoot_ps = {overshoot(predicted[:len(errors)]) * 1e12:.1f}")
    print(f"model_settle_cycle = {settled_model if settled_model is not None else -1}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"c_vctl_pf = {c_vctl * 1e12:.3f}")
    print(f"vctl_lock_v = {vctl_locked:.4f}")
    print(f"vco_band = {band}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
