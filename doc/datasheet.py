#!/usr/bin/env python3
"""Write the datasheet's generated parts from the bench outputs of one signoff run.

    python doc/datasheet.py RUN_FOLDER "RUN NAME" --drawn DRAWN_FOLDER
                            [--schematic SCHEMATIC_FOLDER "SCHEMATIC RUN NAME"]
                            [--extracted EXTRACTED_FOLDER "EXTRACTED RUN NAME"]
                            [--single ILFD_SINGLE_FOLDER "SINGLE RUN NAME"]

RUN_FOLDER is the configuration's folder of a `signoff run` (build/signoff/escort), whose
spec/BENCH/CORNER folders hold each bench's printed figures. DRAWN_FOLDER is the drawn ILFD
core's folder of the same run (build/signoff/escort_ilfd): its report gives the core's area,
wiring capacitance and DRC and LVS, its ilfd bench the lock range on that block alone.
SCHEMATIC_FOLDER is a run of the models configuration's ilfd and vco benches with the ILFD core
as its schematic (make ilfd-schematic), whose ILFD and VCO figures are set beside the extracted
ones: those of RUN_FOLDER, or of EXTRACTED_FOLDER, a run of the same commit as the schematic run.
Each generated part goes between its markers in doc/datasheet.md (the run statement, the pins and
registers, the tables, and the power, area and plots), and the text around them is kept. The block
power comes from doc/power.json (make power) and the capture and hold range from doc/capture.json
(make capture); the area is estimated from cells/*.spice by doc/area.py. A figure a bench did not
print is written as "not printed".
"""
import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import area  # noqa: E402
import interface  # noqa: E402

CORNERS = ("tt", "ss", "ff")
START = "<!-- {part}: written by doc/datasheet.py from {run} -->"
END = "<!-- end of {part} -->"
POWER = ROOT / "doc" / "power.json"
CAPTURE = ROOT / "doc" / "capture.json"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
LOGS = ("command.log", "post.log", "run.log")
ILFD = "ilfd (extracted)"  # every ILFD figure is from the drawn core's extracted netlist


def figures(folder):
    """name -> list of printed values, in the order printed, from one bench run folder."""
    found = {}
    for name in LOGS:
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found.setdefault(match.group(1), []).append(match.group(2))
    return found


class Run:
    def __init__(self, folder):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise SystemExit(f"error: {self.spec} is not a signoff run's spec folder")
        self.cache = {}

    def get(self, bench, corner):
        if (bench, corner) not in self.cache:
            self.cache[bench, corner] = figures(self.spec / bench / corner)
        return self.cache[bench, corner]

    def value(self, bench, corner, name, index=0):
        values = self.get(bench, corner).get(name, [])
        return values[index] if index < len(values) else None

    def number(self, bench, corner, name, digits, index=0):
        value = self.value(bench, corner, name, index)
        return "not printed" if value is None else f"{float(value):.{digits}f}"

    def numbers(self, bench, corner, names, digits, joiner=", "):
        return joiner.join(self.number(bench, corner, name, digits) for name in names)

    def series(self, bench, corner, name, digits):
        values = self.get(bench, corner).get(name, [])
        return ", ".join(f"{float(v):.{digits}f}" for v in values) or "not printed"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def per_corner(label, cell, *extra):
    return [label, *(cell(corner) for corner in CORNERS), *extra]


def model_table(run):
    def cold(corner):
        times = run.series("coldstart", corner, "lock_time_us", 1)
        failures = run.value("coldstart", corner, "cold_start_failures")
        if failures not in (None, "0"):
            times += f" ({failures} without lock)"
        return times

    rows = [
        per_corner("bandwidth at 122.5, 125 and 127.5 MHz, the worse of the loop near lock and the loop of the "
                   "average pump current (MHz)", lambda c: run.series("model", c, "bw_mhz", 2), "0.85 to 2.6"),
        per_corner("phase margin at the same references (deg)", lambda c: run.series("model", c, "pm_deg", 1),
                   "at least 50"),
        per_corner("at 125 MHz, loop of the average current: bandwidth (MHz), margin (deg)",
                   lambda c: f"{run.number('model', c, 'bw_average_mhz', 3)}, {run.number('model', c, 'pm_average_deg', 1)}",
                   ""),
        per_corner("at 125 MHz, loop near lock (charge slope within 20 ps): bandwidth (MHz), margin (deg)",
                   lambda c: f"{run.number('model', c, 'bw_near_mhz', 3)}, {run.number('model', c, 'pm_near_deg', 1)}",
                   ""),
        per_corner("pump current on average and its charge slope near lock at 125 MHz (uA)",
                   lambda c: run.numbers("model", c, ["icp_ua", "icp_near_ua"], 1), ""),
        per_corner("cold start to lock at the same references (us)", cold, "at most 30"),
        per_corner("VCO bands whose ILFD misses lock at the reset offset, of 16",
                   lambda c: run.number("coldstart", c, "offset_misses", 0), "0 (own row)"),
        per_corner("one ILFD slip in lock sets lol, 125 MHz (1 yes)",
                   lambda c: run.number("coldstart", c, "single_slip_lol", 0), "1 (own row)"),
        per_corner("last clean code of the upward walk, slipping every 20 and every 40 cycles, rejected (1 both)",
                   lambda c: run.number("coldstart", c, "slow_slip_rejected", 0), "1 (own row)"),
        per_corner("fb stopped in lock with both flags low sets lol, 125 MHz (1 yes)",
                   lambda c: run.number("coldstart", c, "fb_stop_lol", 0), "1 (own row)"),
        per_corner("last clean code of the upward walk, stopping fb, rejected (1 yes)",
                   lambda c: run.number("coldstart", c, "fb_stop_rejected", 0), "1 (own row)"),
        per_corner("measured ILFD window of the kept code, in codes", lambda c: run.number("coldstart", c, "run_width", 0),
                   ""),
        per_corner("win and win_narrow thresholds in the fit (ps)",
                   lambda c: run.numbers("coldstart", c, ["win_ps", "win_narrow_ps"], 0), ""),
        per_corner("hold resistance fitted to the hold run (kohm)",
                   lambda c: run.number("coldstart", c, "r_hold_kohm", 2), ""),
        per_corner("start from bias_en to a running divider (ns)",
                   lambda c: run.number("coldstart", c, "start_ns", 0), ""),
        per_corner("Kvco at the locked vctl, 125 MHz (MHz/V)",
                   lambda c: run.number("model", c, "kvco_lock_mhz_per_v", 1), ""),
        per_corner("pump current at the locked vctl (uA)", lambda c: run.number("model", c, "icp_ua", 1), ""),
        per_corner("C3 with the VCO's vctl capacitance (pF)", lambda c: run.number("model", c, "c3_pf", 3), ""),
        per_corner("PFD reset pulse in the fit (ps)", lambda c: run.number("model", c, "reset_pulse_ps", 0), ""),
    ]
    return table(["figure", *CORNERS, "limit"], rows)


def split_section(run):
    """Each cold start of the coldstart bench by phase, at every corner and reference."""
    phases = ("start_us", "band_us", "trim_us", "lock_wait_us")
    rows = []
    for corner in CORNERS:
        for f_ref in (122.5, 125.0, 127.5):
            label = f"{f_ref:.1f}".replace(".", "p")
            values = [run.value("coldstart", corner, f"{phase}_{label}") for phase in phases]
            total = f"{sum(float(value) for value in values):.2f}" if None not in values else "not printed"
            trials = [run.value("coldstart", corner, f"trials_{kind}_{label}") for kind in ("clean", "rejected")]
            rows.append([corner, f"{f_ref:.1f}", *(run.number("coldstart", corner, f"{phase}_{label}", 2)
                                                   for phase in phases), total,
                         "not printed" if None in trials else f"{trials[0]}, {trials[1]}"])
    text = ("The `coldstart` bench times each cold start at the controller's state changes: the start "
            "from release to band search, band search up to the loop's closing, the ILFD trim from the "
            "closing to the choice of the code (its 1 us of closed loop, the wait for clean cycles, the "
            "trials and the holds) and the wait for lock. A trial is rejected when its code slips or stops "
            "fb, and each rejected trial is followed by a hold.")
    return text + "\n\n" + table(["corner", "reference (MHz)", "start (us)", "band search (us)", "ILFD trim (us)",
                                    "lock wait (us)", "sum (us)", "trials, clean and rejected"], rows)


def loop_table(run):
    def preset(bench):
        return lambda c: (f"{run.value(bench, c, 'vco_band')}, {run.value(bench, c, 'ilfd_band')}, "
                          f"{run.number(bench, c, 'vctl_preset_v', 3)} V")

    rows = [
        per_corner("VCO band, ILFD code and vctl preset", preset("loop"), "loop"),
        per_corner("phase error at the first edge after the pump is enabled (ps)",
                   lambda c: run.number("loop", c, "start_err_ps", 1), "loop"),
        per_corner("reference cycles run closed", lambda c: run.number("loop", c, "closed_cycles", 0), "loop"),
        per_corner("cycle from which the phase error stays under 25 ps",
                   lambda c: run.number("loop", c, "settled_cycle", 0), "loop"),
        per_corner("largest phase error over the last 16 cycles (ps)",
                   lambda c: run.number("loop", c, "lock_err_ps", 1), "loop"),
        per_corner("supply power in lock, DCC and buffer included (mW)",
                   lambda c: run.number("loop", c, "power_mw", 1), "loop"),
        per_corner("clk2g duty cycle over the last 16 cycles (%)",
                   lambda c: run.number("loop", c, "clk2g_duty_pct", 2), "loop"),
        per_corner("vctl at the end (V)", lambda c: run.number("loop", c, "vctl_final_v", 3), "loop"),
        per_corner("model against transistors, largest difference in % of the start error",
                   lambda c: run.number("loop", c, "agree_pct", 1), "loop"),
        per_corner("loop bandwidth of the model fitted from the run's preset (MHz)",
                   lambda c: run.number("loop", c, "bw_model_mhz", 3), "loop"),
        per_corner("its phase margin (deg)", lambda c: run.number("loop", c, "pm_model_deg", 1), "loop"),
        per_corner("bandwidth of the linear loop fitted to the transistor transient (MHz)",
                   lambda c: run.number("loop", c, "bw_transient_mhz", 3), "loop"),
        per_corner("loop in lock: bandwidth of the loop fitted to a 20 ps phase step from the preset (MHz)",
                   lambda c: run.number("loop", c, "lock_step_bw_mhz", 3), "loop"),
        per_corner("its phase margin (deg)", lambda c: run.number("loop", c, "lock_step_pm_deg", 1), "loop"),
        per_corner("its largest misfit (% of the step)", lambda c: run.number("loop", c, "lock_step_misfit_pct", 1),
                   "loop"),
        per_corner("model's loop near lock at the run's preset, bandwidth (MHz) and margin (deg)",
                   lambda c: f"{run.number('loop', c, 'near_lock_bw_mhz', 3)}, "
                             f"{run.number('loop', c, 'near_lock_pm_deg', 1)}", "loop"),
        per_corner("model near lock against the lock step, larger difference (%)",
                   lambda c: run.number("loop", c, "near_lock_agree_pct", 1), "loop"),
        per_corner("125 MHz on vctl over the last 20 cycles (uV)",
                   lambda c: run.number("loop", c, "vctl_ref_uv", 1), "loop"),
        per_corner("reference spur at the VCO that it implies (dBc)",
                   lambda c: run.number("loop", c, "loop_spur_dbc", 1), "loop"),
        per_corner("reference spur at clk2g from its edges (dBc)",
                   lambda c: run.number("loop", c, "clk2g_spur_dbc", 1), "loop"),
        per_corner("feedback periods not 32 VCO cycles, ten cycles each side of lock",
                   lambda c: run.number("cycles", c, "count_errors", 0), "cycles"),
        per_corner("correction sign, worse of both sides", lambda c: run.number("cycles", c, "correction_sign", 0),
                   "cycles"),
        per_corner("settling run with behavioural VCO and dividers, last 16 cycles (ps)",
                   lambda c: run.number("settle", c, "lock_err_ps", 1), "settle"),
        per_corner("start error of that run (ps)", lambda c: run.number("settle", c, "start_err_ps", 1), "settle"),
    ]
    return table(["figure", *CORNERS, "bench"], rows)


def spur_paragraph(run):
    loop = ", ".join(f"{run.number('loop', c, 'loop_spur_dbc', 1)}" for c in CORNERS)
    edges = ", ".join(f"{run.number('loop', c, 'clk2g_spur_dbc', 1)}" for c in CORNERS)
    bench = ", ".join(f"{run.number('spur', c, 'ref_spur_dbc', 1)}" for c in CORNERS)
    return ("The reference spur of the IP is the whole loop's: "
            f"{loop} dBc at the VCO (tt, ss, ff), from the 125 MHz tone on vctl over the loop run's last 20 "
            f"reference cycles and the tuning slope there, and {edges} dBc at clk2g from its rising edges. The "
            f"spur bench reads {bench} dBc, because its VCO does not run. The running VCO's varactors draw a DC "
            "current from vctl, which the pump makes up with a net up charge at each reference edge, and the ripple "
            "that charge leaves on vctl modulates the VCO; clk2g's edges carry the modulation that the vctl tone "
            "implies.")


def lock_range_text(run, c, suffix="", bench="ilfd"):
    """ILFD lock range, written "at least" with the ends that are the search's bound named."""
    values, bounds = [], []
    for side in ("low", "high"):
        value = run.value(bench, c, f"lock_{side}{suffix}_ghz")
        if value is None:
            return "not printed"
        values.append(f"{float(value):.3f}")
        if run.value(bench, c, f"lock_{side}{suffix}_edge") != "1":
            bounds.append(side)
    text = " to ".join(values)
    if not bounds:
        return text
    ends = "both ends are" if len(bounds) == 2 else f"the {bounds[0]} end is"
    return f"at least {text} ({ends} the search's bound)"


def single_range_text(run, c, suffix):
    """One injection device's range alone; a device that printed its swing at 4.0 GHz but no range did not
    lock there."""
    if run.value("ilfd_single", c, f"lock_low{suffix}_ghz") is None \
            and run.value("ilfd_single", c, f"swing{suffix}_v") is not None:
        return "does not lock at 4.0 GHz"
    return lock_range_text(run, c, suffix, "ilfd_single")


def block_table(run):
    def pair(bench, first, second, digits, joiner=" to "):
        return lambda c: run.numbers(bench, c, [first, second], digits, joiner)

    def bounded(suffix=""):
        return lambda c: lock_range_text(run, c, suffix)

    def fb_step(c):
        return run.numbers("ilfd", c, ["code_step_ps", "phase_span_ps"], 1)

    def beyond(c):
        words = []
        for side in ("low", "high"):
            code = run.value("ilfd", c, f"beyond_{side}_code")
            if code is None:
                words.append(f"{side}: bank end")
            elif run.value("ilfd", c, f"beyond_{side}_stops") == "1":
                words.append(f"{side}: code {code} stops")
            else:
                rate = run.number("ilfd", c, f"beyond_{side}_slips_per_us", 1)
                swing = run.number("ilfd", c, f"beyond_{side}_swing_v", 3)
                words.append(f"{side}: code {code} runs, {rate} slips/us at {swing} V")
        return ", ".join(words)

    def codes(c):
        return f"{run.value('ilfd', c, 'code_low')} to {run.value('ilfd', c, 'code_high')}"

    def chosen(c):
        return f"{run.value('ilfd', c, 'vco_code')}, {run.value('ilfd', c, 'code_chosen')}"

    def nearest(c):
        return f"{run.value('vco', c, 'band_nearest')}, {run.number('vco', c, 'f_mid_ghz', 3)}"

    def spur(c):
        values = [run.value("spur", c, f"i_{side}_lock_ua") for side in ("up", "dn")]
        return ", ".join("not printed" if v is None else f"{float(v):.1f}" for v in values)

    def mismatch(c):
        values = [float(v) for name in ("mismatch_045_pct", "mismatch_125_pct")
                  for v in run.get("spur", c).get(name, [])]
        return f"{values[0]:.1f} to {values[1]:.1f}" if len(values) == 2 else "not printed"

    def window(c):
        return f"{run.value('pfd', c, 'win_m300')}, {run.value('pfd', c, 'win_m600')}"

    def samples(c):
        if c != "tt":
            return ""
        values = []
        for folder in sorted(run.spec.glob("dcc/tt_sample_*")):
            value = figures(folder).get("duty_pct")
            if value:
                values.append(float(value[0]))
        return f"{min(values):.2f} to {max(values):.2f} ({len(values)} samples)" if values else "not run"

    rows = [
        ["vco", *per_corner("coverage (GHz)", pair("vco", "cover_low_ghz", "cover_high_ghz", 3))],
        ["vco", *per_corner("smallest overlap of adjacent bands (% of step)",
                            lambda c: run.number("vco", c, "overlap_pct", 1))],
        ["vco", *per_corner("band nearest 4.0 GHz at vmid, and its frequency (GHz)", nearest)],
        ["vco", *per_corner("Kvco near lock through R3 and C3 (MHz/V)",
                            lambda c: run.number("vco", c, "kvco_lock_lpf_mhz_per_v", 1))],
        ["vco", *per_corner("8 GHz ripple on vctl (mV)", lambda c: run.number("vco", c, "vctl_ripple_mv", 1))],
        ["vco", *per_corner("capacitance at vctl, tank oscillating (fF)",
                            lambda c: run.number("vco", c, "vctl_cap_ff", 0))],
        ["vco", *per_corner("largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V)",
                            lambda c: run.number("vco", c, "max_terminal_v", 3))],
        ["vco", *per_corner("supply power (mW)", lambda c: run.number("vco", c, "power_mw", 2))],
        [ILFD, *per_corner("VCO code and ILFD code chosen at 4.0 GHz", chosen)],
        [ILFD, *per_corner("slip-free codes at 4.0 GHz", codes)],
        [ILFD, *per_corner("slip-free input range, both injection devices (GHz)", bounded())],
        [ILFD, *per_corner("swing of that code at the low and high end of its range (V)",
                             pair("ilfd", "lock_low_swing_v", "lock_high_swing_v", 3, ", "))],
        [ILFD, *per_corner("one code past each end of the slip-free run", beyond)],
        [ILFD, *per_corner("fb step between codes at the run's ends, and over the run (ps)", fb_step)],
        [ILFD, *per_corner("dcc's least input, corrector held (V)",
                             lambda c: run.number("ilfd", c, "least_swing_v", 3))],
        [ILFD, *per_corner("injection devices' mean Vgs (V), a mean at the tank's swing taken at 5 ps and reltol 2e-3, which moved from 0.618 to 0.671 V at tt with reltol 1e-3 to 2e-3, so not shown to hold at half the step", lambda c: run.number("ilfd", c, "inj_vgs_v", 3))],
        [ILFD, *per_corner("largest voltage across two terminals (V)",
                             lambda c: run.number("ilfd", c, "max_terminal_v", 3))],
        [ILFD, *per_corner("output swing, peak each side (V)", lambda c: run.number("ilfd", c, "swing_v", 3))],
        [ILFD, *per_corner("supply power (mW)", lambda c: run.number("ilfd", c, "power_mw", 2))],
        ["spur", *per_corner("reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc)",
                             lambda c: run.number("spur", c, "ref_spur_dbc", 1))],
        ["spur", *per_corner("that spur at reltol 1e-3 and 1e-4, and resolved (1) or a bound (0)",
                             lambda c: run.numbers("spur", c, ["spur_loose_dbc", "spur_tight_dbc", "spur_resolved"],
                                                   1))],
        ["spur", *per_corner("static phase offset at the locked vctl (ps)",
                             lambda c: run.number("spur", c, "static_offset_lock_ps", 1))],
        ["cp", *per_corner("up and down current at the locked vctl (uA)", spur)],
        ["cp", *per_corner("up and down mismatch at vctl 0.45 and 1.25 V (%)", mismatch)],
        ["dcc", *per_corner("duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%)",
                            lambda c: run.number("dcc", c, "duty_pct", 2))],
        ["dcc", *per_corner("correction of a 56% input at 0.22 V and 0.1 V (%)",
                            lambda c: run.numbers("dcc", c, ["corrected_typical_pct", "corrected_least_pct"], 2))],
        ["dcc", *per_corner("change of that duty from the 100 ns before, 0.22 V and 0.1 V input (%)",
                            lambda c: run.numbers("dcc", c, ["duty_drift_typical_pct", "duty_drift_least_pct"], 3))],
        ["dcc", *per_corner("duty cycle over the mismatch samples at tt (%)", samples)],
        ["dcc", *per_corner("supply power with the buffer (mW)", lambda c: run.number("dcc", c, "power_mw", 2))],
        ["pfd", *per_corner("reset pulse, upb low against dn high (ps)",
                            lambda c: run.number("pfd", c, "reset_pulse_ps", 1))],
        ["pfd", *per_corner("pump static offset, phase error of zero net charge (ps)",
                            lambda c: run.number("pfd", c, "pump_offset_ps", 1))],
        ["pfd", *per_corner("win at 300 and 600 ps of error", window)],
        ["pfd", *per_corner("win_narrow at 100, 200 and 250 ps of error, worse of both signs",
                            lambda c: run.numbers("pfd", c, ["win_narrow_100", "win_narrow_200", "win_narrow_250"], 0))],
        ["pfd", *per_corner("win and win_narrow with fb stopped, behind a quiet and a flagged cycle",
                            lambda c: run.numbers("pfd", c, ["win_stop_quiet", "win_narrow_stop_quiet"], 0)
                            + "; " + run.numbers("pfd", c, ["win_stop_flagged", "win_narrow_stop_flagged"], 0))],
        ["dividers", *per_corner("divide ratio, 0.1 to 2.1 GHz in", lambda c: run.number("divider", c, "div_ratio", 0))],
        ["dividers", *per_corner("supply power at 2 GHz in (mW)",
                                 lambda c: run.number("divider", c, "div_power_mw", 2))],
        ["bias", *per_corner("pump reference (uA)", lambda c: run.number("hold", c, "icp_ua", 1))],
        ["bias", *per_corner("vinj (V)", lambda c: run.number("hold", c, "vinj_v", 3))],
        ["bias", *per_corner("vmid (V)", lambda c: run.number("hold", c, "vmid_v", 3))],
        ["bias", *per_corner("supply power (mW)", lambda c: run.number("hold", c, "bias_power_mw", 2))],
        ["lpf", *per_corner("vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us)",
                            lambda c: run.numbers("hold", c, ["settle_from_low_us", "settle_from_high_us"], 2))],
    ]
    return table(["block", "figure", *CORNERS], rows)


def drawn_table(drawn, single=None, single_name=None):
    report = json.loads((Path(drawn.spec).parent / "report.json").read_text())
    checks = report.get("checks", {})
    figures = report.get("figures", {})

    def status(name):
        return checks.get(name, {}).get("status", "not run")

    area = figures.get("ilfd.area_um2")
    wiring = figures.get("ilfd.wiring_fF")
    lines = [
        f"Area {area:.0f} um2 (`ilfd.area_um2`), extracted wiring capacitance {wiring:.0f} fF (`ilfd.wiring_fF`); "
        f"DRC (the kit's KLayout deck and Magic's full rules) {status('drc')}, LVS {status('lvs')}, "
        f"extraction {status('pex')}." if area is not None and wiring is not None else "Area: not printed.",
        "",
        table(["figure", *CORNERS, "limit"], [
            per_corner("ILFD code chosen at 4.0 GHz, of the slip-free codes",
                       lambda c: f"{drawn.value('ilfd', c, 'code_chosen')} of {drawn.value('ilfd', c, 'code_low')} "
                                 f"to {drawn.value('ilfd', c, 'code_high')}", ""),
            per_corner("slip-free input range of that code, driven by the sine (GHz)",
                       lambda c: lock_range_text(drawn, c),
                       "from at most 3.85 to at least 4.15"),
            per_corner("swing of that code at the low and high end of its range (V)",
                       lambda c: drawn.numbers("ilfd", c, ["lock_low_swing_v", "lock_high_swing_v"], 3), ""),
            per_corner("swing at 4.0 GHz, chosen code (V)", lambda c: drawn.number("ilfd", c, "swing_v", 3), ""),
        ]),
        "",
    ]
    if single is None:
        lines.append("Each injection device alone is run outside CI (`make ilfd-single`), and no such run is "
                     "given here.")
        return "\n".join(lines)
    lines += [
        f"Each injection device alone, from {single_name}. It runs outside CI now (`make ilfd-single`).",
        "",
        table(["figure", *CORNERS], [
            per_corner("ILFD code chosen at 4.0 GHz", lambda c: single.number("ilfd_single", c, "code_chosen", 0)),
            per_corner("slip-free input range with the tank device alone, the tap device's gate at vinj without "
                       "drive, 0.1 GHz steps (GHz)", lambda c: lock_range_text(single, c, "_a", "ilfd_single")),
            per_corner("the same with the tap device alone, the tank device's gate at vinj without drive (GHz)",
                       lambda c: single_range_text(single, c, "_b")),
            per_corner("swing at 4.0 GHz with the tank device alone and with the tap device alone (V)",
                       lambda c: single.numbers("ilfd_single", c, ["swing_a_v", "swing_b_v"], 3, ", ")),
        ]),
    ]
    return "\n".join(lines)


def extraction_table(run, schematic, name, extracted_name):
    def both(bench, figure, digits):
        return lambda c: f"{schematic.number(bench, c, figure, digits)}, {run.number(bench, c, figure, digits)}"

    def codes(folder):
        return lambda c: f"{folder.value('ilfd', c, 'code_low')} to {folder.value('ilfd', c, 'code_high')}"

    rows = [
        per_corner("slip-free codes at 4.0 GHz", lambda c: f"{codes(schematic)(c)}; {codes(run)(c)}"),
        per_corner("ILFD code chosen", lambda c: f"{schematic.value('ilfd', c, 'code_chosen')}, "
                                                 f"{run.value('ilfd', c, 'code_chosen')}"),
        per_corner("lowest input locked, chosen code (GHz)", both("ilfd", "lock_low_ghz", 3)),
        per_corner("highest input locked, chosen code (GHz)", both("ilfd", "lock_high_ghz", 3)),
        per_corner("ILFD output swing, peak each side (V)", both("ilfd", "swing_v", 3)),
        per_corner("ILFD supply power (mW)", both("ilfd", "power_mw", 2)),
        per_corner("swing of the chosen code at its range's low end (V)", both("ilfd", "lock_low_swing_v", 3)),
        per_corner("swing of the chosen code at its range's high end (V)", both("ilfd", "lock_high_swing_v", 3)),
        per_corner("VCO coverage, low end (GHz)", both("vco", "cover_low_ghz", 3)),
        per_corner("VCO coverage, high end (GHz)", both("vco", "cover_high_ghz", 3)),
    ]
    return (f"Each cell gives the schematic figure ({name}) and then the extracted one ({extracted_name}).\n\n"
            + table(["figure", *CORNERS], rows))


def wiring_section():
    """The drawn core's tank series resistance and current density, from layout/ilfd.py's geometry."""
    sys.path.insert(0, str(ROOT / "layout"))
    import wiring
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "ilfd.py"), "wiring"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or "| net |" not in done.stdout:
        raise SystemExit(f"error: layout/ilfd.py wiring failed:\n{done.stderr}")
    return ("Computed by `layout/ilfd.py wiring` (`make wiring`) from the drawn geometry, with the sheet and "
            "cut resistances of the SKY130 Magic technology description (extract section) and the current "
            "limits of the SKY130 high-density standard cell library's technology LEF (layer sections, at 90 C; "
            "a cut's rms current is held to its DC limit, since the LEF gives none). Extraction is "
            "capacitance-only, so the series resistance goes into the coil's model (`RWA` and `RWB` in "
            "`cells/ilfd_coil.spice`, half of the worst code each). The tank's rms currents are for "
            f"{wiring.SWING_V:.2f} V peak a side at {wiring.OUTPUT_HZ / 1e9:.1f} GHz at the code that loads each "
            f"piece most; ct, vdd and vss carry {wiring.SUPPLY_MA:.1f} mA DC.\n\n" + done.stdout.strip())


def controller_line(run):
    return ("Logic bench: {cases} self-checking cases with {failures} failures, {flagged} of the 100 and 150 MHz "
            "references flagged, {unknown} unknown output bits of {checked} checked after reset.").format(
        cases=run.value("logic", "tt", "cases"), failures=run.value("logic", "tt", "failures"),
        flagged=run.value("logic", "tt", "unreachable_flagged"), unknown=run.value("logic", "tt", "reset_unknown_bits"),
        checked=run.value("logic", "tt", "reset_checked_bits"))


def flow_table(run):
    def flow(name, digits):
        return run.number("flow", "tt", name, digits)

    rows = [
        ["reference and fb clocks timed (MHz), clk_logic the reference divided by 4",
         f"{flow('ref_clock_mhz', 1)}, {flow('fb_clock_mhz', 1)}", "at least 135, 160"],
        ["timing derate, early and late (%)", flow("derate_pct", 1), "at least 5"],
        ["setup and hold slack at the slow corner, ss 100 C 1.60 V (ns)",
         f"{flow('setup_slack_slow_ns', 3)}, {flow('hold_slack_slow_ns', 3)}", "at least 0"],
        ["setup and hold slack at the fast corner, ff -40 C 1.95 V (ns)",
         f"{flow('setup_slack_fast_ns', 3)}, {flow('hold_slack_fast_ns', 3)}", "at least 0"],
        ["routing and antenna violations", f"{flow('route_violations', 0)}, {flow('antenna_violations', 0)}", "0"],
        ["standard-cell area, without fill and tap cells (um2)", flow("area_um2", 0), ""],
        ["cells, without fill and tap cells", flow("cells", 0), ""],
        ["power at tt 25 C 1.80 V with a 125 MHz reference, default activity (mW)", flow("power_125_mw", 2), ""],
    ]
    return ("The controller through the stock OpenROAD flow on sky130hd (`flow` bench), routed, with parasitics "
            "from the flow's own extraction.\n\n" + table(["figure", "value", "limit"], rows))


# RANDOM JITTER

JITTER_LINE = re.compile(r"^(.+?)\s{2,}(\d+\.\d+) ps$")
JITTER_SOURCES = (("vco_white", "VCO devices, white (pair, tail, coil, bank, varactor and its bias network)"),
                  ("vco_flicker", "VCO devices, flicker"),
                  ("bias", "bias (through the VCO's tail mirror and the pump's reference)"),
                  ("pump", "pump current during the reset pulse"),
                  ("r1", "filter R1"), ("r3", "filter R3"),
                  ("ilfd", "ILFD (its phase against the VCO's, and its pull on the VCO)"),
                  ("dcc", "DCC, at the least ILFD swing of the three references"),
                  ("buffer", "output buffer, at the same swing"))


def jitter_lines(run):
    """(line, ps) of every line the jitter bench logged, largest first."""
    path = run.spec / "jitter" / "tt" / "command.log"
    if not path.exists():
        return []
    found = [JITTER_LINE.match(line.strip()) for line in path.read_text(errors="replace").splitlines()]
    return [(match.group(1), float(match.group(2))) for match in found if match]


def jitter_section(run, name):
    number = lambda figure, digits=3: run.number("jitter", "tt", figure, digits)  # noqa: E731
    rows = [[label, number(f"rj_{key}_ps")] for key, label in JITTER_SOURCES]
    rows.append(["total, 10 kHz to 50 MHz at clk2g", number("rj_ps")])
    largest = ", ".join(f"{line} {ps:.3f}" for line, ps in jitter_lines(run)[:6])
    dcc = ", ".join(f"{number(f'rj_dcc_at_{tag}_ps')} ps at {label} MHz"
                    for tag, label in (("1225", "122.5"), ("1250", "125"), ("1275", "127.5")))
    return (f"The jitter bench estimates the random jitter at clk2g at tt in {name}, from simulated "
            "sensitivities and device noise (ngspice has no periodic noise analysis and its devices are silent "
            "in a transient). The VCO's phase response comes from 20 kicks of 10 fC a node (vco_p, vco_n, the "
            "tail and ilfd_p) into the oscillating VCO with its real loads, against an unkicked copy in the same "
            "transient; the device noise from `.noise` with those nodes held at their voltages at 24 phases of the "
            "ILFD's cycle, every device's generator weighted by the phase response of the nodes it reaches. The "
            "pump, the filter, the varactors' gate bias and the DCC and buffer each have their own `.noise` run, "
            "and the loop model fitted at tt shapes each line. The reference is taken as noiseless.\n\n"
            + table(["source", "rms jitter at clk2g (ps), estimate"], rows)
            + f"\n\nThe lines are shaped by the loop that small noise sees. Within 20 ps of lock the pump's charge "
            f"a cycle rises as {number('icp_near_lock_ua', 1)} uA times the error, against its "
            f"{run.number('model', 'tt', 'icp_ua', 1)} uA of current, so that loop is "
            f"{number('bw_near_lock_mhz', 2)} MHz wide with {number('pm_near_lock_deg', 1)} degrees of margin. "
            f"Shaped by the linear loop of the average current the total is {number('rj_linear_loop_ps')} ps. "
            f"The largest single lines (ps): {largest}. The free-running VCO's phase noise from its own devices is "
            f"{number('vco_pn_1mhz_dbc', 1)} dBc/Hz at 1 MHz from 4.0 GHz, mostly the tail current's low-frequency "
            "noise turned into frequency through the mean of the tail's phase response. The DCC's share is "
            f"{dcc}, at the ILFD's swing and slope in each reference's band. A second method injects seeded "
            "`trrandom` currents, sized from `.noise` of the tank at its common mode, into both tank nodes of the "
            "free-running oscillator and grows the timing error over 1 to 16 cycles. It runs outside CI "
            "(`make jitter-random`, which also halves the kick at vco_p to show the response is linear); in the "
            "clean-clone CI run of c140338 its phase diffusion differed from the one the phase responses give by "
            "0.83 dB, and the half kick gave 0.5001 of the phase step. A 125 MHz crystal "
            "reference of -120 dBc/Hz at 1 kHz, -140 at 10 kHz, -150 at 100 kHz and -155 from 1 MHz, multiplied "
            f"by 16 and low-passed by the loop, would add {number('rj_crystal_ps')} ps rms (in quadrature). The "
            "edge noise of the PFD and the dividers is not estimated.")


# RUN STATEMENT

def corner_words():
    with open(ROOT / "signoff" / "escort.limits.toml", "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    words = []
    for corner in corners:
        passives = f", res and cap {corner['res']}" if "res" in corner else ""
        words.append(f"{corner['name']} ({corner['vdd']:.2f} V, {corner['temp']:g} C{passives})")
    return ", ".join(words[:-1]) + " and " + words[-1]


def source_paragraph(name, schematic_name):
    return (f"Every figure here comes from {name} (`.ci/run`, which runs `signoff run` on `signoff/escort.toml` "
            f"and `signoff/escort_ilfd.toml`, whole), called the CI run below, at the specification's three "
            f"corners: {corner_words()}. The exceptions name their own runs: the crossing corners and the "
            f"sections on runs outside CI, the extraction table, which sets {schematic_name} beside the CI run, "
            f"the block power (`make power`), the capture and hold range (`make capture`, the model with the "
            f"controller) and the area of the blocks not yet drawn, which is estimated from their netlists.")


# PINS AND REGISTERS

def interface_section():
    ports = interface.ports(interface.RTL.read_text())
    parameters = dict(re.findall(r"parameter logic[^=]*?(\w+) = ([^,)\s]+)", interface.RTL.read_text()))
    return ("## Pins\n\nThe analog blocks sit in `escort_top` (`cells/escort_top.spice`), whose pins are listed "
            "below in netlist order. Every logic pin is CMOS at vdd.\n\n" + interface.pin_table()
            + f"\n\nThe controller `escort_ctrl` (`rtl/escort_ctrl.sv`) has {len(ports)} ports and drives the "
            "analog pins of the same names.\n\n" + interface.port_table()
            + "\n\n## Registers\n\nThe register port is synchronous to clk_logic. Reset values are read from the "
            "RTL in Icarus with rst_n low and the parameters at their defaults "
            + ", ".join(f"`{name} = {value}`" for name, value in parameters.items())
            + "; the coldstart bench sets `RUN_WIDTH_RESET` to each corner's measured run width. Unlisted "
            "addresses read 0.\n\n" + interface.register_table())


# CAPTURE AND HOLD

def named(path, run, name):
    """name when path lies inside run's folder, else the path itself."""
    try:
        Path(path).resolve().relative_to(Path(run).resolve())
        return name
    except ValueError:
        return f"`{path}`"


FAILURE_WORDS = {"fail_reach": "the kept band beyond reach (fail_reach)",
                 "fail_fb": "fb missing in a band count (fail_fb)",
                 "fail_ilfd": "no quiet ILFD code (fail_ilfd)", "none": "no failure flag"}


def hold_cells(hold, end_label):
    pump = "not left" if hold["pump_range_left_at"] is None else \
        f"{hold['pump_range_left_at_c']:g} C ({100 * hold['pump_range_left_at']:.0f} %)"
    lost = f"held to {end_label} (vctl {hold['vctl_last_v']:.3f} V)" if hold["lost_at"] is None else \
        f"{hold['lost_at_c']:g} C ({100 * hold['lost_at']:.0f} %)"
    return [f"{hold['vco_band']}, {hold['ilfd_band']}, {hold['vctl_start_v']:.3f} V", pump, lost]


def past_curve(capture, grid=(0.30, 1.40)):
    """Words for where lost lock left vctl, when every lost run left it beyond the fitted curve."""
    lost = [hold for hold in capture["hold"] + capture.get("hold_temperature", []) if hold["lost_at"] is not None]
    if lost and all(not grid[0] <= hold["vctl_last_v"] <= grid[1] for hold in lost):
        return ", and in every run that lost lock here vctl had run past the end of the fitted curve"
    return ""


def capture_section(capture, run_folder, name):
    source = named(capture["run"], run_folder, name)
    if source.startswith("`") and capture.get("run_name"):
        source = capture["run_name"]

    def edge(corner, side):
        found = capture["capture"][corner][side]
        if found is None:
            return "none within the scan"
        return f"{found['f_ref_mhz']:.3f} (band {found['vco_band']}, {found['vctl_v']:.3f} V)"

    def beyond(corner, side):
        found = capture["capture"][corner][side]
        if found is None:
            return "not reached"
        if found["cal_fail"]:
            outcome = "cal_fail, " + " and ".join(FAILURE_WORDS.get(flag, flag) for flag in found["failure"])
        else:
            outcome = "no lock within 60 us"
        return f"{found['f_ref_mhz']:.3f}, {outcome}"

    rows = [
        per_corner("lowest reference acquired (MHz), its VCO band and locked vctl", lambda c: edge(c, "low")),
        per_corner("next reference tried below it (MHz), and what the controller did", lambda c: beyond(c, "below")),
        per_corner("highest reference acquired (MHz), its VCO band and locked vctl", lambda c: edge(c, "high")),
        per_corner("next reference tried above it (MHz), and what the controller did", lambda c: beyond(c, "above")),
    ]
    temperatures = capture["temperatures_c"]
    low, high = capture["pump_range_v"]
    columns = ["VCO band, ILFD code and vctl at calibration", f"vctl leaves {low:g} to {high:g} V at", "lock lost at"]
    corner_rows = [[f"{hold['start']} ({temperatures[hold['start']]:g} C) to {hold['end']} "
                    f"({temperatures[hold['end']]:g} C)", *hold_cells(hold, f"{hold['end']}'s curves")]
                   for hold in capture["hold"]]
    text = ("### Capture and hold range (model, with the controller)\n\n"
            f"`doc/capture.py` (`make capture`) runs the controller in Icarus around the plant fitted at each corner "
            f"by the `coldstart` bench of {source}, from its `fit.json`, as that bench runs its cold starts. Its 16 "
            "bands are the band table at vmid with the shape of the band measured over vctl, so the curves stop at "
            "the fit's grid, 0.30 to 1.40 V. A reference is acquired when the cold start ends locked without "
            f"cal_fail. References were tried every {capture['scan_step_mhz']:g} MHz out from 125 MHz, and each "
            f"edge was bisected to {capture['resolution_mhz']:g} MHz; a reference acquired again past the first "
            "miss would not be seen.\n\n" + table(["figure", *CORNERS], rows)
            + f"\n\nFor the hold range each run calibrates at 125 MHz on one fit and then moves the plant's tuning "
            f"curves and ILFD windows to another's in {capture['drift_steps']} equal steps, "
            f"{capture['drift_step_us']:g} us apart, with recal_enable low. Lock is lost when lol rises or locked "
            f"falls{past_curve(capture)}. The degrees are read as "
            f"linear between the two fits' temperatures. The pump is specified from {low:g} to {high:g} V; the "
            "model's pump keeps its measured current to 1.40 V, so lock holds a little past that range.\n\n"
            "Between corners the fits also differ in process, supply and passives (the MIMs by 11.5 % each way), "
            "so the table below holds the whole corner-to-corner shift and much overstates the drift per degree.\n\n"
            + table(["calibrated at, moved toward", *columns], corner_rows))
    if capture.get("hold_temperature"):
        same = {True: ", on netlists identical to the CI run's", False: ", on netlists that differ from the CI "
                "run's", None: ""}[capture.get("temperature_netlists_match")]
        rows = [[f"tt, 27 C to {hold['end_temp_c']:g} C", f"{hold['shift_mhz'][0]:g} to {hold['shift_mhz'][1]:g}",
                 *hold_cells(hold, f"{hold['end_temp_c']:g} C")] for hold in capture["hold_temperature"]]
        text += ("\n\nFor temperature alone the tt fit's bands are moved by the shift of each band that the `vco` "
                 f"bench measures at tt process between 27 C ({name}) and the other temperature (`signoff sim "
                 f"signoff/escort.toml vco --corner tt --at temp=-40,125` outside CI{same}, VCO schematic with the "
                 "extracted ILFD core), at vctl 0.45, 0.85 and 1.25 V and carried flat beyond them. The ILFD "
                 "windows keep their tt values, because the ILFD was not run at those temperatures at tt process.\n\n"
                 + table(["calibrated at, moved toward", "band shift over vctl and bands (MHz)", *columns], rows))
    return text + "\n\n" + HELD_ACROSS_TEMPERATURE


# The codes calibration keeps at one end of the temperature range, run on transistors at the other end
# at the ss and ff processes; these runs are outside CI and their figures are written here as they read.
HELD_ACROSS_TEMPERATURE = (
    "At the ss and ff processes the codes that calibration keeps at one end of the temperature range were run "
    "on transistors at the other end (`signoff sim` outside CI, schematics with the extracted ILFD core). At ss "
    "and 1.71 V the controller keeps VCO band 4 and ILFD code 5 at 125 C and 125 MHz (the `coldstart` bench of "
    "the clean-clone CI run of 9615f32). At -40 C band 4 spans 3.936 to 4.059 GHz over the pump's 0.45 to "
    "1.25 V (the `vco` bench's band deck on the netlists of 9615f32, run for 60 ns in place of 7 and read over "
    "its last 10 ns), and the `ilfd` bench at slow and cold (`crossings/escort.toml`, on the cells of 7961aa2) "
    "finds codes 2 to 7 slip-free at 4.0 GHz, so that calibration still holds at -40 C. At ff and 1.89 V, on "
    "the cells of 7961aa2, the `coldstart` bench keeps VCO band 9 and ILFD code 13 at -40 C and 125 MHz. At "
    "125 C band 9 still reaches 4.0 GHz, at 0.71 V (`ilfd` bench at `fast_high_supply_hot`), but the ILFD's "
    "slip-free codes at 4.0 GHz are 5 to 12, and code 13 slips there at 3250 slips a microsecond; at 85 C "
    "they are 4 to 13 (`--at temp=85`). So a calibration at ff and -40 C holds to 85 C but not to 125 C, "
    "where the slips take the loop out of lock. From there the controller waits for quiet cycles on the same "
    "codes and then flags fail_ilfd with `recal_enable` low, or searches the bands again with it set (its "
    "LOCKED state, read in the RTL, not run). "
    "Calibrated at 125 C (`coldstart` bench with `--at temp=125`) the controller keeps band 10 and ILFD code "
    "9. At -40 C every ILFD code is slip-free at 4.0 GHz (`ilfd` bench at ff), but band 10 spans 3.907 to "
    "3.999 GHz over 0.45 to 1.25 V (`vco` bench at ff), so 4.0 GHz lies just past the pump's specified "
    "range; the model's pump, which keeps its current to 1.40 V, would hold it, and no transistor run of the "
    "pump there was made. The code that the trim keeps at ff and -40 C sits near the top of a slip-free run "
    "that fills the bank (`coldstart_window_at_reach`), which is what the heat takes away.")


# POWER

BENCH_POWER = {
    "bias": ("hold", "bias_power_mw", ""),
    "vco": ("vco", "power_mw", ""),
    "ilfd": ("ilfd", "power_mw", ""),
    "dcc": ("dcc", "power_mw", ", with the buffer"),
    "dividers": ("divider", "div_power_mw", ", all three at 2 GHz in"),
}


def milliwatts(value):
    """Three decimals, with a rounding residue under half a uW written as 0."""
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


def power_section(power, run, name):
    blocks = dict(power["power_mw"])
    loads = blocks.pop("controller input loads")
    dividers = [block for block in blocks if block.startswith("div_")]
    rows, merged = [], {}
    for block, value in blocks.items():
        key = "dividers" if block in dividers else block
        merged[key] = merged.get(key, 0.0) + value
    for block, value in merged.items():
        bench = BENCH_POWER.get(block)
        if bench is None:
            beside = "no bench prints it"
        else:
            figure = run.value(bench[0], "tt", bench[1])
            beside = "not printed" if figure is None else f"{float(figure):.2f} (`{bench[0]}`{bench[2]})"
        label = f"dividers ({', '.join(dividers)})" if block == "dividers" else block
        rows.append([label, milliwatts(value), beside])
    rows.append(["controller input loads on win, win_narrow and fb", milliwatts(loads), ""])
    whole = run.value("loop", "tt", "power_mw")
    total = power["sum_mw"]
    rows.append(["sum", f"{total:.3f}", ""])
    netlists = power["run"]
    preset = power["preset"]

    # blocks that a bench also prints, in the loop and on their own
    printed = {key: run.value(BENCH_POWER[key][0], "tt", BENCH_POWER[key][1]) for key in merged if key in BENCH_POWER}
    covered = [key for key, value in printed.items() if value is not None]
    alone = sum(float(printed[key]) for key in covered)
    in_loop = sum(merged[key] for key in covered)
    if power.get("run_power_mw") is None:
        comparison = f"The loop bench's `power_mw` of {netlists} was not printed, so the sum is not checked against it."
    else:
        difference = total - power["run_power_mw"]
        share = 100 * abs(difference) / power["run_power_mw"]
        comparison = (f"The blocks add up to {total:.3f} mW against the {power['run_power_mw']:.3f} mW of that run's "
                      f"whole loop (`loop.power_mw`), {abs(difference):.3f} mW ({share:.3f} %) "
                      f"{'less' if difference < 0 else 'more'}, so the split run repeats its operating point.")
    if whole is not None and netlists != name:
        comparison += f" In {name} the whole loop draws {float(whole):.3f} mW (row `power`)."
    flow = run.value("flow", "tt", "power_125_mw")
    return ("## Power by block\n\n"
            "`doc/power.py` (`make power`, outside CI) runs the loop bench's whole transistor loop at tt once more "
            f"with every block of `escort_top` on its own supply source: the header and netlists of the `loop` "
            f"bench of {netlists} at tt, its preset (VCO band {preset['vco_band']}, ILFD code {preset['ilfd_band']}, "
            f"vctl {preset['vctl_v']:.4f} V) and its {power['cycles_closed']} closed reference cycles, each supply "
            f"averaged over the last {power['cycles_averaged']} as the bench's `power_mw` is (lock error "
            f"{power['lock_err_ps']:.1f} ps there). Schematics, with the extracted ILFD core. The block benches' "
            f"own figures of {name} are set beside them; each runs its block alone at its own operating point. "
            "The bias row includes the reference currents that the bias sends to the pump and the VCO.\n\n"
            + table(["block", "in the locked loop (mW)", "block bench at tt (mW)"], rows)
            + f"\n\n{comparison} The blocks that a bench also prints ({', '.join(covered)}) draw {in_loop:.2f} mW in "
            f"the loop against {alone:.2f} mW on their own benches, and the pfd, cp and lpf, which no bench prints, "
            f"draw {sum(merged.get(key, 0.0) for key in ('pfd', 'cp', 'lpf')):.2f} mW. The controller is not in the "
            f"transistor deck; the flow puts it at {'not printed' if flow is None else f'{float(flow):.2f}'} mW at tt "
            "with a 125 MHz reference and its default activity (`flow` bench).")


# AREA

def netlist_statement(run_folder, name):
    """Whether cells/*.spice are the netlists the CI run read, from its report's input hashes."""
    inputs = json.loads((Path(run_folder) / "report.json").read_text()).get("inputs", {})
    changed = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        key = f"cells/{path.name}"
        if key in inputs and hashlib.sha256(path.read_bytes()).hexdigest() != inputs[key]:
            changed.append(key)
    if changed:
        return f"the working tree's netlists, of which {', '.join(changed)} differ from those of {name}"
    return f"the netlists of {name}"


def area_section(run_folder, drawn_folder, name):
    drawn = area.drawn_ilfd_area(drawn_folder)
    rows = area.block_rows(drawn_area=drawn, flow_area=area.flow_area(run_folder), die=area.flow_die_um(run_folder))
    total = sum(row.area_um2 for row in rows)
    cells = sum(row.area_um2 for row in rows if not row.block.endswith("_coil"))
    words = {"drawn": "drawn", "flow": "from the flow", "estimated": "estimated"}
    body = table(["block", "area (um2)", "source", "how"],
                 [[row.block, f"{row.area_um2:.0f}", words[row.source], row.how] for row in rows]
                 + [["total", f"{total:.0f}", "", f"{cells:.0f} um2 without the two coils"]])
    check = area.ilfd_check()
    return ("## Area\n\n"
            f"The ILFD core is drawn (`ilfd.area_um2` of `escort_ilfd` in {name}) and the controller's "
            "standard-cell area comes from the stock OpenROAD flow (`flow` bench of the same run). Every other "
            f"block is estimated by `doc/area.py` from {netlist_statement(run_folder, name)}: a MOSFET counts its "
            "gate (w times l) and its drain and source areas, a MIM and a resistor their w times l, each times its "
            f"multiplier, and the sum takes a layout factor of {area.MIM_FACTOR} on MIMs (plate spacing and straps) "
            f"and {area.DEVICE_FACTOR:g} on transistors and resistors (guard rings, taps and local wiring). The "
            f"same rule on the ILFD core's own schematic gives {check:.0f} um2, against {drawn:.0f} um2 drawn, "
            "because its tank trunks and mirrored floor plan take most of the core, so the VCO, an LC tank laid "
            "out the same way, takes the drawn core's ratio instead. Coils count their square outline, without a "
            "keep-out ring; the wiring between blocks and the pads are left out.\n\n" + body)


# PLOTS

def last_commit(path):
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SystemExit(f"error: git gives no commit for {path}")
    return done.stdout.strip()


def layout_words():
    """Which layout the committed plot shows, from the commits that last changed it and layout/."""
    plot, layout = last_commit("doc/ilfd_layout.png"), last_commit("layout")
    newer = subprocess.run(["git", "merge-base", "--is-ancestor", layout, plot], cwd=ROOT).returncode == 0
    if not newer:
        return (f"Drawn by `doc/layout_plot.py` at {plot}, before the last change to `layout/` ({layout}), so it may "
                "not show the present core,")
    when = "in the same commit" if plot == layout else f"at {plot}"
    return f"`build/gds/ilfd.gds` from `layout/` as last changed in {layout}, drawn {when} by `doc/layout_plot.py`"


def plots_section(name):
    return ("## Plots\n\n"
            f"Every plot is drawn by `doc/plots.py` from {name}, ngspice-45 with sky130A, except the layout.\n\n"
            "- VCO tuning. Every band at vctl 0.45, 0.85 and 1.25 V at each corner (points), VCO schematic loaded by "
            "the extracted ILFD core (`vco` bench), with the `coldstart` bench's fitted curves (model, lines). The "
            "shaded band is 3.92 to 4.08 GHz, and the grey span the pump's 0.45 to 1.25 V.\n\n"
            "  ![VCO bands](vco_bands.png)\n\n"
            + "- Lock transient at tt, ss and ff. Whole transistor loop, schematics with the extracted ILFD core "
            "(`loop` bench): the phase error at each reference edge after the pump is enabled, beside the model "
            "fitted at the same corner from the same preset, and vctl's mean and range over each reference cycle."
            "\n\n" + "".join(f"  ![Lock transient at {corner}](lock_{corner}.png)\n\n" for corner in CORNERS)
            + "- Phase noise at clk2g by source at tt, an estimate from the jitter bench (`doc/phase_noise.py`): "
            "each line shaped by the loop fitted at tt, the seven largest apart and the rest summed, and the total. "
            "The shaded span is the 10 kHz to 50 MHz of the jitter row.\n\n"
            "  ![Phase noise by source](phase_noise.png)\n\n"
            f"- ILFD core layout. {layout_words()} with the kit's KLayout colours: "
            "the 16 um tank trunks down both sides with the tap lines outside them, the "
            "coil pins at their top, the top source, the cross-coupled pair, the two fixed-MIM rows, the four bank "
            "bits from bit 3 down, the injection devices in their deep n-well on the axis with the coupling "
            "capacitors and gate resistors on either side, and the vlow divider.\n\n"
            "  ![ILFD core layout](ilfd_layout.png)")


def replace_part(text, part, run_name, body):
    head = START.format(part=part, run="").split(" from ")[0]
    start, end = text.find(head), text.find(END.format(part=part))
    if start < 0 or end < 0:
        raise SystemExit(f"error: doc/datasheet.md has no markers for its {part}")
    marker = START.format(part=part, run=run_name)
    return text[:start] + marker + "\n\n" + body + "\n\n" + text[end:]


def load(path, command):
    if not path.exists():
        raise SystemExit(f"error: {path} is missing; run {command}")
    return json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("run")
    parser.add_argument("name")
    parser.add_argument("--drawn", required=True)
    parser.add_argument("--schematic", nargs=2, metavar=("FOLDER", "NAME"))
    parser.add_argument("--extracted", nargs=2, metavar=("FOLDER", "NAME"))
    parser.add_argument("--single", nargs=2, metavar=("FOLDER", "NAME"))
    args = parser.parse_args()
    run = Run(args.run)
    name = args.name
    tables = [
        "### Loop, model fitted at each corner (model)\n\n" + model_table(run),
        "### Cold start by phase (model, with the controller)\n\n" + split_section(run),
        capture_section(load(CAPTURE, "make capture"), args.run, name),
        "### Loop on transistors (schematic, with the extracted ILFD core)\n\n" + loop_table(run) + "\n\n"
        + spur_paragraph(run),
        "### Blocks (the ILFD core extracted, the other blocks schematic)\n\n" + block_table(run),
        "### Drawn ILFD core (extracted), on its own configuration\n\n"
        + drawn_table(Run(args.drawn), *((Run(args.single[0]), args.single[1]) if args.single else ())),
    ]
    schematic_name = "no schematic run"
    if args.schematic:
        schematic_name = args.schematic[1]
        extracted, extracted_name = (Run(args.extracted[0]), args.extracted[1]) if args.extracted else (run, name)
        tables.append("### The rows the extraction moves: schematic and extracted ILFD core\n\n"
                      + extraction_table(extracted, Run(args.schematic[0]), args.schematic[1], extracted_name))
    tables.append("### Drawn ILFD core: tank wiring resistance and current density\n\n" + wiring_section())
    tables.append("### Random jitter by source at tt (estimate)\n\n" + jitter_section(run, name))
    tables.append("### Controller\n\n" + controller_line(run) + "\n\n" + flow_table(run))

    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    text = replace_part(text, "source", name, source_paragraph(name, schematic_name))
    text = replace_part(text, "interface", "rtl/escort_ctrl.sv and cells/escort_top.spice", interface_section())
    text = replace_part(text, "tables", f"the bench outputs of {name}", "\n\n".join(tables))
    text = replace_part(text, "budget", name, "\n\n".join([
        power_section(load(POWER, "make power"), run, name), area_section(args.run, args.drawn, name),
        plots_section(name)]))
    path.write_text(text)
    print(f"wrote {path} from {run.spec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
