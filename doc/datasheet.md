# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

Every figure here comes from one clean-clone CI run (`.ci/run`, which runs `signoff run signoff/escort.toml` whole) of commit c5b438e on 2026-12-21, called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), except the crossing-corner figures, which come from `signoff sim` runs of the crossing configuration named in their section. Block and whole-loop figures are simulations of the schematic netlists, with junction areas and estimated wire loads. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same schematic netlists. Nothing is from an extracted layout yet. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A).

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

<!-- tables: written by doc/datasheet.py from the bench outputs of the CI run of c5b438e -->

### Loop, model fitted at each corner

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz (MHz) | 1.78, 1.51, 1.48 | 1.72, 1.81, 1.72 | 1.09, 1.61, 1.61 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 55.9, 57.1, 57.2 | 54.5, 53.8, 54.6 | 53.9, 56.3, 56.3 | at least 50 |
| cold start to lock at the same references (us) | 23.3, 23.3, 20.7 | 22.2, 23.6, 22.3 | 20.6, 23.6, 20.7 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | 0 | 6 | 0 | 0 (own row) |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 138.5 | 185.2 | 139.1 |  |
| pump current at the locked vctl (uA) | 157.0 | 124.9 | 194.7 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.899 | 0.910 | 0.859 |  |
| PFD reset pulse in the fit (ps) | 95 | 112 | 74 |  |

### Loop on transistors

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 6, 0.822 V | 4, 4, 0.747 V | 9, 7, 0.964 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 850.8 | 849.9 | 850.2 | loop |
| largest phase error over the last 16 of 150 cycles (ps) | 11.0 | 19.9 | 6.8 | loop |
| supply power in lock, DCC and buffer included (mW) | 18.0 | 14.3 | 22.4 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.51 | 50.27 | 50.68 | loop |
| vctl at the end (V) | 0.761 | 0.751 | 0.911 | loop |
| model against transistors, largest difference in % of the start error | 15.5 | 13.2 | 14.6 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 17.9 | 24.7 | 15.0 | settle |
| start error of that run (ps) | 802.3 | 802.1 | 801.9 | settle |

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
| ilfd | slip-free input range, both injection devices (GHz) | 3.704 to 4.304 | 3.825 to 4.245 | 3.759 to 4.310 |
| ilfd | with the tank device alone (GHz) | 3.800 to 4.343 | 3.866 to 4.216 | 3.796 to 4.315 |
| ilfd | with the tap device alone (GHz) | 4.013 to 4.206 | 3.964 to 4.101 | no lock at 4.0 GHz |
| ilfd | injection devices' DC Vgs (V) | 0.691 | 0.626 | 0.782 |
| ilfd | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd | output swing, peak each side (V) | 0.245 | 0.228 | 0.207 |
| ilfd | supply power (mW) | 7.07 | 5.42 | 9.16 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -97.4 | -99.0 | -96.8 |
| spur | static phase offset at the locked vctl (ps) | 1.9 | 0.6 | 6.8 |
| cp | up and down current at the locked vctl (uA) | 156.6, 157.4 | 125.1, 124.9 | 193.6, 195.8 |
| cp | up and down mismatch at vctl 0.45 and 1.25 V (%) | 0.4 to -1.4 | 0.9 to -1.2 | 0.2 to -1.7 |
| dcc | duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%) | 50.33 | 49.95 | 50.59 |
| dcc | correction of a 56% input at 0.22 V and 0.1 V (%) | 0.70, 2.44 | 0.86, 6.13 | 1.27, -0.03 |
| dcc | duty cycle over the mismatch samples at tt (%) | 49.25 to 50.77 (8 samples) |  |  |
| dcc | supply power with the buffer (mW) | 3.70 | 3.35 | 4.13 |
| pfd | reset pulse, upb low against dn high (ps) | 91.4 | 112.8 | 73.5 |
| pfd | pump static offset, phase error of zero net charge (ps) | -5.0 | -11.6 | -3.1 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.20 | 0.18 | 0.21 |
| bias | pump reference (uA) | 15.7 | 12.5 | 19.5 |
| bias | vinj (V) | 1.512 | 1.436 | 1.588 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.26 | 0.20 | 0.34 |
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.43, 1.58 | 2.04, 2.23 | 0.98, 1.08 |

### Controller

Logic bench: 17 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

<!-- end of tables -->

### Notes

- The first table holds model figures, fitted at each corner to the schematic; the others are simulations of the schematic, except the agreement row, which compares the two.
- The model's ILFD windows start from twice the free-running frequencies, measured with the VCO off, and each band's 61 ns run at vmid with the ILFD at the reset offset corrects them: at ff the real windows lie well below those centres. With that correction the cold start locks at every reference and corner.
- At ss the ILFD at the reset offset of 0 does not lock in VCO bands 10 to 15 (3.73 to 3.52 GHz at vmid), because its step of about 85 MHz of input a code runs ahead of the VCO's 41 to 45 MHz there. Bands 0 to 9 hold every reference of the range at ss, so calibration is not affected, but the row `ilfd_reset_offset` is missed there.
- Every whole-loop run of the CI run ran under trap at reltol 2e-3, the parked run's options, and none stalled. When one does stall at its first reference edge, it runs again with the reference train 1 ps later and then 1 ps earlier; gear is kept only for the parked run, whose frequency is measured in the same run.
- The ILFD's dual injection is what gives its range: at ss the tank device alone holds 3.866 to 4.216 GHz and the tap device alone 3.964 to 4.101 GHz, where both together hold 3.825 to 4.245 GHz.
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

The VCO now starts at slow and cold, and its coverage and overlap hold at the two crossings run. At slow and cold the DCC needs 0.26 V with its corrector held, so the ILFD's range judged with that limit starts at 3.870 GHz, above the 3.85 GHz of `ilfd_lock_low` (3.849 GHz with 0.10 V); the DCC chain lacks gain at 2 GHz there (pending `dcc_slow_cold`). The spur bench stops on its own offset search at 1.25 V (pending `spur_slow_cold`). With the passives high at ff the slip-free run is codes 0 to 6, open at the bank's low end, as at ff (pending `ilfd_fast_passives_high`). The `loop`, `model` and `logic` benches are not in the crossing set.

## Known misses

- At ff every ILFD code is slip-free at 4.0 GHz, so the run is cut by both ends of the bank (rows `ilfd_run_inside_low` and `ilfd_run_inside_high`). The chosen code then sits in the middle of the bank, and its range still covers 3.85 to 4.15 GHz.
- At ss the ILFD does not lock at the reset offset in VCO bands 10 to 15 (row `ilfd_reset_offset`), as the notes above explain.
- The ILFD's p-well to deep n-well junction is a 125 fF estimate on ct rather than the kit's diode, which stopped the whole loop at ff.
- At slow and cold the DCC needs 0.26 V of input with its corrector held, which moves the ILFD's low end to 3.870 GHz there, and the spur bench's offset search stops (see the crossing corners).
- There is no random jitter estimate and no OpenROAD flow of the controller yet.

## Plots

![VCO bands](vco_bands.png)

Tuning of all 16 VCO bands at vctl 0.45, 0.85 and 1.25 V at tt, ss and ff, schematic, `vco` bench of the CI run of c5b438e, ngspice-45 with sky130A. The shaded band is 3.92 to 4.08 GHz.

![Lock transient at tt](lock_tt.png)

Whole transistor loop at tt, schematic, `loop` bench of the CI run of c5b438e, ngspice-45 with sky130A: the phase error at each reference edge after the pump is enabled, with the model as the CI run fitted it, following the band's measured tuning curve, and vctl over the run.

## Area

No block is drawn yet, so no area is given.
