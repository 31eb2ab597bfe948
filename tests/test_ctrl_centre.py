import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from model import ilfd_code, loop, params  # noqa: E402
from model.ilfd_code import choose_code  # noqa: E402


def simulate(bench, tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "escort_ctrl.sv"),
                    str(ROOT / "tests" / "cases" / bench)], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


def test_trim_keeps_the_code_of_the_shared_rule(tmp_path):
    output = simulate("centre_tb.sv", tmp_path)
    rows = [list(map(int, line.split()[1:])) for line in output.splitlines() if line.startswith("centre ")]
    assert len(rows) == 15 * 136 * 4
    misses = [row for row in rows if row[5] != choose_code(list(range(row[1], row[2] + 1)), row[0],
                                                           low_open=row[3], high_open=row[4])]
    assert misses == []


def test_trim_walks_the_shared_rule(tmp_path):
    # each line: width, run ends and start code | code:verdict of each trial | the RUN and RUN_OPEN
    # registers, the kept code and cal_fail
    output = simulate("walk_tb.sv", tmp_path)
    cases = [line for line in output.splitlines() if line.startswith("walk ")]
    assert len(cases) == 5 * 496
    misses = []
    for line in cases:
        head, tried, tail = line.split("|")
        width, low, high, start = map(int, head.split()[1:])
        trials = [(int(code), verdict == "1") for code, verdict in (word.split(":") for word in tried.split())]
        found = tuple(map(int, tail.split()))
        run_low, run_high, low_open, high_open, expected = ilfd_code.trim_walk(lambda code: low <= code <= high,
                                                                               start, width)
        kept = choose_code(list(range(run_low, run_high + 1)), width, low_open=low_open, high_open=high_open)
        if found != (run_low, run_high, low_open, high_open, kept, 0) or trials != expected:
            misses.append(line)
    assert misses == []


def test_reset_values_match_the_bank_benches():
    rtl = (ROOT / "rtl" / "escort_ctrl.sv").read_text()
    offset = re.search(r"OFFSET_RESET = (-?)5'sd(\d+)", rtl)
    width = re.search(r"RUN_WIDTH_RESET = 4'd(\d+)", rtl)
    limit = re.search(r"WALK_LIMIT\s*= (\d+);", rtl)
    assert offset and width and limit, "reset parameters or the walk limit not found in the RTL"
    assert int(offset.group(1) + offset.group(2)) == ilfd_code.RESET_OFFSET
    assert int(width.group(1)) == ilfd_code.RUN_WIDTH
    assert int(limit.group(1)) == ilfd_code.WALK_LIMIT


@pytest.mark.parametrize("step, margin", [(125e-12, 2.0), (250e-12, 1.0)])
def test_trial_wait_covers_the_step_of_a_code_change(step, margin):
    # One code steps fb by up to 125 ps. The upward walk's jump can cross the whole slip-free run,
    # whose locking phase spans at most half an ILFD output period (250 ps).
    rtl = (ROOT / "rtl" / "escort_ctrl.sv").read_text()
    settle = re.search(r"SETTLE_CYCLES = (\d+);", rtl)
    assert settle, "SETTLE_CYCLES not found in the RTL"

    # one logic cycle for the code register and two for the flag pipeline
    ignored = 4 * (int(settle.group(1)) - 3)

    fit = params.nominal()
    _, parameters = loop.parameters_at_lock(fit, 125e6)
    for signed in (step, -step):
        _, _, errors = loop.simulate(parameters, signed, 100 / 125e6)
        over = np.nonzero(np.abs(errors) >= 0.5 * fit.window_narrow)[0]
        assert 0 < len(over) and over[-1] < 60, "the step never settles in the model"
        assert ignored >= margin * (over[-1] + 1), f"{ignored} cycles ignored against {over[-1] + 1} to settle"
