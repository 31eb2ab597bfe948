import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import ilfd_code, loop, params  # noqa: E402
from model.ilfd_code import choose_code  # noqa: E402


def test_trim_keeps_the_code_of_the_shared_rule(tmp_path):
    image = tmp_path / "centre.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "escort_ctrl.sv"),
                    str(ROOT / "tests" / "cases" / "centre_tb.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = [list(map(int, line.split()[1:])) for line in output.splitlines() if line.startswith("centre ")]
    assert len(rows) == 15 * 136
    misses = [(width, low, high, code) for width, low, high, code in rows
              if code != choose_code(list(range(low, high + 1)), width)]
    assert misses == []


def test_reset_values_match_the_bank_benches():
    rtl = (ROOT / "rtl" / "escort_ctrl.sv").read_text()
    offset = re.search(r"OFFSET_RESET = (-?)5'sd(\d+)", rtl)
    width = re.search(r"RUN_WIDTH_RESET = 4'd(\d+)", rtl)
    assert offset and width, "reset parameters not found in the RTL"
    assert int(offset.group(1) + offset.group(2)) == ilfd_code.RESET_OFFSET
    assert int(width.group(1)) == ilfd_code.RUN_WIDTH


def test_trial_wait_covers_the_step_of_a_code_change():
    rtl = (ROOT / "rtl" / "escort_ctrl.sv").read_text()
    settle = re.search(r"SETTLE_CYCLES = (\d+);", rtl)
    assert settle, "SETTLE_CYCLES not found in the RTL"

    # one logic cycle for the code register and two for the flag pipeline
    ignored = 4 * (int(settle.group(1)) - 3)

    fit = params.nominal()
    _, parameters = loop.parameters_at_lock(fit, 125e6)
    for step in (125e-12, -125e-12):
        _, _, errors = loop.simulate(parameters, step, 100 / 125e6)
        over = np.nonzero(np.abs(errors) >= 0.5 * fit.window_narrow)[0]
        assert 0 < len(over) and over[-1] < 60, "the step never settles in the model"
        assert ignored >= 2 * (over[-1] + 1), f"{ignored} cycles ignored against {over[-1] + 1} to settle"
