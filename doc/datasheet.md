# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

Every figure here comes from one clean-clone CI run (`.ci/run`, which runs `signoff run signoff/escort.toml` whole) of commit 6c1a533 on 2026-12-20, called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Block and whole-loop figures are simulations of the schematic netlists, with junction areas and estimated wire loads. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same schematic netlists. Nothing is from an extracted layout yet. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A).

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

<!-- tables: written by doc/datasheet.py from the bench outputs of the CI run of 6c1a533 -->

### Loop, model fitted at each corner

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz (MHz) | 1.40, 1.40, 1.60 | 1.63, 1.51, 1.63 | 1.46, 1.14, 1.14 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 57.0, 57.0, 56.4 | 56.4, 57.3, 56.5 | 55.7, 54.1, 54.1 | at least 50 |
| cold start to lock at the same references (us) | 24.6, 22.6, 22.3 | 24.1, 24.9, 24.2 | 22.1, 24.2 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | not printed | not printed | not printed | 0 (own row) |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 145.8 | 170.4 | 106.5 |  |
| pump current at the locked vctl (uA) | 137.4 | 109.5 | 170.5 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.942 | 0.808 | 0.898 |  |
| PFD reset pulse in the fit (ps) | 95 | 112 | 74 |  |

### Loop on transistors

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 7, 0.697 V | 5, 5, 0.959 V | 9, 9, 0.826 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 850.6 | 849.3 | 852.3 | loop |
| largest phase error over the last 16 of 150 cycles (ps) | 1.9 | 27.8 | 2.8 | loop |
| supply power in lock, DCC and buffer included (mW) | 16.4 | 13.1 | 20.3 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.51 | 50.26 | 50.68 | loop |
| vctl at the end (V) | 0.663 | 0.933 | 0.788 | loop |
| model against transistors, largest difference in % of the start error | 27.1 | 12.8 | 19.5 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 13.0 | 38.1 | 9.4 | settle |
| start error of that run (ps) | 802.7 | 800.2 | 802.6 | settle |

### Blocks

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.597 to 4.434 | 3.443 to 4.324 | 3.730 to 4.546 |
| vco | smallest overlap of adjacent bands (% of step) | 129.6 | 123.8 | 121.4 |
| vco | band nearest 4.0 GHz at vmid, and its frequency (GHz) | 6, 4.021 | 5, 3.979 | 9, 4.003 |
| vco | Kvco near lock through R3 and C3 (MHz/V) | 133.1 | 163.6 | 120.3 |
| vco | 8 GHz ripple on vctl (mV) | 33.0 | 37.7 | 44.5 |
| vco | capacitance at vctl, tank oscillating (fF) | 665 | 665 | 653 |
| vco | largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V) | 1.800 | 1.710 | 1.890 |
| vco | supply power (mW) | 6.31 | 4.92 | 7.87 |
| ilfd | VCO code and ILFD code chosen at 4.0 GHz | 6, 7 | 4, 5 | 9, 8 |
| ilfd | slip-free codes at 4.0 GHz | 4 to 10 | 4 to 6 | 1 to 15 |
| ilfd | slip-free input range, both injection devices (GHz) | 3.777 to 4.308 | 3.870 to 4.182 | 3.754 to 4.305 |
| ilfd | with the tank device alone (GHz) | 3.808 to 4.308 | 3.907 to 4.111 | 3.808 to 4.310 |
| ilfd | with the tap device alone (GHz) | 4.010 to 4.147 | 4.005 to 4.005 | no lock at 4.0 GHz |
| ilfd | injection devices' DC Vgs (V) | 0.717 | 0.649 | 0.808 |
| ilfd | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd | output swing, peak each side (V) | 0.218 | 0.190 | 0.187 |
| ilfd | supply power (mW) | 5.67 | 4.34 | 7.34 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -98.1 | -96.5 | -97.3 |
| spur | static phase offset at the locked vctl (ps) | -3.7 | 16.0 | -0.3 |
| cp | up and down current at the locked vctl (uA) | 137.4, 137.6 | 109.3, 109.7 | 169.9, 171.1 |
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
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.42, 1.57 | 2.04, 2.23 | 0.98, 1.07 |

### Controller

Logic bench: 17 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

<!-- end of tables -->

## Crossing corners

`make crossings` runs the short benches at slow and cold (ss, 1.71 V, -40 C), fast and hot (ff, 1.71 V, 125 C) and with the passives against the transistors (ss with res and cap low, ff with res and cap high). Of these only the `hold` bench has been run, with both rows met at all four (vctl to vmid in 1.20 to 3.34 us). The other benches have not been run at the crossings.

## Known misses

- The ILFD's slip-free range starts at 3.870 GHz at ss against 3.85 GHz. At ss the slip-free run at 4.0 GHz is three codes wide, so the chosen code sits near a slip edge.
- At ff the ILFD's slip-free run at 4.0 GHz covers codes 1 to 15, wider than the bank.
- The ILFD's p-well to deep n-well junction is a 96 fF estimate on ct rather than the kit's diode, which stopped the whole loop at ff.

## Plots

![VCO bands](vco_bands.png)

Tuning of all 16 VCO bands at vctl 0.45, 0.85 and 1.25 V at tt, ss and ff, schematic, `vco` bench of the CI run. The shaded band is 3.92 to 4.08 GHz.

![Lock transient at tt](lock_tt.png)

Whole transistor loop at tt, schematic, `loop` bench of the CI run: the phase error at each reference edge after the pump is enabled, with the model as the CI run fitted it (linearised at the preset vctl), and vctl over the run.

## Area

No block is drawn yet, so no area is given.
