import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model.plant import Controls, Plant, locking_delay  # noqa: E402

CLOSED = Controls(vco_band=8, ilfd_band=8, bias_en=True, cp_en=True, lpf_hold=False)
PARKED = Controls(vco_band=8, ilfd_band=8, bias_en=True, cp_en=False, lpf_hold=True)


def run(plant, controls, cycles, narrow=None):
    wins, edges = [], []
    for _ in range(cycles):
        win, win_narrow, fb = plant.reference_cycle(controls)
        wins.append(win)
        edges.extend(fb)
        if narrow is not None:
            narrow.append(win_narrow)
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


def stopped_flags(error):
    """Both flags over 10 cycles after fb stops behind a reset with the given error, fb late."""
    plant = started()
    run(plant, CLOSED, 400)
    plant.fb_cut = True
    plant.pending.clear()
    plant.pfd_reset()
    plant.pfd_edge(plant.t, from_ref=True)
    plant.pfd_edge(plant.t + error, from_ref=False)
    plant.pfd_reset()
    narrow = []
    wins, edges = run(plant, CLOSED, 10, narrow)
    return wins, narrow, edges


@pytest.mark.parametrize("scale, expected", [(0.5, (False, False)), (2.0, (False, True)), (1.5, None)])
def test_a_stopped_fb_keeps_the_flags_of_the_last_reset(scale, expected):
    fit = params.nominal()
    error = scale * (fit.window if expected is None else fit.window_narrow)
    wins, narrow, edges = stopped_flags(error)
    assert edges == []
    flags = (True, True) if expected is None else expected
    assert wins == [flags[0]] * 10 and narrow == [flags[1]] * 10


def test_flags_follow_each_reset_not_the_worst_one():
    fit = params.nominal()
    plant = Plant(fit, 125e6)
    plant.pfd_edge(0.0, from_ref=True)
    plant.pfd_edge(2 * fit.window, from_ref=False)
    assert (plant.flagged, plant.flagged_narrow) == (True, True)
    plant.pfd_reset()
    plant.pfd_edge(1e-8, from_ref=False)
    plant.pfd_edge(1e-8 + 0.5 * fit.window_narrow, from_ref=True)
    assert (plant.flagged, plant.flagged_narrow) == (False, False)


def test_fb_back_after_a_stop_sets_both_flags():
    plant = started()
    run(plant, CLOSED, 400)
    plant.fb_cut = True
    narrow = []
    wins, _ = run(plant, CLOSED, 6, narrow)
    assert not any(wins) and not any(narrow)
    plant.fb_cut = False
    narrow = []
    wins, edges = run(plant, CLOSED, 4, narrow)
    assert edges and wins[-1] and narrow[-1]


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
def test_window_flags_with_either_edge_first(ref_first):
    fit = params.nominal()
    cases = ((1.25 * fit.window, True, True), (0.75 * fit.window, False, True),
             (1.25 * fit.window_narrow, False, True), (0.75 * fit.window_narrow, False, False))
    for error, flagged, flagged_narrow in cases:
        plant = Plant(fit, 125e6)
        plant.pfd_edge(0.0, from_ref=ref_first)
        plant.pfd_edge(error, from_ref=not ref_first)
        assert (plant.flagged, plant.flagged_narrow) == (flagged, flagged_narrow), error
        assert type(plant.flagged) is bool and type(plant.flagged_narrow) is bool
        assert plant.reset_time == pytest.approx(error + fit.reset_pulse)


# ILFD LOCKING PHASE AND SLIPS
def test_locking_delay_across_the_window():
    window = (3.8e9, 4.2e9)
    quarter = 0.25 * 2 / 4.0e9
    assert locking_delay(window, 4.0e9) == pytest.approx(0.0, abs=1e-18)
    assert locking_delay(window, 4.2e9) == pytest.approx(0.25 * 2 / 4.2e9, rel=1e-12)
    assert locking_delay(window, 3.8e9) == pytest.approx(-0.25 * 2 / 3.8e9, rel=1e-12)
    assert locking_delay(window, 4.1e9) == pytest.approx(2 / 4.1e9 / 12, rel=1e-12)
    assert locking_delay(window, 5.0e9) == pytest.approx(0.25 * 2 / 5.0e9, rel=1e-12)
    assert 0.0 < locking_delay(window, 4.01e9) < quarter


@pytest.mark.parametrize("window", [None, (4.0e9, 4.0e9), (4.1e9, 3.9e9)])
def test_locking_delay_needs_a_window(window):
    with pytest.raises(ValueError):
        locking_delay(window, 4.0e9)


def parked_edges(change=None, controls=PARKED, cycles=20):
    """fb edges of a plant parked at vmid, with change(plant) and controls applied after 10 cycles."""
    plant = started()
    before = run(plant, PARKED, 10)[1]
    if change:
        change(plant)
    return plant, before, run(plant, controls, cycles)[1]


def delays(steady, moved):
    return [b - a for a, b in zip(steady, moved)]


def test_code_change_steps_fb_by_the_locking_delay():
    fit = params.nominal()
    f_vco = fit.f_vco(8, fit.vmid)
    _, before, steady = parked_edges()
    for code in (5, 10):
        _, moved_before, moved = parked_edges(controls=replace(PARKED, ilfd_band=code))
        step = locking_delay(fit.ilfd_windows[code], f_vco) - locking_delay(fit.ilfd_windows[8], f_vco)
        assert abs(step) > 20e-12
        assert moved_before == pytest.approx(before, abs=1e-15)
        assert delays(steady, moved)[1:] == pytest.approx([step] * (len(steady) - 1), abs=1e-15)


def test_one_slip_delays_fb_by_one_vco_period():
    _, _, steady = parked_edges()
    plant, _, slipped = parked_edges(lambda plant: plant.slip_at(plant.t + 2.5 * plant.period))
    period = 1 / plant.f_vco()
    lags = delays(steady, slipped)
    assert plant.slips == 1
    assert lags[:2] == pytest.approx([0.0, 0.0], abs=1e-15)
    assert lags[4:] == pytest.approx([period] * len(lags[4:]), abs=1e-15)
    assert all(lag == pytest.approx(0.0, abs=1e-15) or lag == pytest.approx(period, abs=1e-15) for lag in lags)


def test_slow_slips_only_on_their_code():
    _, _, steady = parked_edges(cycles=100)
    plant, _, slipped = parked_edges(lambda plant: plant.slip_slowly(8, 25), cycles=100)
    assert plant.slips == 4
    assert delays(steady, slipped)[-1] == pytest.approx(4 / plant.f_vco(), abs=1e-15)
    plant, _, other = parked_edges(lambda plant: plant.slip_slowly(9, 25), cycles=100)
    assert plant.slips == 0 and other == pytest.approx(steady, abs=1e-15)


def test_a_cut_window_stops_fb_above_its_new_edge():
    fit = params.nominal()
    f_vco = fit.f_vco(8, fit.vmid)
    plant, _, stopped = parked_edges(lambda plant: plant.cut_window(8, f_vco - 10e6))
    assert len(stopped) <= 1
    assert plant.fit.ilfd_windows[8] == (fit.ilfd_windows[8][0], f_vco - 10e6)
    _, _, still = parked_edges(lambda plant: plant.cut_window(8, f_vco + 10e6))
    _, _, steady = parked_edges()
    assert len(still) == len(steady) == 20
    assert fit.ilfd_windows[8][1] > f_vco + 10e6, "the nominal fit was changed"


@pytest.mark.parametrize("code, high", [(16, 4.0e9), (8, 3.0e9), (8, 5.0e9)])
def test_a_cut_outside_the_window_fails(code, high):
    with pytest.raises(ValueError):
        Plant(params.nominal(), 125e6).cut_window(code, high)


@pytest.mark.parametrize("code, every", [(8, 0), (8, -3), (8, 2.5), (16, 20), (-1, 20)])
def test_bad_slip_requests_fail(code, every):
    with pytest.raises(ValueError):
        Plant(params.nominal(), 125e6).slip_slowly(code, every)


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
    names, misses = load_bench().case_names()
    assert "reset_outputs_known" in names and "cold_start_125M" in names
    assert "cold_start_case" not in names and "start" not in names
    assert len(names) == len(set(names)) >= 8
    assert misses == ["ilfd_start_code_narrower_than_acquisition"] and set(misses) <= set(names)
