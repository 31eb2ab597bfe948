import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

F_REF = 125e6
DIVIDE = 32
F_TARGET = DIVIDE * F_REF
PERIOD = 1 / F_REF
VMID = 0.85
STEP = "5p"
SETTLE_TIME = 1.2e-6                                  # the loop model gives 16 ps over the last 16 cycles
PRESET_TIME = 60e-9                                   # varactor bias, ILFD and dividers settle by then
MIN_ILFD_SWING = 0.1                                  # V peak on each side, the DCC's least input
MAX_ILFD_DRIFT = 0.1                                  # input periods over the judged window


# Same settings as signoff's own decks; the kit needs the HSPICE compatibility mode
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run under signoff") from None


def run_spice(env, name, body, vectors, stop, step=STEP, start=0.0, analysis=None, uic=False):
    """Write a deck around body, run ngspice on one thread and return (t, columns)."""
    folder = env["folder"]
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    if analysis is None:
        analysis = f"tran {step} {stop:.4e} {start:.4e} {step}{' uic' if uic else ''}\nwrdata {data} {' '.join(vectors)}"
    deck = f"""* escort-lc {name}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'cells' / 'escort_top.spice'}
{body}
* Parked, the filter and a few AC-coupled nodes float at DC and the operating point
* stalls in gmin stepping; 1 Tohm from every node to ground defines them.
.options method=trap klu rshunt=1e12 reltol=2e-3
.control
set num_threads=1
{analysis}
quit 0
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")],
                                stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text
    if failed or (vectors and not data.exists()):
        raise SimulationError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    if not vectors:
        return None, []
    t, columns = measure.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def code_sources(prefix, code, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


# BAND AND ILFD PRESETS

def oscillator_deck(env, band, ilfd_band, vctl):
    vdd = env["vdd"]
    return f"""vdd vdd 0 {vdd}
vvctl vctl 0 {vctl}
{code_sources('vb', band, vdd)}
{code_sources('ib', ilfd_band, vdd)}
ven en 0 {vdd}
xbias vdd 0 en icp_ref ivco_ref vinj vbp vmid bias
xcp_load icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvco vdd 0 vctl vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco
xvco_coil vco_p vco_n 0 vco_coil
xilfd vdd 0 vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct 0 ilfd_coil
xdcc vdd 0 ilfd_p ilfd_n en clk2g clk2gb divclk dcc
cclk2g clk2g 0 150f
cclk2gb clk2gb 0 150f
xdiv_load vdd 0 divclk div_a div_a_b div2_tspc
{KICK.format(prefix="")}
"""


def vco_frequency(env, band, vctl, ilfd_band=None, stop=10e-9):
    ilfd_band = band if ilfd_band is None else ilfd_band
    name = f"vco_b{band}_v{vctl:.3f}"
    t, (p, n) = run_spice(env, name, oscillator_deck(env, band, ilfd_band, vctl),
                          ["v(vco_p)", "v(vco_n)"], stop)
    return measure.frequency(t, p - n, 0.0, start=stop / 2)


def ilfd_locked(env, band, ilfd_band, vctl, stop=21e-9, window=10e-9):
    """Slip-free division with a usable swing over the last window of the run."""
    name = f"ilfd_b{band}_i{ilfd_band}"
    t, (p, n, ip, in_) = run_spice(env, name, oscillator_deck(env, band, ilfd_band, vctl),
                                   ["v(vco_p)", "v(vco_n)", "v(ilfd_p)", "v(ilfd_n)"], stop)
    keep = t >= stop - window
    swing = 0.5 * np.ptp(ip[keep])
    vco_edges = measure.edge_times(t[keep], (p - n)[keep], 0.0)
    ilfd_edges = measure.edge_times(t[keep], (ip - in_)[keep], 0.0)
    if swing < MIN_ILFD_SWING or len(ilfd_edges) < 4:
        return False
    return (measure.slip_count(vco_edges, ilfd_edges, 2) == 0
            and measure.phase_drift(vco_edges, ilfd_edges, 2) < MAX_ILFD_DRIFT)


def choose_band(env):
    """Band nearest the target at vmid, as band search picks it."""
    frequencies = {}

    def measured(band):
        if band not in frequencies:
            frequencies[band] = vco_frequency(env, band, VMID)
        return frequencies[band]

    return measure.nearest_band(measured, F_TARGET), frequencies


def choose_ilfd_band(env, band, vctl, reach=6):
    """Middle of the slip-free ILFD codes, walked up and then down from the VCO code, as the trim does."""
    clean = []
    if ilfd_locked(env, band, band, vctl):
        clean.append(band)
    else:
        # start code slips: look for any clean code within reach, nearest first
        for offset in range(1, reach + 1):
            found = [c for c in (band + offset, band - offset)
                     if 0 <= c <= 15 and ilfd_locked(env, band, c, vctl)]
            if found:
                clean.append(found[0])
                break
        if not clean:
            raise SimulationError(f"no slip-free ILFD code within {reach} of VCO band {band}")
    start = clean[0]
    for direction in (1, -1):
        code = start + direction
        while 0 <= code <= 15 and abs(code - band) <= reach and ilfd_locked(env, band, code, vctl):
            clean.append(code)
            code += direction
    clean.sort()
    return clean[len(clean) // 2], clean


# WHOLE LOOP

# Filter nodes preset to the start vctl, C1 inside the filter included
LPF_NODES = ["x1.cp_out", "vctl", "x1.xlpf.zero"]


def loop_deck(env, band, ilfd_band, vctl, first_ref=None, close=None):
    """Whole transistor loop with the filter preset and a kick on the VCO tank.

    Without first_ref the reference stays low and the pump is parked.
    """
    vdd = env["vdd"]
    presets = " ".join(f"v({node})={vctl:.4f}" for node in LPF_NODES)
    if first_ref is None:
        reference = "vref ref_source 0 0"
        pump = "vcp_en cp_en 0 0"
    else:
        reference = (f"vref ref_source 0 pulse(0 {vdd} {first_ref:.6e} 100p 100p "
                     f"{PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})")
        pump = f"vcp_en cp_en 0 pwl(0 0 {close:.6e} 0 {close + 100e-12:.6e} {vdd})"
    return f"""vdd vdd 0 {vdd}
{reference}
rref ref_source ref 50
{pump}
vbias_en bias_en 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vdcc_en dcc_en 0 {vdd}
{code_sources('vb', band, vdd)}
{code_sources('ib', ilfd_band, vdd)}
x1 vdd 0 ref bias_en cp_en hold holdb dcc_en vb0 vb1 vb2 vb3 ib0 ib1 ib2 ib3 clk2g clk2gb fb win vctl escort_top
* serializer load, 100 fF of input and 50 fF of wire
cclk2g clk2g 0 150f
cclk2gb clk2gb 0 150f
* controller input on win and fb
xwin_load win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwin_load_n win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfb_load fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfb_load_n fb_b fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ic {presets}
{KICK.format(prefix="x1.")}
"""


# A 100 ps current pulse into one side of each tank starts the oscillators at once, where
# a perfectly balanced start waits on rounding noise. An .ic imbalance instead sent the
# operating point through minutes of failed stepping at ff.
KICK = """ikick_vco 0 {prefix}vco_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)
ikick_ilfd 0 {prefix}ilfd_p pwl(0 0 50p 0 100p 200u 150p 200u 200p 0)"""
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(x1.vco_p)", "v(x1.vco_n)", "v(vctl)", "i(vdd)"]


def find_vctl(env, band, ilfd_band, tolerance=1e6):
    """Secant search for the VCO at the target, on the oscillator with its real loads.

    Returns the vctl, the frequency there and the local tuning slope in Hz/V.
    """
    points = []
    vctl = VMID
    for _ in range(5):
        f_vco = vco_frequency(env, band, vctl, ilfd_band)
        points.append((vctl, f_vco))
        if abs(f_vco - F_TARGET) < tolerance:
            break
        if len(points) == 1:
            vctl += 0.1 if f_vco < F_TARGET else -0.1
            continue
        (v0, f0), (v1, f1) = points[-2], points[-1]
        vctl = float(np.clip(v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0), 0.3, 1.4))
    (v0, f0), (v1, f1) = points[-2], points[-1]
    return vctl, f_vco, (f1 - f0) / (v1 - v0)


def preset_run(env, band, ilfd_band, vctl, stop=PRESET_TIME):
    """The whole loop with the reference low and the pump parked, until start-up has settled."""
    t, (ref, fb, p, n, vctl_wave, supply) = run_spice(
        env, "preset", loop_deck(env, band, ilfd_band, vctl), LOOP_VECTORS, stop)
    f_vco = measure.frequency(t, p - n, 0.0, start=stop - 20e-9)
    fb_edges = measure.edge_times(t, fb, env["vdd"] / 2)
    return f_vco, fb_edges, vctl_wave[-1]


def trim_vctl(env, band, ilfd_band, vctl, slope, tolerance=1.5e6):
    """Trim the preset on the parked loop, which pulls the VCO a few MHz from the oscillator bench."""
    for _ in range(3):
        f_loop, fb_edges, settled = preset_run(env, band, ilfd_band, vctl)
        if abs(f_loop - F_TARGET) < tolerance:
            break
        vctl -= (f_loop - F_TARGET) / slope
    return vctl, f_loop, fb_edges


def loop_run(env, mode):
    started = time.time()
    band, band_frequencies = choose_band(env)
    ilfd_band, clean = choose_ilfd_band(env, band, VMID)
    vctl, f_vco, slope = find_vctl(env, band, ilfd_band)
    vctl, f_loop, fb_edges = trim_vctl(env, band, ilfd_band, vctl, slope)

    preset_error = 800e-12 if mode == "loop" else 100e-12
    settle_time = SETTLE_TIME if mode == "loop" else 10 * PERIOD
    # The main run repeats the parked run exactly up to its first reference edge
    fb_edges = fb_edges[fb_edges > PRESET_TIME - 2.5 * PERIOD]
    if len(fb_edges) < 2 or not 7e-9 < np.diff(fb_edges).mean() < 9e-9:
        raise SimulationError(f"feedback clock did not start cleanly: edges {fb_edges}")
    first_ref = fb_edges[0] + preset_error
    close = first_ref + 300e-12
    stop = close + settle_time + 0.5 * PERIOD

    t, (ref, fb, p, n, vctl_wave, supply) = run_spice(
        env, mode, loop_deck(env, band, ilfd_band, vctl, first_ref, close), LOOP_VECTORS, stop)

    vdd = env["vdd"]
    ref_edges = measure.edge_times(t, ref, vdd / 2)
    fb_edges = measure.edge_times(t, fb, vdd / 2)
    ref_edges = ref_edges[ref_edges > close]
    errors = measure.phase_errors(ref_edges, fb_edges)

    print(f"corner {env['corner']}: VCO band {band}, ILFD band {ilfd_band} "
          f"(slip-free {clean}), {f_vco / 1e9:.4f} GHz on the oscillator bench and "
          f"{f_loop / 1e9:.4f} GHz in the parked loop, vctl preset {vctl:.4f} V")
    for k, error in enumerate(errors):
        print(f"  cycle {k:3d}  ref {ref_edges[k] * 1e9:9.3f} ns  error {error * 1e12:8.1f} ps")

    if mode == "loop":
        tail = t >= t[-1] - 16 * PERIOD
        power = measure.average_power(t[tail], supply[tail], np.full(tail.sum(), vdd))
        print(f"lock_err_ps = {np.abs(errors[-16:]).max() * 1e12:.2f}")
        print(f"start_err_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"power_mw = {power * 1e3:.3f}")
        print(f"vctl_final_v = {vctl_wave[-1]:.4f}")
    else:
        cycles = count_errors(t, p - n, fb_edges[fb_edges > close])
        parked = (t > close - 8e-9) & (t < close)
        closing = t > t[-1] - 5 * PERIOD
        f_parked = measure.frequency(t[parked], (p - n)[parked], 0.0)
        f_closed = measure.frequency(t[closing], (p - n)[closing], 0.0)
        print(f"  VCO {f_parked / 1e9:.5f} GHz parked, {f_closed / 1e9:.5f} GHz over the last five cycles")
        print(f"count_errors = {cycles}")
        print(f"correction_sign = {correction_sign(errors[0], f_closed - f_parked)}")
    print(f"vco_band = {band}")
    print(f"ilfd_band = {ilfd_band}")
    print(f"vctl_preset_v = {vctl:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


def count_errors(t, vco, fb_edges):
    """Feedback periods that do not hold exactly DIVIDE VCO cycles."""
    vco_edges = measure.edge_times(t, vco, 0.0)
    counts = [np.count_nonzero((vco_edges >= a) & (vco_edges < b)) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    if len(counts) < 8:
        raise SimulationError(f"only {len(counts)} feedback periods to count")
    return sum(count != DIVIDE for count in counts)


def correction_sign(error, frequency_change, least=0.5e6):
    """1 when the pump moved the VCO against the phase error, -1 when with it, 0 when not at all.

    A negative error is fb ahead of ref, so the VCO must slow down.
    """
    if abs(frequency_change) < least:
        return 0
    return 1 if np.sign(frequency_change) == np.sign(error) else -1


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("loop", "cycles"):
        print("usage: run.py loop|cycles", file=sys.stderr)
        return 2
    try:
        loop_run(environment(), mode)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
