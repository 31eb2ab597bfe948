import numpy as np
import pytest

from model import loop, noise

F_VCO = 4e9
F_ILFD = 2e9


def waves(t, vco_shift=None, ilfd_shift=None):
    """Tank and ILFD sines whose phases (rad) follow the given functions of time."""
    vco_shift = vco_shift or (lambda t: 0 * t)
    ilfd_shift = ilfd_shift or (lambda t: 0 * t)
    return (np.sin(2 * np.pi * F_VCO * t + vco_shift(t)), np.sin(2 * np.pi * F_ILFD * t + ilfd_shift(t)))


def test_kick_response_reads_phase_steps_and_the_ilfd_area():
    t = np.arange(0, 20e-9, 1e-12)
    times = [4.1e-9, 10.1e-9]
    steps = (0.02, -0.01)
    tau = 1e-9

    def vco_shift(t):
        return sum(step * (t > t0) for t0, step in zip(times, steps))

    def ilfd_shift(t):
        # follows half the VCO's step, ahead of it by a lead that decays
        return sum((step / 2 + 0.01 * np.exp(-(t - t0) / tau)) * (t > t0) for t0, step in zip(times, steps))

    results, f_vco, f_ilfd = noise.kick_responses(t, waves(t), waves(t, vco_shift, ilfd_shift), times, spacing=6e-9)
    assert f_vco == pytest.approx(F_VCO, rel=1e-4)
    assert results[:, 1] == pytest.approx(steps, abs=2e-4)
    # area of 0.01 rad over tau, sampled at the ILFD's crossings
    assert results[:, 2] == pytest.approx([0.01 * tau] * 2, rel=0.1)
    assert results[0, 0] == pytest.approx((times[0] * F_ILFD) % 1, abs=1e-3)


def test_periodic_interpolation_wraps():
    grid = np.array([0.05, 0.95])
    values = noise.periodic([0.1, 0.9], [1.0, 3.0], grid)
    assert values == pytest.approx([1.5, 2.5])


def test_jitter_of_a_flat_density():
    f = np.logspace(3, 9, 601)
    density = np.full_like(f, 1e-14)
    expected = 1e12 * np.sqrt(1e-14 * (50e6 - 1e4)) / (2 * np.pi * 2e9)
    assert noise.jitter_ps(f, density, 2e9) == pytest.approx(expected, rel=1e-3)


def test_folding_adds_every_image_once():
    f_noise = np.logspace(4, 10.3, 200)
    density = np.full_like(f_noise, 2.0)
    f = np.array([1e6])
    images = 1 + sum(int(k * F_ILFD + 1e6 <= f_noise[-1]) + int(k * F_ILFD - 1e6 <= f_noise[-1]) for k in range(1, 21))
    assert noise.folded(f_noise, density, F_ILFD, f)[0] == pytest.approx(2.0 * images)


def test_diffusion_recovers_a_random_walk():
    rng = np.random.default_rng(1)
    period = 250e-12
    count = 4000
    step = 50e-15
    edges = np.arange(count) * period + np.cumsum(rng.normal(0, step, count))
    t = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12]))
    v = np.where(np.isin(t, edges + 1e-12), 1.0, -1.0)
    slope, measured, _, _ = noise.diffusion(t, v)
    assert measured == pytest.approx(period, rel=1e-3)
    assert slope == pytest.approx(step ** 2, rel=0.15)


def test_groups_and_kinds():
    assert noise.group_of("onoise.m.xosc.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.id") == "pair"
    assert noise.group_of("onoise.m.xosc.xvco.xmt.msky130_fd_pr__nfet_01v8.1overf") == "tail"
    assert noise.group_of("onoise.m.xosc.xdcc.xm3.msky130_fd_pr__pfet_01v8.id") == "dcc"
    assert noise.group_of("onoise.m.xosc.xdcc.xm19.msky130_fd_pr__pfet_01v8.id") == "buffer"
    assert noise.group_of("onoise_r.xlpf.xr1.r0_thermal") == "filter R1"
    assert noise.generator_kind("onoise.m.x.xm1.msky130_fd_pr__nfet_01v8.1overf") == "flicker"
    assert noise.generator_kind("onoise_r.x.r1_thermal") == "white"


def test_ascii_raw_reader(tmp_path):
    raw = tmp_path / "one.raw"
    raw.write_text("Title: * test\nDate: now\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                   "No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n"
                   "\t1\tonoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id\tvoltage-density\n"
                   "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e4\n\t2e-9\n\t3e-9\n\n 1\t1e5\n\t4e-9\n\t5e-9\n")
    (plot,) = noise.read_ascii_raw(raw)
    assert list(plot) == ["frequency", "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id", "onoise_spectrum"]
    assert plot["onoise_spectrum"] == pytest.approx([3e-9, 5e-9])


def test_closed_loop_splits_the_loop():
    parameters = loop.LoopParameters()
    f = np.array([1e3, 1e8])
    _, low_pass, high_pass = noise.closed_loop(parameters, f)
    assert abs(low_pass[0]) == pytest.approx(1, abs=1e-3)
    assert abs(high_pass[1]) == pytest.approx(1, abs=1e-2)
    assert low_pass + high_pass == pytest.approx(np.ones(2))
