#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model import fit as blocks  # noqa: E402
from model.spice import SimulationError, corner_from_environment  # noqa: E402

REFERENCES = (122.5e6, 125e6, 127.5e6)


def note(text):
    print(text, file=sys.stderr, flush=True)


def model_figures(corner):
    started = time.time()
    fit, kept = blocks.measure_loop_gain(corner, REFERENCES, log=note)
    fit.save(corner.folder / "fit.json")

    # BANDWIDTH AND MARGIN
    for f_ref in REFERENCES:
        band = kept[f_ref]
        vctl = fit.vctl_for(band, fit.divide * f_ref)
        if vctl is None:
            raise ValueError(f"band {band} does not reach {fit.divide * f_ref / 1e9:.4f} GHz")
        parameters = loop.parameters_at(fit, band, vctl, f_ref)
        near = loop.near_lock(parameters)
        bandwidth, margin, which = loop.worse_loop(parameters)
        note(f"reference {f_ref / 1e6:.1f} MHz: band {band}, vctl {vctl:.3f} V, "
             f"Kvco {parameters.k_vco / 1e6:.1f} MHz/V, Icp {parameters.i_cp * 1e6:.1f} uA on average and "
             f"{near.i_cp * 1e6:.1f} uA near lock; the {which} loop has the smaller margin")
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_deg = {margin:.2f}")
        if f_ref == 125e6:
            for name, loop_parameters in (("average", parameters), ("near", near)):
                each_bandwidth, each_margin = loop.bandwidth_and_margin(loop_parameters)
                print(f"bw_{name}_mhz = {each_bandwidth / 1e6:.4f}")
                print(f"pm_{name}_deg = {each_margin:.2f}")
            print(f"bw_125_mhz = {bandwidth / 1e6:.4f}")
            print(f"kvco_lock_mhz_per_v = {parameters.k_vco / 1e6:.1f}")
            print(f"icp_ua = {parameters.i_cp * 1e6:.2f}")
            print(f"icp_near_ua = {near.i_cp * 1e6:.2f}")
            print(f"c3_pf = {fit.c3 * 1e12:.3f}")
    print(f"reset_pulse_ps = {fit.reset_pulse * 1e12:.1f}")
    print(f"divider_delay_ps = {fit.divider_delay * 1e12:.1f}")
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
