import json
import os
from dataclasses import replace

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model import params
from model.coldstart import on_code, run_cold_start, slip_once, stop_in_lock
from model.ilfd_code import RUN_WIDTH, choose_code, trim_walk
from model.harness import Harness

LOCK_LIMIT_US = 30.0
SEARCH_LIMIT_US = 25.0
OUTPUTS = ("clk_logic", "vco_band", "ilfd_band", "bias_en", "cp_en", "lpf_hold", "dcc_en",
           "locked", "lol", "cal_done", "cal_fail", "reg_rdata")

# REGISTER ADDRESSES
STATUS, CONTROL, OFFSET, RUN_WIDTH_ADDRESS, WIN_COUNT, NARROW_COUNT, MISS_COUNT = 0x0, 0x1, 0x4, 0x8, 0xB, 0xC, 0xD
FAIL_REACH, FAIL_FB, FAIL_ILFD = 0x10, 0x20, 0x40


def record(name, **values):
    """Append one case's figures for the bench to read."""
    with open(os.environ["ESCORT_RECORD"], "a") as handle:
        handle.write(json.dumps(dict(case=name, **values)) + "\n")


def nearest_band(fit, f_ref):
    target = fit.divide * f_ref
    return min(range(16), key=lambda code: abs(fit.f_vco(code, fit.vmid) - target))


def walked(fit, f_ref, start, width=RUN_WIDTH):
    """The trials of the controller's walk on the fit's windows, in the form the summary gives them."""
    run = trim_walk(lambda code: fit.ilfd_locks(code, fit.divide * f_ref), start, width)
    return [[code, clean] for code, clean in run[4]]


def bank_end_fit(vco_code, ilfd_centre):
    """Nominal curves moved so that 4.0 GHz sits at vco_code near vmid and the
    ILFD windows are centred on 4.0 GHz at ilfd_centre, 67 MHz a code."""
    fit = params.nominal()
    grid = fit.vctl_grid
    bands = [[4.004e9 - 47e6 * (code - vco_code) + 150e6 * (v - 0.85) for v in grid] for code in range(16)]
    windows = [(4.0e9 - 67e6 * (code - ilfd_centre) - 240e6, 4.0e9 - 67e6 * (code - ilfd_centre) + 240e6)
               for code in range(16)]
    return replace(fit, bands=bands, ilfd_windows=windows)


async def start(dut, fit, f_ref):
    harness = Harness(dut, fit, f_ref)
    harness.reset_inputs()
    dut.rst_n.value = 0
    cocotb.start_soon(harness.run())
    await Timer(100, "ns")
    dut.rst_n.value = 1
    return harness


async def cold_start_case(dut, name, f_ref):
    fit = params.nominal()
    harness = Harness(dut, fit, f_ref)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    offset = (await harness.read(OFFSET) + 128) % 256 - 128
    trials = walked(fit, 1 / harness.plant.period, summary["vco_band"])
    record(name, lock_us=summary["lock_us"], vco_band=summary["vco_band"], ilfd_band=summary["ilfd_band"],
           offset=offset, trials=summary["trials"])
    assert summary["locked"] and not summary["cal_fail"], summary
    assert summary["trials"] == trials, f"trials {summary['trials']}, the walk gives {trials}"
    assert int(dut.lol.value) == 0, "lol set by the calibration itself"
    assert offset == summary["ilfd_band"] - summary["vco_band"], f"offset register reads {offset}"
    assert summary["lock_us"] <= LOCK_LIMIT_US, summary
    assert summary["vco_band"] == nearest_band(fit, 1 / harness.plant.period), summary
    assert abs(harness.plant.f_vco() - fit.divide / harness.plant.period) < 1e6, "VCO off target in lock"


async def unreachable_case(dut, name, f_ref):
    harness = await start(dut, params.nominal(), f_ref)
    failed_at = await harness.wait_for("cal_fail", 1, SEARCH_LIMIT_US)
    status = await harness.read(STATUS)
    flagged = failed_at is not None and bool(status & FAIL_REACH)
    record(name, unreachable=1, flagged=int(flagged))
    assert flagged, f"no reach failure at {f_ref / 1e6} MHz, status {status:#04x}"
    assert int(dut.cp_en.value) == 0 and int(dut.lpf_hold.value) == 1, "loop not parked after cal_fail"
    assert int(dut.locked.value) == 0


# RESET TEST
@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit and every register is known in reset and just after release."""
    for name in ("fb_clk", "win", "win_narrow", "reg_we"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    unknown = checked = 0

    async def sweep():
        nonlocal unknown, checked
        for name in OUTPUTS:
            value = str(getattr(dut, name).value)
            checked += len(value)
            unknown += sum(bit not in "01" for bit in value)
        for address in range(16):
            dut.reg_addr.value = address
            await Timer(1, "ns")
            value = str(dut.reg_rdata.value)
            checked += len(value)
            unknown += sum(bit not in "01" for bit in value)
        dut.reg_addr.value = 0

    # before any clock edge, then with the reference running
    await Timer(1, "ns")
    await sweep()
    Clock(dut.ref_clk, 8, unit="ns").start()
    await Timer(100, "ns")
    await sweep()
    dut.rst_n.value = 1
    await Timer(200, "ns")
    await sweep()
    record("reset_outputs_known", reset_unknown_bits=unknown, reset_checked_bits=checked)
    assert unknown == 0, f"{unknown} unknown output bits of {checked}"


# COLD STARTS
@cocotb.test()
async def cold_start_122M5(dut):
    await cold_start_case(dut, "cold_start_122M5", 122.5e6)


@cocotb.test()
async def cold_start_125M(dut):
    await cold_start_case(dut, "cold_start_125M", 125e6)


@cocotb.test()
async def cold_start_127M5(dut):
    await cold_start_case(dut, "cold_start_127M5", 127.5e6)


# REFERENCES BEYOND REACH
@cocotb.test()
async def unreachable_100M(dut):
    await unreachable_case(dut, "unreachable_100M", 100e6)


@cocotb.test()
async def unreachable_150M(dut):
    await unreachable_case(dut, "unreachable_150M", 150e6)


# FB STOPPED DURING BAND SEARCH
@cocotb.test()
async def fb_stopped_in_search(dut):
    harness = await start(dut, params.nominal(), 125e6)
    await Timer(4, "us")
    assert int(dut.cal_done.value) == 0, "search over before fb was stopped"
    harness.plant.fb_cut = True
    failed_at = await harness.wait_for("cal_fail", 1, 20)
    status = await harness.read(STATUS)
    record("fb_stopped_in_search", failed_us=failed_at, status=status)
    assert failed_at is not None and status & FAIL_FB, f"status {status:#04x}"
    assert not status & FAIL_REACH, "a stopped fb was taken for a band out of reach"
    assert int(dut.cp_en.value) == 0 and int(dut.lpf_hold.value) == 1


# BRACKET ORDER
async def bracket_case(dut, name, f_ref, first, kept, fit=None):
    """The band tried last in the coarse steps is counted first; the nearer end is kept."""
    harness = await start(dut, fit or params.nominal(), f_ref)
    closed_at = await harness.wait_for("cp_en", 1, SEARCH_LIMIT_US)
    dwells = []
    for cycle, band, *_ in harness.history:
        if dwells and dwells[-1][0] == band:
            dwells[-1][1] += 1
        else:
            dwells.append([band, 1])
    # a coarse count holds its band 136 reference cycles and a fine one 264; the first dwell, the
    # reset band through the start and its coarse count (296 cycles), is not a fine count
    fine = [band for band, length in dwells[1:] if length > 200]
    record(name, closed_us=closed_at, fine_counts=fine, kept=int(dut.vco_band.value))
    assert closed_at is not None and int(dut.cal_fail.value) == 0
    assert fine[:1] == [first], f"fine counts in order {fine}, expected {first} first"
    assert int(dut.vco_band.value) == kept, f"kept {int(dut.vco_band.value)}, expected {kept}"


@cocotb.test()
async def bracket_nearer_counted_first(dut):
    # 4.040 GHz: band 7 (4.051) is tried last and is the nearer, band 8 (4.004) follows
    await bracket_case(dut, "bracket_nearer_counted_first", 4.040e9 / 32, first=7, kept=7)


@cocotb.test()
async def bracket_nearer_counted_second(dut):
    # bands 8 and 9 sit 35 MHz above and 40 MHz below 4.0 GHz, so neither coarse count lands on
    # the target; band 9 is tried last and counted first, band 8 follows and is the nearer
    fit = params.nominal()
    shift = 4.035e9 - fit.f_vco(8, fit.vmid)
    bands = [[f + shift - 47e6 * (code - 8) - (28e6 if code > 8 else 0) for f in fit.bands[8]]
             for code in range(16)]
    await bracket_case(dut, "bracket_nearer_counted_second", 125e6, first=9, kept=8,
                       fit=replace(fit, bands=bands))


# ILFD NEVER CLEAN IN CLOSED LOOP
@cocotb.test()
async def ilfd_start_code_never_clean(dut):
    # every ILFD code locks its own band near vmid, but code 8 drops out below 4.002 GHz,
    # so fb counts well in the search and stops whenever the loop pulls band 8 to 4.0 GHz
    fit = params.nominal()
    windows = [(fit.f_vco(code, fit.vmid) - 20e6, fit.f_vco(code, fit.vmid) + 20e6) for code in range(16)]
    windows[8] = (4.002e9, 4.03e9)
    harness = await start(dut, replace(fit, ilfd_windows=windows), 125e6)
    failed_after = await harness.wait_for("cal_fail", 1, 40)
    status = await harness.read(STATUS)
    record("ilfd_start_code_never_clean", failed_us=failed_after, status=status)
    assert failed_after is not None and status & FAIL_ILFD, f"status {status:#04x}"
    assert not status & (FAIL_FB | FAIL_REACH), f"status {status:#04x}"
    assert int(dut.locked.value) == 0 and int(dut.cp_en.value) == 0


# ILFD RUN PAST A BANK END
async def bank_end_case(dut, name, vco_code, ilfd_centre, run, open_flags, code):
    fit = bank_end_fit(vco_code, ilfd_centre)
    harness = Harness(dut, fit, 125e6)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    found, opened = (summary["run_low"], summary["run_high"]), summary["run_open"]
    record(name, lock_us=summary["lock_us"], vco_band=summary["vco_band"], ilfd_band=summary["ilfd_band"],
           run=found, open=opened)
    assert summary["locked"] and summary["vco_band"] == vco_code, summary
    assert found == run and opened == open_flags, f"run {found} open {opened:#x}"
    assert summary["ilfd_band"] == code, summary


@cocotb.test()
async def ilfd_run_past_code_0(dut):
    # clean ILFD codes at 4.0 GHz are -2 to 5; the open low end is placed from code 5
    await bank_end_case(dut, "ilfd_run_past_code_0", vco_code=1, ilfd_centre=1.5, run=(0, 5),
                        open_flags=0b01, code=2)


@cocotb.test()
async def ilfd_run_past_code_15(dut):
    # clean ILFD codes at 4.0 GHz are 10 to 17; the open high end is placed from code 10
    await bank_end_case(dut, "ilfd_run_past_code_15", vco_code=14, ilfd_centre=13.5, run=(10, 15),
                        open_flags=0b10, code=13)


# ILFD RUN OF THE WHOLE BANK AND OF ONE CODE
async def write_after_release(harness, address, data):
    """Write a register once the logic domain has left reset, in band search."""
    await RisingEdge(harness.dut.rst_n)
    for _ in range(4):
        await RisingEdge(harness.dut.clk_logic)
    await harness.write(address, data)


async def run_case(dut, name, fit, width=RUN_WIDTH):
    """A cold start at 125 MHz with the run width register at width; the summary and the walk's trials."""
    harness = Harness(dut, fit, 125e6)
    if width != RUN_WIDTH:
        cocotb.start_soon(write_after_release(harness, RUN_WIDTH_ADDRESS, width))
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    found = (summary["run_low"], summary["run_high"])
    record(name, lock_us=summary["lock_us"], vco_band=summary["vco_band"], ilfd_band=summary["ilfd_band"],
           run=found, open=summary["run_open"], trials=summary["trials"])
    assert summary["locked"] and not summary["cal_fail"], summary
    assert int(dut.lol.value) == 0, "lol set by the calibration itself"
    return summary, walked(fit, 1 / harness.plant.period, summary["vco_band"], width)


@cocotb.test()
async def ilfd_run_fills_bank(dut):
    # every ILFD code locks 4.0 GHz, with windows 1.6 GHz wide; with the run width at 15 the
    # upward walk jumps straight to its limit, six codes above the start code 8
    fit = params.nominal()
    windows = [(4.0e9 - 67e6 * (code - 7.5) - 800e6, 4.0e9 - 67e6 * (code - 7.5) + 800e6) for code in range(16)]
    fit = replace(fit, ilfd_windows=windows)
    summary, trials = await run_case(dut, "ilfd_run_fills_bank", fit, width=15)
    assert all(fit.ilfd_locks(code, 4.0e9) for code in range(16))
    assert summary["vco_band"] == 8, summary
    assert summary["trials"] == trials, f"trials {summary['trials']}, the walk gives {trials}"
    assert all(clean for _, clean in trials) and [code for code, _ in trials] == [7, 6, 5, 4, 3, 2, 14], trials
    assert (summary["run_low"], summary["run_high"], summary["run_open"]) == (2, 14, 0b11), summary
    assert summary["ilfd_band"] == choose_code(list(range(2, 15)), 15, low_open=True, high_open=True) == 8
    assert summary["lock_us"] <= LOCK_LIMIT_US, summary


@cocotb.test()
async def ilfd_run_of_one_code(dut):
    # each ILFD code locks 20 MHz either side of its own band at vmid, and the start code 8 300 MHz,
    # wide enough for the loop's acquisition, so only code 8 holds 4.0 GHz; the jump to code 13
    # lands past the run, and code 9 then closes it
    fit = params.nominal()
    windows = [(fit.f_vco(code, fit.vmid) - 20e6, fit.f_vco(code, fit.vmid) + 20e6) for code in range(16)]
    windows[8] = (fit.f_vco(8, fit.vmid) - 300e6, fit.f_vco(8, fit.vmid) + 300e6)
    fit = replace(fit, ilfd_windows=windows)
    summary, trials = await run_case(dut, "ilfd_run_of_one_code", fit)
    assert [code for code in range(16) if fit.ilfd_locks(code, 4.0e9)] == [8]
    assert summary["trials"] == trials, f"trials {summary['trials']}, the walk gives {trials}"
    assert trials == [[7, False], [13, False], [9, False]], trials
    assert (summary["run_low"], summary["run_high"], summary["run_open"]) == (8, 8, 0), summary
    assert summary["ilfd_band"] == 8, summary
    assert summary["lock_us"] <= LOCK_LIMIT_US, summary


@cocotb.test(expect_fail=True)
async def ilfd_start_code_narrower_than_acquisition(dut):
    # listed miss: every code locks only 20 MHz either side of its own band at vmid, so the start
    # code alone holds 4.0 GHz; the first errors after the loop closes take the VCO past that window,
    # fb stops with vctl at the rail, and calibration ends in fail_ilfd before the first trial
    fit = params.nominal()
    windows = [(fit.f_vco(code, fit.vmid) - 20e6, fit.f_vco(code, fit.vmid) + 20e6) for code in range(16)]
    fit = replace(fit, ilfd_windows=windows)
    summary, _ = await run_case(dut, "ilfd_start_code_narrower_than_acquisition", fit)
    assert [code for code in range(16) if fit.ilfd_locks(code, 4.0e9)] == [8]
    assert summary["locked"] and not summary["cal_fail"], summary
    assert (summary["run_low"], summary["run_high"], summary["ilfd_band"]) == (8, 8, 8), summary


# ILFD SLIPS
@cocotb.test()
async def ilfd_slow_slips_at_run_end(dut):
    # clean ILFD codes at 4.0 GHz are 4 to 11 and code 4 is kept as the low end of the run; here
    # it slips once every 40 reference cycles, 250 ps each, which win never flags
    fit = params.nominal()
    harness = Harness(dut, fit, 125e6)
    harness.plant.slip_slowly(4, 40)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    found = (summary["run_low"], summary["run_high"])
    on_code = [row for row in harness.history if row[2] == 4]
    record("ilfd_slow_slips_at_run_end", lock_us=summary["lock_us"], ilfd_band=summary["ilfd_band"], run=found,
           slips=harness.plant.slips, cycles_on_code=len(on_code), win=sum(row[5] for row in on_code),
           win_narrow=sum(row[6] for row in on_code))
    assert fit.ilfd_locks(4, 4.0e9), "code 4 would stop fb, so the case would not test slips"
    assert summary["locked"] and not summary["cal_fail"], summary
    assert harness.plant.slips > 0 and on_code, "code 4 was never tried"
    assert not any(row[5] for row in on_code), "win flagged the slipping code"
    assert found == (5, 11), f"run {found}, expected (5, 11) with code 4 rejected"
    assert summary["ilfd_band"] == choose_code(list(range(5, 12)), RUN_WIDTH), summary
    assert summary["lock_us"] <= LOCK_LIMIT_US, summary


@cocotb.test()
async def single_slip_sets_lol(dut):
    harness = await locked_harness(dut)
    slip = await slip_once(harness)
    relocked = await harness.wait_for("locked", 1, 5)
    record("single_slip_sets_lol", relock_us=relocked, **slip)
    assert slip["slips"] == 1
    assert slip["win"] == 0, "win flagged the slip, so the case does not need win_narrow"
    assert slip["lol_us"] is not None, "one ILFD slip of a locked loop did not set lol"
    assert relocked is not None and int(dut.lol.value) == 1, "no relock, or lol not kept"


# FB STOPPED IN CLOSED LOOP
@cocotb.test()
async def fb_stopped_in_trial(dut):
    # clean ILFD codes at 4.0 GHz are 4 to 11; code 12 stops fb, and the PFD latches keep both
    # flags low from the last quiet reset, so only the fb count can reject it
    fit = params.nominal()
    harness = Harness(dut, fit, 125e6)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    misses = await harness.read(MISS_COUNT)
    found = (summary["run_low"], summary["run_high"])
    stop = on_code(harness, 12)
    trials = walked(fit, 125e6, 8)
    walk = []
    for row in harness.history:
        if row[3] and not row[4]:
            if walk and walk[-1][0] == row[2]:
                walk[-1][1] += 1
                walk[-1][2] += row[7] == 0
            else:
                walk.append([row[2], 1, int(row[7] == 0)])
    record("fb_stopped_in_trial", lock_us=summary["lock_us"], ilfd_band=summary["ilfd_band"], run=found,
           misses=misses, walk=walk, trials=summary["trials"], **stop)
    assert not fit.ilfd_locks(12, 4.0e9) and fit.ilfd_locks(11, 4.0e9)
    assert stop["cycles_on_code"] > 2, "code 12 was never tried"
    assert stop["fb_edges"] == 0, "fb ran on code 12, so the case does not test a stop"
    assert stop["win"] == 0 and stop["win_narrow"] == 0, "a flag rose on the stopped code"
    assert stop["cycles_on_code"] <= 16, f"the stop took {stop['cycles_on_code']} reference cycles to end the trial"
    assert misses > 0, "no missing fb edge counted"
    assert found == (4, 11), f"run {found}"
    assert summary["trials"] == trials and trials[-1] == [12, False], f"trials {summary['trials']} against {trials}"
    assert summary["locked"] and not summary["cal_fail"], summary
    assert int(dut.lol.value) == 0, "the stops of the trim set lol"
    assert summary["ilfd_band"] == choose_code(list(range(4, 12)), RUN_WIDTH), summary


@cocotb.test()
async def fb_stopped_in_lock(dut):
    harness = await locked_harness(dut)
    stop = await stop_in_lock(harness)
    record("fb_stopped_in_lock", **stop)
    assert stop["cycles"] > 0 and stop["fb_edges"] == 0, "fb did not stop"
    assert stop["win"] == 0 and stop["win_narrow"] == 0, "a flag rose with fb stopped"
    assert stop["lol_us"] is not None and stop["lol_us"] < 0.5, "a stopped fb in lock did not set lol"
    assert stop["locked_after"] == 0 and stop["misses"] > 0


# STOPPED REFERENCE
@cocotb.test()
async def reference_stopped_after_lock(dut):
    fit = params.nominal()
    harness = Harness(dut, fit, 125e6)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    assert summary["locked"], summary
    await Timer(1, "us")
    harness.ref_running = False
    dropped_after = await harness.wait_for("locked", 0, 2)
    lol = int(dut.lol.value)
    record("reference_stopped_after_lock", drop_us=dropped_after, lol=lol)
    assert dropped_after is not None, "locked stayed high with the reference stopped"
    assert lol == 1, "lol not set by the watchdog"
    assert harness.plant.fb_running(harness.plant.t), "fb stopped too, so the watchdog was not tested"


# RESET DURING CALIBRATION
@cocotb.test()
async def reset_during_search(dut):
    harness = await start(dut, params.nominal(), 125e6)
    await Timer(8, "us")
    dut.rst_n.value = 0
    await Timer(200, "ns")
    values = {name: int(getattr(dut, name).value) for name in
              ("bias_en", "dcc_en", "cp_en", "lpf_hold", "locked", "lol", "cal_done", "cal_fail", "vco_band")}
    expected = dict(bias_en=0, dcc_en=0, cp_en=0, lpf_hold=1, locked=0, lol=0, cal_done=0, cal_fail=0, vco_band=8)
    dut.rst_n.value = 1
    locked_after = await harness.wait_for("locked", 1, LOCK_LIMIT_US)
    record("reset_during_search", in_reset=values, lock_us=locked_after)
    assert values == expected, values
    assert locked_after is not None and int(dut.cal_fail.value) == 0


# WIN COUNTING AND LOSS OF LOCK
async def locked_harness(dut):
    harness = Harness(dut, params.nominal(), 125e6)
    summary = await run_cold_start(dut, harness, limit_us=LOCK_LIMIT_US + 5)
    assert summary["locked"], summary
    await Timer(1, "us")
    return harness


async def flag_cycles(harness, offsets, narrow_only=False):
    """Force win and win_narrow, or win_narrow alone, on the reference cycles at offsets from a
    little ahead, and wait past them."""
    first = harness.cycle + 8
    cycles = [first + offset for offset in offsets]
    (harness.forced_narrow if narrow_only else harness.forced_flags).update(cycles)
    await Timer((max(offsets) + 48) * harness.period_ps, "ps")
    return cycles


@cocotb.test()
async def win_flag_every_logic_phase(dut):
    harness = await locked_harness(dut)
    phases, counted, counted_narrow = [], [], []
    for phase in range(4):
        before = await harness.read(WIN_COUNT)
        before_narrow = await harness.read(NARROW_COUNT)
        base = harness.cycle + 8
        offset = (phase - base) % 4 + 4
        cycles = await flag_cycles(harness, [offset])
        after = await harness.read(WIN_COUNT)
        after_narrow = await harness.read(NARROW_COUNT)
        phases.append(cycles[0] % 4)
        counted.append((after - before) % 256)
        counted_narrow.append((after_narrow - before_narrow) % 256)
    record("win_flag_every_logic_phase", phases=phases, counted=counted, counted_narrow=counted_narrow,
           lol=int(dut.lol.value))
    assert sorted(phases) == [0, 1, 2, 3], phases
    assert counted == [1, 1, 1, 1], f"flags counted {counted} at phases {phases}"
    assert counted_narrow == [1, 1, 1, 1], f"narrow flags counted {counted_narrow} at phases {phases}"
    assert int(dut.lol.value) == 0 and int(dut.locked.value) == 1, "isolated flags took the lock"


@cocotb.test()
async def loss_of_lock_four_in_32(dut):
    # win_narrow alone, as from errors between 150 and 400 ps
    harness = await locked_harness(dut)
    await flag_cycles(harness, [0, 13, 31], narrow_only=True)
    three = int(dut.lol.value)
    await flag_cycles(harness, [0, 9, 22, 31], narrow_only=True)
    four = int(dut.lol.value)
    relocked = await harness.wait_for("locked", 1, 5)
    await harness.write(STATUS, 0x02)
    cleared = int(dut.lol.value)
    record("loss_of_lock_four_in_32", lol_three=three, lol_four=four, relocked=relocked is not None,
           cleared=1 - cleared)
    assert three == 0, "three flags in 32 cycles set lol"
    assert four == 1, "four flags in 32 cycles did not set lol"
    assert relocked is not None and cleared == 0


@cocotb.test()
async def recalibrate_on_loss_of_lock(dut):
    harness = await locked_harness(dut)
    await harness.write(CONTROL, 0x01)
    await flag_cycles(harness, [0, 9, 22, 31])
    restarted = int(dut.lpf_hold.value) == 1 and int(dut.cal_done.value) == 0
    relocked = await harness.wait_for("locked", 1, LOCK_LIMIT_US)
    record("recalibrate_on_loss_of_lock", restarted=restarted, relock_us=relocked, lol=int(dut.lol.value))
    assert restarted, "loss of lock did not restart calibration"
    assert relocked is not None and int(dut.lol.value) == 1, "no relock, or lol not kept"
