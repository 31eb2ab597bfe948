import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, periods=20, samples=200, delay=0.0, duty=0.5):
    period = 1.0 / frequency
    t = np.linspace(0.0, periods * period, periods * samples + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def clock_edges(period, count, start=0.0):
    return start + period * np.arange(count)


# READ_WRDATA

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(
        " 0.000000e+00  1.000000e+00  0.000000e+00 -2.000000e+00\n"
        " 1.000000e-09  1.500000e+00  1.000000e-09 -2.500000e+00\n"
        " 2.000000e-09  1.750000e+00  2.000000e-09 -3.000000e+00\n"
    )
    t, columns = measure.read_wrdata(path)
    assert np.allclose(t, [0.0, 1e-9, 2e-9])
    assert len(columns) == 2
    assert np.allclose(columns[0], [1.0, 1.5, 1.75])
    assert np.allclose(columns[1], [-2.0, -2.5, -3.0])


def test_read_wrdata_header(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("time v(out)\n0 0.1\n1e-9 0.2\n")
    t, columns = measure.read_wrdata(path)
    assert np.allclose(t, [0.0, 1e-9])
    assert np.allclose(columns[0], [0.1, 0.2])


def test_read_wrdata_ngspice_files(tmp_path):
    # a 100 ps ramp into 1 kohm and 100 fF, written by ngspice with and without vector names
    shutil.copy(CASES / "rc_wrdata.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_wrdata.sp"], cwd=tmp_path, check=True, capture_output=True)
    t, columns = measure.read_wrdata(tmp_path / "rc_vecnames.txt")
    t_plain, columns_plain = measure.read_wrdata(tmp_path / "rc_plain.txt")
    assert np.array_equal(t, t_plain)
    assert np.array_equal(columns[1], columns_plain[1])

    v_in, v_out = columns
    assert measure.edge_times(t, v_in, 0.9)[0] == pytest.approx(50e-12, abs=0.1e-12)
    delay_after_ramp = 100e-12 * math.log((1.8 - 1.8 / math.e) / 0.9)
    assert measure.edge_times(t, v_out, 0.9)[0] == pytest.approx(100e-12 + delay_after_ramp, abs=2e-12)
    assert measure.edge_times(t, v_out, 0.9, rising=False)[0] > 1.1e-9


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n",
    "0 0.1\n1e-9 abc\n",
    "0 0.1\n1e-9\n",
    "0 0.1 0\n1e-9 0.2 1e-9\n",
    "0 nan\n1e-9 0.2\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# EDGE_TIMES

def test_edge_times_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.edge_times(t, v, 0.5), [0.5, 2.25])
    assert np.allclose(measure.edge_times(t, v, 0.5, rising=False), [1.5, 3.75])


def test_edge_times_square_wave():
    t, v = square(1e9, periods=5, delay=0.2e-9, duty=0.3)
    rising = measure.edge_times(t, v, 0.9)
    falling = measure.edge_times(t, v, 0.9, rising=False)
    step = t[1] - t[0]
    assert np.allclose(rising[:4], 0.2e-9 + 1e-9 * np.arange(4), atol=step)
    assert np.allclose(falling[:4], 0.5e-9 + 1e-9 * np.arange(4), atol=step)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_edge_times_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.edge_times(t, v, 0.5)


# FREQUENCY

def test_frequency_sine():
    t = np.linspace(0.0, 5e-9, 5001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.frequency(t, v, 0.9) == pytest.approx(4e9, rel=1e-4)


def test_frequency_start_skips_slow_part():
    t = np.linspace(0.0, 20e-9, 40001)
    rate = np.where(t < 10e-9, 1e9, 2e9)
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
    v = np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, 0.0, start=10.5e-9) == pytest.approx(2e9, rel=1e-3)


def test_frequency_too_few_edges():
    t, v = square(1e9, periods=2)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9)


# PHASE_ERRORS

def test_phase_errors_sign():
    ref = clock_edges(8e-9, 5)
    assert np.allclose(measure.phase_errors(ref, ref + 0.1e-9), 0.1e-9)
    assert np.allclose(measure.phase_errors(ref, ref - 0.2e-9), -0.2e-9)


def test_phase_errors_nearest_edge():
    ref = np.array([10.0, 20.0, 30.0])
    fb = np.array([9.0, 12.0, 21.5, 29.7])
    assert np.allclose(measure.phase_errors(ref, fb), [-1.0, 1.5, -0.3])


def test_phase_errors_empty():
    with pytest.raises(ValueError):
        measure.phase_errors([1.0, 2.0], [])


# BAND_COVERAGE

def test_band_coverage_union():
    bands = [(3.80, 3.95), (3.90, 4.05), (4.00, 4.20), (4.30, 4.40)]
    assert measure.band_coverage(bands, 4.0) == pytest.approx((3.80, 4.20))
    assert measure.band_coverage(bands, 4.35) == pytest.approx((4.30, 4.40))


def test_band_coverage_order_free():
    bands = [(4.20, 4.00), (3.95, 3.80), (4.05, 3.90)]
    assert measure.band_coverage(bands, 3.85) == pytest.approx((3.80, 4.20))


def test_band_coverage_gap():
    bands = [(3.80, 3.95), (4.00, 4.20)]
    assert measure.band_coverage(bands, 3.90) == pytest.approx((3.80, 3.95))
    with pytest.raises(ValueError):
        measure.band_coverage(bands, 3.97)
    with pytest.raises(ValueError):
        measure.band_coverage([], 4.0)


# BAND_OVERLAP_PCT

def test_band_overlap_pct_value():
    bands = [(3.9, 4.1), (4.0, 4.2)]
    assert measure.band_overlap_pct(bands, 3.9, 4.2) == pytest.approx(100.0)


@pytest.mark.parametrize("bands", [
    [(3.80, 4.00), (3.95, 4.25), (4.15, 4.45)],
    [(3.80, 4.00), (3.90, 4.30), (4.25, 4.35)],
])
def test_band_overlap_pct_smallest_first_and_last(bands):
    # Centres step by 0.2, overlaps are 25% and 50% in one case and 50% and 25% in the other
    assert measure.band_overlap_pct(bands, 3.8, 4.4) == pytest.approx(25.0)
    assert measure.band_overlap_pct(list(reversed(bands)), 3.8, 4.4) == pytest.approx(25.0)


def test_band_overlap_pct_gap_is_negative():
    bands = [(3.8, 3.9), (4.0, 4.1)]
    assert measure.band_overlap_pct(bands, 3.8, 4.1) == pytest.approx(-50.0)


def test_band_overlap_pct_ignores_outside_bands():
    bands = [(3.0, 3.1), (3.2, 3.3), (3.9, 4.1), (4.0, 4.2)]
    assert measure.band_overlap_pct(bands, 3.92, 4.08) == pytest.approx(100.0)


def test_band_overlap_pct_needs_two_bands():
    with pytest.raises(ValueError):
        measure.band_overlap_pct([(3.9, 4.1)], 3.92, 4.08)


# NEAREST_BAND

@pytest.mark.parametrize("target, expected", [(4.000, 8), (4.016, 7), (3.990, 8), (3.985, 9), (4.40, 0), (3.50, 15)])
def test_nearest_band(target, expected):
    bands = {code: 4.2 - 0.025 * code for code in range(16)}
    assert measure.nearest_band(bands.__getitem__, target) == expected


def test_nearest_band_rising_codes_fail():
    # a bank wired the wrong way round is not searched into the right band
    bands = {code: 3.8 + 0.025 * code for code in range(16)}
    assert measure.nearest_band(bands.__getitem__, 4.0) != 8


# SLIP_COUNT

def test_slip_count_clean_division():
    inputs = clock_edges(0.25e-9, 64)
    assert measure.slip_count(inputs, inputs[1::2] + 30e-12, 2) == 0
    assert measure.slip_count(inputs, inputs[::4] + 50e-12, 4) == 0


def test_slip_count_one_period_slip():
    inputs = clock_edges(0.25e-9, 64)
    outputs = np.concatenate([inputs[0:20:2], inputs[21::2]])
    assert measure.slip_count(inputs, outputs, 2) == 1


def test_slip_count_two_slips_opposite_ways():
    inputs = clock_edges(1.0, 100)
    outputs = np.concatenate([inputs[0:20:4], inputs[21:60:4], inputs[60::4]])
    assert measure.slip_count(inputs, outputs, 4) == 2


def test_slip_count_missing_and_extra_edge():
    inputs = clock_edges(1.0, 60)
    outputs = inputs[::2]
    assert measure.slip_count(inputs, np.delete(outputs, 10), 2) == 2
    assert measure.slip_count(inputs, np.sort(np.append(outputs, 21.0)), 2) == 2


def test_slip_count_stopped_output():
    inputs = clock_edges(1.0, 60)
    assert measure.slip_count(inputs, inputs[:20:2], 2) > 0


def test_slip_count_cycle_slip_at_ratio_one():
    inputs = clock_edges(8.0, 30)
    outputs = np.concatenate([inputs[:15] + 1.0, inputs[16:] + 1.0])
    assert measure.slip_count(inputs, outputs, 1) == 1


def test_slip_count_bad_input():
    with pytest.raises(ValueError):
        measure.slip_count([1.0, 2.0, 3.0], [], 2)
    with pytest.raises(ValueError):
        measure.slip_count([1.0, 2.0, 3.0], [1.0, 3.0], 0)
    with pytest.raises(ValueError):
        measure.slip_count([1.0, 2.0], [10.0, 12.0], 2)


# PHASE_DRIFT

def test_phase_drift_locked_is_zero():
    inputs = clock_edges(0.25e-9, 80)
    assert measure.phase_drift(inputs, inputs[1::2] + 40e-12, 2) == pytest.approx(0.0, abs=1e-9)


def test_phase_drift_pulled_output():
    inputs = clock_edges(0.25e-9, 80)
    outputs = 0.5e-9 * 1.01 * np.arange(30) + 0.1e-9
    # 1% slow output over 29 periods drifts 0.58 input periods
    assert measure.phase_drift(inputs, outputs, 2) == pytest.approx(0.58, rel=0.02)
    assert measure.phase_drift(inputs, outputs[::-1], 2) == pytest.approx(0.58, rel=0.02)


def test_phase_drift_ratio_matters():
    inputs = clock_edges(1.0, 80)
    assert measure.phase_drift(inputs, inputs[::4], 4) == pytest.approx(0.0, abs=1e-9)
    assert measure.phase_drift(inputs, inputs[::4], 2) > 10


def test_phase_drift_needs_edges():
    with pytest.raises(ValueError):
        measure.phase_drift(clock_edges(1.0, 10), [100.0, 200.0], 2)


# EDGE_OFFSET

def test_edge_offset_of_a_known_delay():
    vco = clock_edges(250e-12, 100)
    assert measure.edge_offset(vco, vco[1::2] + 40e-12) == pytest.approx(40e-12, abs=1e-15)
    assert measure.edge_offset(vco, vco[::2] + 200e-12) == pytest.approx(200e-12, abs=1e-15)


def test_edge_offset_scales_with_the_period():
    vco = clock_edges(125e-12, 100)
    assert measure.edge_offset(vco, vco[::2] + 40e-12) == pytest.approx(40e-12, abs=1e-15)


def test_edge_offset_before_a_reference_edge_wraps():
    vco = clock_edges(250e-12, 100, start=1e-9)
    assert measure.edge_offset(vco, vco[2::2] - 10e-12) == pytest.approx(240e-12, abs=1e-15)


def test_edge_offset_averages_across_a_reference_edge():
    # edges 5 ps either side of a reference edge average to it, not to half a period
    vco = clock_edges(250e-12, 100)
    edges = vco[2:-2:2] + np.where(np.arange(len(vco[2:-2:2])) % 2, 5e-12, -5e-12)
    offset = measure.edge_offset(vco, edges)
    assert min(offset, 250e-12 - offset) == pytest.approx(0.0, abs=1e-15)
    edges = vco[2:-2:2] + np.where(np.arange(len(vco[2:-2:2])) % 2, 25e-12, 5e-12)
    assert measure.edge_offset(vco, edges) == pytest.approx(15e-12, abs=0.1e-12)


def test_edge_offset_ignores_edges_outside_the_record():
    vco = clock_edges(250e-12, 20, start=1e-9)
    edges = np.concatenate(([0.1e-9, 0.33e-9], vco[:-1:2] + 60e-12, [20e-9]))
    assert measure.edge_offset(vco, edges) == pytest.approx(60e-12, abs=1e-15)


def test_edge_offset_needs_edges():
    vco = clock_edges(250e-12, 20)
    with pytest.raises(ValueError):
        measure.edge_offset(vco, [])
    with pytest.raises(ValueError):
        measure.edge_offset(vco[:1], vco)
    with pytest.raises(ValueError):
        measure.edge_offset(vco, [10e-9])


# AVERAGE_POWER

def test_average_power_constant_supply():
    t = np.linspace(0.0, 1e-6, 101)
    assert measure.average_power(t, np.full(t.shape, -2e-3), 1.8) == pytest.approx(3.6e-3)


def test_average_power_non_uniform_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    current = np.array([0.0, -1.0, -1.0, -4.0])
    supply = np.array([1.0, 1.0, 2.0, 2.0])
    energy = 0.5 * 1.0 + 1.5 * 0.5 + 5.0 * 2.5
    assert measure.average_power(t, current, supply) == pytest.approx(energy / 4.0)


def test_average_power_pulse_duty():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 4e-9])
    current = np.array([-1e-3, -1e-3, 0.0, 0.0])
    assert measure.average_power(t, current, 1.8) == pytest.approx(1.8e-3 / 4, rel=1e-4)


@pytest.mark.parametrize("t, i", [
    ([], []),
    ([0.0], [-1.0]),
    ([0.0, 1.0], [-1.0]),
    ([0.0, 0.0], [-1.0, -1.0]),
])
def test_average_power_bad_input(t, i):
    with pytest.raises(ValueError):
        measure.average_power(t, i, 1.8)
