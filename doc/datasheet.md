# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

Every figure here comes from one clean-clone CI run (`.ci/run`, which runs `signoff run` on `signoff/escort.toml` and `signoff/escort_ilfd.toml`, whole) of commit cde5f7c on 2026-12-22, called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), except the crossing-corner figures, which come from `signoff sim` runs of the crossing configuration named in their section, and the schematic column of the extraction table, which comes from the CI run of 80c5d98. The ILFD core is drawn, and every ILFD figure is from its extracted netlist (capacitance only), which every bench that simulates the ILFD runs. The other blocks are simulations of their schematic netlists, with junction areas and estimated wire loads, and whole-loop figures are those schematics around the extracted core. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same netlists. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A); the layout is drawn with the kit's Magic device generators and extracted by signoff with Magic.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.8 V ±5% |
| temperature | -40 to 125 C |
| reference | 125 MHz (122.5 to 127.5 MHz), CMOS |
| VCO | 4.0 GHz, 16 bands |
| output | 2.0 GHz differential CMOS, clk2g and clk2gb |
| feedback divide | 32 (ILFD 2, TSPC 2 and 2, static 4) |

## Figures

<!-- tables: written by doc/datasheet.py from the bench outputs of the CI run of cde5f7c -->

### Loop, model fitted at each corner (model)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz (MHz) | 1.71, 1.51, 1.61 | 1.69, 1.81, 1.74 | 0.99, 1.61, 1.71 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 56.3, 57.1, 56.8 | 54.7, 53.7, 54.4 | 52.7, 56.3, 56.4 | at least 50 |
| cold start to lock at the same references (us) | 25.6, 27.9, 24.1 | 21.4, 24.3, 23.4 | 24.4, 24.1, 24.0 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | 0 | 8 | 0 | 0 (own row) |
| one ILFD slip in lock sets lol, 125 MHz (1 yes) | 1 | 1 | 1 | 1 (own row) |
| last clean code of the upward walk, slipping every 20 and every 40 cycles, rejected (1 both) | 1 | 1 | 1 | 1 (own row) |
| fb stopped in lock with both flags low sets lol, 125 MHz (1 yes) | 1 | 1 | 1 | 1 (own row) |
| last clean code of the upward walk, stopping fb, rejected (1 yes) | 1 | 1 | 1 | 1 (own row) |
| measured ILFD window of the kept code, in codes | 8 | 4 | 8 |  |
| win and win_narrow thresholds in the fit (ps) | 422, 133 | 547, 148 | 336, 117 |  |
| hold resistance fitted to the hold run (kohm) | 3.35 | 4.74 | 2.31 |  |
| start from bias_en to a running divider (ns) | 169 | 247 | 118 |  |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 138.6 | 185.3 | 139.1 |  |
| pump current at the locked vctl (uA) | 157.0 | 124.9 | 194.7 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.901 | 0.916 | 0.851 |  |
| PFD reset pulse in the fit (ps) | 95 | 112 | 74 |  |

### Loop on transistors (schematic, with the extracted ILFD core)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 6, 0.828 V | 4, 4, 0.737 V | 9, 7, 0.980 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 853.4 | 851.2 | 851.6 | loop |
| reference cycles run closed | 90 | 90 | 90 | loop |
| cycle from which the phase error stays under 25 ps | 56 | 58 | 68 | loop |
| largest phase error over the last 16 cycles (ps) | 8.0 | 16.5 | 8.5 | loop |
| supply power in lock, DCC and buffer included (mW) | 17.7 | 14.1 | 22.0 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.54 | 50.30 | 50.68 | loop |
| vctl at the end (V) | 0.758 | 0.737 | 0.916 | loop |
| model against transistors, largest difference in % of the start error | 19.0 | 13.7 | 16.4 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 17.5 | 23.7 | 15.2 | settle |
| start error of that run (ps) | 802.1 | 802.2 | 801.7 | settle |

### Blocks (the ILFD core extracted, the other blocks schematic)

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.584 to 4.412 | 3.466 to 4.311 | 3.715 to 4.516 |
| vco | smallest overlap of adjacent bands (% of step) | 128.6 | 127.7 | 115.0 |
| vco | band nearest 4.0 GHz at vmid, and its frequency (GHz) | 6, 4.003 | 4, 4.020 | 9, 3.981 |
| vco | Kvco near lock through R3 and C3 (MHz/V) | 155.4 | 184.7 | 140.7 |
| vco | 8 GHz ripple on vctl (mV) | 44.7 | 34.7 | 61.8 |
| vco | capacitance at vctl, tank oscillating (fF) | 673 | 660 | 642 |
| vco | largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V) | 1.800 | 1.710 | 1.890 |
| vco | supply power (mW) | 6.44 | 5.02 | 8.02 |
| ilfd (extracted) | VCO code and ILFD code chosen at 4.0 GHz | 6, 7 | 4, 5 | 9, 7 |
| ilfd (extracted) | slip-free codes at 4.0 GHz | 3 to 11 | 3 to 7 | 0 to 15 |
| ilfd (extracted) | slip-free input range, both injection devices (GHz) | at least 3.703 to 4.384 (the high end is the search's bound) | 3.840 to 4.252 | at least 3.748 to 4.486 (both ends are the search's bound) |
| ilfd (extracted) | with the tank device alone (GHz) | at least 3.801 to 4.332 (the high end is the search's bound) | tt only | tt only |
| ilfd (extracted) | with the tap device alone (GHz) | 4.012 to 4.219 | tt only | tt only |
| ilfd (extracted) | one code past each end of the slip-free run | low: code 2 runs, 3400.0 slips/us at 0.002 V, high: code 12 stops | low: code 2 stops, high: code 8 stops | low: bank end, high: bank end |
| ilfd (extracted) | fb step between codes at the run's ends, and over the run (ps) | 23.4, 63.3 | 31.3, 56.6 | 8.9, 43.8 |
| ilfd (extracted) | dcc's least input, corrector held (V) | 0.060 | 0.100 | 0.030 |
| ilfd (extracted) | injection devices' DC Vgs (V) | 0.693 | 0.626 | 0.786 |
| ilfd (extracted) | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd (extracted) | output swing, peak each side (V) | 0.236 | 0.217 | 0.199 |
| ilfd (extracted) | supply power (mW) | 6.82 | 5.21 | 8.82 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -97.1 | -99.5 | -96.7 |
| spur | that spur at reltol 1e-3 and 1e-4, and resolved (1) or a bound (0) | -97.9, -97.1, 1.0 | -99.5, -99.5, 1.0 | -97.3, -96.7, 1.0 |
| spur | static phase offset at the locked vctl (ps) | 1.6 | -0.7 | 7.6 |
| cp | up and down current at the locked vctl (uA) | 156.6, 157.4 | 125.1, 124.8 | 193.6, 195.8 |
| cp | up and down mismatch at vctl 0.45 and 1.25 V (%) | 0.4 to -1.4 | 0.9 to -1.2 | 0.2 to -1.7 |
| dcc | duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%) | 50.36 | 49.94 | 50.60 |
| dcc | correction of a 56% input at 0.22 V and 0.1 V (%) | 0.68, 2.43 | 0.87, 6.12 | 1.27, -0.03 |
| dcc | change of that duty from the 100 ns before, 0.22 V and 0.1 V input (%) | 0.037, 0.029 | 0.035, 0.073 | 0.009, 0.014 |
| dcc | duty cycle over the mismatch samples at tt (%) | 49.26 to 50.77 (8 samples) |  |  |
| dcc | supply power with the buffer (mW) | 3.70 | 3.35 | 4.13 |
| pfd | reset pulse, upb low against dn high (ps) | 89.4 | 110.6 | 71.9 |
| pfd | pump static offset, phase error of zero net charge (ps) | -4.6 | -10.8 | -2.8 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| pfd | win_narrow at 100, 200 and 250 ps of error, worse of both signs | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| pfd | win and win_narrow with fb stopped, behind a quiet and a flagged cycle | 0, 0; 1, 1 | 0, 0; 1, 1 | 0, 0; 1, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.20 | 0.18 | 0.21 |
| bias | pump reference (uA) | 15.7 | 12.5 | 19.5 |
| bias | vinj (V) | 1.512 | 1.436 | 1.588 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.26 | 0.20 | 0.34 |
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.43, 1.58 | 2.04, 2.23 | 0.98, 1.08 |

### Drawn ILFD core (extracted), on its own configuration

Area 20063 um2 (`ilfd.area_um2`), extracted wiring capacitance 1225 fF (`ilfd.wiring_fF`); DRC (the kit's KLayout deck and Magic's full rules) pass, LVS pass, extraction pass.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| ILFD code chosen at 4.0 GHz, of the slip-free codes | 7 of 3 to 11 | 5 of 3 to 7 | 7 of 0 to 15 |  |
| slip-free input range of that code, driven by the VCO (GHz) | at least 3.703 to 4.384 (the high end is the search's bound) | 3.840 to 4.252 | at least 3.748 to 4.486 (both ends are the search's bound) | from at most 3.85 to at least 4.15 |

### The rows the extraction moves: schematic and extracted ILFD core

Each cell gives the schematic figure (the CI run of 80c5d98) and then the extracted one.

| figure | tt | ss | ff |
|---|---|---|---|
| slip-free codes at 4.0 GHz | 3 to 11; 3 to 11 | 3 to 7; 3 to 7 | 0 to 15; 0 to 15 |
| ILFD code chosen | 7, 7 | 5, 5 | 7, 7 |
| lowest input locked, chosen code (GHz) | 3.683, 3.703 | 3.830, 3.840 | 3.748, 3.748 |
| highest input locked, chosen code (GHz) | 4.383, 4.384 | 4.240, 4.252 | 4.487, 4.486 |
| ILFD output swing, peak each side (V) | 0.245, 0.236 | 0.228, 0.217 | 0.207, 0.199 |
| ILFD supply power (mW) | 7.07, 6.82 | 5.42, 5.21 | 9.16, 8.82 |
| VCO coverage, low end (GHz) | 3.584, 3.584 | 3.465, 3.466 | 3.716, 3.715 |
| VCO coverage, high end (GHz) | 4.411, 4.412 | 4.308, 4.311 | 4.518, 4.516 |

### Controller

Logic bench: 21 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

The controller through the stock OpenROAD flow on sky130hd (`flow` bench), routed, with parasitics from the flow's own extraction.

| figure | value | limit |
|---|---|---|
| reference and fb clocks timed (MHz), clk_logic the reference divided by 4 | 135.0, 160.0 | at least 135, 160 |
| timing derate, early and late (%) | 5.0 | at least 5 |
| setup and hold slack at the slow corner, ss 100 C 1.60 V (ns) | 0.754, 0.314 | at least 0 |
| setup and hold slack at the fast corner, ff -40 C 1.95 V (ns) | 2.877, 0.119 | at least 0 |
| routing and antenna violations | 0, 0 | 0 |
| standard-cell area, without fill and tap cells (um2) | 23103 |  |
| cells, without fill and tap cells | 2220 |  |
| power at tt 25 C 1.80 V with a 125 MHz reference, default activity (mW) | 2.17 |  |

<!-- end of tables -->

### Notes

- The first table holds model figures, fitted at each corner to block runs with the extracted ILFD core; the others are simulations, of the extracted ILFD core and the other blocks' schematics, except the agreement row, which compares the model with the transistor loop.
- Extraction moved the ILFD's slip-free run at 4.0 GHz down by two codes (1 to 9 at tt, 1 to 5 at ss and 0 to 14 at ff, `signoff sim` of the ilfd bench on the tree of 844727f) and the VCO's bands down by about 20 MHz at tt (band 6 at vmid 3.982 GHz against 4.002, `signoff sim` of the vco bench with the re-centred ILFD and the former VCO MIMs). Magic puts 63.5 fF across a lone 26.83 um MIM unit on top of the kit's MIM model (4.4%, met4 over met3), which is most of the ILFD's shift. The ILFD's fixed MIM went from two halves of 17.6 um to 16.3 um and the VCO's fixed MIMs from 21.67 to 21.42 um, which puts both back where the schematic had them; the table above sets the schematic and the extracted figures side by side after that re-centring.
- The ss low end of the ILFD's range is where the swing falls under the dcc's 100 mV: 3.840 GHz holds at 112 mV and 3.835 GHz does not, at 99 mV, so the row `ilfd_lock_low` is met there with 10 MHz to spare. The range search bisects to 10 MHz; at 25 MHz it stopped at 3.8501 GHz.
- `loop_bandwidth_tt` reads the model's Kvco at the lock vctl from a tuning curve of three points (0.65, 0.85 and 1.05 V) joined by straight lines, so Kvco jumps from 138.6 to about 167 MHz/V across 0.85 V. Band 6 locks 125 MHz at 0.824 V, just under it. A parabola through the same points gives about 150 MHz/V there and a bandwidth near 1.63 MHz, so the row's margin at tt is about 1% rather than the 8.5% the table shows.
- The `model` bench fits only what the loop gain needs, for the band that band search keeps at each reference. At ff the 122.5 MHz reference keeps band 10, which locks near 0.66 V where Kvco is about 79 MHz/V, so its bandwidth is the lowest of the table.
- The `coldstart` bench fits what calibration needs. The ILFD windows come from the lock edges of the code that the trim keeps, bisected with the ilfd bench's judge and scaled to the other codes by the bank's measured free-running curve, and each band's 61 ns run at vmid with the ILFD at the reset offset corrects them. The hold resistance, both window thresholds and the start time are measured at the corner too.
- At ss the ILFD at the reset offset of 0 does not lock in VCO bands 7 and 9 to 15 (3.86 GHz and 3.78 to 3.52 GHz at vmid; bands 10 to 15 on the schematic), because its step of about 85 MHz of input a code runs ahead of the VCO's 41 to 45 MHz there. The bands that the references of 122.5 to 127.5 MHz use at ss, 3 to 6, all lock, and every cold start locks, so calibration is not affected, but the row `ilfd_reset_offset` is missed there.
- The whole-loop run holds 90 reference cycles: the slowest settling under 25 ps (cycle 69 at ff in the loop runs of 8cbedbf), 5 cycles of margin and the 16 judged cycles. When a closed run stalls at its first reference edge, it runs again with the reference train 1 ps later and then 1 ps earlier.
- An ILFD range end written "at least" is where the bench's search stopped (3.55 to 4.45 GHz, or the VCO's reach), not a lock edge.
- The ILFD's dual injection is what gives its range (review X4 found that the single-injection runs tie the unused gate to vss, which takes away its loading as well as its injection, so these ranges compare two tanks; they have not been run again yet): at tt the tank device alone holds 3.801 GHz to at least 4.332 GHz (where its search stopped), and the tap device alone 4.012 to 4.219 GHz, where both together hold 3.703 GHz to at least 4.384 GHz. The single-injection ranges are run at tt only, because no row reads them.
- One code past each end of the slip-free run the ILFD stops, except at tt below the run, where code 2 is left with 1.6 mV of swing while the first divider keeps toggling, which the bench counts as 3400 slips per us: no lock either way. No slow slipping was seen.
- The pump current moves from 125 uA at ss through 157 uA at tt to 195 uA at ff with the Vgs/R reference, while Icp times R1 moves much less, because R1 and the reference resistor are the same res_high_po unit.

## ILFD code stepped past its run in the locked loop

The controller's trim steps the ILFD code one at a time, so one code past the slip-free run is a trial it makes in every calibration. The loop bench's `stop` mode (`make ilfd-stop`, the `ilfd_stop` bench of `runs/escort.toml`, outside CI) starts the whole transistor loop in lock with the ILFD at the high end of its run at 4.0 GHz, as the ilfd bench finds it with both tanks started from 200 mV, and steps the code one past it 200 ps after a reference edge through 50 ohm and a 100 ps edge. These figures come from `signoff sim runs/escort.toml ilfd_stop --corner C --samples 0` on the tree committed as 221d4b8, schematics around the extracted ILFD core.

| figure | tt | ss | ff |
|---|---|---|---|
| VCO band, ILFD code stepped | 6, 11 to 12 | 4, 7 to 8 | no code past the run, which reaches code 15 |
| ILFD swing in the cycle before the step, and over the last five cycles (V) | 0.105, 0.0004 | 0.134, 0.0003 |  |
| fb edges in the ten reference cycles after the step | 0 | 0 |  |
| reference cycles with `win`, with `win_narrow` | 0, 0 | 0, 0 |  |
| VCO period after the step, pump up throughout (ps) | 244.5 | 245.2 |  |

The ILFD stops within two reference cycles of the step and does not slip, as the plant's stop rule has it, and both flags stay at the level of the last quiet reset, so only the controller's fb count sees the stop. The walk of the loop presets, which starts the ILFD from rest for each code, puts the run's high end one code lower at tt and ss (10 and 6), and stepped from there the loop stays locked (ten fb edges, no slips, swing 0.114 and 0.128 V after the step, in runs of an earlier version of the mode that took the end from that walk, on the tree of 000f5b8). Whether the `coldstart` bench's fitted windows, judged from rest in the same way, sit one code low is not checked yet (`signoff/pending`, `ilfd_walk_from_rest`).

## Crossing corners

`make crossings` runs the short benches at slow and cold (ss, 1.71 V, -40 C), fast and hot (ff, 1.71 V, 125 C) and with the passives against the transistors (ss with res and cap low, ff with res and cap high). The figures below come from `signoff sim crossings/escort.toml BENCH` runs of commit 201294e on 2026-12-20, schematic.

| bench | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | 121.8, -14.4 | 88.3, -10.9 | 113.4, -10.2 | 72.8, -2.4 |
| divider: ratio | 16 | 16 | 16 | 16 |
| hold: vctl to vmid, worse of both starts (us) | 3.35 | 1.32 | 1.37 | 1.76 |
| dcc: duty cycle (%) | divclk does not toggle at 0.1 V | 49.96 | 49.95 | 50.59 |
| vco: coverage (GHz), overlap (% of step) | 3.081 to 4.036, -33.3 | 3.769 to 4.592, 154 | 3.780 to 4.605, 175.7 | 3.424 to 4.240, 69.5 |
| spur: reference spur (dBc) | no value, VCO gain | -97.4 | -94.7 | -100.3 |
| settle: phase error over the last 16 cycles (ps) | no value, VCO curve | 23.5 | 31.8 | 11.8 |
| cycles: wrong feedback periods, correction sign | no value, VCO tuning | 0, 1 | 0, 1 | 0, 1 |
| ilfd: slip-free input range (GHz), codes at 4.0 GHz | 3.842 to 4.289, 3 to 7 | 3.849 to 4.277, 8 to 13 | 3.827 to 4.308, 8 to 13 | no code judged locked, swing 0.058 to 0.098 V |

The hold rows hold at all four corners, from 1.21 to 3.35 us. In that run the VCO did not start at slow and cold: the standard NMOS and PMOS thresholds stacked took the whole 1.71 V, the pair drew 0.4 mA and the kick decayed, so the `vco` bench read the ringing of a dead tank and the spur, settle and cycles benches stopped on it (the `ilfd` bench starts both tanks from 200 mV and had not shown it). The DCC did not toggle divclk from the 0.1 V input there, and with ff devices, -40 C and the passives high the `ilfd` bench judged no code locked under the 0.10 V it then applied at a corner with no measured DCC limit.

Commit c5b438e gives the VCO a low-Vt NMOS pair (the fixed MIM trimmed by 11 fF to keep the bands in place) and the pump reference 8 units instead of 7, and measures the DCC's least input, with its corrector held, at each crossing corner, which the `ilfd` bench takes as its swing limit there. The benches that this touches were run again by `signoff sim crossings/escort.toml BENCH` on the working tree of that commit, schematic; the other cells of the table above were not run again. The DCC row comes from amplitude steps of the `dcc` bench's deck with en low, run with ngspice outside signoff: the smallest input, peak on each side, at which divclk toggles from below 10% to above 90% of vdd.

| bench | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| dcc: least input with the corrector held (V) | 0.26 | 0.04 | 0.10 | 0.03 |
| vco: coverage (GHz), overlap (% of step) | 3.416 to 4.305, 123.3 | 3.759 to 4.585, 161.1 | not run | not run |
| spur: reference spur (dBc) | no value, the offset search at 1.25 V finds no decay in its record | not run | not run | not run |
| settle: phase error over the last 16 cycles (ps) | 40.5 | not run | not run | not run |
| cycles: wrong feedback periods, correction sign | 0, 1 | not run | not run | not run |
| ilfd: slip-free input range (GHz), codes at 4.0 GHz | 3.870 to 4.255, 4 to 7 | not run | not run | 3.704 to 4.211, 0 to 6 |

The VCO now starts at slow and cold, and its coverage and overlap hold at the two crossings run. At slow and cold the DCC needs 0.26 V with its corrector held, so the ILFD's range judged with that limit starts at 3.870 GHz, above the 3.85 GHz of `ilfd_lock_low` (3.849 GHz with 0.10 V); the DCC chain lacks gain at 2 GHz there (pending `dcc_slow_cold`). The spur bench stops on its own offset search at 1.25 V (pending `spur_slow_cold`). With the passives high at ff the slip-free run is codes 0 to 6, open at the bank's low end, as at ff (pending `ilfd_fast_passives_high`). The `loop`, `model`, `coldstart` and `logic` benches are not in the crossing set.

The pfd bench, with its 250 ps offsets and its two fb stops, was run again at the four crossing corners by `signoff sim crossings/escort.toml pfd` on the tree committed as 13b7c42 (schematic, the pfd cell unchanged since 000f5b8). At each, `win_narrow` stays low at 100 ps and is set at 200 and 250 ps, `win` stays low at 300 ps and is set at 600 ps, and when fb stops both flags keep the last reset's level, low behind a quiet cycle and high behind a flagged one, with up high throughout.

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | 119.8, -12.0 | 86.0, -9.3 | 111.4, -8.7 | 71.2, -1.9 |

## Known misses

- At ff every ILFD code is slip-free at 4.0 GHz, so the run is cut by both ends of the bank (rows `ilfd_run_inside_low` and `ilfd_run_inside_high`). The chosen code then sits in the middle of the bank, and its range still covers 3.85 to 4.15 GHz.
- At ss the ILFD does not lock at the reset offset in VCO bands 7 and 9 to 15 (row `ilfd_reset_offset`), as the notes above explain.
- The ILFD's p-well to deep n-well junction and its deep n-well to substrate are the linear capacitances Magic extracts (about 58 fF for the p-well), not the kit's diodes; pw2dn stopped the whole loop at ff.
- At slow and cold the DCC needs 0.26 V of input with its corrector held, which moves the ILFD's low end to 3.870 GHz there, and the spur bench's offset search stops (see the crossing corners).
- There is no random jitter estimate yet.
- The ILFD lock row of `escort_ilfd`, the drawn core alone, is met on its figures but held open by signoff, because the bench drives the core with the VCO, bias, dcc and divider, which are not drawn.
- The CI run took 43.7 minutes on 8 cores, against the 45 aimed at; an earlier run on a machine of the same kind ran every bench 1.7 to 3.4 times slower, so on such a machine the aim would not be met (an estimate from earlier run times, see the README's run-time table).

## Plots

![VCO bands](vco_bands.png)

Tuning of all 16 VCO bands at vctl 0.45, 0.85 and 1.25 V at tt, ss and ff, VCO schematic loaded by the extracted ILFD core, `vco` bench of the CI run of cde5f7c, ngspice-45 with sky130A. The shaded band is 3.92 to 4.08 GHz.

![Lock transient at tt](lock_tt.png)

Whole transistor loop at tt, schematics with the extracted ILFD core, `loop` bench of the CI run of cde5f7c, ngspice-45 with sky130A: the phase error at each reference edge after the pump is enabled, with the model as the CI run fitted it, following the band's measured tuning curve, and vctl over the run.

## Area

The ILFD core, the only drawn block, covers 20063 um2 (`ilfd.area_um2` of `escort_ilfd` in the CI run), about 84 by 238 um; its coils, about 320 um across each, stay outside it. The other blocks are not drawn, so no total area is given.

![ILFD core layout](ilfd_layout.png)

The drawn ILFD core, `build/gds/ilfd.gds` from `layout/ilfd.py` at commit 522c708, drawn by `doc/layout_plot.py` with the kit's KLayout colours: the coil pins at the top, the top source, the cross-coupled pair, the injection devices in their deep n-well on the axis with the coupling capacitors on either side, the fixed MIM halves, the four bank bits and the vlow divider.
