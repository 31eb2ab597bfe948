import numpy as np
import pytest

from model import fit, loop, params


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
