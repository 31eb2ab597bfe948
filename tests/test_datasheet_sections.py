import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

POWER = {"corner": "tt", "netlists": "elsewhere/loop/tt", "run": "the other run", "run_power_mw": 10.5, "preset": {"vco_band": 6, "ilfd_band": 5, "vctl_v": 0.8287},
         "cycles_closed": 90, "cycles_averaged": 16, "lock_err_ps": 7.0, "sum_mw": 10.0,
         "power_mw": {"bias": 0.3, "pfd": 0.1, "cp": 0.5, "lpf": -1e-5, "vco": 6.0, "div_a": 0.05, "div_b": 0.05,
                      "controller input loads": 3e-4}}


def fake_run(tmp_path, figures):
    for (bench, name), value in figures.items():
        log = tmp_path / "spec" / bench / "tt" / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "a") as handle:
            handle.write(f"{name} = {value}\n")
    return datasheet.Run(tmp_path)


def test_power_rows_merge_the_dividers_and_compare_with_the_whole_loop(tmp_path):
    run = fake_run(tmp_path, {("loop", "power_mw"): 10.5, ("vco", "power_mw"): 6.4, ("hold", "bias_power_mw"): 0.26,
                              ("divider", "div_power_mw"): 0.2})
    text = datasheet.power_section(POWER, run, "the run")
    assert "| dividers (div_a, div_b) | 0.100 | 0.20 (`divider`, all three at 2 GHz in) |" in text
    assert "| lpf | 0.000 | no bench prints it |" in text
    assert "0.500 mW (4.762 %) less" in text
    assert "draw 6.40 mW in the loop against 6.86 mW on their own benches" in text
    assert "bench of the other run at tt" in text


def test_power_without_the_whole_loop_figure_says_so(tmp_path):
    run = fake_run(tmp_path, {("vco", "power_mw"): 6.4})
    assert "was not printed" in datasheet.power_section(dict(POWER, run_power_mw=None), run, "the run")


def test_lost_lock_is_tied_to_the_curve_end_only_when_every_run_shows_it():
    far = {"lost_at": 0.5, "vctl_last_v": 1.79}
    near = {"lost_at": 0.5, "vctl_last_v": 1.0}
    held = {"lost_at": None, "vctl_last_v": 0.8}
    assert datasheet.past_curve({"hold": [far, held]})
    assert datasheet.past_curve({"hold": [far, near]}) == ""
    assert datasheet.past_curve({"hold": [held]}) == ""


def test_a_datasheet_without_a_part_marker_fails():
    with pytest.raises(SystemExit):
        datasheet.replace_part("no markers here", "tables", "a run", "body")
    text = "a\n<!-- tables: written by doc/datasheet.py from old -->\nold\n<!-- end of tables -->\nb"
    assert datasheet.replace_part(text, "tables", "new", "body") == \
        "a\n<!-- tables: written by doc/datasheet.py from new -->\n\nbody\n\n<!-- end of tables -->\nb"


def test_the_cold_start_split_has_a_row_for_each_corner_and_reference(tmp_path):
    figures = {("coldstart", "start_us_122p5"): 1.37, ("coldstart", "band_us_122p5"): 13.22,
               ("coldstart", "trim_us_122p5"): 10.35, ("coldstart", "lock_wait_us_122p5"): 2.09,
               ("coldstart", "trials_clean_122p5"): 6, ("coldstart", "trials_rejected_122p5"): 2,
               ("coldstart", "start_us_125p0"): 1.34}
    text = datasheet.split_section(fake_run(tmp_path, figures))
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss")
            or line.startswith("| ff")]
    assert len(rows) == 9
    assert rows[0] == "| tt | 122.5 | 1.37 | 13.22 | 10.35 | 2.09 | 27.03 | 6, 2 |"
    assert rows[1] == "| tt | 125.0 | 1.34 | not printed | not printed | not printed | not printed | not printed |"
    assert rows[3].startswith("| ss | 122.5 | not printed")
