import numpy as np
from scipy.optimize import least_squares

from model import measure, spice
from model.params import VCTL_GRID

F_REF = 125e6
PERIOD = 1 / F_REF

# Loads that every bias fixture carries, so the bias sees its real outputs
BIAS_AND_OSCILLATORS = """xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xvco vdd 0 vctl_osc vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco
xvco_coil vco_p vco_n 0 vco_coil
xilfd vdd 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil
vvctl_osc vctl_osc 0 0.85
"""


def _codes(vdd, band=8):
    return spice.code_sources("vb", band, vdd) + "\n" + spice.code_sources("ib", band, vdd)


# PUMP

def pump_currents(corner, vctls=VCTL_GRID):
    """Up and down currents of the pump into an output held at each vctl, with the leakage taken off."""
    vdd = corner.vdd
    states = {"up": (vdd, 0, 0, vdd), "down": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    currents = {}
    for name, (up, upb, dn, dnb) in states.items():
        body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_OSCILLATORS}
vup up 0 {up}
vupb upb 0 {upb}
vdn dn 0 {dn}
vdnb dnb 0 {dnb}
xcp vdd 0 up upb dn dnb en icp_ref out cp
vout out 0 0.85
"""
        data = corner.folder / f"pump_{name}.txt"
        control = ["save i(vout)", f"dc vout {vctls[0]} {vctls[-1]} 0.01", f"wrdata {data} i(vout)"]
        spice.run_deck(corner, f"pump_{name}", body, control, minutes=5)
        sweep, (current,) = measure.read_wrdata(data)
        currents[name] = np.interp(vctls, sweep, current)
    # ngspice counts a source's current from + to - inside it, so pump current into out is positive
    i_up = currents["up"] - currents["off"]
    i_down = currents["off"] - currents["down"]
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise spice.SimulationError(f"pump current of the wrong sign: up {i_up}, down {i_down}")
    return list(i_up), list(i_down)


# PFD RESET PULSE

def pulse_widths(t, v, level):
    """Widths of the high pulses of v that start and end inside the record."""
    rises = measure.edge_times(t, v, level, rising=True)
    falls = measure.edge_times(t, v, level, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete high pulse")
    return np.array(widths)


def reset_pulse(corner):
    """Width of the up and down pulses for coincident ref and fb edges, on the pump as load."""
    vdd = corner.vdd
    edges = f"pulse(0 {vdd} 2n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})"
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{_codes(vdd)}
{BIAS_AND_OSCILLATORS}
vref ref_src 0 {edges}
rref ref_src ref 50
vfb fb_src 0 {edges}
rfb fb_src fb 50
xpfd vdd 0 ref fb up upb dn dnb win pfd
xcp vdd 0 up upb dn dnb en icp_ref out cp
vout out 0 0.85
"""
    t, (up, dn) = spice.transient(corner, "reset_pulse", body, ["v(up)", "v(dn)"], 4 * PERIOD, step="2p",
                                  minutes=5)
    later = t > PERIOD
    widths = np.concatenate([pulse_widths(t[later], up[later], vdd / 2),
                             pulse_widths(t[later], dn[later], vdd / 2)])
    return float(np.mean(widths))


# FILTER

def filter_impedance(corner, c_vctl, frequencies):
    """cp_out and vctl voltages for 1 A into cp_out, the VCO's vctl capacitance as load, hold open."""
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vvmid vmid 0 0.85
iin 0 cp_out dc 0 ac 1
rdc cp_out vmid 1e12
xlpf vdd 0 cp_out vctl hold holdb vmid lpf
* vctl load: the VCO's measured varactor and well capacitance
cvco vctl 0 {c_vctl:.4e}
"""
    data = corner.folder / "filter.txt"
    control = ["save v(cp_out) v(vctl)",
               f"ac dec 20 {frequencies[0]:.3e} {frequencies[1]:.3e}",
               f"wrdata {data} v(cp_out) v(vctl)"]
    spice.run_deck(corner, "filter", body, control, minutes=5)
    return _read_complex(data)


def _read_complex(path):
    """Read ac wrdata (frequency, real, imaginary per vector)."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] % 3:
        raise ValueError(f"{path}: {rows.shape[1]} columns, expected triples")
    f = rows[:, 0]
    vectors = [rows[:, k + 1] + 1j * rows[:, k + 2] for k in range(0, rows.shape[1], 3)]
    return f, vectors


def filter_model(values, f):
    """cp_out and vctl voltages of R1-C1 || C2, then R3 into C3, for 1 A into cp_out."""
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * np.asarray(f)
    z1 = r1 + 1 / (s * c1)
    z3 = r3 + 1 / (s * c3)
    z_cp = 1 / (1 / z1 + s * c2 + 1 / z3)
    return z_cp, z_cp / (s * c3 * z3)


def fit_filter(f, z_cp, z_vctl, guess=(15e3, 28e-12, 1e-12, 5e3, 0.6e-12)):
    """R1, C1, C2, R3 and C3 (C3 with the vctl load) fitted to both measured responses."""
    scale = np.array(guess)

    def residual(x):
        model_cp, model_vctl = filter_model(x * scale, f)
        return np.concatenate([np.log(model_cp / z_cp).view(float), np.log(model_vctl / z_vctl).view(float)])

    result = least_squares(residual, np.ones(5), bounds=(0.05, 20))
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise ValueError(f"filter fit left {np.max(np.abs(result.fun)):.3f} of error")
    return tuple(float(v) for v in result.x * scale)


# DIVIDER

def stage_delays(input_edges, output_edges):
    """Delay of each output edge after the latest input edge before it."""
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    delays = []
    for edge in np.asarray(output_edges, dtype=float):
        before = inputs[inputs < edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise ValueError("no output edge follows an input edge")
    return np.array(delays)


def divider_delay(corner):
    """divclk to fb through both TSPC stages and the static pair, stage by stage."""
    vdd = corner.vdd
    period = 1 / 2e9
    body = f"""vdd vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
rsrc src clk 200
cwire clk 0 15f
xa vdd 0 clk a a_b div2_tspc
xb vdd 0 a b b_b div2_tspc
xc vdd 0 b fb div4_static
vref ref 0 0
xpfd vdd 0 ref fb up upb dn dnb win pfd
.ic v(xa.state)=0 v(xb.state)=0
"""
    t, (clk, a, b, fb) = spice.transient(corner, "divider", body, ["v(clk)", "v(a)", "v(b)", "v(fb)"],
                                         40e-9, step="2p", minutes=5)
    later = t > 10e-9
    edges = {name: np.sort(np.concatenate([measure.edge_times(t[later], v[later], vdd / 2, rising=True),
                                           measure.edge_times(t[later], v[later], vdd / 2, rising=False)]))
             for name, v in (("clk", clk), ("a", a), ("b", b), ("fb", fb))}
    total = 0.0
    for source, target in (("clk", "a"), ("a", "b"), ("b", "fb")):
        total += float(np.median(stage_delays(edges[source], edges[target])))
    return total


# ILFD

def ilfd_free_running(corner, codes=range(16), stop=12e-9, window=6e-9):
    """Free-running ILFD frequency of each bank code.

    The VCO's tail input is left open, so its diode holds the tail off and the VCO only loads the gates.
    """
    vdd = corner.vdd
    body = f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
{spice.code_sources("vb", 8, vdd)}
{spice.code_sources("ib", 0, vdd)}
xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xpump_input icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvco vdd 0 vctl vb0 vb1 vb2 vb3 vco_tail vco_p vco_n vco
xvco_coil vco_p vco_n 0 vco_coil
vvctl vctl 0 0.85
xilfd vdd 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil
xdcc vdd 0 ilfd_p ilfd_n en clk2g clk2gb divclk dcc
xdiv vdd 0 divclk div_q div_qb div2_tspc
cclk2g clk2g 0 150f
cclk2gb clk2gb 0 150f
ikick 0 ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)
"""
    control = ["save v(ilfd_p) v(ilfd_n)"]
    files = {}
    for code in codes:
        # reset before alter: reset reads the deck again and would undo the new code
        control += ["reset"] + [f"alter vib{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        files[code] = corner.folder / f"ilfd_free_{code}.txt"
        control += [f"tran 5p {stop:.4e} {stop - window:.4e} 5p", f"wrdata {files[code]} v(ilfd_p) v(ilfd_n)",
                    "destroy all"]
    spice.run_deck(corner, "ilfd_free", body, control, minutes=10)
    frequencies = []
    for code in codes:
        t, (p, n) = measure.read_wrdata(files[code])
        keep = np.concatenate(([True], np.diff(t) > 0))
        frequencies.append(measure.frequency(t[keep], (p - n)[keep], 0.0))
    return frequencies


ILFD_CODES = (0, 4, 8, 12, 15)


def ilfd_bank_curve(codes, frequencies, every=range(16)):
    """Free-running frequency of every code from a few, through a quadratic in code of 1/f^2.

    1/f^2 is the tank capacitance over a constant, and the binary bank adds it nearly linearly.
    """
    codes = np.asarray(codes, dtype=float)
    inverse_square = 1 / np.asarray(frequencies, dtype=float) ** 2
    if len(codes) < 3:
        raise ValueError("the bank curve needs at least three codes")
    coefficients = np.polyfit(codes, inverse_square, 2)
    residual = np.max(np.abs(np.polyval(coefficients, codes) / inverse_square - 1))
    if residual > 0.01:
        raise ValueError(f"the bank curve misses a measured code by {100 * residual:.1f}% in 1/f^2")
    return [float(1 / np.sqrt(np.polyval(coefficients, code))) for code in every]


def ilfd_windows(free_running, run_width):
    """VCO input range that each code locks, centred on twice its free-running frequency.

    The width is run_width codes of the local bank step, the slip-free run that the
    ilfd bench measures at 4.0 GHz.
    """
    centres = 2 * np.asarray(free_running, dtype=float)
    steps = np.abs(np.gradient(centres))
    return [(float(c - run_width * s / 2), float(c + run_width * s / 2)) for c, s in zip(centres, steps)]


# VCO BANDS

def band_table(corner, vctl, offset, codes=range(16)):
    """VCO frequency of every band at one vctl, and whether the ILFD locks there at the given offset."""
    from model import characterise

    runs = [characterise.band_with_ilfd(corner, code, vctl, min(max(code + offset, 0), 15)) for code in codes]
    return [f for f, _ in runs], [result["locked"] for _, result in runs]


def windows_through_bands(windows, at_vmid, locks, offset):
    """Lock windows corrected by the measured lock of each band's ILFD code at its own frequency.

    The windows from the free-running frequencies miss the capacitance that the injection
    adds, so each band's measurement at the reset offset overrides them at that point: a
    locked band widens its code's window to reach half a VCO step beyond the band, and a band
    that does not lock cuts its code's window just short of the band.
    """
    windows = [list(window) for window in windows]
    steps = np.abs(np.gradient(np.asarray(at_vmid, dtype=float)))
    for band, (f, locked) in enumerate(zip(at_vmid, locks)):
        low, high = windows[min(max(band + offset, 0), len(windows) - 1)]
        if locked:
            low, high = min(low, f - steps[band] / 2), max(high, f + steps[band] / 2)
        elif low <= f <= high:
            if f - low < high - f:
                low = f + 1e6
            else:
                high = f - 1e6
        windows[min(max(band + offset, 0), len(windows) - 1)] = [low, high]
    return [(float(low), float(high)) if low < high else None for low, high in windows]


def band_curves(at_vmid, measured, vmid, grid):
    """Tuning curve of every band on the vctl grid.

    Bands measured over the grid keep their own curve. Every other band takes the
    shape of the nearest measured band, shifted to its own frequency at vmid.
    """
    curves = []
    for code, f_mid in enumerate(at_vmid):
        if code in measured:
            curves.append(list(measured[code]))
            continue
        nearest = min(measured, key=lambda known: abs(known - code))
        shape = np.asarray(measured[nearest]) - np.interp(vmid, grid, measured[nearest])
        curves.append(list(f_mid + shape))
    return curves


# WHOLE FIT

def measure_fit(corner, references=(122.5e6, 125e6, 127.5e6), log=print):
    """Every block measured at the corner, gathered into a Fit."""
    from model import characterise, ilfd_code
    from model.params import Fit

    grid = list(VCTL_GRID)
    vmid = 0.85
    offset = ilfd_code.RESET_OFFSET

    measured_codes = ilfd_free_running(corner, ILFD_CODES)
    log(f"ILFD free-running at codes {ILFD_CODES}: {' '.join(f'{f / 1e9:.4f}' for f in measured_codes)} GHz")
    free_running = ilfd_bank_curve(ILFD_CODES, measured_codes)
    windows = ilfd_windows(free_running, ilfd_code.RUN_WIDTH)

    at_vmid, locks = band_table(corner, vmid, offset)
    log(f"VCO at vmid, bands 0 to 15: {' '.join(f'{f / 1e9:.4f}' for f in at_vmid)} GHz")
    log(f"ILFD at the reset offset {offset}, bands 0 to 15: {' '.join('L' if lock else '-' for lock in locks)}"
        " (L locked)")
    windows = windows_through_bands(windows, at_vmid, locks, offset)
    # Only the band of the middle reference is measured over vctl; the others take its shape
    main_band = measure.nearest_band(lambda code: at_vmid[code], 32 * 125e6)
    ilfd_band = min(max(main_band + offset, 0), 15)
    measured = {main_band: characterise.vco_tuning(corner, main_band, grid, ilfd_band=ilfd_band)}
    log(f"VCO band {main_band} over vctl {grid}: {' '.join(f'{f / 1e9:.4f}' for f in measured[main_band])} GHz")
    bands = band_curves(at_vmid, measured, vmid, grid)

    i_up, i_down = pump_currents(corner, grid)
    log(f"pump up {' '.join(f'{i * 1e6:.1f}' for i in i_up)} uA, "
        f"down {' '.join(f'{i * 1e6:.1f}' for i in i_down)} uA over the same vctl")
    fit = Fit(corner=corner.name, vctl_grid=grid, bands=bands, i_up=i_up, i_down=i_down, ilfd_windows=windows,
              offset_locks=locks)
    locked = fit.vctl_for(main_band, 32 * 125e6)
    if locked is None:
        raise spice.SimulationError(f"band {main_band} does not reach {32 * 125e6 / 1e9} GHz")
    c_vctl = characterise.vctl_capacitance(corner, main_band, locked,
                                           ilfd_band=min(max(main_band + offset, 0), 15))
    log(f"vctl capacitance of the VCO at {locked:.3f} V: {c_vctl * 1e15:.0f} fF")

    f, (z_cp, z_vctl) = filter_impedance(corner, c_vctl, (1e4, 1e9))
    fit.r1, fit.c1, fit.c2, fit.r3, fit.c3 = fit_filter(f, z_cp, z_vctl)
    log(f"filter R1 {fit.r1 / 1e3:.2f} kohm, C1 {fit.c1 * 1e12:.2f} pF, C2 {fit.c2 * 1e12:.3f} pF, "
        f"R3 {fit.r3 / 1e3:.2f} kohm, C3 with the VCO {fit.c3 * 1e12:.3f} pF")

    fit.reset_pulse = reset_pulse(corner)
    fit.divider_delay = divider_delay(corner)
    log(f"PFD reset pulse {fit.reset_pulse * 1e12:.0f} ps, divider delay {fit.divider_delay * 1e12:.0f} ps")
    return fit


def measure_loop_fit(corner, band, ilfd_band, vctl, log=print):
    """The parts of the fit that the loop's response from a phase step needs, for one band.

    The band's tuning curve, the pump, the filter with the VCO's vctl capacitance at the
    preset vctl, and the PFD reset pulse. Other bands keep this band's curve; they are not used.
    """
    from model import characterise
    from model.params import Fit

    grid = list(VCTL_GRID)
    curve = characterise.vco_tuning(corner, band, grid, ilfd_band=ilfd_band)
    log(f"VCO band {band} over vctl {grid}: {' '.join(f'{f / 1e9:.4f}' for f in curve)} GHz")
    i_up, i_down = pump_currents(corner, grid)
    fit = Fit(corner=corner.name, vctl_grid=grid, bands=[curve] * 16, i_up=i_up, i_down=i_down,
              ilfd_windows=[None] * 16)
    c_vctl = characterise.vctl_capacitance(corner, band, vctl, ilfd_band=ilfd_band)
    f, (z_cp, z_vctl) = filter_impedance(corner, c_vctl, (1e4, 1e9))
    fit.r1, fit.c1, fit.c2, fit.r3, fit.c3 = fit_filter(f, z_cp, z_vctl)
    fit.reset_pulse = reset_pulse(corner)
    log(f"pump {np.mean(i_up) * 1e6:.1f} uA up and {np.mean(i_down) * 1e6:.1f} uA down, vctl capacitance "
        f"{c_vctl * 1e15:.0f} fF, C3 with it {fit.c3 * 1e12:.3f} pF, reset pulse {fit.reset_pulse * 1e12:.0f} ps")
    return fit
