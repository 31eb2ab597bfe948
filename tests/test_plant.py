import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model.plant import Controls, Plant  # noqa: E402

CLOSED = Controls(vco_band=8, ilfd_band=8, bias_en=True, cp_en=True, lpf_hold=False)
PARKED = Controls(vco_band=8, ilfd_band=8, bias_en=True, cp_en=False, lpf_hold=True)


def run(plant, controls, cycles):
    wins, edges = [], []
    for _ in range(cycles):
        win, fb = plant.reference_cycle(controls)
        wins.append(win)
        edges.extend(fb)
    return wins, edges


def started(fit=None, vctl=0.85):
    plant = Plant(fit or params.nominal(), 125e6, vctl=vctl)
    run(plant, PARKED, 130)
    return plant


def test_loop_locks_at_32_times_the_reference():
    fit = params.nominal()
    plant = started(fit)
    wins, edges = run(plant, CLOSED, 1200)
    assert plant.f_vco() == pytest.approx(4.0e9, abs=0.2e6)
    assert plant.vctl == pytest.approx(fit.vctl_for(8, 4.0e9), abs=3e-3)
    assert not any(wins[-200:])
    assert len(edges) == pytest.approx(1200, abs=2)


def test_pump_up_raises_vctl_when_fb_is_missing():
    plant = started()
    plant.fb_cut = True
    run(plant, CLOSED, 20)
    assert plant.vctl > 1.0


def test_fb_stops_outside_the_ilfd_window():
    plant = started()
    wins, edges = run(plant, Controls(vco_band=8, ilfd_band=0, bias_en=True), 40)
    assert edges == []
    assert all(wins[2:])


def test_no_fb_before_the_start_time():
    plant = Plant(params.nominal(), 125e6, vctl=0.85)
    _, early = run(plant, PARKED, 120)
    _, late = run(plant, PARKED, 40)
    assert early == [] and len(late) >= 30
    assert min(late) >= plant.fit.start_time


def test_hold_pulls_vctl_to_vmid_only_with_bias():
    plant = Plant(params.nominal(), 125e6, vctl=0.0)
    run(plant, replace(PARKED, bias_en=False), 250)
    assert plant.vctl == pytest.approx(0.0, abs=1e-6)
    run(plant, PARKED, 250)
    assert plant.vctl == pytest.approx(0.85, abs=0.01)


@pytest.mark.parametrize("ref_first", [True, False])
def test_window_flag_on_either_lead(ref_first):
    fit = params.nominal()
    for error, flagged in ((1.25 * fit.window, True), (0.75 * fit.window, False)):
        plant = Plant(fit, 125e6)
        plant.pfd_edge(0.0, from_ref=ref_first)
        plant.pfd_edge(error, from_ref=not ref_first)
        assert plant.flagged is flagged
        assert plant.reset_time == pytest.approx(error + fit.reset_pulse)


# BENCH RESULTS
def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_results_mark_failures_errors_and_skips(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text("""<testsuites><testsuite>
<testcase name="good"/><testcase name="bad"><failure/></testcase>
<testcase name="crashed"><error/></testcase><testcase name="left"><skipped/></testcase>
</testsuite></testsuites>""")
    assert load_bench().outcomes(xml) == {"good": True, "bad": False, "crashed": False, "left": False}


def test_garbled_results_fail(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        load_bench().outcomes(xml)


def test_case_names_are_the_decorated_tests():
    names = load_bench().case_names()
    assert "reset_outputs_known" in names and "cold_start_125M" in names
    assert "cold_start_case" not in names and "start" not in names
    assert len(names) == len(set(names)) >= 8
