import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ilfd_code  # noqa: E402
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
