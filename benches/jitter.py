#!/usr/bin/env python3
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit as blocks  # noqa: E402
from model import ilfd_code, loop  # noqa: E402
from model import noise  # noqa: E402
from model.spice import SimulationError, corner_from_environment, side_by_side  # noqa: E402

REFERENCES = (122.5e6, 125e6, 127.5e6)
RANDOM_GAIN = 1000                      # the random currents carry this many times the tank's noise power
RANDOM_SAMPLE = 4e-12
RANDOM_STOP = 56e-9


# A stated 125 MHz crystal oscillator for the datasheet's reference line (offset Hz, dBc/Hz)
CRYSTAL = ((1e3, -120.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (1e9, -155.0))


def note(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(fit, kept, f_ref):
    band = kept[f_ref]
    vctl = fit.vctl_for(band, fit.divide * f_ref)
    if vctl is None:
        raise ValueError(f"band {band} does not reach {fit.divide * f_ref / 1e9:.4f} GHz")
    return band, min(max(band + ilfd_code.RESET_OFFSET, 0), 15), vctl


def vctl_capacitance(corner, fit):
    """The VCO's share of the fitted C3: the fit's C3 less that of the filter fitted unloaded."""
    f, (z_cp, z_vctl) = blocks.filter_impedance(corner, 1e-18, (1e4, 1e9))
    alone = blocks.fit_filter(f, z_cp, z_vctl)[4]
    return fit.c3 - alone


# SUMS OVER PHASES

def entry_sign(generator, h_nodes):
    """Sign over the phases of the phase response of a generator whose path is known, else None.

    Channel noise of the pair and the tail flows from drain to source, so it takes charge off
    the drain and puts it on the source. The bias and the mirror reach the tank only through
    the tail current.
    """
    tail, p, n = h_nodes["xvco.tail"], h_nodes["vco_p"], h_nodes["vco_n"]
    paths = {"xvco.xmn1.": tail - p, "xvco.xmn2.": tail - n, "xvco.xmp1.": -p, "xvco.xmp2.": -n,
             "xvco.xmt.": -tail, "xvco.xmd.": tail, "xvco.xcf": tail, "xbias.": tail}
    for key, response in paths.items():
        if key in generator:
            return np.sign(response)
    return None


def phase_sums(low, high, h_nodes, f_low):
    """dphi/dt densities by group and kind, from the held-node runs.

    Baseband noise (flicker, and the low part of white noise) turns into phase through the
    mean of the phase response, so a generator's density is averaged with its sign; noise
    near the carrier and its harmonics through the rest, taken at the VCO's frequency. A
    generator with no known sign gives the bound of its averaged magnitude for flicker and no
    baseband part for white noise.
    """
    sums, bounds = {}, set()
    for generator, high_density in high.items():
        group, kind = noise.group_of(generator), noise.generator_kind(generator)
        sign = entry_sign(generator, h_nodes)
        low_density = low.get(generator)
        at_carrier = high_density[:, 0]
        if kind == "white":
            mean_square = np.mean(at_carrier ** 2)
            if sign is not None:
                mean = np.mean(sign * at_carrier)
                baseband = np.mean(sign[:, None] * low_density, axis=0) ** 2
                value = baseband + max(mean_square - mean ** 2, 0.0)
            else:
                value = np.full(len(f_low), mean_square)
        else:
            if sign is not None:
                value = np.mean(sign[:, None] * low_density, axis=0) ** 2
            else:
                value = np.mean(low_density, axis=0) ** 2
                bounds.add(group)
        key = (group, kind)
        sums[key] = sums.get(key, 0.0) + value
    return sums, bounds


BLOCK_OF_GROUP = {"bias": "bias", "ilfd": "ilfd", "dcc": "dcc", "buffer": "buffer", "pump": "pump",
                  "filter R1": "r1", "filter R3": "r3", "filter": "other"}


def block_of(group, kind):
    """Source block of a device group; the VCO's own devices are split by kind."""
    return BLOCK_OF_GROUP.get(group, "vco_flicker" if kind == "flicker" else "vco_white")


def sources(lines, blocks_of):
    """The lines summed by their source block."""
    sums = {}
    for name, line in lines.items():
        sums[blocks_of[name]] = sums.get(blocks_of[name], 0.0) + line
    return sums


def main(mode=""):
    if mode not in ("", "random"):
        raise ValueError(f"unknown mode {mode!r}; the only mode is random")
    # The half kick and the seeded random currents check the phase responses and feed no row, so
    # they run only in the random mode, outside CI
    checks = mode == "random"
    sys.stdout.reconfigure(line_buffering=True)
    started = time.time()
    corner = corner_from_environment()
    if corner.name != "tt":
        note(f"the jitter estimate is made at tt; corner {corner.name} given")

    # LOOP AND LOCK POINTS
    fit, kept = blocks.measure_loop_gain(corner, REFERENCES, log=note)
    band, ilfd_band, vctl = lock_point(fit, kept, 125e6)
    parameters = loop.parameters_at(fit, band, vctl, 125e6)
    bandwidth, margin = loop.bandwidth_and_margin(parameters)
    note(f"lock at 125 MHz: band {band}, ILFD band {ilfd_band}, vctl {vctl:.3f} V, Kvco {parameters.k_vco / 1e6:.1f} "
         f"MHz/V, Icp {parameters.i_cp * 1e6:.1f} uA, bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.1f} deg")

    # KICKS, SWINGS AND BLOCK NOISE, SIDE BY SIDE
    times = noise.kick_times()
    workers = side_by_side(6)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        kicks = {label: pool.submit(noise.kick_run, corner, label, band, ilfd_band, vctl, nodes[0],
                                    (noise.KICK_CHARGE, noise.KICK_CHARGE / 2) if label == "vco_p" and checks else
                                    (noise.KICK_CHARGE,), times)
                 for label, nodes in noise.KICKED.items()}
        swings = {f_ref: pool.submit(noise.swing_run, corner, f"{f_ref / 1e6:.1f}", *lock_point(fit, kept, f_ref))
                  for f_ref in REFERENCES}
        centre = swings[125e6].result()
        pump = pool.submit(noise.pump_noise, corner, vctl)
        c_vctl = vctl_capacitance(corner, fit)
        filtered = pool.submit(noise.filter_noise, corner, vctl, c_vctl)
        varactor = pool.submit(noise.varactor_noise, corner, band, ilfd_band, vctl, centre["vco_common"],
                               parameters.k_vco)
        edge = pool.submit(noise.edge_noise, corner, band, ilfd_band, vctl, centre["ilfd_common"], centre["f_ilfd"])
        tank = noise.tank_noise(corner, band, ilfd_band, vctl, centre["vco_common"], centre["f_vco"])
        if checks:
            sigma = np.sqrt(RANDOM_GAIN * tank / (2 * RANDOM_SAMPLE))
            randomised = pool.submit(noise.random_run, corner, band, ilfd_band, vctl, sigma, RANDOM_SAMPLE,
                                     RANDOM_STOP)
        kicks = {label: future.result() for label, future in kicks.items()}
        swings = {f_ref: future.result() for f_ref, future in swings.items()}
    f_vco, f_ilfd = centre["f_vco"], centre["f_ilfd"]
    note(f"centre: VCO {f_vco / 1e9:.4f} GHz, ILFD {f_ilfd / 1e9:.4f} GHz, ILFD swing {centre['ilfd_swing']:.3f} V, "
         f"slope {centre['ilfd_slope'] / 1e9:.2f} V/ns")

    # PHASE RESPONSES
    grid = (np.arange(noise.PHASES) + 0.5) / noise.PHASES
    responses = {}
    for label, (t, waves, columns) in kicks.items():
        responses[label] = [noise.kick_responses(t, waves[0], wave, times) for wave in waves[1:]]
    if checks:
        full, half = responses["vco_p"][0][0], responses["vco_p"][1][0]
        halving = float(np.sum(half[:, 1] * full[:, 1]) / np.sum(full[:, 1] ** 2))
        print(f"isf_half_ratio = {halving:.4f}")
    q = noise.KICK_CHARGE
    h = {}
    area = {}
    for label, node in (("vco_p", "vco_p"), ("vco_n", "vco_n"), ("tail", "xvco.tail"), ("ilfd", "ilfd_p")):
        result = responses[label][0][0]
        h[node] = noise.periodic(result[:, 0], result[:, 1] / q, grid)
        area[node] = noise.periodic(result[:, 0], result[:, 2] / q, grid)
    # ilfd_n answers as ilfd_p half an ILFD period later
    h["ilfd_n"] = noise.periodic(responses["ilfd"][0][0][:, 0] + 0.5, responses["ilfd"][0][0][:, 1] / q, grid)
    area["ilfd_n"] = noise.periodic(responses["ilfd"][0][0][:, 0] + 0.5, responses["ilfd"][0][0][:, 2] / q, grid)
    for node in h:
        note(f"phase response of {node}: rms {np.sqrt(np.mean(h[node] ** 2)):.3e} rad/C, mean {np.mean(h[node]):.3e} "
             f"rad/C; ILFD area rms {np.sqrt(np.mean(area[node] ** 2)):.3e} rad s/C")

    # HELD-NODE NOISE AT EVERY PHASE
    t, waves, columns = kicks["vco_p"]
    reference = columns[:4] + [columns[-1]]
    ilfd_edges = noise.rising(t, waves[0][1])
    last = ilfd_edges[(ilfd_edges < times[0] - 0.2e-9)][-2]
    period = 1 / f_ilfd
    states = []
    names = ("vco_p", "vco_n", "ilfd_p", "ilfd_n", "xvco.tail")
    for x in grid:
        at = last + x * period
        states.append({name: float(np.interp(at, t, column)) for name, column in zip(names, reference)})
    nodes = ("vco_p", "vco_n", "xvco.tail", "ilfd_p", "ilfd_n")
    states = [{node: state[node] for node in nodes} for state in states]
    weights = {"vco": [{node: h[node][k] for node in nodes} for k in range(len(grid))],
               "area": [{node: area[node][k] for node in nodes} for k in range(len(grid))]}
    (f_low, held_low), (_, held_high), (_, held_area) = noise.phase_noise_runs(
        corner, band, ilfd_band, vctl, states, weights,
        [("vco", noise.LOW), ("vco", (f_vco, f_vco, 1)), ("area", (f_ilfd, f_ilfd, 1))], workers)
    h_nodes = {node: h[node] for node in nodes}
    vco_sums, bounds = phase_sums(held_low, held_high, h_nodes, f_low)
    area_white = {}
    for generator, density in held_area.items():
        key = noise.group_of(generator)
        area_white[key] = area_white.get(key, 0.0) + np.mean(density[:, 0] ** 2)

    # SHAPING TO CLK2G
    # Small noise sees the slope of the pump's charge near lock; the linear loop of the average
    # current is printed beside
    f = np.logspace(3, 9, 601)
    carrier = f_vco / 2
    near = loop.near_lock(parameters)
    near_bandwidth, near_margin = loop.bandwidth_and_margin(near)
    print(f"icp_near_lock_ua = {near.i_cp * 1e6:.1f}")
    print(f"bw_near_lock_mhz = {near_bandwidth / 1e6:.4f}")
    print(f"pm_near_lock_deg = {near_margin:.2f}")
    f_edge, edge_generators, gain = edge.result()
    least = min(swings, key=lambda f_ref: swings[f_ref]["ilfd_swing"])
    f_var, varactor_generators = varactor.result()
    f_pump, pump_generators = pump.result()
    f_lpf, lpf_generators = filtered.result()

    def shape(parameters, report):
        _, low_pass, high_pass = noise.closed_loop(parameters, f)
        lines, blocks_of = {}, {}

        def vco_line(density):
            return np.abs(high_pass) ** 2 * noise.interpolate_log(f_low, density, f) / (2 * np.pi * f) ** 2 / 4

        for (group, kind), density in vco_sums.items():
            lines[f"VCO {group} {kind}"] = vco_line(density)
            blocks_of[f"VCO {group} {kind}"] = block_of(group, kind)
        varactor_density = sum(d ** 2 for d in varactor_generators.values())
        lines["VCO varactor bias"] = np.abs(high_pass) ** 2 * noise.interpolate_log(f_var, varactor_density, f) / f ** 2 / 4
        blocks_of["VCO varactor bias"] = "vco_white"

        # pump: white noise gated by the reset pulse's duty, flicker by its square
        duty = fit.reset_pulse * 125e6
        pump_density = {}
        for generator, density in pump_generators.items():
            group = "bias" if noise.group_of(generator) == "bias" else "pump"
            gate = duty if noise.generator_kind(generator) == "white" else duty ** 2
            pump_density[group] = pump_density.get(group, 0.0) + gate * density ** 2
        to_output = (2 * np.pi * fit.divide / parameters.i_cp) ** 2 * np.abs(low_pass) ** 2 / 4
        for group, density in pump_density.items():
            lines[f"{group} (pump current)"] = to_output * noise.interpolate_log(f_pump, density, f)
            blocks_of[f"{group} (pump current)"] = group

        for name in ("filter R1", "filter R3", "filter"):
            density = sum(d ** 2 for g, d in lpf_generators.items() if noise.group_of(g) == name)
            if np.any(density > 0):
                label = name if name != "filter" else "filter, other"
                lines[label] = np.abs(high_pass) ** 2 * (parameters.k_vco / f) ** 2 * noise.interpolate_log(f_lpf, density, f) / 4
                blocks_of[label] = block_of(name, "white")

        # ILFD: its phase against the VCO's, white, high-passed by the loop through fb
        for group, density in area_white.items():
            lines[f"ILFD phase, {group}"] = np.abs(high_pass) ** 2 * density * np.ones_like(f)
            blocks_of[f"ILFD phase, {group}"] = block_of(group, "white")

        # EDGES: noise at clk2g over the gain and the ILFD's slope at the least swing of the range
        for f_ref, swing in swings.items():
            for group in ("dcc", "buffer"):
                density = sum(d ** 2 for g, d in edge_generators.items() if noise.group_of(g) == group)
                timing = noise.folded(f_edge, density, f_ilfd, f) / (gain * swing["ilfd_slope"]) ** 2
                shaping = np.abs(high_pass) ** 2 if group == "dcc" else 1.0
                line = (2 * np.pi * carrier) ** 2 * timing * shaping
                if f_ref == least:
                    lines[f"{group} edge"] = line
                    blocks_of[f"{group} edge"] = group
                if report:
                    print(f"rj_{group}_at_{round(f_ref / 1e5)}_ps = {noise.jitter_ps(f, line, carrier):.4f}")
        return lines, blocks_of, low_pass

    lines, blocks_of, low_pass = shape(near, True)
    linear_lines, _, _ = shape(parameters, False)
    print(f"rj_linear_loop_ps = {noise.jitter_ps(f, sum(linear_lines.values()), carrier):.4f}")
    for f_ref, swing in swings.items():
        note(f"reference {f_ref / 1e6:.1f} MHz: ILFD swing {swing['ilfd_swing']:.3f} V, slope "
             f"{swing['ilfd_slope'] / 1e9:.2f} V/ns at {swing['f_vco'] / 1e9:.4f} GHz")

    # TOTAL, THE REFERENCE TAKEN AS NOISELESS
    total = sum(lines.values())
    offsets, levels = zip(*CRYSTAL)
    crystal = 2 * 10 ** (np.interp(np.log10(f), np.log10(offsets), levels) / 10)
    reference = crystal * (fit.divide / 2) ** 2 * np.abs(low_pass) ** 2
    print(f"rj_crystal_ps = {noise.jitter_ps(f, reference, carrier):.4f}")
    for name, line in sorted(lines.items(), key=lambda item: -noise.integrate(f, item[1])):
        note(f"{name:34s} {noise.jitter_ps(f, line, carrier):7.4f} ps")
    for source, line in sources(lines, blocks_of).items():
        print(f"rj_{source}_ps = {noise.jitter_ps(f, line, carrier):.4f}")
    if bounds:
        note(f"flicker of {', '.join(sorted(bounds))} is the bound of its averaged magnitude, its sign unknown")
    free = sum(d for (group, kind), d in vco_sums.items()) + 0.0
    pn_1mhz = noise.interpolate_log(f_low, free, np.array([1e6]))[0] / (2 * np.pi * 1e6) ** 2 / 2
    print(f"vco_pn_1mhz_dbc = {10 * np.log10(pn_1mhz):.1f}")
    print(f"rj_ps = {noise.jitter_ps(f, total, carrier):.4f}")
    with open(corner.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz", *lines.keys(), "total"])
        for k in range(len(f)):
            writer.writerow([f"{f[k]:.4e}", *(f"{line[k]:.4e}" for line in lines.values()), f"{total[k]:.4e}"])

    # SECOND METHOD: SEEDED RANDOM CURRENTS INTO THE TANK
    if not checks:
        print(f"jitter_minutes = {(time.time() - started) / 60:.2f}")
        return
    t, swing = randomised.result()
    slope, period_vco, lags, variances = noise.diffusion(t, swing, start=noise.SETTLE)
    injected = RANDOM_GAIN * tank
    predicted = (np.mean(h["vco_p"] ** 2) + np.mean(h["vco_n"] ** 2)) * injected * period_vco / (2 * (2 * np.pi / period_vco) ** 2)
    print(f"random_vs_isf_db = {10 * np.log10(slope / predicted):.2f}")
    note(f"random currents {np.sqrt(injected):.3e} A/rtHz a node: diffusion {slope:.3e} s^2 a cycle measured, "
         f"{predicted:.3e} from the phase responses")
    print(f"jitter_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
