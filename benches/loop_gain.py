#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import coldstart, loop  # noqa: E402
from model import fit as blocks  # noqa: E402
from model.spice import SimulationError, corner_from_environment  # noqa: E402

REFERENCES = (122.5e6, 125e6, 127.5e6)


def note(text):
    print(text, file=sys.stderr, flush=True)


def model_figures(corner):
    """Measure the blocks at the corner, fit the model and print its loop figures.

    Returns the fit, so that the whole-loop bench can go on from it.
    """
    started = time.time()
    fit = blocks.measure_fit(corner, REFERENCES, log=note)
    fit.save(corner.folder / "fit.json")

    # BANDWIDTH AND MARGIN
    for f_ref in REFERENCES:
        band, parameters = loop.parameters_at_lock(fit, f_ref)
        bandwidth, margin = loop.bandwidth_and_margin(parameters)
        note(f"reference {f_ref / 1e6:.1f} MHz: band {band}, vctl {parameters.vctl0:.3f} V, "
             f"Kvco {parameters.k_vco / 1e6:.1f} MHz/V, Icp {parameters.i_cp * 1e6:.1f} uA")
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_deg = {margin:.2f}")
        if f_ref == 125e6:
            print(f"bw_125_mhz = {bandwidth / 1e6:.4f}")
            print(f"kvco_lock_mhz_per_v = {parameters.k_vco / 1e6:.1f}")
            print(f"icp_ua = {parameters.i_cp * 1e6:.2f}")
            print(f"c3_pf = {fit.c3 * 1e12:.3f}")
    print(f"reset_pulse_ps = {fit.reset_pulse * 1e12:.1f}")
    # Bands in which the ILFD at the controller's reset offset does not lock at vmid; band search
    # can count any of the 16
    print(f"offset_misses = {sum(not locked for locked in fit.offset_locks)}")

    # COLD START THROUGH BOTH CALIBRATIONS, CONTROLLER IN ICARUS
    # A reference that ends without lock is counted, and the row on that count fails
    folder = corner.folder / "cold_start"
    runner = coldstart.build(folder)
    failures = 0
    for f_ref in REFERENCES:
        result = coldstart.cold_start(corner.folder / "fit.json", f_ref, folder, runner=runner)
        note(f"cold start at {f_ref / 1e6:.1f} MHz: locked {result['locked']}, cal_fail {result['cal_fail']}, "
             f"VCO band {result['vco_band']}, ILFD band {result['ilfd_band']}, vctl {result['vctl']:.3f} V")
        if not result["locked"] or result["cal_fail"] or result["lock_us"] is None:
            failures += 1
            continue
        print(f"lock_time_us = {result['lock_us']:.2f}")
    print(f"cold_start_failures = {failures}")
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")
    return fit


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        model_figures(corner_from_environment())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
