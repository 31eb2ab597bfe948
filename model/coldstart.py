import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "escort_ctrl.sv"
TOPLEVEL = "escort_ctrl"
TIMESCALE = ("1ns", "1ps")
LIMIT_US = 60.0
QUIET = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}   # one thread a simulation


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


def cold_start(fit_path, f_ref, folder, runner=None, parameters=None):
    """One cold start of the controller around the plant built from the Fit saved at fit_path.

    Returns lock_us (rst_n release to locked, None when it never came), vco_band, ilfd_band,
    cal_fail and locked. A runner from build() can be passed to skip the compile.
    """
    from cocotb_tools.runner import get_results

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder, parameters)
    result = folder / f"cold_start_{f_ref / 1e6:.3f}MHz.json"
    xml = folder / f"cold_start_{f_ref / 1e6:.3f}MHz.xml"
    for stale in (result, xml):
        if stale.exists():
            stale.unlink()
    env = dict(QUIET, ESCORT_FIT=str(Path(fit_path).resolve()), ESCORT_F_REF=repr(float(f_ref)),
               ESCORT_RESULT=str(result))
    runner.test(test_module="model.coldstart", hdl_toplevel=TOPLEVEL, testcase="cold_start_run",
                build_dir=folder / "sim_build", test_dir=folder, results_xml=str(xml),
                extra_env=env, timescale=TIMESCALE, log_file=folder / f"cold_start_{f_ref / 1e6:.3f}MHz.log")
    total, failed = get_results(xml)
    if total != 1 or failed or not result.exists():
        raise RuntimeError(f"cold start at {f_ref / 1e6:.3f} MHz did not finish (see {xml})")
    return json.loads(result.read_text())


# COCOTB TEST
# The test exists only when the runner names a Fit, so modules that import run_cold_start
# for their own cases collect no cold start of their own.
try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None and "ESCORT_FIT" in os.environ:
    from model.harness import Harness
    from model.params import Fit

    @cocotb.test()
    async def cold_start_run(dut):
        fit = Fit.load(os.environ["ESCORT_FIT"])
        harness = Harness(dut, fit, float(os.environ["ESCORT_F_REF"]))
        summary = await run_cold_start(dut, harness)
        Path(os.environ["ESCORT_RESULT"]).write_text(json.dumps(summary, indent=1))


async def run_cold_start(dut, harness, limit_us=LIMIT_US):
    """Reset, release and wait for locked or cal_fail; the summary the model bench reads."""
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
    return {
        "f_ref": 1e12 / harness.period_ps,
        "lock_us": harness.microseconds() - released if locked else None,
        "locked": locked,
        "cal_fail": bool(int(dut.cal_fail.value)),
        "vco_band": int(dut.vco_band.value),
        "ilfd_band": int(dut.ilfd_band.value),
        "vctl": harness.plant.vctl,
        "flags": harness.flag_count,
    }
