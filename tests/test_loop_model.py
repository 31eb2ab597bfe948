from dataclasses import replace

import numpy as np
import pytest

from model import loop, params

CLOSE = 300e-12


def nominal_loop_fit(**extra):
    nominal = params.nominal()
    fields = {name: getattr(nominal, name) for name in nominal.__dataclass_fields__}
    return loop.LoopFit(**{**fields, **extra})


# BANDWIDTH FROM A TRANSIENT

def test_transient_bandwidth_recovers_a_known_loop():
    p = loop.LoopParameters()
    truth = replace(p, i_cp=0.8 * p.i_cp)
    errors = loop.closed_errors(truth, 800e-12, CLOSE, 80)
    bandwidth, scale, misfit = loop.transient_bandwidth(p, errors, CLOSE)
    assert scale == pytest.approx(0.8, rel=1e-3)
    assert bandwidth == pytest.approx(loop.bandwidth_and_margin(truth)[0], rel=1e-2)
    assert misfit < 0.5


def test_transient_bandwidth_ignores_the_fits_additions_in_its_base():
    p = replace(loop.LoopParameters(), lag_fraction=0.3, charge_table=([-1e-9, 1e-9], [-100e-15, 100e-15]))
    truth = replace(loop.LoopParameters(), i_cp=1.25 * p.i_cp)
    errors = loop.closed_errors(truth, -600e-12, CLOSE, 60)
    bandwidth, scale, _ = loop.transient_bandwidth(p, errors, CLOSE, start_error=-600e-12)
    assert scale == pytest.approx(1.25, rel=1e-3)
    assert bandwidth == pytest.approx(loop.bandwidth_and_margin(truth)[0], rel=1e-2)


def test_transient_bandwidth_fails_on_a_short_record():
    p = loop.LoopParameters()
    with pytest.raises(ValueError):
        loop.transient_bandwidth(p, loop.closed_errors(p, 800e-12, CLOSE, 10), CLOSE)


def test_transient_bandwidth_fails_on_a_loop_that_never_moves():
    with pytest.raises(ValueError):
        loop.transient_bandwidth(loop.LoopParameters(), np.full(40, -800e-12), CLOSE)



@pytest.mark.parametrize("lag_fraction, truth_scale", [(0.0, 1.1), (0.2, 0.9)])
def test_step_fit_recovers_the_margin_of_a_small_step(lag_fraction, truth_scale):
    p = replace(loop.LoopParameters(), lag_fraction=lag_fraction, lag_time=25e-9)
    truth = replace(p, i_cp=truth_scale * p.i_cp)
    errors = loop.closed_errors(truth, 20e-12, CLOSE, 20)
    bandwidth, margin, scale, misfit = loop.step_fit(p, errors, CLOSE)
    expected = loop.bandwidth_and_margin(truth)
    assert scale == pytest.approx(truth_scale, rel=1e-3)
    assert bandwidth == pytest.approx(expected[0], rel=1e-2)
    assert margin == pytest.approx(expected[1], abs=0.2)
    assert misfit < 0.5


# LOOP NEAR LOCK

def test_near_lock_takes_the_charge_slope_within_its_span():
    # 2.4 times the current within 20 ps of zero, the average current beyond
    i_cp = 150e-6
    errors = [-600e-12, -20e-12, 0.0, 20e-12, 600e-12]
    charges = [-(580 + 48) * 1e-12 * i_cp, -48e-12 * i_cp, 0.0, 48e-12 * i_cp, (580 + 48) * 1e-12 * i_cp]
    p = replace(loop.LoopParameters(), i_cp=i_cp, charge_table=(errors, charges))
    assert loop.near_lock(p).i_cp == pytest.approx(2.4 * i_cp)
    assert loop.near_lock(replace(p, charge_table=None)).i_cp == i_cp


def test_near_lock_takes_the_small_step_gain_where_one_was_measured():
    table = ([-20e-12, 0.0, 20e-12], [-3e-15, 0.0, 3e-15])
    p = replace(loop.LoopParameters(), k_vco=187e6, charge_table=table)
    assert loop.near_lock(p).k_vco == 187e6
    assert loop.near_lock(replace(p, k_vco_small=177e6)).k_vco == 177e6
    with pytest.raises(ValueError):
        loop.near_lock(replace(p, k_vco_small=-177e6))


def test_parameters_at_take_the_step_gain_only_at_its_own_band_and_vctl():
    fit = loop.LoopFit(vctl_grid=[0.45, 0.65, 0.85], bands=[[3.95e9, 3.99e9, 4.03e9]] * 16, i_up=[150e-6] * 3,
                       i_down=[150e-6] * 3, charge_errors=[-20e-12, 0.0, 20e-12], charges=[-3e-15, 0.0, 3e-15],
                       vctl_gain=177e6, vctl_gain_at=(4, 0.7127))
    assert loop.parameters_at(fit, 4, 0.7127, 125e6).k_vco_small == 177e6
    assert loop.parameters_at(fit, 4, 0.75, 125e6).k_vco_small is None
    assert loop.parameters_at(fit, 5, 0.7127, 125e6).k_vco_small is None
    assert loop.parameters_at(fit, 4, 0.7127, 125e6).k_vco == pytest.approx(200e6)


def test_worse_loop_is_the_one_with_less_margin():
    i_cp = 150e-6
    steep = ([-20e-12, 0.0, 20e-12], [-60e-12 * i_cp, 0.0, 60e-12 * i_cp])
    p = replace(loop.LoopParameters(), i_cp=i_cp, charge_table=steep)
    near = loop.bandwidth_and_margin(loop.near_lock(p))
    average = loop.bandwidth_and_margin(p)
    bandwidth, margin, which = loop.worse_loop(p)
    expected = near if near[1] < average[1] else average
    assert (bandwidth, margin) == expected
    assert which == ("near lock" if near[1] < average[1] else "average")
    assert margin == min(near[1], average[1])


def test_near_lock_refuses_a_pump_that_does_not_follow_the_error():
    table = ([-20e-12, 0.0, 20e-12], [1e-15, 0.0, -1e-15])
    with pytest.raises(ValueError):
        loop.near_lock(replace(loop.LoopParameters(), charge_table=table))


# VARACTOR GATE LAG

def test_lag_slows_the_first_cycles_and_not_the_end():
    p = loop.LoopParameters()
    plain = loop.closed_errors(p, 800e-12, CLOSE, 150)
    lagged = loop.closed_errors(replace(p, lag_fraction=0.2, lag_time=100e-9), 800e-12, CLOSE, 150)
    assert abs(lagged[5] - lagged[0]) < abs(plain[5] - plain[0])
    assert abs(lagged[-1]) < 0.1 * abs(lagged[0])


def test_lag_keeps_the_static_gain_and_cuts_the_fast_one():
    p = loop.LoopParameters()
    lagged = replace(p, lag_fraction=0.2, lag_time=100e-9)
    ratio = loop.open_loop_gain(lagged, [1e3, 1e9]) / loop.open_loop_gain(p, [1e3, 1e9])
    assert abs(ratio[0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(ratio[1]) == pytest.approx(0.8, rel=1e-3)


# PUMP CHARGE TABLE

def test_a_table_of_the_pump_current_changes_nothing():
    p = loop.LoopParameters()
    errors = np.array([-1e-9, 0.0, 1e-9])
    tabled = replace(p, charge_table=(errors, p.i_cp * errors))
    assert np.allclose(loop.closed_errors(tabled, 800e-12, CLOSE, 40), loop.closed_errors(p, 800e-12, CLOSE, 40),
                       atol=1e-15)


def test_an_offset_charge_sets_the_static_error():
    p = loop.LoopParameters()
    offset = 3e-15
    errors = np.array([-2e-9, 2e-9])
    tabled = replace(p, charge_table=(errors, p.i_cp * errors + offset))
    settled = loop.closed_errors(tabled, 200e-12, CLOSE, 600)[-1]
    assert settled == pytest.approx(-offset / p.i_cp, rel=0.05)


# WARM-UP

def test_warm_up_moves_fb_by_its_phase_with_the_pump_parked():
    p = replace(loop.LoopParameters(), warm=2e6, warm_time=100e-9, f_offset=1e6)
    period = 1 / p.f_ref
    _, fbs, _ = loop.simulate(p, 0.0, 30 * period, close=1e-6)
    t = fbs[-1]
    phase = p.f_offset * t - p.warm * p.warm_time * (1 - np.exp(-t / p.warm_time))
    cycles = p.divide * len(fbs) - p.f_vco0 * t
    assert cycles == pytest.approx(phase, rel=1e-6)


def test_agreement_of_a_loop_fit_with_its_own_run_is_zero():
    fit = nominal_loop_fit(c_pump=0.4e-12, charge_errors=[-1e-9, 0.0, 1e-9], charges=[-150e-15, 5e-15, 160e-15],
                           lag_fraction=0.15, lag_time=90e-9, warm_amplitude=6e6, warm_time=110e-9)
    band, vctl = loop.locked_point(fit, 125e6)
    first_edge, trimmed_at, offset, start = 44.6e-9, 50e-9, 1.2e6, 850e-12
    p = loop.parameters_at(fit, band, vctl, 125e6)
    started = first_edge - 1 / p.f_ref - start
    run = replace(p, f_offset=offset + 6e6 * np.exp(-trimmed_at / 110e-9), warm=6e6 * np.exp(-started / 110e-9),
                  warm_time=110e-9)
    errors = loop.closed_errors(run, start, CLOSE, 60)
    percent, _ = loop.agreement(fit, band, vctl, start, CLOSE, errors, offset=offset, first_edge=first_edge,
                                trimmed_at=trimmed_at)
    assert percent < 0.01
    plain, _ = loop.agreement(fit, band, vctl, start, CLOSE, errors)
    assert plain > 1


def test_agreement_needs_the_trim_time_for_a_warm_up():
    fit = nominal_loop_fit(warm_amplitude=6e6, warm_time=110e-9)
    band, vctl = loop.locked_point(fit, 125e6)
    with pytest.raises(ValueError):
        loop.agreement(fit, band, vctl, 800e-12, CLOSE, np.full(20, -800e-12), first_edge=44e-9)


# LOOP FIT

def test_parameters_of_a_loop_fit_carry_its_additions():
    fit = nominal_loop_fit(c_pump=0.5e-12, charge_errors=[-1e-9, 1e-9], charges=[-1e-13, 1e-13], lag_fraction=0.2)
    band, vctl = loop.locked_point(fit, 125e6)
    p = loop.parameters_at(fit, band, vctl, 125e6)
    assert p.c2 == pytest.approx(fit.c2 + 0.5e-12)
    assert p.lag_fraction == 0.2
    assert p.charge_table == ([-1e-9, 1e-9], [-1e-13, 1e-13])
    plain = loop.parameters_at(params.nominal(), band, vctl, 125e6)
    assert plain.c2 == fit.c2 and plain.charge_table is None and plain.lag_fraction == 0.0


def test_loop_fit_round_trips_through_json(tmp_path):
    fit = nominal_loop_fit(c_pump=0.5e-12, charge_errors=[-1e-9, 1e-9], charges=[-1e-13, 1e-13],
                           warm_amplitude=5e6, ilfd_windows=[])
    fit.save(tmp_path / "fit.json")
    assert loop.LoopFit.load(tmp_path / "fit.json") == fit
