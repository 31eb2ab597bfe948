# escort-lc

escort-lc is a 4.0 GHz integer-N LC PLL on SKY130 at 1.8 V. It is the transmit clock for the serializer of a 4 Gb/s link. A complementary LC VCO runs at 32 times a 125 MHz reference, a dual-injection injection-locked divider (ILFD) halves it to the 2.0 GHz half-rate clock, and a duty-cycle corrector (DCC) with a CMOS buffer delivers that clock to the serializer. The same 2.0 GHz clock is divided by 16 and fed back to the phase detector. A small controller at the reference divided by 4 starts the blocks, picks the VCO band by counting, trims the ILFD band by counting slips in closed loop, and reports lock.

```
ref 125 MHz --> PFD --> CP --> LPF --vctl--> VCO 4.0 GHz --> ILFD 2.0 GHz --> DCC --> buffer --> clk2g
                 ^                                                             |
                 | fb 125 MHz                                                  | divclk 2.0 GHz
                 +-- div4_static <-- div2_tspc <-- div2_tspc <-----------------+
bias: pump and VCO reference currents, ILFD biases, vmid for the filter hold
controller (ref/4): vco_band, ilfd_band, cp_en, lpf_hold, bias_en, dcc_en <- counts fb, win and win_narrow
```

## Results

The table is written by `doc/results.py` from the clean-clone CI run of commit ce5d957 on 2026-12-25 (`.ci/run` with an empty HOME on all eight cores, nothing else running), at the specification's three corners (tt 1.80 V 27 C; ss 1.71 V 125 C with res and cap high; ff 1.89 V -40 C with res and cap low). The ILFD core is drawn, and every bench that simulates it runs its extracted netlist (capacitance only, with each transistor's parallel fingers joined into one instance); the other blocks are simulations of their schematic netlists with junction areas and the estimated wire loads. signoff's `netlist` column reads "schematic" for every row, because each bench also simulates blocks that are not drawn. The `model` rows (bandwidth, phase margin) come from the loop model fitted at each corner to block runs of the same netlists, each the worse of the loop near lock and the loop of the average current, and the `coldstart` rows (lock time, cold-start count, bands locked at the reset offset, and the controller's answers to a slip or a stopped fb) from the controller in Icarus around the plant fitted the same way; the `flow` rows come from the controller's routed layout in the stock OpenROAD flow; `model_agreement` compares the model with the transistor loop, and the own `lock_step` rows measure the transistor loop in lock. A row with several values at a corner (one for each reference, or the mismatch samples) shows their range.

In that run `.ci/run` passed in 29.8 minutes and 194.5 CPU-minutes (user plus system of everything it ran), 4.5 CPU-minutes over the 190 aimed at (run-time section); no two-core run of this tree has been made. `signoff/escort.toml` ended in SIGNOFF OPEN: every row it missed is in `signoff/pending`, `ilfd_run_inside_low` and `ilfd_run_inside_high` at ff and `ilfd_reset_offset` at ss, each with its three attempts recorded in files under `signoff/attempts/`, which the rows name as `out_of_reach`. Its three faults, `win_sampled_at_logic_clock`, `pfd_reset_nor_long` and `lpf_r1_narrow_unit`, were all caught. The whole transistor loop locks from about 550 ps to within 19.5 to 21.5 ps over its last 16 cycles at every corner, and its lock step fits 1.498, 1.698 and 1.507 MHz with 58.0, 55.9 and 57.1 degrees at tt, ss and ff, inside row 7's limits, where the model's loop near lock agrees within 2.4, 5.8 and 1.0 %. The random jitter at clk2g is 0.955 ps rms at tt, an estimate from simulated sensitivities and device noise with the reference taken as noiseless, against 1.5 ps (and the stretch row's 1.2); it is not yet estimated again on the loop in lock (review Y3 to Y5). All nine cold starts locked, in 15.7 to 20.3 us, inside the 24 us of the own margin row `lock_time_margin` at every corner. `signoff/escort_ilfd.toml`, the drawn core alone, ended in SIGNOFF PASS: DRC, LVS, extraction, its fault `ilfd_injection_gate_via`, and its lock row on the extracted core driven by a sine at the VCO's least swing. SIGNOFF OPEN is not a sign-off: only SIGNOFF PASS is signed off. No release run was made on this tree; the last, `signoff run --release` of `signoff/escort_ilfd.toml` on a clone of 7e08be4, ended in SIGNOFF PASS, and `signoff/escort.toml` is still open.

<!-- results: written by doc/results.py from a signoff run's spec/values.csv -->
| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lock_tt | at most 50 ps | 21.48 |  |  | met |
| lock_corners | at most 50 ps | 21.48 | 19.51 | 21.2 | met |
| lock_start_error | at least 500 ps | 550.96 | 550.84 | 550.62 | met |
| model_agreement | at most 20 % of step | 4.77 | 5.18 | 4.82 | met |
| power | at most 40 mW | 19.45 |  |  | met |
| ilfd_lock_low | at most 3.85 GHz | 3.672 | 3.8169 | 3.72 | met |
| ilfd_lock_high | at least 4.15 GHz | 4.4182 | 4.3145 | 4.523 | met |
| lock_cycles_count | at most 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | at least 1 | 1 | 1 | 1 | met |
| lock_time | at most 30 us | 19.39 to 20.03 | 16.8 to 20.22 | 15.68 to 16.93 | met |
| ref_spur | at most -40 dBc | -98.53 | -95.46 | -95.94 | met |
| ref_spur_stretch | at most -45 dBc | -98.53 | -95.46 | -95.94 | stretch, gates nothing |
| lock_fitted | at most 50 ps | 6.28 | 12.23 | 0.38 | met |
| lock_fitted_start_error | at least 500 ps | 802.84 | 803.94 | 802.03 | met |
| duty_cycle | at least 48 and at most 52 % | 50.357 | 49.943 | 50.597 | met |
| duty_cycle_mismatch | at least 48 and at most 52 % | 49.258 to 50.773 |  |  | met |
| vco_cover_low | at most 3.92 GHz | 3.5861 | 3.468 | 3.7165 | met |
| vco_cover_high | at least 4.08 GHz | 4.4144 | 4.3131 | 4.5192 | met |
| vco_band_overlap | at least 20 % of band step | 128.9 | 127.5 | 116.2 | met |
| loop_bandwidth_low | at least 0.85 MHz | 1.5699 to 1.8739 | 1.764 to 1.8197 | 1.5649 to 1.7605 | met |
| loop_bandwidth_high | at most 2.6 MHz | 1.5699 to 1.8739 | 1.764 to 1.8197 | 1.5649 to 1.7605 | met |
| phase_margin | at least 50 deg | 55.77 to 57.7 | 54.7 to 55.2 | 56.58 to 56.99 | met |
| random_jitter | at most 1.5 ps rms | 0.9548 |  |  | met |
| random_jitter_stretch | at most 1.2 ps rms | 0.9548 |  |  | stretch, gates nothing |
| logic_failures | at most 0 | 0 |  |  | met |
| logic_cases | at least 8 | 24 |  |  | met |
| logic_unreachable_flagged | at least 1 | 2 |  |  | met |
| logic_reset_unknown | at most 0 | 0 |  |  | met |
| logic_reset_checked | at least 16 | 459 |  |  | met |
| flow_setup_slow | at least 0 ns | 0.8955 |  |  | met |
| flow_hold_slow | at least 0 ns | 0.3347 |  |  | met |
| flow_setup_fast | at least 0 ns | 2.9054 |  |  | met |
| flow_hold_fast | at least 0 ns | 0.0924 |  |  | met |
| flow_derate | at least 5 % | 5 |  |  | met |
| flow_fb_clock | at least 160 MHz | 160 |  |  | met |
| flow_ref_clock | at least 135 MHz | 135 |  |  | met |
| flow_route_violations | at most 0 | 0 |  |  | met |
| flow_antenna_violations | at most 0 | 0 |  |  | met |
| hold_settle_from_low | at most 5 us | 1.68922 | 2.41466 | 1.16186 | met |
| hold_settle_from_high | at most 5 us | 1.8634 | 2.63538 | 1.27228 | met |
| ilfd_device_voltage | at most 1.89 V | 1.8 | 1.71 | 1.89 | met |
| ilfd_run_inside_low | at least 1 | 1 | 2 | 0 | open, in pending |
| ilfd_run_inside_high | at most 14 | 11 | 6 | 15 | open, in pending |
| vco_device_voltage | at most 1.89 V | 1.8 | 1.71 | 1.89 | met |
| divider_ratio_low | at least 16 | 16 | 16 | 16 | met |
| divider_ratio_high | at most 16 | 16 | 16 | 16 | met |
| pfd_window_quiet | at most 0 | 0 | 0 | 0 | met |
| pfd_window_flags | at least 1 | 1 | 1 | 1 | met |
| pfd_narrow_quiet | at most 0 | 0 | 0 | 0 | met |
| pfd_narrow_flags | at least 1 | 1 | 1 | 1 | met |
| pfd_narrow_slip | at least 1 | 1 | 1 | 1 | met |
| pfd_reset_pulse | at most 150 ps | 103.7 | 132 | 80 | met |
| pump_static_offset_low | at least -15 ps | 0.1 | -2.4 | 3.2 | met |
| pump_static_offset_high | at most 15 ps | 0.1 | -2.4 | 3.2 | met |
| pump_slope_10_low | at least 0.8 | 1.147 | 1.143 | 1.118 | met |
| pump_slope_10_high | at most 1.25 | 1.147 | 1.143 | 1.118 | met |
| pump_slope_20_low | at least 0.8 | 1.123 | 1.144 | 1.106 | met |
| pump_slope_20_high | at most 1.25 | 1.123 | 1.144 | 1.106 | met |
| pump_slope_50_low | at least 0.8 | 1.075 | 1.11 | 1.045 | met |
| pump_slope_50_high | at most 1.25 | 1.075 | 1.11 | 1.045 | met |
| cold_start_locks | at most 0 | 0 | 0 | 0 | met |
| lock_time_margin | at most 24 us | 19.39 to 20.03 | 16.8 to 20.22 | 15.68 to 16.93 | met |
| single_slip_lol | at least 1 | 1 | 1 | 1 | met |
| slow_slip_rejected | at least 1 | 1 | 1 | 1 | met |
| fb_stop_rejected | at least 1 | 1 | 1 | 1 | met |
| fb_stop_lol | at least 1 | 1 | 1 | 1 | met |
| ilfd_reset_offset | at most 0 | 0 | 7 | 0 | open, in pending |
| loop_bandwidth_tt | at least 1.35 and at most 1.65 MHz | 1.5699 |  |  | met |
| lock_step_bandwidth_low | at least 0.85 MHz | 1.4984 | 1.6978 | 1.5066 | met |
| lock_step_bandwidth_high | at most 2.6 MHz | 1.4984 | 1.6978 | 1.5066 | met |
| lock_step_margin | at least 50 deg | 57.95 | 55.88 | 57.13 | met |
| lock_step_misfit | at most 10 % of step | 0.33 | 0.8 | 0.83 | met |
| loop_settled_before_judging | at least 0 cycles | 4 | 4 | 4 | met |
| near_lock_agreement | at most 10 % | 2.36 | 5.8 | 0.95 | met |
<!-- end of results -->

The jitter by source, the phase noise plot, the pin and register tables, power by block, area and the capture and hold range are in the datasheet, `doc/datasheet.md`, which names the run of every figure.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, runs `signoff run signoff/escort.toml` on the whole design and prints the verdict and `signoff/pending` |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, whole and side by side (`escort`, the design, and `escort_ilfd`, the drawn ILFD core alone); prints each run's log and fails on SIGNOFF FAIL or ERROR |
| `make gds` | draws the ILFD core, `build/gds/ilfd.gds`, from `layout/ilfd.py` (both commands above run it first) |
| `make crossings` | each block's short bench at the crossing corners of `crossings/escort.toml`, outside CI |
| `make ilfd-single` | the drawn core's ilfd bench with each injection device alone, at every corner (`runs/escort_ilfd.toml`), outside CI |
| `make jitter-random` | the jitter bench at tt with its half kick and seeded random-current checks (`runs/escort.toml`), outside CI |
| `make ilfd-stop` | the locked transistor loop at tt with the ILFD code stepped one past its slip-free run (`runs/escort.toml`), outside CI |
| `make wiring` | the ILFD core's tank wiring resistance and current density from the drawn geometry |
| `make ilfd-rc` | two ilfd runs at ss on the core extracted with resistance against the capacitance-only core with the computed resistance (`runs/ilfd_rc.toml`), outside CI |
| `make ilfd-cap` | the ilfd bench at tt and ss with the fixed ILFD MIM 2 % smaller and larger (`runs/escort.toml`), outside CI |
| `make ilfd-schematic` | the ilfd and vco benches with the ILFD core's schematic at every corner, for the datasheet's schematic-against-extracted table, outside CI |
| `make mim-alone` | lone MIMs of the ILFD tank's sizes extracted against the kit's model, and the tank without Magic's plate overlap (`runs/mim_alone.py`, `runs/mim_alone.toml`), outside CI |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd into `build/flow`, as the `flow` bench runs it |
| `make power` | the whole transistor loop at tt again with every block on its own supply, from a run folder's loop preset, into `doc/power.json`, outside CI |
| `make capture` | the capture and hold range of the controller around each corner's coldstart fit, and the hold range at tt over temperature, into `doc/capture.json`, outside CI |

`.ci/run` installs what the project uses and calls `make test`. Python packages are pinned in `requirements.txt` and installed into `build/venv`.

The project needs the `signoff` command, which runs every bench and judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row not met yet with its best figure, and every part of the specification not built yet. It also needs ngspice, Magic (the kit's device generators for the layout, and signoff's DRC, LVS and extraction), Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file as a SPICE subcircuit, and `escort_top.spice`, which wires them |
| `layout/` | `ilfd.py`, the gdstk script that draws the ILFD core (no GDS is committed), `kit.py`, which makes the kit's devices with Magic's generators and places and wires them (layers, vias, MOSFETs, MIMs and poly resistors), and `wiring.py`, the core's wiring resistance and current density |
| `rtl/` | the controller, `escort_ctrl.sv` |
| `benches/` | every bench: block testbenches (plain ngspice decks or Python command benches), the model and cold-start benches, the whole-loop benches and the cocotb logic bench |
| `model/` | the shared deck runner, measurement code, block characterisation, the fitted loop model and the plant that closes the controller's loops |
| `sizing/` | the device sweep script and the gm/ID and inverter delay tables it writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the crossing corners and their script |
| `runs/` | configurations for runs outside CI: the ILFD code stepped in the locked loop, the fixed MIM scaled, the core extracted with resistance and the lone MIMs, with `mim_alone.py`, which draws the lone MIMs and compares them with the kit's model and the extracted tank |
| `flow/` | the controller's stock OpenROAD flow: its configuration, constraints and scripts |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failure notes, plots, and the scripts that write them from a run: the results table, the datasheet, the plots and the phase-noise plot, the pin and register tables, the area estimate, and the block power and capture range runs with the JSON files they write |

## Blocks

| block | port (direction) | what it does |
|---|---|---|
| bias | vdd, vss, en (in), icp_ref (out), ivco_ref (out), vinj (out), vbp (out), vmid (out) | Vgs/R reference on res_high_po with start-up, 14 uA pump and 50 uA VCO references, ILFD injection and top-source biases, vmid |
| pfd | vdd, vss, ref (in), fb (in), up, upb, dn, dnb (out), win (out), win_narrow (out) | tri-state PFD with a three-gate reset, win flags a cycle whose phase error exceeds about 400 ps and win_narrow one beyond about 150 ps |
| cp | vdd, vss, up, upb, dn, dnb (in), en (in), icp_ref (in), out (out) | current-steering pump, about 150 uA at tt, transmission-gate enables, rail-to-rail unity-gain buffer and a 2 pF reservoir on the dummy branch, narrow cascodes so that the output current settles inside the reset pulse |
| lpf | vdd, vss, cp_out (inout), vctl (out), hold (in), holdb (in), vmid (in) | third-order passive filter, transmission-gate hold to vmid |
| vco | vdd, vss, vctl (in), b0 to b3 (in), ibias (in), outp, outn (inout) | complementary cross-coupled pair, 4-bit MIM bank, MOS varactor |
| vco_coil | a, b (inout), vss | 1.5 nH pi model, Q 11 at 4 GHz |
| ilfd | vdd, vss, injp, injn (in), b0 to b3 (in), vinj (in), vbp (in), outp, outn, tapp, tapn, ct (inout) | NMOS pair fed at the centre tap by a PMOS source, two injection devices, 4-bit MIM bank; drawn, simulated extracted |
| ilfd_coil | a, b, ta, tb, ct (inout), vss | centre-tapped coil, four coupled segments, 3.0 nH and Q 10.8 at 2 GHz, with its feed wires to the drawn core's pins |
| dcc | vdd, vss, inp, inn (in), en (in), out, outb (out), divclk (out) | self-biased AC-coupled input, integrator of each output's duty, CMOS buffer, divclk tap |
| div2_tspc | vdd, vss, clk (in), q, qb (out) | TSPC divide by 2, used twice |
| div4_static | vdd, vss, clk (in), q (out) | two static flip-flops as a Johnson counter |

A higher bank code switches more capacitance in, so it lowers the frequency of both the VCO and the ILFD. The VCO's frequency rises with vctl, so the PFD's up drives the pump's up side. `en` of the DCC gates only its integrators, so divclk and the output run whenever the supply is up.

## ILFD layout

![ILFD core layout](doc/ilfd_layout.png)

The ILFD core is drawn and every bench that simulates it (vco, ilfd, spur, hold, cycles, loop, model, coldstart and settle) runs its extracted netlist, capacitance only; the other blocks are schematics. Magic writes each finger of a transistor as its own device, 138 in the core against 27 in its schematic, so `make extracted` joins the parallel fingers of each device into one instance with m fingers, keeping the junction area and perimeter on each net and every extracted capacitance (`layout/merge.py`), and the benches of both configurations run that netlist, which signoff matches to the schematic first; the drawn core's DRC and LVS (`signoff/escort_ilfd.toml`) still judge the layout as Magic extracts it. `layout/ilfd.py` names the core's devices and has `layout/kit.py` make each with the kit's own generators in Magic (transistors, MIMs, high-resistance poly resistors and the deep n-well with its n-well ring); it then places them, draws the wiring as rectangles and labels the ports, all with gdstk. Floor plan, from the top edge, mirrored about the vertical axis with outp's half on the left: the coil pins (outp and outn on met4 trunks 16 um wide from 43 um either side of the axis, tapp and tapn on met3 at 62.5 um, ct on met3 on the axis), the PMOS top source in two halves, the cross-coupled pair, the fixed MIM in two rows with their plates swapped, the bank's four bits from bit 3 down (each switch on the axis, its pull-up and pull-down beside it, its two MIMs outside), the four injection devices stacked on the axis in one isolated p-well with the injp coupling capacitors and gate resistors on the left and the injn copies on the right, and the vlow divider. The tank runs on the two trunks, met4 over met3 joined by via3 arrays, with the MIMs next to them: each MIM's top plate reaches its trunk on a met4 strap as tall as the plate, its bottom plate the far trunk on a met4 bar, and each bank rung is met2 with via2 arrays. ct, the pair's drains and the supplies leave their devices through via arrays, vdd on 2.4 um met2, and vss runs on two met3 lines from the pair down to the vlow divider, with every guard ring tied to it. Extraction is capacitance-only, so `layout/wiring.py` computes the wiring's series resistance from the drawn pieces (0.12 to 0.27 ohm over the codes) and the current per um and per cut against the kit's limits (`make wiring`, a table in the datasheet); the coil model `ilfd_coil` holds that resistance and its feed wires' resistance, inductance and capacitance.

`signoff/escort_ilfd.toml` judges the drawn core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS against `cells/ilfd.spice`, extraction, and the ILFD lock row through the ilfd bench in its `core` mode. That mode drives the extracted core and its coil with a differential sine at the VCO's least swing between 3.80 and 4.20 GHz less 10 %, at the VCO's common mode (constants from named vco bench runs at each corner), loads its outputs with the dcc's and first divider's input capacitance computed from their devices, and finds the calibrated code and its lock range with the shared judge against the dcc's least input. No other block is simulated. The same bench in its `single` mode (`make ilfd-single`, `runs/escort_ilfd.toml`, outside CI, because no row reads it) runs each injection device alone on the chosen code, the other's gate kept at vinj through its resistor and its coupling MIM's input plate on vss, so that the idle device keeps its triode load and loses only its drive, and searches that range in 0.1 GHz steps. Its fault, `ilfd_injection_gate_via`, leaves out the via that lands each injection gate net on its gate, and LVS catches it.

## Controller

`rtl/escort_ctrl.sv` runs from `clk_logic`, the reference divided by 4, with both PFD flags counted in the reference domain and the band count and a watchdog in the fb domain. After reset it raises `bias_en` and `dcc_en` together and waits 1.28 us. Band search then holds vctl at vmid (`lpf_hold` high, `cp_en` low), takes binary steps counted over 128 reference cycles, and counts both bands of the bracket over 256 cycles, keeping the nearer. A count of 256 resolves 15.6 MHz at 4.0 GHz, under half the least band step at vmid (36.5 MHz, bands 14 to 15 at ff, 38.1 at tt and 40.2 at ss, in the coldstart bench's band runs of `signoff sim` on the tree that made the change), and takes 4.1 us less than the 512 of earlier trees. The ILFD code follows the VCO code through the offset register. The loop then closes, and the trim finds the slip-free run of ILFD codes around that code and keeps the code chosen from it, as described below. Lock is declared after 64 reference cycles without `win_narrow` and without a missing fb edge, and 4 cycles with `win_narrow` in 32 or a missing fb edge set `lol`. `cal_fail` is set for a band further than half a step plus one count from the target, for a missing fb, and for an ILFD that never runs clean.

The trim starts once the loop has been closed for 1 us and has then run 64 reference cycles clean, the same wait that follows every hold. The loop closes from vmid at a random phase, as after a hold, and on the fitted plants of the clean-clone CI run of c140338 it ran clean 0.6 to 1.3 us after closing, so the clean cycles, not the fixed 1 us, decide when the first trial starts. Each trial tries one code. From the start code (the follow code) the trim walks down one code a trial until a code slips or stops fb, or until it reaches code 0 or 6 codes below the start code, which leave the low end open. The upward walk then jumps to `RUN_WIDTH` - 2 codes above the low end, at most 6 codes above the start code and never past code 15, and goes on up one code a trial. A run one code narrower than `RUN_WIDTH` still holds the jump's code. A jump that lands past the run is rejected, the code below it becomes the upper bound, and the walk goes up again from the start code. After each rejected trial the trim recovers through the hold (the code returns halfway through the hold, so that an ILFD that stopped has built up again before the loop closes). The code kept is the one that `choose_code` in `model/ilfd_code.py` chooses from the run found, with an end cut by the bank or the walk limit taken as open. `trim_walk` in the same file models the walk, and a unit test (`tests/test_ctrl_centre.py`) compares the RTL with both over every run of up to nine codes and the whole bank, from every start code, at run widths of 1, 5, 7, 9 and 15.

A rejected trial costs about 3 us (the 1 us hold and the loop's reacquisition at a random phase) against 0.69 us for a clean trial at 122.5 MHz, so the walk skips codes only where the run width makes a miss unlikely. It needs one rejected trial at each closed end, as a walk of one code a trial does, and one more when a jump lands past the run. On the fitted plants of that run the trim made 2 to 6 clean and 1 or 2 rejected trials, where the walk of one code a trial made 4 to 8 clean and the same rejected ones. The cold starts then took 20.6 to 27.0 us against 23.4 to 29.8 us (Icarus around each corner's `fit.json`, 122.5, 125 and 127.5 MHz). The 122.5 MHz start at tt still took 27.0 us, because its start code sits in the middle of a run of nine codes and band search alone took 13.2 us there; with the bracket counted over 256 cycles band search takes 6.6 to 9.0 us, and the cold starts take 15.4 to 22.1 us (the clean-clone CI run of 817667e).

The PFD flags a reference cycle on `win` when its phase error exceeds about 400 ps, and on `win_narrow` beyond about 150 ps. Both flags are latches that take the error at each PFD reset, so when fb stops, up stays high and both keep the level the last reset gave them: low behind a quiet cycle, high behind a flagged one (pfd bench, schematic, at tt, ss and ff in the CI run of cde5f7c and at the four crossing corners by `signoff sim` of the crossing configuration on 13b7c42). The controller therefore also counts fb edges. The synchronised fb count is read every logic cycle, and fewer than 3 edges where 4 are expected is a missing fb edge (the count is sampled at reference edges, which in lock sit on the fb edges, so a running fb gives 3 to 5). One ILFD slip steps fb by one VCO period (250 ps), so only `win_narrow` sees it. The trim and the lock detector therefore read `win_narrow`. A change of one code also moves the ILFD's locking phase across its lock window and steps fb by up to 125 ps, so each trial waits 20 reference cycles after the code change before it counts `win_narrow` over 48 cycles. The wait is about twice the 9 cycles in which the loop model (`model/loop.py` on the nominal parameters at 125 MHz) brings a 125 ps step under 75 ps, half the narrow window. The upward walk's jump can cross the whole run, whose locking phase spans at most half an ILFD output period (250 ps), and the model brings such a step under 75 ps in 14 cycles, inside the wait. The ilfd bench measures the step between codes at the ends of the slip-free run at 23, 31 and 9 ps (tt, ss and ff, at the first divider, which fb follows; extracted ILFD core, CI run of 522c708), well inside the 125 ps the wait is sized for. A `win` flag or a missing fb edge ends a trial at once, even during the wait, because one code past the slip-free run the ILFD stops and the pump runs away. Band search does not read either flag; it fails on a count under half its target.

| event | seen by | in a trim trial | waiting for lock (CLEAR, LOCK_WAIT) | in lock |
|---|---|---|---|---|
| `win` (error beyond about 400 ps) | reference domain, `WIN_COUNT` | ends the trial at once, the code is rejected | as `win_narrow`, which the same error raises | as `win_narrow` |
| `win_narrow` (error beyond about 150 ps) | reference domain, `NARROW_COUNT` | after the 20-cycle wait, ends the trial, the code is rejected | restarts the 64 clean cycles | 4 cycles in 32 set `lol` |
| missing fb edge (under 3 edges a logic cycle) | fb count through its Gray synchroniser, `MISS_COUNT` | ends the trial at once, the code is rejected | restarts the 64 clean cycles, and in LOCK_WAIT sets `lol` | sets `lol` |
| stopped reference | watchdog in the fb domain | sets `lol` and `ref_lost` (the logic clock stops with the reference) | sets `lol` and `ref_lost` | clears `locked`, sets `lol` and `ref_lost` |

After `lol` in lock the controller waits for lock again, or calibrates again when `recal_on_lol` is set.

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference |
| fb_clk | in | 1 | divider output |
| win | in | 1 | PFD flag, phase error beyond about 400 ps |
| win_narrow | in | 1 | PFD flag, phase error beyond about 150 ps |
| rst_n | in | 1 | asynchronous reset, synchronous release |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register port, synchronous to clk_logic |
| reg_rdata | out | 8 | register read data |
| clk_logic | out | 1 | reference divided by 4 |
| vco_band, ilfd_band | out | 4, 4 | bank codes |
| bias_en, cp_en, lpf_hold, dcc_en | out | 1 each | block controls |
| locked, lol, cal_done, cal_fail | out | 1 each | status |

| addr | register | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | STATUS | 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 4 fail_reach, 5 fail_fb, 6 fail_ilfd, 7 ref_lost | read; write 1 to bit 1 clears lol | 0x00 | status |
| 0x1 | CONTROL | 0 recal_on_lol, 1 manual, 2 restart | read and write; bit 2 clears itself | 0x00 | recalibrate on loss of lock, manual codes, restart calibration |
| 0x2 | VCO_BAND | 3:0 | read the code in use, write the manual code | 8 | VCO band |
| 0x3 | ILFD_BAND | 3:0 | read | 8 plus the offset | ILFD band |
| 0x4 | OFFSET | 7:0, signed | read | 0 | ILFD code minus VCO code in use |
| 0x5 | OFFSET_START | 4:0, signed | read and write | 0 | offset at the start of calibration |
| 0x6, 0x7 | COUNT | 7:0, 3:0 | read | 0 | 256-cycle fb count of the kept band |
| 0x8 | RUN_WIDTH | 3:0 | read and write | 7 | slip-free run width in codes, used for an open end and for the jump of the upward walk |
| 0x9 | RUN | 3:0 low end, 7:4 high end | read | 0 | slip-free run of the last trim |
| 0xA | RUN_OPEN | 0 low, 1 high | read | 0 | run end cut by the bank or the walk limit |
| 0xB | WIN_COUNT | 7:0 | read | 0 | reference cycles flagged by `win`, wrapping |
| 0xC | NARROW_COUNT | 7:0 | read | 0 | reference cycles flagged by `win_narrow`, wrapping |
| 0xD | MISS_COUNT | 7:0 | read | 0 | logic cycles with a missing fb edge while `cp_en` is high, wrapping |

### Controller flow

`make flow` takes `rtl/escort_ctrl.sv` through the stock OpenROAD flow (`$FLOW_HOME`) on sky130hd, with `flow/config.mk` and `flow/escort_ctrl.sdc`. Yosys reads the RTL with its built-in `read_slang`. The reference domain is timed at 135 MHz and the fb domain at 160 MHz, with `clk_logic` a generated clock at the reference divided by 4 on a kit clock buffer that synthesis places after the divider, so the clock tree does not take the divider's feedback for a clock sink. Each crossing is constrained as the RTL synchronises it: the Gray-coded fb count, the heartbeat and the lost-reference toggle are bounded to one fb period into their first synchroniser stage, `rst_n` likewise into its three reset synchronisers, and the reference-domain snapshots, which load two reference periods before each rising edge of `clk_logic`, get a two-period setup multicycle. A 5 % derate applies early and late, and the flow repairs at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners together, then times each corner in its own session on the routed design, because with both loaded `clk_logic` takes the slow corner's delay up to its divider at the fast one too. The timing report's `check_setup` lists two ports left without a delay on purpose: `rst_n`, which is asynchronous and bounded by its max delay, and the `clk_logic` output, which is a clock. The `flow` bench runs it on 2 cores, in 6.8 minutes in the CI run of cde5f7c, and prints the slack at each corner, the clocks and derate of the flow's final constraints, the routing and antenna violations, and the area, cell count and power at a 125 MHz reference.

## Model and loop runs

The `model` bench (`benches/loop_gain.py`) measures what the loop gain needs at the corner, through signoff's netlist: the band that band search keeps for each reference (by bisection at vmid on short oscillator runs), that band's tuning through R3 and C3 near its lock point, the pump's up and down currents against vctl, the VCO's capacitance at vctl with the tank oscillating, the filter from an AC run, the PFD's reset pulse and the divider's delay and ratio. `model/fit.py` gathers these into a `Fit`, and `model/loop.py` gives the open-loop gain of the whole third-order network with the PFD's sampling delay, and an edge-by-edge loop that advances the filter state exactly between PFD events. The bench prints bandwidth and phase margin for 122.5, 125 and 127.5 MHz, each from the worse of two loops: the loop of the average pump current and the loop near lock, whose pump current is the slope of the pump's charge table within 20 ps of zero error, with fb's edges from the divider run, and whose Kvco at 125 MHz is the gain of the VCO's vctl step run at that lock (at 122.5 and 127.5 MHz, where no step is run, the tuning curve's); the loop with the smaller margin is printed, and at 125 MHz both are printed as well.

The `coldstart` bench (`benches/coldstart.py`) measures what calibration needs and runs the controller's cold start in Icarus at the same three references, with `model/plant.py` closing its loops. It measures every VCO band at vmid for 61 ns with the ILFD at the controller's reset offset, started and judged as the `ilfd` bench's trials are (both tanks from 200 mV, the rule of `model/ilfd_lock.py`), because band search and the trim step the codes of tanks that have run since the controller's START state; the count is printed as `offset_misses`. It bisects the lock edges of the ILFD code that the trim would keep, with the same judge, and scales the other codes' windows by the bank's measured free-running curve; the window's width in codes sets the controller's `RUN_WIDTH`. The band runs at the reset offset then correct those windows where a band locks outside or misses inside them, so at the points band search uses the model stops fb where the transistors stopped it. The hold resistance is fitted to a hold run of vctl from 0 V, the win and win_narrow thresholds come from bisected PFD runs, and the start time from a run of the bias and oscillators after `bias_en`. Every band run is judged against the dcc's least input, measured at the bench's own corner. For each reference it prints the cold start's phases, timed at the controller's state changes, as `start_us_122p5`, `band_us_122p5`, `trim_us_122p5` and `lock_wait_us_122p5` (and the same with `125p0` and `127p5`), and the trim's clean and rejected trials as `trials_clean_122p5` and `trials_rejected_122p5`. On the same fitted plant at 125 MHz the bench then runs the controller's answers to the ILFD's failures: one slip in lock must set `lol` (`single_slip_lol`), fb stopped in lock with both flags frozen low must set `lol` (`fb_stop_lol`), and the last clean code of the trim's upward walk must be left out of the run when it slips once every 20 or 40 reference cycles (`slow_slip_rejected`) or stops fb, its window cut to 10 MHz below the lock (`fb_stop_rejected`).

Three parts of the loop's response come from their own block runs, side by side, in both the `model` and the `loop` bench (`model/fit.py`, `loop_response_parts`): the charge that the PFD and pump put out in one reference cycle at eleven phase errors from -1000 to 1000 ps, the capacitance that the switching pump adds on cp_out (from six cycles of fb 800 ps ahead into the filter, fitted with that charge table), and the VCO's response to a 40 mV vctl step against a held copy, which gives the part of Kvco that the AC-coupled varactor gates deliver late, its time constant, and the VCO's warm-up from its kicked start. `model/loop.py` carries them as a `LoopFit`: the pump capacitance adds to C2 and the lag to the VCO's gain in the open loop, and the edge-by-edge loop adds each cycle's charge beyond the pump current times the error.

The `jitter` bench (`benches/jitter.py`, `model/noise.py`) estimates the random jitter at clk2g at tt from simulated sensitivities and device noise. It fits the loop as the `model` bench does, then kicks the oscillating VCO with its real loads with 20 charges of 10 fC at each of vco_p, vco_n, the tail and ilfd_p, spread over an ILFD cycle, against an unkicked copy in the same transient (and with half the charge at vco_p, to show the response is linear). The phase step of the VCO and the area of the ILFD's phase against it give each node's phase response. `.noise` with those nodes held at their voltages at 24 phases of the cycle weights every generator by the response of the nodes it reaches, so each device group (pair, tail, varactor, bank switches, coil loss, bias, ILFD) gets its white and flicker lines. The pump with both switches on (gated by the reset pulse's duty), the filter's R1 and R3, the varactor gates' bias network, and the DCC and buffer at the ILFD's least swing over the three references each get their own `.noise` run, and the fitted loop shapes every line. Its `random` mode (`make jitter-random`, outside CI, because no row reads either check) adds a half kick at vco_p beside the full one, to show the response is linear, and a second method, which drives both tank nodes of the free-running oscillator with seeded `trrandom` currents sized from `.noise` and compares the phase diffusion with the one the phase responses predict. The reference is noiseless for the row, and the edge noise of the PFD and dividers is not estimated.

The `loop` bench finds its presets as the controller would: the band nearest 4.0 GHz at vmid by bisection, the ILFD code that band search hands to the trim (the VCO code plus the reset offset) when one trial with the shared judge shows it locked, and the ilfd bench's walk, judge and `choose_code` only when it does not, because any code that locks holds the loop and the loop's figures are the PFD's, and the vctl for 4.0 GHz on the oscillator with its real loads, trimmed on the parked loop. It then runs the whole transistor loop from a reference edge 500 ps after an fb edge (about 550 ps at the first edge, the `lock_start_error` row asks for at least 500), with the pump enabled 300 ps later, for 146 reference cycles at tt, 118 at ss and 148 at ff: each corner's settling under 25 ps, half the lock row (cycles 121, 93 and 123 at tt, ss and ff in the clean-clone CI run of 9cb3a9c), plus four cycles, then 5 cycles of margin and the 16 judged cycles. The own row `loop_settled_before_judging` holds each run's own settling inside its corner's allowance. With the pump linear near zero the error comes back from its overshoot through the slow tail of the filter's zero, so the run is longer than the 90 cycles from 800 ps it held while the pump's gain near zero was 2.4 times its current. That closed run keeps the parked run's simulator options, and if its time step collapses at the first reference edge it runs again with the reference train 1 ps later, then 1 ps earlier. It prints the largest phase error over the last 16 reference cycles, the start error, the cycle from which the error stays under 25 ps, the supply power and the clk2g duty, then fits the model from the same band and preset, on the points of the vctl grid around the vctl the transistor run went through (the model interpolates linearly, so there it gives what the whole grid gives), and prints `agree_pct`, the largest model-minus-transistor phase error over the run as a percentage of the start error. The model starts from the run's own first edge, with the VCO as far above 4.0 GHz as the trim left it and still warming up as its block run shows. Beside it the bench prints the model's bandwidth and margin at the preset, the bandwidth of a linear loop whose pump current is fitted to the run's errors, the 125 MHz tone on vctl over the last 20 reference cycles with the reference spur it implies at the VCO, and the spur that clk2g's rising edges show. Last the bench measures the loop that holds lock: two more closed runs from the same parked run, at the preset vctl so that no frequency error has to settle, with fb 20 ps ahead and 20 ps behind the first reference edge, for 16 cycles each. Half their difference is the response to a 20 ps phase step with the trim's frequency offset and the VCO's warm-up taken out, and a loop with the fit's filter, varactor lag and Kvco at the preset, whose pump current alone is fitted to that response, gives `lock_step_bw_mhz` and `lock_step_pm_deg`, held by own rows inside row 7's limits. One run from 40 ps with the offset and warm-up modelled, as for `agree_pct`, was tried and dropped: its fit missed by 7 to 8 % of the step. The model's loop near lock is printed beside it, and `near_lock_agree_pct`, the larger of the bandwidth and margin differences, is held within 10 %: its pump current is the fit's charge slope within 20 ps of zero, the charge table taken with fb's 10 to 90 % rise and fall as this run's divider drives them, and its Kvco is the gain of the VCO's 40 mV vctl step run at the preset (stepped against held, so that the warm-up cancels), not the tuning curve's over a 0.2 V grid segment. The `cycles` bench finds the band, ILFD code and vctl in the same way. It then runs ten reference cycles from 100 ps each side of lock and counts the feedback periods that are not 32 VCO cycles. The `settle` bench runs the transistor PFD, pump, filter and bias around a behavioural VCO and dividers fitted at the corner, for 2 us from 800 ps. The `ilfd_stop` bench of `runs/escort.toml` (outside CI) starts the whole transistor loop in lock at the high end of the ILFD's slip-free run and steps the code one past it: at tt and ss the ILFD stops within two reference cycles, fb has no edge for the ten cycles after, and both flags stay low (the datasheet gives the run).

## Benches and run time

Each bench runs on one thread at each corner, and signoff runs as many of them side by side as there are cores, starting them in the order of the rows; `make test` runs the two configurations at once, so their pools share the cores. The loop, model and jitter benches start some block runs of their own side by side, a quarter of the cores they may use at the most (`side_by_side` in `model/spice.py`), so on two cores they run them one after another. `.ci/run` prints the CPU time of everything it ran (user plus system, from the shell's own count) and, from `.ci/cpu_by_bench.py`, which samples `/proc` once a second beside the tests, the CPU-minutes of each bench run and fault. The sampler misses processes shorter than a second, so its sum is a little under the shell's, and the flow's tools, which work in the installed flow's folder, count under "other".

The CPU-minutes below are the sampler's for the clean-clone CI run of 5279c9e on all eight cores alone (empty HOME), which passed in 34.0 minutes and 220.4 CPU-minutes (the sampler 212.8), and the time-out is each bench's own limit a run. That is 30.4 CPU-minutes over the 190 aimed at. The runs of this machine vary: the clean-clone CI runs of 7e62a8c, 4e76ae7 and 33f0d83 counted 231.2, 188.4 and 177.0 CPU-minutes on the same eight cores (36.3, 29.6 and 28.2 minutes), and those of 8c1a768, af70582 and 9cb3a9c 194.3, 231.7 and 193.5 (30.7, 35.3 and 30.3 minutes). Those of ce5d957, 576cbf3 and b9efdf9, whose circuits and benches are those of 5279c9e but for the start of the `cycles` runs, counted 194.5, 176.1 and 207.0 (29.8, 27.8 and 32.0 minutes); against the run of ce5d957 the loop, coldstart, model, spur and jitter benches of the run of 5279c9e took 8 to 28 % more CPU-minutes at each corner (the loop bench at ff 22.0 against 19.2), and the `cycles` bench, whose runs are as long as before, 0 to 9 % more. Each corner's loop run ends after its own settling in place of the slowest corner's, so the ss run holds 118 cycles in place of 148 (the loop bench at ss counted 14.1 CPU-minutes in the run of ce5d957, against 12.5 for its 97 cycles in the run of 9cb3a9c). No two-core run of this tree has been made, so the 110 minutes aimed at for a machine of two cores are not shown for it; at two cores' share of 220.4 CPU-minutes it would need about 110 minutes, near CI's limit of 120.

| bench | kind | what it runs | tt | ss | ff | time-out |
|---|---|---|---|---|---|---|
| loop | command | presets (band by bisection, the ILFD code at the reset offset where one trial shows it locked, vctl), 146, 118 and 148 reference cycles of the whole loop from 500 ps at tt, ss and ff, the model from the same start with the pump's charge table (fb's edges from the run) and capacitance and the VCO's vctl step, then 16 cycles closed from the preset with fb 20 ps ahead and again behind, for the loop in lock | 18.9 | 15.8 | 22.0 | 80 |
| coldstart | command | 16 bands at vmid with the ILFD at the reset offset, lock edges of the kept ILFD code (a second code's from a guess scaled from the first's), bank curve, hold, window thresholds and start runs, three cold starts with the controller in Icarus, then one slip and one fb stop in lock, and the last clean code of the trim's walk slipping every 20 and 40 cycles or stopping fb | 10.7 | 11.5 | 10.9 | 90 |
| ilfd | command | the dcc's least input, the VCO driving the ILFD, slip-free codes at 4.0 GHz and the code past each end, lock range with both injection devices, each end bisected to 10 MHz from the search's bound, 61 ns trials at KLU and reltol 2e-3 | 5.4 | 4.5 | 4.6 | 70 |
| model | command | kept band of each reference by bisection, its tuning near lock, pump, filter, vctl capacitance, reset pulse and divider delay, the pump's charge table and switched capacitance and the VCO's vctl step, bandwidth and margin | 3.8 | 3.5 | 4.2 | 30 |
| cycles | command | band and vctl as the loop bench finds them, the ILFD code at the reset offset where one trial shows it locked, then ten cycles of the whole loop from each side of lock | 4.0 | 3.7 | 4.9 | 50 |
| spur | command | PFD, pump and filter in lock at vctl 0.45 V, the locked vctl and 1.25 V, the worst lock run again at reltol 1e-4, Kvco from the vco bench's code | 5.5 | 5.5 | 5.8 | 35 |
| jitter | command | the loop fitted as in the model bench, kicks into the running VCO and ILFD at four nodes, held-node `.noise` at 24 phases, `.noise` of the pump, filter, varactor bias and DCC and buffer, and the ILFD's swing at each reference | 7.7 |  |  | 40 |
| ilfd (`escort_ilfd`) | command | the same bench in its `core` mode: the extracted core and its coil alone, driven by a sine at the VCO's least swing, the walk, the chosen code and its lock range | 0.7 | 0.8 | 0.6 | 25 |
| dcc | deck | a 2 GHz sine with a 4 GHz term, 0.7 us at 0.22 V and 0.5 us at 0.1 V, integrator held then settled; eight mismatch samples at tt, 0.9 to 1.0 each | 1.0 | 0.8 | 1.1 | 20 |
| settle | command | tuning and vctl charge on the oscillator, then transistor PFD, pump, filter and bias around the fitted VCO and dividers, 2 us | 2.3 | 2.0 | 2.6 | 20 |
| vco | command | 16 bands at vctl 0.45, 0.85 and 1.25 V, Kvco and ripple through R3 and C3, vctl capacitance, device voltages | 0.9 | 0.8 | 1.1 | 25 |
| pfd | deck | seventeen phase offsets from -600 to 600 ps and two fb stops, pfd driving the cp cell, both windows, the charge slope near zero | 2.5 | 2.6 | 2.5 | 20 |
| divider | deck | the divider chain at 0.1, 1.8, 2.0 and 2.1 GHz, 16 feedback periods each | 1.4 | 1.3 | 1.6 | 20 |
| hold | deck | bias and filter loaded by the vco and ilfd cells (coils as their DC paths), vctl from 0 V and from vdd to vmid | 0.1 | 0.2 | 0.1 | 5 |
| logic | command | 24 cocotb cases and a listed miss around the plant model, and the Icarus reset test, one run | 0.5 |  |  | 10 |
| faults |  | `lpf_r1_narrow_unit` (the model bench at tt), `pfd_reset_nor_long` (the pfd bench at every corner), `win_sampled_at_logic_clock` (the logic bench), one after another, and the drawn core's LVS fault | 10.8 in all |  |  |  |
| other |  | the Python environment, the sizing tables, the GDS, the unit tests, both configurations' DRC, LVS and extraction, and the flow bench (the controller through the stock OpenROAD flow on 2 threads, timing at the slow and fast corners and power at typical, one run; about 11 CPU-minutes from the flow's own logs in the run of c140338) | 13.7 in all |  |  | 30 (flow) |

We cut the CI's CPU from 281.3 CPU-minutes (the clean-clone CI run of c140338 today, 46.2 minutes on 8 cores beside other work, its own process tree counted by `/usr/bin/time`, benches sampled from `/proc` in the same way) to 232.1 without dropping a row, a corner, a mismatch sample or a fault:

| cut | bench | CPU-min before | after |
|---|---|---|---|
| each injection device alone moved to `make ilfd-single`, no row reads it | ilfd (`escort_ilfd`) | 18.7 | 9.1 |
| the ilfd bench's trials at the band runs' KLU and reltol 2e-3 (37 s to 25 s a trial): the same codes, lock edges within 0.5 MHz and swings within 3 mV at every corner in `signoff sim` of the bench on 4cfc96d against the run of c140338; the injection gates' mean Vgs, which no row reads, moved 0.05 V | ilfd, ilfd (`escort_ilfd`) | 33.1 | 22.8 |
| the cycles runs start at the reset code where one trial shows it locked, in place of the whole walk of about ten trials: count errors 0 and sign 1 at every corner, as before | cycles | 22.0 | 13.6 |
| `lpf_r1_narrow_unit` aimed at the typical bandwidth row, which four times R1 moves from 1.73 to 3.22 MHz on the coldstart bench's tt fit of the run of c140338, and the fault is caught in the run of 03c8341, so the model bench reruns at tt alone | faults | 21.1 | 9.7 |
| the seeded random-current run and the half kick moved to `make jitter-random`, no row reads them | jitter | 12.5 | 9.5 |

Two more cuts were tried and dropped. ILFD trials of 51 ns, the 40 ns window kept, moved the ss low lock edge by 8 MHz (design failure notes), and the dcc deck under KLU ran no faster (51.7 against 52.6 s). What is left is the ILFD trials (about 20 s each, some 180 a run in the loop, coldstart, ilfd and cycles benches) and the whole loop's 780 ns at each corner, which the rows need as they stand.

A second round of cuts, counted as the clean-clone CI run of 8956d05 (36.5 minutes, 251.8 CPU-minutes on eight cores) against that of 817667e (37.2 minutes, 238.1 CPU-minutes on eight cores, green, the same rows met and missed but for `lock_time_margin`, now met), each bench's figure the sum over its corners:

| cut | bench | CPU-min before | after |
|---|---|---|---|
| the loop runs start at the reset code where one trial shows it locked, as the cycles runs do, in place of the walk's 6 to 9 trials: lock error 6.45, 6.89 and 22.15 ps against 6.47, 6.89 and 22.32, agreement 6.70, 6.34 and 4.69 % against 6.47, 6.34 and 4.97, power 19.253 mW as before (`signoff sim` of the bench at each corner on the working tree of fd5359b) | loop | 54.3 | 44.3 |
| each end of the ILFD's lock range bisected from the search's bound (or the VCO's furthest setting) once the span's edge locks, in place of steps of 100 MHz a run: 23, 21 and 16 trials against 25, 20 and 19, ends within 4 MHz or the same bound (the ff high bound reads 4.520 against 4.486 GHz, the VCO's furthest setting) | ilfd, ilfd (`escort_ilfd`) | 33.7 | 32.9 |
| the cold-start bench's second ILFD code bracketed from a guess scaled from the first code's edges, 10 and 5 trials at ss and ff against 11 and 7, edges within 6 MHz; the reset-pulse run at 5 ps in place of 2 ps, mean width within 0.15 ps at every corner; each tuning deck run once a bench | coldstart, model, loop, jitter | 48.3 (coldstart) | 46.6 (coldstart, with a third code measured at ff in that run) |

Differences under about 1 CPU-minute a bench are within what the same work counts from run to run.

A third cut, counted as the clean-clone CI run of 15d89a9 (36.7 minutes, 188.5 CPU-minutes on six cores beside the two-core run) against that of 817667e, each bench's figure the sum over its corners:

| cut | bench | CPU-min before | after |
|---|---|---|---|
| the drawn ILFD core simulated with each transistor's parallel fingers joined into one instance (`layout/merge.py`, `make extracted`): Magic writes the core's 138 fingers as 138 transistors, more than half of those in an ILFD trial, and one trial of the coldstart bench took 12.3 s in place of 21.1 s over the same 12274 time points, with the same lock verdict and input frequency and the swing within 1 uV. `signoff sim` of the loop, coldstart, ilfd, cycles, model and spur benches at tt on ba7ce9a against the same on b980e58 read the same figures but lock error 6.39 against 6.45 ps, agreement 6.61 against 6.70 %, bandwidth 1.6629 against 1.6653 MHz at 125 MHz and the start time 169.8 against 169.9 ns, and the drawn core's own lock rows read the same at every corner | loop, coldstart, ilfd, model, cycles, jitter, vco, settle, ilfd (`escort_ilfd`) | 44.3, 46.6 (three codes measured at ff), 24.0, 15.5, 16.2, 10.4, 5.6, 7.1, 9.0 | 32.8, 31.4, 14.0, 10.4, 12.6, 7.0, 3.2, 6.0, 2.3 |

Two more cuts were tried on that tree and dropped. The spur bench's accepted balance probe, which runs as long as the lock run, taken as the lock run in place of a run at the advance corrected by its residual: the spur at 1.25 V moved by 1.7 dB at tt and 0.9 dB at ff, and at tt the tight-tolerance run then differed from it by more than 2 dB (`signoff sim` of the bench at each corner), so the tone depends on that last half picosecond of balance. A lower placement density in the controller's flow (0.45 against 0.6), to shorten its detailed routing (7 CPU-minutes of its 11): the first routing iteration then left 1298 violations against 1039, so it was stopped.

With the third cut, the clean clone of 15d89a9 on two cores (`taskset -c 0,1`, empty HOME; the six-core run of the same commit ran on the other cores for its first 37 minutes, then `make ilfd-schematic` and `make ilfd-single` for the datasheet) passed in 98.6 minutes and 191.9 CPU-minutes, its sampler giving 184.4, with the same values in every row as the six-core run. The clean clone of ba7ce9a, which joined the fingers in `signoff/escort.toml` only, ran green on all eight cores alone in 31.2 minutes and 198.6 CPU-minutes; its drawn-core configuration then took 9.4 CPU-minutes, and 2.3 with the fingers joined there too. 8cdb8fb, the same CI work, on all eight cores alone: green, 30.3 minutes and 194.9 CPU-minutes. 18c109a, whose only change to what CI runs is that `layout/merge.py` refuses a transistor parameter it could not keep (the joined netlist came out the same), on all eight cores alone: green, 28.7 minutes and 178.0 CPU-minutes, every value the same as the six-core run of 15d89a9. A clean clone of 173d434, whose CI work is that of 18c109a, then ran on two cores (`taskset -c 0,1`, empty HOME) with no other CI run beside it, only single ngspice runs of design work on up to four of the other six cores: green in 86.7 minutes and 168.9 CPU-minutes (the sampler 161.4), every value the same as in the eight-core run of 18c109a. That meets both figures aimed at for a machine of two cores, 110 minutes and 190 CPU-minutes. What is left is as before: some 170 ILFD trials of 61 ns, now 12 to 18 s each, and the whole loop's 780 ns at each corner.
