# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

Every figure here comes from one clean-clone CI run (`.ci/run`, which runs `signoff run signoff/escort.toml` whole) of commit 207833b on 2026-12-21, called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), except the crossing-corner figures, which come from `signoff sim` runs of the crossing configuration named in their section. Block and whole-loop figures are simulations of the schematic netlists, with junction areas and estimated wire loads. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same schematic netlists. Nothing is from an extracted layout yet. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A).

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

<!-- tables: written by doc/datasheet.py from the bench outputs of the CI run of 207833b -->

### Loop, model fitted at each corner

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz (MHz) | 1.71, 1.51, 1.61 | 1.69, 1.81, 1.74 | 1.02, 1.61, 1.71 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 56.3, 57.1, 56.8 | 54.8, 53.8, 54.5 | 53.0, 56.3, 56.3 | at least 50 |
| cold start to lock at the same references (us) | 22.7, 26.8, 24.1 | 25.0, 25.2, 23.7 | 23.7, 23.7, 23.9 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | 0 | 6 | 0 | 0 (own row) |
| measured ILFD window of the kept code, in codes | 8 | 4 | 8 |  |
| win and win_narrow thresholds in the fit (ps) | 422, 133 | 547, 148 | 336, 117 |  |
| hold resistance fitted to the hold run (kohm) | 3.35 | 4.74 | 2.32 |  |
| start from bias_en to a running divider (ns) | 169 | 246 | 117 |  |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 138.5 | 185.2 | 139.1 |  |
| pump current at the locked vctl (uA) | 157.0 | 124.9 | 194.7 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.899 | 0.910 | 0.859 |  |
| PFD reset pulse in the fit (ps) | 95 | 112 | 74 |  |

### Loop on transistors

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 6, 0.830 V | 4, 4, 0.750 V | 9, 7, 0.969 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 853.4 | 850.9 | 851.1 | loop |
| reference cycles run closed | 90 | 90 | 90 | loop |
| cycle from which the phase error stays under 25 ps | 56 | 58 | 68 | loop |
| largest phase error over the last 16 cycles (ps) | 6.3 | 15.8 | 7.7 | loop |
| supply power in lock, DCC and buffer included (mW) | 18.0 | 14.3 | 22.4 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.54 | 50.32 | 50.68 | loop |
| vctl at the end (V) | 0.760 | 0.758 | 0.913 | loop |
| model against transistors, largest difference in % of the start error | 19.0 | 13.9 | 16.6 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 17.5 | 24.4 | 14.7 | settle |
| start error of that run (ps) | 802.3 | 802.7 | 802.0 | settle |

### Blocks

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.584 to 4.411 | 3.465 to 4.308 | 3.716 to 4.518 |
| vco | smallest overlap of adjacent bands (% of step) | 128.9 | 128.0 | 114.9 |
| vco | band nearest 4.0 GHz at vmid, and its frequency (GHz) | 6, 4.002 | 4, 4.017 | 9, 3.983 |
| vco | Kvco near lock through R3 and C3 (MHz/V) | 155.9 | 184.2 | 139.0 |
| vco | 8 GHz ripple on vctl (mV) | 44.7 | 35.2 | 60.7 |
| vco | capacitance at vctl, tank oscillating (fF) | 674 | 663 | 618 |
| vco | largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V) | 1.800 | 1.710 | 1.890 |
| vco | supply power (mW) | 6.44 | 5.02 | 8.02 |
| ilfd | VCO code and ILFD code chosen at 4.0 GHz | 6, 7 | 4, 5 | 9, 7 |
| ilfd | slip-free codes at 4.0 GHz | 3 to 11 | 3 to 7 | 0 to 15 |
| ilfd | slip-free input range, both injection devices (GHz) | at least 3.683 to 4.383 (the high end is the search's bound) | 3.830 to 4.240 | at least 3.748 to 4.487 (both ends are the search's bound) |
| ilfd | with the tank device alone (GHz) | at least 3.710 to 4.335 (both ends are the search's bound) | tt only | tt only |
| ilfd | with the tap device alone (GHz) | 4.013 to 4.220 | tt only | tt only |
| ilfd | one code past each end of the slip-free run | low: code 2 runs, 0.0 slips/us at 0.032 V, high: code 12 stops | low: code 2 stops, high: code 8 stops | low: bank end, high: bank end |
| ilfd | fb step between codes at the run's ends, and over the run (ps) | 22.2, 62.0 | 35.6, 65.5 | 7.8, 41.5 |
| ilfd | dcc's least input, corrector held (V) | 0.060 | 0.100 | 0.030 |
| ilfd | injection devices' DC Vgs (V) | 0.691 | 0.626 | 0.782 |
| ilfd | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd | output swing, peak each side (V) | 0.245 | 0.228 | 0.207 |
| ilfd | supply power (mW) | 7.07 | 5.42 | 9.16 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -97.1 | -99.7 | -96.9 |
| spur | that spur at reltol 1e-3 and 1e-4, and resolved (1) or a bound (0) | -97.9, -97.1, 1.0 | -99.7, -99.7, 1.0 | -96.9, -97.2, 1.0 |
| spur | static phase offset at the locked vctl (ps) | 1.6 | -0.0 | 6.6 |
| cp | up and down current at the locked vctl (uA) | 156.6, 157.4 | 125.1, 124.9 | 193.6, 195.8 |
| cp | up and down mismatch at vctl 0.45 and 1.25 V (%) | 0.4 to -1.4 | 0.9 to -1.2 | 0.2 to -1.7 |
| dcc | duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%) | 50.36 | 49.94 | 50.60 |
| dcc | correction of a 56% input at 0.22 V and 0.1 V (%) | 0.68, 2.43 | 0.87, 6.12 | 1.27, -0.03 |
| dcc | change of that duty from the 100 ns before, 0.22 V and 0.1 V input (%) | 0.037, 0.029 | 0.035, 0.073 | 0.009, 0.014 |
| dcc | duty cycle over the mismatch samples at tt (%) | 49.26 to 50.77 (8 samples) |  |  |
| dcc | supply power with the buffer (mW) | 3.70 | 3.35 | 4.13 |
| pfd | reset pulse, upb low against dn high (ps) | 89.4 | 110.6 | 71.9 |
| pfd | pump static offset, phase error of zero net charge (ps) | -4.6 | -10.8 | -2.8 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| pfd | win_narrow at 100 and 200 ps of error, worse of both signs | 0, 1 | 0, 1 | 0, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.20 | 0.18 | 0.21 |
| bias | pump reference (uA) | 15.7 | 12.5 | 19.5 |
| bias | vinj (V) | 1.512 | 1.436 | 1.588 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.26 | 0.20 | 0.34 |
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.43, 1.58 | 2.04, 2.23 | 0.98, 1.08 |

### Controller

Logic bench: 19 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

<!-- end of tables -->

### Notes

- The first table holds model figures, fitted at each corner to the schematic; the others are simulations of the schematic, except the agreement row, which compares the two.
- The `model` bench fits only what the loop gain needs, for the band that band search keeps at each reference. At ff the 122.5 MHz reference keeps band 10, which locks near 0.65 V where Kvco is about 81 MHz/V, so its bandwidth is the lowest of the table.
- The `coldstart` bench fits what calibration needs. The ILFD windows come from the lock edges of the code that the trim keeps, bisected with the ilfd bench's judge and scaled to the other codes by the bank's measured free-running curve, and each band's 61 ns run at vmid with the ILFD at the reset offset corrects them. The hold resistance, both window thresholds and the start time are measured at the corner too.
- At ss the ILFD at the reset offset of 0 does not lock in VCO bands 10 to 15 (3.73 to 3.52 GHz at vmid), because its step of about 85 MHz of input a code runs ahead of the VCO's 41 to 45 MHz there. Bands 0 to 9 hold every reference of the range at ss, so calibration is not affected, but the row `ilfd_reset_offset` is missed there.
- The whole-loop run holds 90 reference cycles: the slowest settling under 25 ps (cycle 69 at ff in the loop runs of 8cbedbf), 5 cycles of margin and the 16 judged cycles. When a closed run stalls at its first reference edge, it runs again with the reference train 1 ps later and then 1 ps earlier.
- An ILFD range end written "at least" is where the bench's search stopped (3.55 to 4.45 GHz, or the VCO's reach), not a lock edge.
- The ILFD's dual injection is what gives its range: at tt the tank device alone holds 3.710 to 4.335 GHz, both ends where its search stopped, so at least that, and the tap device alone 4.013 to 4.220 GHz, where both together hold 3.683 GHz to at least 4.383 GHz. The single-injection ranges are run at tt only, because no row reads them.
- One code past each end of the slip-free run the ILFD stops, except at tt below the run, where code 2 keeps running with no slip at 32 mV, too little for the dcc. No slow slipping was seen.
- The pump current moves from 125 uA at ss through 157 uA at tt to 195 uA at ff with the Vgs/R reference, while Icp times R1 moves much less, because R1 and the reference resistor are the same res_high_po unit.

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

## Known misses

- At ff every ILFD code is slip-free at 4.0 GHz, so the run is cut by both ends of the bank (rows `ilfd_run_inside_low` and `ilfd_run_inside_high`). The chosen code then sits in the middle of the bank, and its range still covers 3.85 to 4.15 GHz.
- At ss the ILFD does not lock at the reset offset in VCO bands 10 to 15 (row `ilfd_reset_offset`), as the notes above explain.
- The ILFD's p-well to deep n-well junction is a 125 fF estimate on ct rather than the kit's diode, which stopped the whole loop at ff.
- At slow and cold the DCC needs 0.26 V of input with its corrector held, which moves the ILFD's low end to 3.870 GHz there, and the spur bench's offset search stops (see the crossing corners).
- There is no random jitter estimate and no OpenROAD flow of the controller yet.
- The CI run took 33 minutes on 8 cores, within the 45 planned; an earlier run on a machine of the same kind ran every bench 1.7 to 3.4 times slower, and at 2.5 times this run would take about 70 minutes (an estimate from its run times, see the README's run-time table).

## Plots

![VCO bands](vco_bands.png)

Tuning of all 16 VCO bands at vctl 0.45, 0.85 and 1.25 V at tt, ss and ff, schematic, `vco` bench of the CI run of 207833b, ngspice-45 with sky130A. The shaded band is 3.92 to 4.08 GHz.

![Lock transient at tt](lock_tt.png)

Whole transistor loop at tt, schematic, `loop` bench of the CI run of 207833b, ngspice-45 with sky130A: the phase error at each reference edge after the pump is enabled, with the model as the CI run fitted it, following the band's measured tuning curve, and vctl over the run.

## Area

No block is drawn yet, so no area is given.
