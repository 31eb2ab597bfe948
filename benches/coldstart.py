#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import coldstart, ilfd_code  # noqa: E402
from model import fit as blocks  # noqa: E402
from model.spice import SimulationError, corner_from_environment  # noqa: E402

REFERENCES = (122.5e6, 125e6, 127.5e6)
SLOW_SLIPS = (20, 40)                       # reference cycles between slips, against a 48-cycle trial count
SPLIT = ("start_us", "band_us", "trim_us", "lock_wait_us")


def note(text):
    print(text, file=sys.stderr, flush=True)


def coldstart_figures(corner):
    started = time.time()
    fit = blocks.measure_fit(corner, log=note)
    fit.save(corner.folder / "fit.json")

    # Bands in which the ILFD at the controller's reset offset does not lock at vmid; band search
    # can count any of the 16
    print(f"offset_misses = {sum(not locked for locked in fit.offset_locks)}")
    print(f"run_width = {fit.run_width}")
    for flag in blocks.PFD_FLAGS:
        print(f"{flag}_ps = {getattr(fit, blocks.FLAG_FIELDS[flag]) * 1e12:.1f}")
    print(f"r_hold_kohm = {fit.r_hold / 1e3:.2f}")
    print(f"start_ns = {fit.start_time * 1e9:.1f}")
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")

    controller_figures(corner.folder / "fit.json", corner.folder / "cold_start", fit.run_width)
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


def controller_figures(fit_path, folder, run_width):
    """Cold starts at every reference and the slip and stop cases, controller in Icarus around
    the plant built from the Fit saved at fit_path."""
    # COLD START THROUGH BOTH CALIBRATIONS
    # A reference that ends without lock is counted, and the row on that count fails
    parameters = {"OFFSET_RESET": ilfd_code.RESET_OFFSET, "RUN_WIDTH_RESET": run_width}
    runner = coldstart.build(folder, parameters)
    failures = 0
    results = {}
    for f_ref in REFERENCES:
        result = results[f_ref] = coldstart.cold_start(fit_path, f_ref, folder, runner=runner)
        note(f"cold start at {f_ref / 1e6:.1f} MHz: locked {result['locked']}, cal_fail {result['cal_fail']}, "
             f"VCO band {result['vco_band']}, ILFD band {result['ilfd_band']}, run {result['run_low']} to "
             f"{result['run_high']}, vctl {result['vctl']:.3f} V, trials "
             + " ".join(f"{code}{'' if clean else 'x'}" for code, clean in result["trials"]))
        if not result["locked"] or result["cal_fail"] or result["lock_us"] is None:
            failures += 1
            continue
        print(f"lock_time_us = {result['lock_us']:.2f}")
        for line in split_lines(result, f_ref):
            print(line)
    print(f"cold_start_failures = {failures}")

    # ILFD SLIPS AND STOPS ON THE FITTED PLANT AT 125 MHZ
    slip_figures(fit_path, results[125e6], folder, runner)
    stop_figures(fit_path, results[125e6], folder, runner)


def reference_label(f_ref):
    """122p5 for 122.5 MHz."""
    return f"{f_ref / 1e6:.1f}".replace(".", "p")


def split_lines(result, f_ref):
    """The cold start's phases in us and the trim's trials, clean and rejected, named by reference."""
    label = reference_label(f_ref)
    lines = []
    for name in SPLIT:
        if result[name] is None:
            raise RuntimeError(f"the locked cold start at {f_ref / 1e6:.1f} MHz has no {name}")
        lines.append(f"{name}_{label} = {result[name]:.2f}")
    clean = sum(1 for _, passed in result["trials"] if passed)
    lines.append(f"trials_clean_{label} = {clean}")
    lines.append(f"trials_rejected_{label} = {len(result['trials']) - clean}")
    return lines


def single_slip_seen(result):
    """1 when the one slip of a locked run happened and set lol."""
    if not result["locked"]:
        raise RuntimeError("the single-slip run did not lock before its slip")
    return int(result["slips"] == 1 and result["lol_us"] is not None)


def slow_slip_rejected(result, code):
    """1 when a run whose ILFD code slips now and then locked on a run that leaves that code out."""
    kept = result["run_low"] <= code <= result["run_high"] or result["ilfd_band"] == code
    return int(result["locked"] and not result["cal_fail"] and result["slips"] > 0 and not kept)


def stop_rejected(result, code):
    """1 when a run in which code stops fb locked on a run that leaves that code out, with fb
    stopped and both flags low on it."""
    kept = result["run_low"] <= code <= result["run_high"] or result["ilfd_band"] == code
    quiet = result["fb_edges"] == 0 and result["win"] == 0 and result["win_narrow"] == 0
    return int(result["locked"] and not result["cal_fail"] and result["cycles_on_code"] > 2 and quiet
               and result["misses"] > 0 and not kept)


def stop_lol(result):
    """1 when fb stopped in lock, with both flags low, set lol and cleared locked."""
    if not result["locked"]:
        raise RuntimeError("the stop-in-lock run did not lock before fb stopped")
    quiet = result["cycles"] > 0 and result["fb_edges"] == 0 and result["win"] == 0 and result["win_narrow"] == 0
    return int(quiet and result["lol_us"] is not None and result["locked_after"] == 0)


def slip_figures(fit_path, baseline, folder, runner):
    """One slip in lock must set lol, and the last clean code of the upward walk must be
    rejected when it slips once every SLOW_SLIPS reference cycles, each of them."""
    if not baseline["locked"] or baseline["cal_fail"]:
        raise RuntimeError("the 125 MHz cold start did not lock, so the slip cases cannot run")

    single = coldstart.cold_start(fit_path, 125e6, folder, runner=runner, case="single_slip_run")
    seen = single_slip_seen(single)
    note(f"single slip: {single['slips']} slip, lol after {single['lol_us']} us, "
         f"win {single['win']}, win_narrow {single['win_narrow']} cycles")
    print(f"single_slip_lol = {seen}")

    code = baseline["run_high"]
    verdicts = []
    for every in SLOW_SLIPS:
        result = coldstart.cold_start(fit_path, 125e6, folder, runner=runner, case="slow_slip_run",
                                      settings={"slip_code": code, "slip_every": every})
        verdicts.append(slow_slip_rejected(result, code))
        note(f"code {code} slipping every {every} cycles: {result['slips']} slips, run {result['run_low']} to "
             f"{result['run_high']}, ILFD band {result['ilfd_band']}, locked {result['locked']}")
    print(f"slow_slip_rejected = {min(verdicts)}")


def stop_figures(fit_path, baseline, folder, runner):
    """A code that stops fb with both flags frozen low must end its trial and be left out of the
    run, and fb stopped in lock must set lol. The stopping code is the last clean code of the
    upward walk, so every corner's trim meets it."""
    if not baseline["locked"] or baseline["cal_fail"]:
        raise RuntimeError("the 125 MHz cold start did not lock, so the stop cases cannot run")

    code = baseline["run_high"]
    trial = coldstart.cold_start(fit_path, 125e6, folder, runner=runner, case="stop_in_trial_run",
                                 settings={"stop_code": code})
    note(f"code {code} stopping fb: {trial['cycles_on_code']} cycles on it, {trial['fb_edges']} fb edges after "
         f"the second, flags {trial['win']}, {trial['win_narrow']}, {trial['misses']} missing-edge cycles, "
         f"run {trial['run_low']} to {trial['run_high']}, ILFD band {trial['ilfd_band']}, locked {trial['locked']}")
    print(f"fb_stop_rejected = {stop_rejected(trial, code)}")

    lock = coldstart.cold_start(fit_path, 125e6, folder, runner=runner, case="stop_in_lock_run")
    note(f"fb stopped in lock: lol after {lock.get('lol_us')} us, locked {lock.get('locked_after')}, "
         f"{lock.get('fb_edges')} fb edges, flags {lock.get('win')}, {lock.get('win_narrow')} over "
         f"{lock.get('cycles')} cycles")
    print(f"fb_stop_lol = {stop_lol(lock)}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        coldstart_figures(corner_from_environment())
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

