# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire.

Every figure here comes from `signoff run signoff/escort.toml` on the schematic netlists (junction areas and estimated wire loads included) at the specification's three corners, tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Nothing is from an extracted layout yet, and no figure is from the loop model, which is not built. The run that made the whole-loop figures is named with them.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.8 V ±5% |
| temperature | -40 to 125 C |
| reference | 125 MHz (122.5 to 127.5 MHz), CMOS |
| VCO | 4.0 GHz, 16 bands |
| output | 2.0 GHz differential CMOS, clk2g and clk2gb |
| feedback divide | 32 (ILFD 2, TSPC 2 and 2, static 4) |

## Loop

| quantity | tt | ss | ff | note |
|---|---|---|---|---|
| VCO band chosen at vmid | 6 | 4 | 9 | binary steps, nearest band |
| ILFD code chosen | 6 | 2 | no result | middle of the slip-free codes |
| preset vctl for 4.0 GHz (V) | 0.712 | 0.682 | | parked loop within 1.5 MHz |
| phase error, last 16 cycles (ps) | 18.1 | 21.4 | no result | limit 50 |
| start error (ps) | 849.6 | 847.0 | no result | limit at least 500 |
| supply power of the whole loop (mW) | 16.0 | | | limit 40 at tt |
| Kvco at 0.85 V, band nearest 4.0 GHz (MHz/V) | +167 | +180 | +137 | vco bench |
| Icp at vctl 0.85 V (uA) | 137 | 109 | 171 | spur bench |
| up and down mismatch, 0.45 to 1.25 V (%) | -1.2 to 0.3 | -0.9 to 0.8 | -1.5 to 0.0 | spur bench |
| static phase offset (ps) | -13 | -20 | -0.5 | spur bench |

At ff the whole-loop operating point does not converge (gmin and source stepping fail and ngspice's transient operating point does not finish), so the ff loop and cycle runs time out. The rows stand in `signoff/pending`.

## Blocks

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.596 to 4.438 | 3.464 to 4.325 | 3.730 to 4.548 |
| vco | smallest overlap of adjacent bands (% of step) | 129 | 118 | 122 |
| vco | largest terminal voltage (V) | 1.745 | 1.625 | 1.868 |
| vco | supply power (mW) | 6.15 | 4.76 | 7.78 |
| ilfd | slip-free input range, both injection devices (GHz) | 3.774 to 4.258 | 3.860 to 4.234 | 3.757 to 4.259 |
| ilfd | with the tank device alone (GHz) | 3.807 to 4.209 | 3.875 to 4.209 | 3.808 to 4.208 |
| ilfd | with the tap device alone (GHz) | 3.993 to 4.191 | 3.987 to 4.105 | no lock at 4.0 GHz |
| ilfd | injection devices' DC Vgs (V) | 0.718 | 0.652 | 0.811 |
| ilfd | largest terminal voltage, ILFD and VCO (V) | 1.646 | 1.514 | 1.917 |
| ilfd | output swing, peak each side (V) | 0.243 | 0.236 | 0.195 |
| ilfd | supply power (mW) | 5.67 | 4.34 | 7.34 |
| spur | reference spur at the VCO (dBc) | -81.0 | -84.2 | -78.3 |
| cp | supply power (mW) | 0.41 | 0.31 | 0.53 |
| dcc | duty cycle, integrator on (%) | 50.38 | 50.34 | 50.47 |
| dcc | duty cycle, integrator held (%) | 49.63 | 53.51 | 45.84 |
| dcc | duty cycle, 8 mismatch samples (%) | 49.63 to 50.82 | | |
| dcc | supply power with the buffer (mW) | 2.66 | 2.43 | 2.93 |
| pfd | reset pulse in lock (ps) | 316 | 419 | 244 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.19 | 0.18 | 0.21 |
| bias | pump reference (uA) | 13.8 | 11.0 | 17.1 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.25 | 0.19 | 0.33 |
| lpf | vctl to vmid from 0 V and from vdd (us) | 1.42, 1.57 | 2.04, 2.23 | 0.98, 1.07 |

The pump reference and so Icp move ±22% with the Vgs/R reference, while Icp times R1 moves only -9% to +6%, because R1 and the reference resistor are the same res_high_po unit.

## Known misses

- The ILFD's slip-free range starts at 3.860 GHz at ss, against 3.85 GHz. The top-source current falls to about 2.4 mA at ss and the tank swing collapses below that input.
- A bank pull-up PMOS in the ILFD sees 1.917 V at ff, between its n-well at vdd and a switch node that dips 30 mV below ground.
- The VCO draws 6.15 mW at tt rather than the planned 9 mW, because a 5 mA tail put 1.908 V across a device at ff. Its phase noise has not been estimated yet.
- At ss the ILFD code chosen is 2, with the slip-free codes ending at the bottom of the bank.

## Area

No block is drawn yet, so no area is given.
