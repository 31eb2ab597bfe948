#!/usr/bin/env python3
"""Write the datasheet's tables from the bench outputs of one signoff run.

    python doc/datasheet.py RUN_FOLDER "RUN NAME" [--drawn DRAWN_FOLDER]
                            [--schematic SCHEMATIC_FOLDER "SCHEMATIC RUN NAME"]
                            [--extracted EXTRACTED_FOLDER "EXTRACTED RUN NAME"]

RUN_FOLDER is the configuration's folder of a `signoff run` (build/signoff/escort), whose
spec/BENCH/CORNER folders hold each bench's printed figures. DRAWN_FOLDER is the drawn ILFD
core's folder of the same run (build/signoff/escort_ilfd): its report gives the core's area,
wiring capacitance and DRC and LVS, its ilfd bench the lock range on that block alone.
SCHEMATIC_FOLDER is a run of the models configuration's ilfd and vco benches with the ILFD core
as its schematic (make ilfd-schematic), whose ILFD and VCO figures are set beside the extracted
ones: those of RUN_FOLDER, or of EXTRACTED_FOLDER, a run of the same commit as the schematic run.
The tables go between the markers in doc/datasheet.md; the text around them is kept. A figure a
bench did not print is written as "not printed".
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
START = "<!-- tables: written by doc/datasheet.py from the bench outputs of {run} -->"
END = "<!-- end of tables -->"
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
        per_corner("bandwidth at 122.5, 125 and 127.5 MHz (MHz)", lambda c: run.series("model", c, "bw_mhz", 2),
                   "0.85 to 2.6"),
        per_corner("phase margin at the same references (deg)", lambda c: run.series("model", c, "pm_deg", 1),
                   "at least 50"),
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
        per_corner("feedback periods not 32 VCO cycles, ten cycles each side of lock",
                   lambda c: run.number("cycles", c, "count_errors", 0), "cycles"),
        per_corner("correction sign, worse of both sides", lambda c: run.number("cycles", c, "correction_sign", 0),
                   "cycles"),
        per_corner("settling run with behavioural VCO and dividers, last 16 cycles (ps)",
                   lambda c: run.number("settle", c, "lock_err_ps", 1), "settle"),
        per_corner("start error of that run (ps)", lambda c: run.number("settle", c, "start_err_ps", 1), "settle"),
    ]
    return table(["figure", *CORNERS, "bench"], rows)


def lock_range_text(run, c, suffix=""):
    """ILFD lock range, written "at least" with the ends that are the search's bound named."""
    values, bounds = [], []
    for side in ("low", "high"):
        value = run.value("ilfd", c, f"lock_{side}{suffix}_ghz")
        if value is None:
            return "not printed"
        values.append(f"{float(value):.3f}")
        if run.value("ilfd", c, f"lock_{side}{suffix}_edge") != "1":
            bounds.append(side)
    text = " to ".join(values)
    if not bounds:
        return text
    ends = "both ends are" if len(bounds) == 2 else f"the {bounds[0]} end is"
    return f"at least {text} ({ends} the search's bound)"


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
        [ILFD, *per_corner("injection devices' DC Vgs (V)", lambda c: run.number("ilfd", c, "inj_vgs_v", 3))],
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


def drawn_table(drawn):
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
            per_corner("slip-free input range with the tank device alone, the tap device's gate at vinj without "
                       "drive, 0.1 GHz steps (GHz)", lambda c: lock_range_text(drawn, c, "_a"), ""),
            per_corner("the same with the tap device alone, the tank device's gate at vinj without drive (GHz)",
                       lambda c: lock_range_text(drawn, c, "_b"), ""),
            per_corner("swing at 4.0 GHz with the tank device alone and with the tap device alone (V)",
                       lambda c: drawn.numbers("ilfd", c, ["swing_a_v", "swing_b_v"], 3, ", "), ""),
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


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("run")
    parser.add_argument("name")
    parser.add_argument("--drawn")
    parser.add_argument("--schematic", nargs=2, metavar=("FOLDER", "NAME"))
    parser.add_argument("--extracted", nargs=2, metavar=("FOLDER", "NAME"))
    args = parser.parse_args()
    run = Run(args.run)
    name = args.name
    parts = [
        START.format(run=name),
        "### Loop, model fitted at each corner (model)\n\n" + model_table(run),
        "### Loop on transistors (schematic, with the extracted ILFD core)\n\n" + loop_table(run),
        "### Blocks (the ILFD core extracted, the other blocks schematic)\n\n" + block_table(run),
    ]
    if args.drawn:
        parts.append("### Drawn ILFD core (extracted), on its own configuration\n\n" + drawn_table(Run(args.drawn)))
    if args.schematic:
        extracted, extracted_name = (Run(args.extracted[0]), args.extracted[1]) if args.extracted else (run, name)
        parts.append("### The rows the extraction moves: schematic and extracted ILFD core\n\n"
                     + extraction_table(extracted, Run(args.schematic[0]), args.schematic[1], extracted_name))
    parts.append("### Drawn ILFD core: tank wiring resistance and current density\n\n" + wiring_section())
    parts += ["### Controller\n\n" + controller_line(run) + "\n\n" + flow_table(run), END]
    blocks = "\n\n".join(parts)
    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    start = text.find(START.split("{run}")[0])
    end = text.find(END)
    if start < 0 or end < 0:
        raise SystemExit(f"error: {path} has no table markers")
    path.write_text(text[:start] + blocks + text[end + len(END):])
    print(f"wrote the tables of {path} from {run.spec}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
