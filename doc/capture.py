#!/usr/bin/env python3
import argparse
import json
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the controller's simulator imports this module by name for its drift test
sys.path.insert(0, str(ROOT / "doc"))

import numpy as np  # noqa: E402

from model import coldstart, ilfd_code  # noqa: E402
from model.params import Fit  # noqa: E402

CORNERS = ("tt", "ss", "ff")
F_REF = 125e6
SCAN_STEP = 1e6
RESOLUTION = 0.125e6
SCAN_LIMITS = (100e6, 150e6)                        # the logic bench's unreachable references
PUMP_RANGE = (0.45, 1.25)                           # vctl over which the pump is specified at ss
DRIFT_STEPS = 100
DRIFT_STEP_US = 2                                   # the loop settles a 1 % step in well under this
MODULE = "capture"
STATUS = 0x0
FAILURE_BITS = {6: "fail_ilfd", 5: "fail_fb", 4: "fail_reach"}
VCO_BENCH_VCTL = (0.45, 0.85, 1.25)


# FITS

def blend(start, end, alpha):
    """start's Fit with its tuning curves and ILFD windows moved alpha of the way to end's."""
    if list(start.vctl_grid) != list(end.vctl_grid):
        raise ValueError("the two fits have different vctl grids")
    if len(start.bands) != len(end.bands) or len(start.ilfd_windows) != len(end.ilfd_windows):
        raise ValueError("the two fits have different band or code counts")
    bands = [[(1 - alpha) * a + alpha * b for a, b in zip(first, second)]
             for first, second in zip(start.bands, end.bands)]
    windows = [None if first is None or second is None else
               ((1 - alpha) * first[0] + alpha * second[0], (1 - alpha) * first[1] + alpha * second[1])
               for first, second in zip(start.ilfd_windows, end.ilfd_windows)]
    return replace(start, bands=bands, ilfd_windows=windows)


def corner_temperatures():
    with open(ROOT / "signoff" / "escort.limits.toml", "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    found = {corner["name"]: float(corner["temp"]) for corner in corners}
    if not set(CORNERS) <= set(found):
        raise ValueError(f"corners {sorted(found)} lack one of {CORNERS}")
    return found


def crossing(steps, limits):
    """First drift fraction at which vctl leaves limits, from (alpha, vctl, lost) steps; None if never."""
    for alpha, vctl, _ in steps:
        if not limits[0] <= vctl <= limits[1]:
            return alpha
    return None


# CAPTURE RANGE

def capture_edge(acquired, direction, start=F_REF, step=SCAN_STEP, resolution=RESOLUTION, limits=SCAN_LIMITS):
    """Last reference acquired going out from start, and the first one not acquired (None within the limits).

    References are tried every step from start, then the edge is bisected to resolution. A
    reference not acquired further out, past a first miss, is not looked for.
    """
    if not acquired(start):
        raise ValueError(f"the loop does not acquire {start / 1e6:.3f} MHz")
    good, bad = start, None
    while bad is None:
        trial = good + direction * step
        if not limits[0] <= trial <= limits[1]:
            return good, None
        if acquired(trial):
            good = trial
        else:
            bad = trial
    while abs(bad - good) > resolution:
        middle = 0.5 * (good + bad)
        if acquired(middle):
            good = middle
        else:
            bad = middle
    return good, bad


def capture_range(fit_path, folder, runner):
    results = {}

    def acquired(f_ref):
        key = round(f_ref)
        if key not in results:
            results[key] = controller_run("capture_run", fit_path, folder, runner, f_ref)
        result = results[key]
        return result["locked"] and not result["cal_fail"]

    low, below = capture_edge(acquired, -1)
    high, above = capture_edge(acquired, 1)

    def described(f_ref):
        if f_ref is None:
            return None
        result = results[round(f_ref)]
        return {"f_ref_mhz": round(f_ref / 1e6, 4), "locked": result["locked"], "cal_fail": result["cal_fail"],
                "vco_band": result["vco_band"], "ilfd_band": result["ilfd_band"], "vctl_v": round(result["vctl"], 4),
                "lock_us": result["lock_us"], "failure": failure(result["status"])}

    return {"low": described(low), "below": described(below), "high": described(high), "above": described(above),
            "runs": len(results)}


# CONTROLLER RUNS

def controller_run(case, fit_path, folder, runner, f_ref=F_REF, end_path=None):
    """One of the cocotb cases below on the plant of fit_path; its summary."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    label = f"{case}_{f_ref / 1e6:.3f}MHz" + (f"_to_{Path(end_path).parent.name}" if end_path else "")
    result, xml = folder / f"{label}.json", folder / f"{label}.xml"
    for stale in (result, xml):
        if stale.exists():
            stale.unlink()
    env = dict(coldstart.QUIET, ESCORT_FIT=str(Path(fit_path).resolve()), ESCORT_F_REF=repr(float(f_ref)),
               ESCORT_RESULT=str(result), ESCORT_CAPTURE="1")
    if end_path:
        env["ESCORT_DRIFT_TO"] = str(Path(end_path).resolve())
    runner.test(test_module=MODULE, hdl_toplevel=coldstart.TOPLEVEL, testcase=case, build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(xml), extra_env=env, timescale=coldstart.TIMESCALE,
                log_file=folder / f"{label}.log")
    total, failed = get_results(xml)
    if total != 1 or failed or not result.exists():
        raise RuntimeError(f"{label} did not finish (see {xml})")
    return json.loads(result.read_text())


def failure(status):
    """Names of the failure flags set in the STATUS register."""
    return [name for bit, name in FAILURE_BITS.items() if status >> bit & 1] or ["none"]


# HOLD RANGE

def shifted_fit(fit, shifts, grid):
    """fit with each band moved by its measured shift, given on grid and carried flat beyond it."""
    bands = [[f + np.interp(vctl, grid, shift) for f, vctl in zip(band, fit.vctl_grid)]
             for band, shift in zip(fit.bands, shifts)]
    return replace(fit, bands=bands)


def band_shifts(base, moved):
    """Per-band frequency shift in Hz on the vco bench's vctl points, from two of its bands.txt tables."""
    first, second = np.loadtxt(base, ndmin=2), np.loadtxt(moved, ndmin=2)
    if first.shape != second.shape or first.shape[1] != len(VCO_BENCH_VCTL) + 1:
        raise ValueError(f"{base} and {moved} do not hold the same bands")
    return [list((b - a) * 1e9) for a, b in zip(first[:, 1:], second[:, 1:])]


def hold_range(summary, start_temp, end_temp):
    """Where a drift run lost lock and where its vctl left the pump's range, in fractions and degrees."""
    if not summary["locked"] or summary["cal_fail"]:
        raise RuntimeError("the cold start before the drift did not lock")
    steps = summary["drift"]
    lost = next((alpha for alpha, _, gone in steps if gone), None)
    pump = crossing(steps, PUMP_RANGE)

    def degrees(alpha):
        return None if alpha is None else round(start_temp + alpha * (end_temp - start_temp), 1)

    return {"vco_band": summary["vco_band"], "ilfd_band": summary["ilfd_band"],
            "vctl_start_v": round(summary["vctl"], 4),
            "lost_at": lost, "lost_at_c": degrees(lost), "vctl_last_v": round(steps[-1][1], 4) if steps else None,
            "pump_range_left_at": pump, "pump_range_left_at_c": degrees(pump)}


def main():
    parser = argparse.ArgumentParser(description="Capture and hold range of the fitted loop with the controller")
    parser.add_argument("run", help="a signoff run folder whose spec/coldstart/CORNER holds each corner's fit.json")
    parser.add_argument("out", help="folder for the controller runs")
    parser.add_argument("--temperature", help="a signoff sim run of the vco bench at tt and other temperatures "
                        "(--at temp=...), whose shifts from the run's own vco bench at tt move the tt fit")
    parser.add_argument("--json", default=str(ROOT / "doc" / "capture.json"), help="results file")
    parser.add_argument("--name", help="the run's name for the datasheet, such as the CI run of a commit")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    temperatures = corner_temperatures()
    fits = {corner: Path(args.run) / "spec" / "coldstart" / corner / "fit.json" for corner in CORNERS}
    tables = {}
    if args.temperature:
        for folder in sorted((Path(args.temperature) / "spec" / "vco").glob("tt_temp_*")):
            tables[float(folder.name.split("_")[-1])] = folder / "bands.txt"
        if not tables:
            print(f"error: no vco runs at tt under {args.temperature}", file=sys.stderr)
            return 1
    own = Path(args.run) / "spec" / "vco" / "tt"
    for path in [*fits.values(), *tables.values(), own / "bands.txt"]:
        if not path.exists():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1
    same_netlists = all((table.parent / "cells.spice").read_bytes() == (own / "cells.spice").read_bytes()
                        for table in tables.values())

    found = {"run": str(Path(args.run).resolve()), "run_name": args.name, "scan_step_mhz": SCAN_STEP / 1e6, "resolution_mhz": RESOLUTION / 1e6,
             "pump_range_v": list(PUMP_RANGE), "drift_steps": DRIFT_STEPS, "drift_step_us": DRIFT_STEP_US,
             "temperatures_c": {corner: temperatures[corner] for corner in CORNERS}, "capture": {}, "hold": [],
             "temperature_run": str(Path(args.temperature).resolve()) if args.temperature else None,
             "temperature_netlists_match": same_netlists if args.temperature else None, "hold_temperature": []}
    out = Path(args.out).resolve()
    try:
        for corner in CORNERS:
            folder = out / corner
            parameters = {"OFFSET_RESET": ilfd_code.RESET_OFFSET, "RUN_WIDTH_RESET": Fit.load(fits[corner]).run_width}
            runner = coldstart.build(folder, parameters)
            found["capture"][corner] = capture_range(fits[corner], folder, runner)
            print(f"{corner}: capture {found['capture'][corner]}")
            for other in CORNERS:
                if other != corner:
                    summary = controller_run("drift_run", fits[corner], folder, runner, end_path=fits[other])
                    hold = dict(hold_range(summary, temperatures[corner], temperatures[other]), start=corner,
                                end=other)
                    found["hold"].append(hold)
                    print(f"{corner} drifted to {other}: {hold}")
            if corner != "tt":
                continue

            # TEMPERATURE ALONE AT TT
            base = Fit.load(fits["tt"])
            for temp, table in sorted(tables.items()):
                shifts = band_shifts(Path(args.run) / "spec" / "vco" / "tt" / "bands.txt", table)
                end = out / f"tt_{temp:g}C" / "fit.json"
                end.parent.mkdir(parents=True, exist_ok=True)
                shifted_fit(base, shifts, VCO_BENCH_VCTL).save(end)
                summary = controller_run("drift_run", fits["tt"], folder, runner, end_path=end)
                hold = dict(hold_range(summary, temperatures["tt"], temp), start="tt", end_temp_c=temp,
                            shift_mhz=[round(min(min(row) for row in shifts) / 1e6, 1),
                                       round(max(max(row) for row in shifts) / 1e6, 1)])
                found["hold_temperature"].append(hold)
                print(f"tt drifted to {temp:g} C: {hold}")
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.json).write_text(json.dumps(found, indent=1) + "\n")
    print(f"wrote {args.json}")
    return 0


# COCOTB TESTS
# Defined only when the runner sets ESCORT_CAPTURE, so an import by the script itself collects nothing.
try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None and "ESCORT_CAPTURE" in os.environ:
    from cocotb.triggers import Timer

    from model.harness import Harness

    def harness_and_fit(dut):
        fit = Fit.load(os.environ["ESCORT_FIT"])
        return Harness(dut, fit, float(os.environ["ESCORT_F_REF"])), fit

    def save(summary):
        Path(os.environ["ESCORT_RESULT"]).write_text(json.dumps(summary, indent=1))

    @cocotb.test()
    async def capture_run(dut):
        harness, _ = harness_and_fit(dut)
        summary = await coldstart.run_cold_start(dut, harness)
        summary["status"] = await harness.read(STATUS)
        save(summary)

    @cocotb.test()
    async def drift_run(dut):
        harness, start = harness_and_fit(dut)
        end = Fit.load(os.environ["ESCORT_DRIFT_TO"])
        summary = await coldstart.run_cold_start(dut, harness)
        steps = []
        if summary["locked"] and not summary["cal_fail"]:
            for step in range(1, DRIFT_STEPS + 1):
                alpha = step / DRIFT_STEPS
                harness.plant.fit = blend(start, end, alpha)
                await Timer(DRIFT_STEP_US, "us")
                lost = bool(int(dut.lol.value)) or not int(dut.locked.value)
                steps.append((alpha, harness.plant.vctl, lost))
                if lost:
                    break
        summary["drift"] = steps
        save(summary)


if __name__ == "__main__":
    sys.exit(main())
