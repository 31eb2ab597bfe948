# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

Every figure here comes from one clean-clone CI run (`.ci/run`, which runs `signoff run signoff/escort.toml` whole) of commit 201294e on 2026-12-20, called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), except the crossing-corner figures, which come from `signoff sim` runs of the crossing configuration named in their section. Block and whole-loop figures are simulations of the schematic netlists, with junction areas and estimated wire loads. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same schematic netlists. Nothing is from an extracted layout yet. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A).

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

<!-- tables: written by doc/datasheet.py from the bench outputs of the CI run of 201294e -->

### Loop, model fitted at each corner

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz (MHz) | 1.59, 1.39, 1.59 | 1.50, 1.63, 1.50 | 1.48, 1.48, 1.48 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 56.8, 57.4, 56.9 | 56.2, 55.3, 56.3 | 56.0, 56.1, 56.1 | at least 50 |
| cold start to lock at the same references (us) | 22.0, 23.3, 20.7 | 22.2, 23.8, 22.3 | 21.8, 22.8, 20.6 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | 0 | 6 | 0 | 0 (own row) |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 144.4 | 186.7 | 144.1 |  |
| pump current at the locked vctl (uA) | 137.6 | 109.5 | 170.6 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.896 | 0.916 | 0.860 |  |
| PFD reset pulse in the fit (ps) | 95 | 112 | 74 |  |

### Loop on transistors

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 6, 0.802 V | 4, 4, 0.749 V | 9, 7, 0.934 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 851.0 | 849.9 | 651.1 | loop |
| largest phase error over the last 16 of 150 cycles (ps) | 8.2 | 15.7 | 14.8 | loop |
| supply power in lock, DCC and buffer included (mW) | 17.8 | 14.2 | 22.1 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.51 | 50.27 | 50.67 | loop |
| vctl at the end (V) | 0.758 | 0.771 | 0.972 | loop |
| model against transistors, largest difference in % of the start error | 14.7 | 10.6 | 46.1 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 17.4 | 24.9 | 13.8 | settle |
| start error of that run (ps) | 802.3 | 801.5 | 802.1 | settle |

### Blocks

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.586 to 4.413 | 3.433 to 4.305 | 3.717 to 4.523 |
| vco | smallest overlap of adjacent bands (% of step) | 130.2 | 124.3 | 121.6 |
| vco | band nearest 4.0 GHz at vmid, and its frequency (GHz) | 6, 4.005 | 4, 4.019 | 9, 3.987 |
| vco | Kvco near lock through R3 and C3 (MHz/V) | 159.9 | 185.7 | 138.0 |
| vco | 8 GHz ripple on vctl (mV) | 42.0 | 34.9 | 56.0 |
| vco | capacitance at vctl, tank oscillating (fF) | 666 | 663 | 628 |
| vco | largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V) | 1.800 | 1.710 | 1.890 |
| vco | supply power (mW) | 6.30 | 4.91 | 7.87 |
| ilfd | VCO code and ILFD code chosen at 4.0 GHz | 6, 7 | 4, 5 | 9, 7 |
| ilfd | slip-free codes at 4.0 GHz | 3 to 11 | 3 to 7 | 0 to 15 |
| ilfd | slip-free input range, both injection devices (GHz) | 3.702 to 4.306 | 3.825 to 4.245 | 3.753 to 4.310 |
| ilfd | with the tank device alone (GHz) | 3.801 to 4.325 | 3.866 to 4.216 | 3.800 to 4.313 |
| ilfd | with the tap device alone (GHz) | 4.013 to 4.207 | 3.963 to 4.101 | no lock at 4.0 GHz |
| ilfd | injection devices' DC Vgs (V) | 0.693 | 0.629 | 0.783 |
| ilfd | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd | output swing, peak each side (V) | 0.243 | 0.227 | 0.205 |
| ilfd | supply power (mW) | 7.07 | 5.42 | 9.16 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -98.2 | -99.2 | -97.3 |
| spur | static phase offset at the locked vctl (ps) | 1.0 | 0.2 | 5.4 |
| cp | up and down current at the locked vctl (uA) | 137.3, 137.8 | 109.7, 109.4 | 169.8, 171.5 |
| cp | up and down mismatch at vctl 0.45 and 1.25 V (%) | 0.5 to -1.3 | 1.0 to -1.0 | 0.3 to -1.6 |
| dcc | duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%) | 50.33 | 49.95 | 50.59 |
| dcc | correction of a 56% input at 0.22 V and 0.1 V (%) | 0.70, 2.44 | 0.86, 6.13 | 1.27, -0.03 |
| dcc | duty cycle over the mismatch samples at tt (%) | 49.25 to 50.77 (8 samples) |  |  |
| dcc | supply power with the buffer (mW) | 3.70 | 3.35 | 4.13 |
| pfd | reset pulse, upb low against dn high (ps) | 91.1 | 112.5 | 73.3 |
| pfd | pump static offset, phase error of zero net charge (ps) | -5.4 | -12.5 | -3.0 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.20 | 0.18 | 0.21 |
| bias | pump reference (uA) | 13.8 | 11.0 | 17.1 |
| bias | vinj (V) | 1.512 | 1.436 | 1.588 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.25 | 0.19 | 0.33 |
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.43, 1.58 | 2.04, 2.23 | 0.98, 1.08 |

### Controller

Logic bench: 17 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

<!-- end of tables -->

### Notes

- The first table holds model figures, fitted at each corner to the schematic; the others are simulations of the schematic, except the agreement row, which compares the two.
- The model's ILFD windows start from twice the free-running frequencies, measured with the VCO off, and each band's 61 ns run at vmid with the ILFD at the reset offset corrects them: at ff the real windows lie well below those centres. With that correction the cold start locks at every reference and corner.
- At ss the ILFD at the reset offset of 0 does not lock in VCO bands 10 to 15 (3.73 to 3.51 GHz at vmid), because its step of about 85 MHz of input a code runs ahead of the VCO's 45 to 52 MHz. Bands 0 to 9 hold every reference of the range at ss, so calibration is not affected, but the row `ilfd_reset_offset` is missed there.
- At ff the whole loop and the ten-cycle runs stalled on trap's time step at the first reference edge and ran with gear, the loop bench's third try; their logs say so. Gear runs the VCO about 0.4% away from the frequency that the trap-found preset gives, so the ff loop starts 651 ps off with a frequency error of about 17 MHz, and its agreement with the model (46.1%) is not a fair figure (pending `model_agreement` at ff). Its lock rows hold.
- The ILFD's dual injection is what gives its range: at ss the tank device alone holds 3.866 to 4.216 GHz and the tap device alone 3.963 to 4.101 GHz, where both together hold 3.825 to 4.245 GHz.
- The pump current moves from 110 uA at ss to 170 uA at ff with the Vgs/R reference, while Icp times R1 moves much less, because R1 and the reference resistor are the same res_high_po unit.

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

The hold rows hold at all four corners, from 1.21 to 3.35 us. At slow and cold the `vco` bench's 14 ns runs read frequencies that are not monotonic in vctl or in band, a Kvco of -213 MHz/V at vmid and a gap between bands, so coverage and overlap miss, and the spur, settle and cycles benches stop on the same short tuning runs. The `ilfd` bench's 61 ns runs at that corner drive the ILFD from the VCO over 3.84 to 4.29 GHz, so whether the VCO starts too slowly there for the short runs or changes mode is not known yet. The DCC does not toggle divclk from the 0.1 V input there, while 0.22 V works. With ff devices, -40 C and the passives high, the ILFD holds codes 0 to 6 without a slip at 4.0 GHz but with 0.058 to 0.098 V of swing, under the 0.10 V the `ilfd` bench applies at a corner with no measured DCC limit, so it judges no code locked. None of the three is mended yet (pending `vco_slow_cold`, `dcc_slow_cold` and `ilfd_fast_passives_high`). The `cycles` bench counts no wrong feedback period and the right correction sign at the three crossings other than slow and cold, where it stops on the same short tuning runs. The `loop`, `model` and `logic` benches are not in the crossing set.

## Known misses

- At ff every ILFD code is slip-free at 4.0 GHz, so the run is cut by both ends of the bank (rows `ilfd_run_inside_low` and `ilfd_run_inside_high`). The chosen code then sits in the middle of the bank, and its range still covers 3.85 to 4.15 GHz.
- At ss the ILFD does not lock at the reset offset in VCO bands 10 to 15 (row `ilfd_reset_offset`), as the notes above explain.
- The ILFD's p-well to deep n-well junction is a 125 fF estimate on ct rather than the kit's diode, which stopped the whole loop at ff.
- At slow and cold the VCO's short tuning runs read a tuning that is not monotonic, and the DCC does not toggle divclk from a 0.1 V input (see the crossing corners).
- There is no random jitter estimate and no OpenROAD flow of the controller yet.

## Plots

![VCO bands](vco_bands.png)

Tuning of all 16 VCO bands at vctl 0.45, 0.85 and 1.25 V at tt, ss and ff, schematic, `vco` bench of the CI run of 201294e, ngspice-45 with sky130A. The shaded band is 3.92 to 4.08 GHz.

![Lock transient at tt](lock_tt.png)

Whole transistor loop at tt, schematic, `loop` bench of the CI run of 201294e, ngspice-45 with sky130A: the phase error at each reference edge after the pump is enabled, with the model as the CI run fitted it, following the band's measured tuning curve, and vctl over the run.

## Area

No block is drawn yet, so no area is given.
