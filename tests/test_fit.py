import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from model import characterise, fit, ilfd_code, loop, measure, params, spice

ROOT = Path(__file__).resolve().parent.parent


# PULSE WIDTHS

def square(width, period=8e-9, count=4, step=1e-12):
    t = np.arange(0, count * period, step)
    return t, np.where((t % period) < width, 1.8, 0.0)


def test_pulse_widths_known():
    t, v = square(150e-12)
    widths = fit.pulse_widths(t, v, 0.9)
    assert np.allclose(widths, 150e-12, atol=2e-12)


def test_pulse_widths_tell_300_from_150():
    t, v = square(300e-12)
    assert fit.pulse_widths(t, v, 0.9).mean() == pytest.approx(300e-12, abs=2e-12)


def test_pulse_widths_flat_fails():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(ValueError):
        fit.pulse_widths(t, np.zeros_like(t), 0.9)


# FILTER

def test_filter_fit_recovers_values():
    truth = (17e3, 25e-12, 1.3e-12, 4.2e3, 1.9e-12)
    f = np.logspace(4, 9, 101)
    z_cp, z_vctl = fit.filter_model(truth, f)
    found = fit.fit_filter(f, z_cp, z_vctl)
    assert np.allclose(found, truth, rtol=1e-3)


def test_filter_fit_tells_c3_apart_from_c2():
    truth = (15e3, 28e-12, 2.0e-12, 5e3, 0.6e-12)
    f = np.logspace(4, 9, 101)
    found = fit.fit_filter(f, *fit.filter_model(truth, f))
    assert found[2] == pytest.approx(2.0e-12, rel=1e-2)
    assert found[4] == pytest.approx(0.6e-12, rel=1e-2)


def test_filter_fit_rejects_a_response_no_filter_gives():
    f = np.logspace(4, 9, 101)
    z_cp, z_vctl = fit.filter_model((15e3, 28e-12, 1e-12, 5e3, 0.6e-12), f)
    with pytest.raises(ValueError):
        fit.fit_filter(f, z_cp, z_vctl * (f / 1e4) ** 0.5)


def test_read_complex_rejects_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e4 1 0 2\n1e5 1 0 2\n")
    with pytest.raises(ValueError):
        fit._read_complex(path)


# DIVIDER DELAY

def test_stage_delays_known():
    inputs = np.arange(0, 10e-9, 0.5e-9)
    outputs = inputs[::2] + 120e-12
    assert np.allclose(fit.stage_delays(inputs, outputs), 120e-12)


def test_stage_delays_no_order_swap():
    inputs = np.array([1e-9, 2e-9, 3e-9])
    outputs = np.array([2.3e-9, 1.2e-9])
    assert np.allclose(np.sort(fit.stage_delays(inputs, outputs)), [0.2e-9, 0.3e-9])


def test_stage_delays_nothing_after_fails():
    with pytest.raises(ValueError):
        fit.stage_delays([5e-9], [1e-9])


# ILFD WINDOWS AND BANDS

def test_ilfd_windows_centre_and_width():
    free = 2.0e9 - 30e6 * np.arange(16)
    windows = fit.ilfd_windows(free, 7)
    low, high = windows[5]
    assert (low + high) / 2 == pytest.approx(2 * free[5])
    assert high - low == pytest.approx(7 * 60e6)


def test_windows_through_bands_widen_for_a_locked_band():
    windows = [(3.9e9, 4.1e9), (3.8e9, 4.0e9)]
    at_vmid = [4.3e9, 4.25e9]
    corrected = fit.windows_through_bands(windows, at_vmid, [True, True], 0)
    assert corrected[0][1] == pytest.approx(4.3e9 + 25e6)
    assert corrected[1][1] == pytest.approx(4.25e9 + 25e6)
    assert corrected[0][0] == pytest.approx(3.9e9)


def test_windows_through_bands_cut_short_of_a_band_that_slips():
    windows = [(3.9e9, 4.1e9), (3.8e9, 4.0e9)]
    corrected = fit.windows_through_bands(windows, [4.05e9, 3.85e9], [False, False], 0)
    assert corrected[0][1] < 4.05e9 and corrected[0][0] == pytest.approx(3.9e9)
    assert corrected[1][0] > 3.85e9 and corrected[1][1] == pytest.approx(4.0e9)


def test_windows_through_bands_follow_the_offset_and_saturate():
    windows = [(3.9e9, 4.1e9)] * 3
    corrected = fit.windows_through_bands(windows, [4.2e9, 4.15e9, 4.1e9], [True, False, False], 1)
    assert corrected[0] == pytest.approx((3.9e9, 4.1e9))
    assert corrected[1][1] >= 4.2e9
    # bands 1 and 2 both map to code 2, and both slip there
    assert corrected[2][1] < 4.1e9


def test_band_curves_shift_the_nearest_shape():
    grid = [0.45, 0.85, 1.25]
    measured = {4: [3.9e9, 4.0e9, 4.12e9]}
    curves = fit.band_curves([4.2e9 - 50e6 * code for code in range(16)], measured, 0.85, grid)
    assert curves[4] == measured[4]
    assert curves[6] == pytest.approx([3.8e9, 3.9e9, 4.02e9])


# LOOP AT LOCK

def test_locked_point_of_nominal_fit():
    nominal = params.nominal()
    band, vctl = loop.locked_point(nominal, 125e6)
    assert band == 8
    assert nominal.f_vco(band, vctl) == pytest.approx(4.0e9, rel=1e-6)


def test_parameters_at_lock_give_the_plan():
    band, p = loop.parameters_at_lock(params.nominal(), 125e6)
    bandwidth, margin = loop.bandwidth_and_margin(p)
    assert p.k_vco == pytest.approx(150e6, rel=1e-3)
    assert 1.2e6 < bandwidth < 1.8e6
    assert margin > 50


def test_parameters_at_lock_fail_out_of_reach():
    with pytest.raises(ValueError):
        loop.parameters_at_lock(params.nominal(), 150e6)


# EDGE-BY-EDGE LOOP

def test_parked_first_cycle_keeps_the_error():
    p = loop.LoopParameters()
    _, _, errors = loop.simulate(p, 800e-12, 4 / p.f_ref, close=5e-9)
    assert errors[0] == pytest.approx(-800e-12, abs=1e-12)
    assert errors[1] == pytest.approx(-800e-12, abs=1e-12)
    assert abs(errors[2]) < 800e-12


def test_loop_corrects_both_signs():
    p = loop.LoopParameters()
    for start in (800e-12, -800e-12):
        _, _, errors = loop.simulate(p, start, 150 / p.f_ref)
        assert abs(errors[-1]) < 0.1 * abs(errors[0])
        assert np.sign(errors[0]) == -np.sign(start)


def test_ilfd_bank_curve_through_measured_codes():
    every = 1 / np.sqrt(1 / 2.45e9 ** 2 * (1 + 0.065 * np.arange(16) + 0.0004 * np.arange(16) ** 2))
    codes = [0, 4, 8, 12, 15]
    curve = fit.ilfd_bank_curve(codes, every[codes])
    assert np.allclose(curve, every, rtol=1e-9)


def test_ilfd_bank_curve_rejects_a_broken_bank():
    frequencies = [2.45e9, 2.25e9, 2.4e9, 1.9e9, 1.75e9]
    with pytest.raises(ValueError):
        fit.ilfd_bank_curve([0, 4, 8, 12, 15], frequencies)


def test_agreement_of_the_model_with_itself_is_zero():

    nominal = params.nominal()
    band, vctl = loop.locked_point(nominal, 125e6)
    p = loop.parameters_at(nominal, band, vctl, 125e6)
    refs, _, errors = loop.simulate(p, 800e-12, 60 / p.f_ref, close=300e-12)
    transistor = errors[refs > 1 / p.f_ref + 800e-12 + 300e-12]
    percent, _ = loop.agreement(nominal, band, vctl, 800e-12, 300e-12, transistor)
    assert percent < 0.5


def test_agreement_sees_a_slower_loop():

    nominal = params.nominal()
    band, vctl = loop.locked_point(nominal, 125e6)
    slow = loop.parameters_at(nominal, band, vctl, 125e6)
    slow.i_cp *= 0.5
    refs, _, errors = loop.simulate(slow, 800e-12, 60 / slow.f_ref, close=300e-12)
    transistor = errors[refs > 1 / slow.f_ref + 800e-12 + 300e-12]
    percent, _ = loop.agreement(nominal, band, vctl, 800e-12, 300e-12, transistor)
    assert percent > 10


def test_agreement_needs_sixteen_cycles():

    nominal = params.nominal()
    band, vctl = loop.locked_point(nominal, 125e6)
    with pytest.raises(ValueError):
        loop.agreement(nominal, band, vctl, 800e-12, 300e-12, np.full(5, -800e-12))


def test_tuning_line_follows_the_measured_segment():
    p = loop.LoopParameters(f_vco0=4.0e9, vctl0=0.85, tuning=([0.45, 0.85, 1.25], [3.9e9, 4.05e9, 4.1e9]))
    slope, intercept = loop.tuning_line(p, 0.6)
    assert slope == pytest.approx(0.15e9 / 0.4)
    assert slope * 0.85 + intercept == pytest.approx(4.0e9)
    high_slope, _ = loop.tuning_line(p, 1.0)
    assert high_slope == pytest.approx(0.05e9 / 0.4)


def test_tuning_line_without_a_curve_is_the_linear_kvco():
    p = loop.LoopParameters()
    slope, intercept = loop.tuning_line(p, 0.3)
    assert slope == p.k_vco
    assert intercept == pytest.approx(p.f_vco0 - p.k_vco * p.vctl0)


# PUMP UNDER PULSES

def test_cycle_charges_of_known_pulses():
    t = np.arange(0, 40e-9, 1e-12)
    edges = 4e-9 + 8e-9 * np.arange(3)
    widths = (200e-12, 500e-12, 0.0)
    current = np.zeros_like(t)
    for edge, width in zip(edges, widths):
        current[(t >= edge) & (t < edge + width)] = 150e-6
    charges = fit.cycle_charges(t, current, edges)
    assert charges == pytest.approx([150e-6 * width for width in widths], abs=3e-16)


def test_cycle_charges_need_the_whole_cycle():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        fit.cycle_charges(t, np.zeros_like(t), [4e-9, 12e-9, 20e-9])


def test_charge_deck_moves_fb_by_each_error():
    errors = (-400e-12, 0.0, 250e-12)
    body, ref_edges = fit.charge_deck(1.8, errors, 0.8)
    points = [float(word) for word in re.search(r"vfb fb_src 0 pwl\(([^)]*)\)", body)[1].split()]
    times, levels = points[::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels) if level > before]
    assert len(rises) == len(errors) + 1
    assert np.allclose(np.array(rises[1:]) - 100e-12 - ref_edges, errors, atol=1e-15)
    assert "vout out 0 0.8000" in body


def fb_crossings(body, vdd):
    points = [float(word) for word in re.search(r"vfb fb_src 0 pwl\(([^)]*)\)", body)[1].split()]
    times, levels = np.array(points[::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    t = np.linspace(0, times[-1], 2000001)
    v = np.interp(t, times, levels)
    return t, v, measure.edge_times(t, v, vdd / 2, rising=True), measure.edge_times(t, v, vdd / 2, rising=False)


def test_charge_deck_with_the_dividers_edges_keeps_each_error_at_half_vdd():
    errors = (-400e-12, 0.0, 250e-12)
    plain, ref_edges = fit.charge_deck(1.8, errors, 0.8)
    slow, _ = fit.charge_deck(1.8, errors, 0.8, (294e-12, 260e-12))
    _, _, rises, falls = fb_crossings(plain, 1.8)
    t, v, slow_rises, slow_falls = fb_crossings(slow, 1.8)
    assert np.allclose(slow_rises, rises, atol=0.1e-12) and np.allclose(slow_falls, falls, atol=0.1e-12)
    assert fit.divider_edges(t, v, 1.8) == pytest.approx((294e-12, 260e-12), abs=0.2e-12)


def test_feedback_source_refuses_a_ramp_that_is_no_edge():
    with pytest.raises(ValueError):
        fit.feedback_source(1.8, [2e-9], rise=3e-9, fall=100e-12)


def test_divider_edges_need_two_whole_edges_each_way():
    t = np.linspace(0, 10e-9, 10001)
    v = np.clip((t - 2e-9) / 250e-12, 0, 1) * 1.8
    with pytest.raises(spice.SimulationError):
        fit.divider_edges(t, v, 1.8)


def test_output_capacitance_recovers_the_extra_on_cp_out():
    p = dataclasses.replace(loop.LoopParameters(), charge_table=([-1e-9, 0.0, 1e-9], [-160e-15, 8e-15, 150e-15]))
    v1, vp = fit.filter_under_pulses(dataclasses.replace(p, c2=p.c2 + 0.55e-12), 800e-12, 6)
    assert fit.output_capacitance(p, v1, vp) == pytest.approx(0.55e-12, rel=1e-3)


def test_output_capacitance_at_its_bound_fails():
    p = loop.LoopParameters()
    v1, vp = fit.filter_under_pulses(dataclasses.replace(p, c2=0.3 * p.c2), 800e-12, 6)
    with pytest.raises(ValueError):
        fit.output_capacitance(p, v1, vp)


# VCO RESPONSE

def test_lag_fit_recovers_a_known_response():
    times = np.arange(1e-9, 260e-9, 2e-9)
    held = 4.0e9 + 5e6 * (1 - np.exp(-times / 110e-9))
    after = np.clip(times - 40e-9, 0, None)
    stepped = held + np.where(times > 40e-9, 145e6 * -0.04 * (1 - 0.19 * np.exp(-after / 95e-9)), 0.0)
    gain, fraction, time = fit.lag_fit(times, stepped, held, 40e-9, -0.04)
    assert (gain, fraction, time) == pytest.approx((145e6, 0.19, 95e-9), rel=1e-3)


def test_lag_fit_fails_without_readings_after_the_step():
    times = np.arange(1e-9, 40e-9, 2e-9)
    with pytest.raises(ValueError):
        fit.lag_fit(times, np.full_like(times, 4e9), np.full_like(times, 4e9), 40e-9, -0.04)


def test_warm_up_fit_recovers_a_known_drift():
    times = np.arange(1e-9, 260e-9, 2e-9)
    held = 4.002e9 - 7e6 * np.exp(-times / 118e-9)
    assert fit.warm_up_fit(times, held) == pytest.approx((4.002e9, 7e6, 118e-9), rel=1e-4)


def test_tank_frequencies_of_a_sine():
    t = np.arange(0, 20e-9, 2e-12)
    middles, frequencies = characterise.tank_frequencies(t, np.sin(2 * np.pi * 4.01e9 * t + 0.3))
    assert np.allclose(frequencies, 4.01e9, rtol=1e-5)
    assert np.all(np.diff(middles) == pytest.approx(8 / 4.01e9, rel=1e-4))


# DIVISION RATIO

def test_division_ratio_known():
    inputs = np.arange(0, 200e-9, 0.5e-9)
    assert fit.division_ratio(inputs, inputs[::16] + 0.3e-9) == 16


def test_division_ratio_swapped_inputs_fail():
    inputs = np.arange(0, 200e-9, 0.5e-9)
    with pytest.raises(ValueError):
        fit.division_ratio(inputs[::16] + 0.3e-9, inputs)


def test_division_ratio_irregular_fails():
    inputs = np.arange(0, 200e-9, 0.5e-9)
    outputs = np.concatenate([inputs[:64:16], inputs[64::8]])
    with pytest.raises(ValueError):
        fit.division_ratio(inputs, outputs)


# ILFD WINDOWS FROM ONE CODE

def bank(codes=16):
    return list(2.2e9 - 40e6 * np.arange(codes))


def test_scaled_windows_follow_the_bank():
    free = bank()
    windows = fit.scaled_windows(free, 5, 3.8e9, 4.2e9)
    assert windows[5] == pytest.approx((3.8e9, 4.2e9))
    ratio = free[9] / free[5]
    assert windows[9] == pytest.approx((3.8e9 * ratio, 4.2e9 * ratio))
    assert windows[9][1] < windows[5][1]


def test_scaled_windows_reject_an_empty_window():
    with pytest.raises(ValueError):
        fit.scaled_windows(bank(), 5, 4.2e9, 3.8e9)


def test_width_in_codes():
    # 80 MHz of input a code
    assert fit.width_in_codes(bank(), 5, 3.8e9, 4.2e9) == 5
    assert fit.width_in_codes(bank(), 5, 3.6e9, 4.4e9) == 10
    assert fit.width_in_codes(bank(), 5, 3.6e9, 5.6e9) == 15


def tuned_fit(codes=16):
    """Bands 47 MHz apart from 4.3 GHz at vmid, 150 MHz/V."""
    grid = list(params.VCTL_GRID)
    bands = [list(4.3e9 - 47e6 * code + 150e6 * (np.array(grid) - 0.85)) for code in range(codes)]
    return params.Fit(vctl_grid=grid, bands=bands)


def test_drive_setting_reaches_the_target_near_vmid():
    tuned = tuned_fit()
    band, vctl, inside = fit.drive_setting(tuned, 4.0e9)
    assert inside
    assert tuned.f_vco(band, vctl) == pytest.approx(4.0e9, rel=1e-9)
    assert abs(vctl - 0.85) < 47e6 / 150e6


def test_drive_setting_beyond_the_reach_gives_the_end():
    tuned = tuned_fit()
    band, vctl, inside = fit.drive_setting(tuned, 5.0e9)
    assert not inside and band == 0 and vctl == tuned.vctl_grid[-1]
    band, vctl, inside = fit.drive_setting(tuned, 3.0e9)
    assert not inside and band == 15 and vctl == tuned.vctl_grid[0]


def window_run(tuned, low, high, log=None):
    def run(band, vctl):
        frequency = tuned.f_vco(band, vctl) + 1e6
        if log is not None:
            log.append(frequency)
        return frequency, low <= frequency <= high
    return run


@pytest.mark.parametrize("low, high", [(3.85e9, 4.22e9), (3.70e9, 4.08e9)])
def test_lock_edges_find_each_side(low, high):
    tuned = tuned_fit()
    (found_low, found_high), bounds, runs = fit.lock_edges(window_run(tuned, low, high), tuned, 4.0e9, steps=4)
    assert bounds == (False, False)
    reach = (min(map(min, tuned.bands)), max(map(max, tuned.bands)))
    assert abs(found_low - low) <= (4.0e9 - reach[0]) / 2 ** 4
    assert abs(found_high - high) <= (reach[1] - 4.0e9) / 2 ** 4
    assert len(runs) == 1 + 2 * (1 + 4)


@pytest.mark.parametrize("guess_low, guess_high", [(3.87e9, 4.19e9), (3.82e9, 4.25e9)])
def test_lock_edges_from_a_guess_take_fewer_runs(guess_low, guess_high):
    # guesses 20 and 30 MHz inside and outside each edge
    tuned = tuned_fit()
    low, high = 3.85e9, 4.22e9
    (found_low, found_high), bounds, runs = fit.lock_edges(window_run(tuned, low, high), tuned, 4.0e9,
                                                          guess=(guess_low, guess_high))
    assert bounds == (False, False)
    assert abs(found_low - low) <= fit.GUESS_SPAN / 4 + 2e6
    assert abs(found_high - high) <= fit.GUESS_SPAN / 4 + 2e6
    assert len(runs) < 1 + 2 * (1 + 4)


def test_lock_edges_from_a_wrong_guess_still_find_the_edge():
    tuned = tuned_fit()
    low, high = 3.70e9, 4.08e9
    (found_low, found_high), bounds, _ = fit.lock_edges(window_run(tuned, low, high), tuned, 4.0e9,
                                                       guess=(3.90e9, 4.30e9))
    assert bounds == (False, False)
    reach = (min(map(min, tuned.bands)), max(map(max, tuned.bands)))
    assert abs(found_low - low) <= (4.0e9 - reach[0]) / 2 ** 4
    assert abs(found_high - high) <= (reach[1] - 4.0e9) / 2 ** 4


def test_lock_edges_guess_beyond_the_reach_tries_the_reach():
    tuned = tuned_fit()
    reach_high = max(map(max, tuned.bands))
    (_, high), bounds, _ = fit.lock_edges(window_run(tuned, 3.9e9, 9e9), tuned, 4.0e9, guess=(3.9e9, 9e9))
    assert bounds == (False, True)
    assert high == pytest.approx(reach_high + 1e6)


def test_lock_edges_give_the_reach_as_a_bound():
    tuned = tuned_fit()
    reach_high = max(map(max, tuned.bands))
    (low, high), bounds, _ = fit.lock_edges(window_run(tuned, 3.9e9, 9e9), tuned, 4.0e9)
    assert bounds == (False, True)
    assert high == pytest.approx(reach_high + 1e6)


def test_lock_edges_fail_without_lock_at_the_centre():
    tuned = tuned_fit()
    with pytest.raises(ValueError):
        fit.lock_edges(window_run(tuned, 4.1e9, 4.3e9), tuned, 4.0e9)


def test_lock_edges_fail_on_a_slip_inside_the_window():
    tuned = tuned_fit()
    answers = iter([(4.0e9, True), (3.5e9, False), (4.02e9, False)])

    def run(band, vctl):
        return next(answers)

    with pytest.raises(ValueError):
        fit.lock_edges(run, tuned, 4.0e9)


def test_trim_code_keeps_the_middle_of_the_run():
    tuned = dataclasses.replace(tuned_fit(), run_width=5,
                                ilfd_windows=[(3.6e9 + 80e6 * code, 3.9e9 + 80e6 * code) for code in range(16)])
    # codes 2 to 5 hold 4.0 GHz, and the tie between 3 and 4 goes to the lower
    code, clean = fit.trim_code(tuned, 4.0e9, 3)
    assert clean == [2, 3, 4, 5] and code == 3
    code, clean = fit.trim_code(dataclasses.replace(tuned, run_width=8), 4.0e9, 5)
    assert code == 3


# HOLD

def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 10e-6, 5001)
    v = 0.85 * (1 - np.exp(-t / 0.5e-6))
    settle, final = fit.settle_time(t, v)
    assert final == pytest.approx(0.85, abs=1e-4)
    assert settle == pytest.approx(0.5e-6 * np.log(85), rel=0.01)


def test_settle_time_from_above_is_the_same():
    t = np.linspace(0, 10e-6, 5001)
    v = 0.85 + 0.95 * np.exp(-t / 0.5e-6)
    settle, _ = fit.settle_time(t, v)
    assert settle == pytest.approx(0.5e-6 * np.log(95), rel=0.01)


def test_settle_time_fails_while_still_moving():
    t = np.linspace(0, 10e-6, 5001)
    with pytest.raises(ValueError):
        fit.settle_time(t, 0.85 * (1 - np.exp(-t / 3e-6)))


def plant_fit():
    nominal = params.nominal()
    nominal.c3 = 0.6e-12
    return nominal


@pytest.mark.parametrize("r_hold", [2e3, 40e3])
def test_hold_resistance_recovers_the_plant(r_hold):
    nominal = plant_fit()
    settle = fit.plant_hold_settle(nominal, r_hold)
    assert fit.hold_resistance(nominal, settle) == pytest.approx(r_hold, rel=0.01)


def test_plant_hold_settles_slower_with_more_resistance():
    nominal = plant_fit()
    assert fit.plant_hold_settle(nominal, 40e3) > 1.5 * fit.plant_hold_settle(nominal, 2e3)


def test_hold_resistance_out_of_reach_fails():
    with pytest.raises(ValueError):
        fit.hold_resistance(plant_fit(), 1.0)


# WINDOW THRESHOLDS

@pytest.mark.parametrize("thresholds", [(380e-12, 420e-12), (420e-12, 380e-12)])
def test_joint_bisection_finds_each_threshold(thresholds):
    asked = []

    def probe(points):
        asked.append(points)
        return [point > threshold for point, threshold in zip(points, thresholds)]

    found, width = fit.joint_bisection(probe, [(0, 1e-9), (0, 1e-9)], 6)
    assert found == pytest.approx(thresholds, abs=width)
    assert width == pytest.approx(1e-9 / 64)
    assert len(asked) == 6


def test_joint_bisection_fails_on_a_flag_always_set():
    with pytest.raises(ValueError):
        fit.joint_bisection(lambda points: [True, points[1] > 4e-10],
                            [(0, 1e-9), (0, 1e-9)], 6)


def test_joint_bisection_fails_on_a_flag_never_set():
    with pytest.raises(ValueError):
        fit.joint_bisection(lambda points: [points[0] > 4e-10, False], [(0, 1e-9), (0, 1e-9)], 6)


def test_window_deck_puts_each_sign_on_its_own_copy(monkeypatch):
    monkeypatch.setattr(fit, "PFD_FLAGS", ("win", "win_narrow"))
    corner = spice.Corner(header="h", netlist="n", folder=Path("."), vdd=1.8)
    deck = fit.window_deck(corner, "win_narrow", (300e-12, 500e-12))
    assert "xpfd_a vdd 0 ref_a fb_a up_a upb_a dn_a dnb_a win_a win_narrow_a pfd" in deck
    # copy a: fb 300 ps after ref; copy b: ref 500 ps after fb
    assert re.search(r"^vfb_a fb_src_a 0 pulse\(0 1.8 2.3000e-09 ", deck, re.M)
    assert re.search(r"^vref_b ref_src_b 0 pulse\(0 1.8 2.5000e-09 ", deck, re.M)
    assert re.search(r"^vref_a ref_src_a 0 pulse\(0 1.8 2.0000e-09 ", deck, re.M)


def test_window_deck_rejects_a_flag_the_pfd_lacks(monkeypatch):
    monkeypatch.setattr(fit, "PFD_FLAGS", ("win",))
    corner = spice.Corner(header="h", netlist="n", folder=Path("."), vdd=1.8)
    with pytest.raises(ValueError):
        fit.window_deck(corner, "win_narrow", (300e-12, 300e-12))


def test_pfd_flags_match_the_cell():
    for line in (ROOT / "cells" / "pfd.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pfd"]:
            assert tuple(words[words.index("dnb") + 1:]) == fit.PFD_FLAGS
            return
    pytest.fail("no pfd subcircuit")


# START TIME

def start_waves(vco_up=150e-9, ilfd_up=170e-9, divider_up=180e-9, stop=300e-9):
    t = np.arange(0, stop, 5e-12)
    f_vco = 4.0e9
    # each swing ramps up over 2 ns, half way 1 ns before its time
    vco = 0.6 * np.clip((t - vco_up + 2e-9) / 2e-9, 0.001, 1) * np.sin(2 * np.pi * f_vco * t)
    ilfd = 0.2 * np.clip((t - ilfd_up + 2e-9) / 2e-9, 0.001, 1) * np.sin(np.pi * f_vco * t)
    divider = np.where(t >= divider_up, 1.8 * (np.sin(2 * np.pi * f_vco / 4 * t) > 0), 0.0)
    return t, {"vco_p": 0.9 + vco / 2, "vco_n": 0.9 - vco / 2, "ilfd_p": 0.9 + ilfd / 2, "ilfd_n": 0.9 - ilfd / 2,
               "div_q": divider}


@pytest.mark.parametrize("order", [(150e-9, 170e-9, 120e-9), (170e-9, 120e-9, 150e-9), (120e-9, 150e-9, 170e-9)])
def test_start_time_is_the_last_to_come_up(order):
    t, waves = start_waves(*order)
    total, parts = fit.start_time(t, waves, 1.8, 1e-9, 0.05)
    expected = [order[0] - 2e-9, order[1] - 2e-9, order[2] - 1e-9]
    assert total == pytest.approx(max(expected), abs=1.5e-9)
    assert [parts[name] for name in ("vco", "ilfd", "divider")] == pytest.approx(expected, abs=1.5e-9)


def test_start_time_fails_without_a_divider():
    t, waves = start_waves()
    waves["div_q"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        fit.start_time(t, waves, 1.8, 1e-9, 0.05)


def test_start_time_fails_below_the_least_swing():
    t, waves = start_waves()
    with pytest.raises(ValueError):
        fit.start_time(t, waves, 1.8, 1e-9, 0.15)


# LOCAL GRID

def test_local_grid_widens_towards_the_target():
    grid = [0.65, 0.85, 1.05]
    curves = {6: [3.97e9, 4.0e9, 4.03e9]}
    assert fit.local_grid(curves, [(6, 4.0e9)], grid) is None
    assert fit.local_grid(curves, [(6, 4.05e9)], grid) == [0.65, 0.85, 1.05, 1.25]
    assert fit.local_grid(curves, [(6, 3.9e9)], grid) == [0.45, 0.65, 0.85, 1.05]


def test_bracket_grid_holds_the_range_and_its_margin():
    assert fit.bracket_grid(0.72, 0.84) == [0.65, 0.85, 1.05]
    assert fit.bracket_grid(0.71, 0.79) == [0.65, 0.85]
    assert fit.bracket_grid(0.40, 1.30) == [0.30, 0.45, 0.65, 0.85, 1.05, 1.25, 1.40]
    assert fit.bracket_grid(0.20, 1.50) == [0.30, 0.45, 0.65, 0.85, 1.05, 1.25, 1.40]


def test_bracket_grid_gives_the_whole_grid_model_inside_it():
    full = [0.30, 0.45, 0.65, 0.85, 1.05, 1.25, 1.40]
    curve = [4.3e9, 4.25e9, 4.12e9, 4.0e9, 3.95e9, 3.93e9, 3.92e9]
    grid = fit.bracket_grid(0.72, 0.84)
    part = [curve[full.index(v)] for v in grid]
    for vctl in np.linspace(0.67, 0.89, 23):
        assert np.interp(vctl, grid, part) == pytest.approx(np.interp(vctl, full, curve))


def test_bracket_grid_of_an_empty_range_fails():
    with pytest.raises(ValueError):
        fit.bracket_grid(0.9, 0.8)


def test_local_grid_fails_at_the_end_of_the_grid():
    with pytest.raises(spice.SimulationError):
        fit.local_grid({6: [3.97e9, 4.0e9]}, [(6, 4.1e9)], [1.25, 1.40])


# WHOLE FIT WITH THE RUNS STOOD IN FOR

def fake_runs(monkeypatch):
    """Every ngspice call of measure_fit replaced by a known answer."""
    from model import ilfd_lock

    monkeypatch.setattr(ilfd_lock, "corner_swing", lambda corner: 0.06)
    tuned = tuned_fit()
    free = [2.2e9 - 40e6 * code for code in range(16)]
    window = (3.75e9, 4.21e9)                                  # code 7
    truth = (16e3, 27e-12, 1.1e-12, 5.2e3, 0.7e-12)

    def vco_tuning(corner, band, vctls, ilfd_band=None):
        return [tuned.f_vco(band, vctl) for vctl in vctls]

    def band_with_ilfd(corner, band, vctl, code, name=None, minutes=10):
        frequency = tuned.f_vco(band, vctl)
        low, high = (edge * free[code] / free[7] for edge in window)
        return frequency, {"locked": low <= frequency <= high}

    def hold_run(corner):
        t = np.linspace(0, 10e-6, 5001)
        return t, 0.851 * (1 - np.exp(-t / 0.4e-6))

    def start_up(corner, band, ilfd_band, vctl):
        t, waves = start_waves()
        return t, waves, 1e-9

    monkeypatch.setattr(fit, "PFD_FLAGS", ("win", "win_narrow"))
    monkeypatch.setattr(fit, "divider", lambda corner: (420e-12, 17, (250e-12, 240e-12)))
    monkeypatch.setattr(fit, "pump_currents", lambda corner, grid: ([131e-6] * len(grid), [133e-6] * len(grid)))
    monkeypatch.setattr(fit, "filter_impedance", lambda corner, c, span: (
        np.logspace(4, 9, 101), fit.filter_model(truth, np.logspace(4, 9, 101))))
    monkeypatch.setattr(fit, "reset_pulse", lambda corner: 120e-12)
    monkeypatch.setattr(fit, "ilfd_free_running", lambda corner, codes: [free[code] for code in codes])
    monkeypatch.setattr(fit, "hold_run", hold_run)
    monkeypatch.setattr(fit, "flags_at", lambda corner, flag, points: [
        point > {"win": 410e-12, "win_narrow": 160e-12}[flag] for point in points])
    monkeypatch.setattr(characterise, "vco_tuning", vco_tuning)
    monkeypatch.setattr(characterise, "band_with_ilfd", band_with_ilfd)
    monkeypatch.setattr(characterise, "vctl_capacitance", lambda corner, band, vctl, ilfd_band=None: 0.4e-12)
    monkeypatch.setattr(characterise, "start_up", start_up)
    return truth


def test_measure_fit_leaves_no_default(monkeypatch, tmp_path):
    truth = fake_runs(monkeypatch)
    corner = spice.Corner(header="h", netlist="n", folder=tmp_path, vdd=1.8, name="tt")
    measured = fit.measure_fit(corner, log=lambda text: None)
    default = params.Fit()
    # the vctl grid is where the runs are made, not a result
    left = [field.name for field in dataclasses.fields(params.Fit)
            if field.name != "vctl_grid" and getattr(measured, field.name) == getattr(default, field.name)]
    assert left == []
    assert (measured.r1, measured.c1, measured.c2, measured.r3, measured.c3) == pytest.approx(truth, rel=1e-3)
    assert measured.window == pytest.approx(410e-12, abs=20e-12)
    assert measured.window_narrow == pytest.approx(160e-12, abs=20e-12)
    assert measured.vmid == pytest.approx(0.851, abs=1e-3)
    assert measured.start_time == pytest.approx(179e-9, abs=2e-9)
    assert measured.divide == 34 and measured.divider_delay == 420e-12
    # The trim keeps code 2 at 4.25 GHz, whose window runs past the VCO's reach at 4.38 GHz,
    # so its width is a bound: 4.14 to 4.38 GHz at 80 MHz of input a code
    assert measured.run_width == 3
    assert sum(window is not None and window[0] <= 34 * 125e6 <= window[1] for window in measured.ilfd_windows) >= 3
    assert len(measured.offset_locks) == 16


def test_measure_loop_fit_fills_the_loop_fit(monkeypatch, tmp_path):
    truth = fake_runs(monkeypatch)
    table = [-150e-15, -60e-15, -25e-15, -11e-15, -6e-15, 1e-15, 9e-15, 17e-15, 34e-15, 70e-15, 152e-15]
    r1, c1, c2, r3, c3 = truth
    driven = loop.LoopParameters(i_cp=132e-6, r1=r1, c1=c1, c2=c2 + 0.5e-12, r3=r3, c3=c3, vctl0=0.85,
                                 reset_delay=120e-12, charge_table=(list(fit.CHARGE_ERRORS), table))

    def pump_into_filter(corner, c_vctl, vctl):
        return fit.filter_under_pulses(driven, fit.CAPACITANCE_LEAD, fit.CAPACITANCE_CYCLES)

    def vctl_response(corner, band, vctl, ilfd_band=None, workers=1):
        times = np.arange(1e-9, characterise.RESPONSE_STOP, 2e-9)
        held = 4.0e9 + 6e6 * (1 - np.exp(-times / 120e-9))
        after = np.clip(times - characterise.RESPONSE_AT, 0, None)
        moved = 140e6 * characterise.RESPONSE_STEP * (1 - 0.2 * np.exp(-after / 90e-9))
        return times, held + np.where(times > characterise.RESPONSE_AT, moved, 0.0), held

    monkeypatch.setattr(fit, "pump_charges", lambda corner, vout, fb_ramps: table)
    monkeypatch.setattr(fit, "pump_into_filter", pump_into_filter)
    monkeypatch.setattr(characterise, "vctl_response", vctl_response)
    corner = spice.Corner(header="h", netlist="n", folder=tmp_path, vdd=1.8, name="tt")
    measured = fit.measure_loop_fit(corner, 8, 8, 0.85, (250e-12, 160e-12), log=lambda text: None, span=(0.7, 0.9))
    assert isinstance(measured, loop.LoopFit)
    assert (measured.r1, measured.c1, measured.c2, measured.r3, measured.c3) == pytest.approx(truth, rel=1e-3)
    assert measured.charges == table and measured.charge_errors == list(fit.CHARGE_ERRORS)
    assert measured.c_pump == pytest.approx(0.5e-12, rel=1e-2)
    assert (measured.lag_fraction, measured.lag_time) == pytest.approx((0.2, 90e-9), rel=1e-3)
    assert measured.vctl_gain == pytest.approx(140e6, rel=1e-3) and measured.vctl_gain_at == (8, 0.85)
    assert (measured.warm_amplitude, measured.warm_time) == pytest.approx((6e6, 120e-9), rel=1e-3)


def test_measure_loop_gain_tunes_each_kept_band(monkeypatch, tmp_path):
    truth = fake_runs(monkeypatch)
    corner = spice.Corner(header="h", netlist="n", folder=tmp_path, vdd=1.8, name="tt")
    parts = []
    monkeypatch.setattr(fit, "loop_response_parts", lambda *args, **kwargs: parts.append(kwargs))
    measured, kept = fit.measure_loop_gain(corner, (122.5e6, 125e6, 127.5e6), log=lambda text: None)
    assert len(parts) == 1
    assert isinstance(measured, fit.LoopFit)
    tuned = tuned_fit()
    assert measured.divide == 34
    for f_ref, band in kept.items():
        assert band == min(range(16), key=lambda code: abs(tuned.f_vco(code, 0.85) - 34 * f_ref))
        vctl = measured.vctl_for(band, 34 * f_ref)
        assert measured.k_vco(band, vctl) == pytest.approx(150e6, rel=1e-6)
    assert (measured.r1, measured.c1, measured.c2, measured.r3, measured.c3) == pytest.approx(truth, rel=1e-3)
    assert measured.reset_pulse == 120e-12

