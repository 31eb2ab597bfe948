import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "escort_ctrl.sv"
TOPLEVEL = "escort_ctrl"
TIMESCALE = ("1ns", "1ps")
LIMIT_US = 60.0
STOP_MARGIN = 10e6                                  # a stopping code's window ends this far below the lock
RUN, RUN_OPEN, MISS_COUNT = 0x9, 0xA, 0xD            # register addresses
QUIET = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}   # one thread a simulation
PHASES = (("start_us", "SEARCH"), ("band_us", "CLOSE"), ("trim_us", "CENTRE"), ("lock_wait_us", "LOCKED"))


def state_names(rtl=RTL):
    """The sequencer's state names in the order of their encoding, from the RTL's enum."""
    match = re.search(r"typedef enum logic \[\d+:0\] \{([^}]*)\} state_t;", Path(rtl).read_text())
    if not match:
        raise ValueError(f"no state_t enum in {rtl}")
    return [name.strip() for name in match.group(1).split(",")]


def split(states, released, names=None):
    """Cold start in us from release: START, band search, the trim from the loop's closing, and the
    wait for lock from CENTRE, each ended by the first entry into the next phase's state.

    states holds (time in us, reference cycle, state) at each change of state. A phase that did
    not end is None, and so is every phase after it.
    """
    names = names or state_names()
    entered = {}
    for time, _, state in states:
        if state is not None and time >= released:
            entered.setdefault(names[state], time)
    figures, begin = {}, released
    for figure, end_state in PHASES:
        end = entered.get(end_state) if begin is not None else None
        figures[figure] = None if end is None else end - begin
        begin = end
    return figures


def trials(history, states, names=None):
    """The trim's trials in order as [code, clean]: every code other than the start code that the ILFD
    held with the loop closed, from the first CLEAR to CENTRE, a trial that ended in a hold being one
    that slipped or stopped.

    history holds the harness's rows (cycle, vco_band, ilfd_band, cp_en, lpf_hold, ...).
    """
    names = names or state_names()
    cycles = {}
    for _, cycle, state in states:
        if state is not None:
            cycles.setdefault(names[state], cycle)
    if "CLEAR" not in cycles:
        return []
    end = cycles.get("CENTRE", history[-1][0] + 1 if history else 0)
    rows = [row for row in history if cycles["CLEAR"] <= row[0] < end]
    if not rows:
        return []
    start_code = rows[0][2]
    found = []
    held = None
    for row in rows:
        code, closed = row[2], row[3] and not row[4]
        if closed and code != held:
            if code != start_code:
                found.append([code, True])
            held = code
        elif not closed:
            if held is not None and found and found[-1][0] == held:
                found[-1][1] = False
            held = None
    return found


def build(folder, parameters=None):
    """Compile the controller for Icarus into folder/sim_build; return the runner.

    parameters may set OFFSET_RESET and RUN_WIDTH_RESET from the bank benches.
    """
    from cocotb_tools.runner import get_runner

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_args=["-g2012"], timescale=TIMESCALE,
                 parameters=parameters or {}, build_dir=Path(folder) / "sim_build", always=True,
                 log_file=Path(folder) / "build.log")
    return runner


def cold_start(fit_path, f_ref, folder, runner=None, parameters=None, case="cold_start_run", settings=None):
    """One run of the controller around the plant built from the Fit saved at fit_path.

    case is one of the tests below: cold_start_run (a cold start), single_slip_run (a cold start,
    then one ILFD slip in lock), slow_slip_run (a cold start in which the ILFD slips once every
    settings["slip_every"] reference cycles while it runs on settings["slip_code"]),
    stop_in_trial_run (a cold start in which settings["stop_code"] stops fb from STOP_MARGIN below
    the locked VCO frequency up, as one code past the slip-free run does) or stop_in_lock_run
    (a cold start, then fb stopped in lock). Returns the summary of run_cold_start, with the
    case's own figures added. A runner from build() can be passed to skip the compile.
    """
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder, parameters)
    settings = settings or {}
    label = "_".join([case, f"{f_ref / 1e6:.3f}MHz"] + [f"{name}{value}" for name, value in sorted(settings.items())])
    result = folder / f"{label}.json"
    xml = folder / f"{label}.xml"
    for stale in (result, xml):
        if stale.exists():
            stale.unlink()
    env = dict(QUIET, ESCORT_FIT=str(Path(fit_path).resolve()), ESCORT_F_REF=repr(float(f_ref)),
               ESCORT_RESULT=str(result))
    env.update({f"ESCORT_{name.upper()}": str(int(value)) for name, value in settings.items()})
    runner.test(test_module="model.coldstart", hdl_toplevel=TOPLEVEL, testcase=case,
                build_dir=folder / "sim_build", test_dir=folder, results_xml=str(xml),
                extra_env=env, timescale=TIMESCALE, log_file=folder / f"{label}.log")
    total, failed = get_results(xml)
    if total != 1 or failed or not result.exists():
        raise RuntimeError(f"{label} did not finish (see {xml})")
    return json.loads(result.read_text())


# COCOTB TESTS
# The tests exist only when the runner names a Fit, so modules that import run_cold_start
# for their own cases collect none of these.
try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None and "ESCORT_FIT" in os.environ:
    from cocotb.triggers import Timer

    from model.harness import Harness
    from model.params import Fit

    def fitted_harness(dut):
        return Harness(dut, Fit.load(os.environ["ESCORT_FIT"]), float(os.environ["ESCORT_F_REF"]))

    def save(summary):
        Path(os.environ["ESCORT_RESULT"]).write_text(json.dumps(summary, indent=1))

    @cocotb.test()
    async def cold_start_run(dut):
        harness = fitted_harness(dut)
        save(await run_cold_start(dut, harness))

    async def locked_then(dut, action):
        harness = fitted_harness(dut)
        summary = await run_cold_start(dut, harness)
        if summary["locked"]:
            await Timer(1, "us")
            summary.update(await action(harness))
        save(summary)

    @cocotb.test()
    async def single_slip_run(dut):
        await locked_then(dut, slip_once)

    @cocotb.test()
    async def slow_slip_run(dut):
        harness = fitted_harness(dut)
        harness.plant.slip_slowly(int(os.environ["ESCORT_SLIP_CODE"]), int(os.environ["ESCORT_SLIP_EVERY"]))
        summary = await run_cold_start(dut, harness)
        summary["slips"] = harness.plant.slips
        save(summary)

    @cocotb.test()
    async def stop_in_trial_run(dut):
        harness = fitted_harness(dut)
        code = int(os.environ["ESCORT_STOP_CODE"])
        harness.plant.cut_window(code, harness.plant.fit.divide / harness.plant.period - STOP_MARGIN)
        summary = await run_cold_start(dut, harness)
        summary.update(on_code(harness, code), misses=await harness.read(MISS_COUNT))
        save(summary)

    @cocotb.test()
    async def stop_in_lock_run(dut):
        await locked_then(dut, stop_in_lock)


async def run_cold_start(dut, harness, limit_us=LIMIT_US):
    """Reset, release and wait for locked or cal_fail; the summary the model bench reads.

    run_low, run_high and run_open are the trim's registers at the end: its slip-free run and
    which of its ends the bank or the walk limit cut.
    """
    from cocotb.triggers import Timer

    harness.reset_inputs()
    dut.rst_n.value = 0
    cocotb.start_soon(harness.run())
    await Timer(100, "ns")
    dut.rst_n.value = 1
    released = harness.microseconds()
    while harness.microseconds() < released + limit_us:
        if int(dut.locked.value) or int(dut.cal_fail.value):
            break
        await Timer(32, "ns")
    locked = bool(int(dut.locked.value))
    lock_us = harness.microseconds() - released if locked else None
    summary = {
        "f_ref": 1e12 / harness.period_ps,
        "lock_us": lock_us,
        "locked": locked,
        "cal_fail": bool(int(dut.cal_fail.value)),
        "vco_band": int(dut.vco_band.value),
        "ilfd_band": int(dut.ilfd_band.value),
        "vctl": harness.plant.vctl,
        "flags": harness.flag_count,
    }
    run = await harness.read(RUN)
    summary.update(run_low=run & 15, run_high=run >> 4, run_open=await harness.read(RUN_OPEN))
    summary.update(split(harness.states, released))
    summary["trials"] = trials(harness.history, harness.states)
    return summary


async def slip_once(harness, after_cycles=10, within_us=2):
    """One ILFD slip after_cycles reference cycles from now; the wait for lol, or None."""
    slip_cycle = harness.cycle + after_cycles
    harness.plant.slip_at(harness.plant.t + after_cycles * harness.plant.period)
    lol_us = await harness.wait_for("lol", 1, within_us)
    after = [row for row in harness.history if row[0] >= slip_cycle - 2]
    return {"lol_us": lol_us, "slips": harness.plant.slips, "win": sum(row[5] for row in after),
            "win_narrow": sum(row[6] for row in after)}


async def stop_in_lock(harness, within_us=2):
    """fb stopped in lock from the next reference cycle; the wait for lol, and what the stopped
    cycles showed from their third on."""
    misses = await harness.read(MISS_COUNT)
    stop_cycle = harness.cycle + 1
    harness.plant.fb_cut = True
    lol_us = await harness.wait_for("lol", 1, within_us)
    stopped = [row for row in harness.history if row[0] >= stop_cycle + 2]
    return {"lol_us": lol_us, "locked_after": int(harness.dut.locked.value),
            "misses": (await harness.read(MISS_COUNT) - misses) % 256, "cycles": len(stopped),
            "fb_edges": sum(row[7] for row in stopped), "win": sum(row[5] for row in stopped),
            "win_narrow": sum(row[6] for row in stopped)}


def on_code(harness, code):
    """Closed-loop reference cycles the ILFD spent on code, and the fb edges and flags they held
    from their third on."""
    rows = [row for row in harness.history if row[2] == code and row[3] and not row[4]]
    return {"cycles_on_code": len(rows), "fb_edges": sum(row[7] for row in rows[2:]),
            "win": sum(row[5] for row in rows), "win_narrow": sum(row[6] for row in rows)}
