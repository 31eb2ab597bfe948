# escort-lc

escort-lc is a 4.0 GHz integer-N LC PLL on SKY130 at 1.8 V. It is the transmit clock for the serializer of a 4 Gb/s link. A complementary LC VCO runs at 32 times a 125 MHz reference, a dual-injection injection-locked divider (ILFD) halves it to the 2.0 GHz half-rate clock, and a duty-cycle corrector (DCC) with a CMOS buffer delivers that clock to the serializer. The same 2.0 GHz clock is divided by 16 and fed back to the phase detector.

```
ref 125 MHz --> PFD --> CP --> LPF --vctl--> VCO 4.0 GHz --> ILFD 2.0 GHz --> DCC --> buffer --> clk2g
                 ^                                                             |
                 | fb 125 MHz                                                  | divclk 2.0 GHz
                 +-- div4_static <-- div2_tspc <-- div2_tspc <-----------------+
bias: pump and VCO reference currents, ILFD biases, vmid for the filter hold
```

## Results

Every figure below is from `signoff run signoff/escort.toml` in two clean-clone CI runs of 2026-12-20 (the whole-loop rows from the second, the block rows from the first, whose block benches are the same) on the schematic netlists, with junction areas and the estimated wire loads, at the three corners of the specification (tt 1.80 V 27 C; ss 1.71 V 125 C with res and cap high; ff 1.89 V -40 C with res and cap low). No block is drawn yet, so nothing here is from an extracted layout, and no figure is from the loop model. The `signoff` verdict is SIGNOFF OPEN: every row that is not met, and every part not yet built, is in `signoff/pending`.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| whole loop locked, last 16 cycles (lock_tt, lock_corners) | at most 50 ps | 18.1 | 21.4 | no result | loop | tt and ss met, ff pending |
| start error of that run | at least 500 ps | 849.6 | 847.0 | no result | loop | ff pending |
| power of the whole loop | at most 40 mW at tt | 16.0 | | | loop | met |
| ten cycles from lock, count errors | 0 | 0 | 0 | no result | cycles | ff pending |
| ten cycles from lock, correction sign | 1 | 1 | 1 | no result | cycles | ff pending |
| VCO coverage, low end | at most 3.92 GHz | 3.596 | 3.464 | 3.730 | vco | met |
| VCO coverage, high end | at least 4.08 GHz | 4.438 | 4.325 | 4.548 | vco | met |
| overlap of adjacent bands | at least 20% of a step | 129 | 118 | 122 | vco | met |
| ILFD lock, low end | at most 3.85 GHz | 3.774 | 3.860 | 3.757 | ilfd | ss missed, pending |
| ILFD lock, high end | at least 4.15 GHz | 4.258 | 4.234 | 4.259 | ilfd | met |
| largest device voltage, ILFD and VCO | at most 1.89 V | 1.646 | 1.514 | 1.917 | ilfd | ff missed, pending |
| reference spur at the VCO | at most -40 dBc (-45 stretch) | -81.0 | -84.2 | -78.3 | spur | met |
| duty cycle at 2.0 GHz | 48 to 52% | 50.38 | 50.34 | 50.47 | dcc | met |
| duty cycle, 8 mismatch samples at tt | 48 to 52% | 49.63 to 50.82 | | | dcc | met |
| vctl to vmid through the hold switch, from 0 V | at most 5 us | 1.42 | 2.04 | 0.98 | hold | met |
| the same from vdd | at most 5 us | 1.57 | 2.23 | 1.07 | hold | met |
| feedback divide ratio | exactly 16 | 16 | 16 | 16 | divider | met |
| win at 300 and 600 ps of phase error | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | pfd | met |

The random jitter, lock time, bandwidth and phase margin rows are model rows, and the model is not built yet. The rows of the controller's bench and flow wait on the controller. Details of each block are in the datasheet, `doc/datasheet.md`.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment, runs `signoff run signoff/escort.toml` on the whole design and prints the verdict and `signoff/pending` |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, whole; fails on SIGNOFF FAIL or ERROR |

`.ci/run` installs what the project uses and calls `make test`. Python packages are pinned in `requirements.txt` and installed into `build/venv`.

The project needs the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row not met yet with its best figure, and every part of the specification not built yet.

It also needs ngspice and the SKY130 PDK under `$PDK_ROOT`, both of which signoff uses.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file as a SPICE subcircuit, and `escort_top.spice`, which wires them |
| `benches/` | block testbenches, plain ngspice decks or Python command benches |
| `model/` | measurement code, the loop model and `run.py`, the whole-loop transistor runs |
| `sizing/` | the device sweep script and the gm/ID and inverter delay tables it writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failure notes |

## Blocks

| block | ports | what it does |
|---|---|---|
| bias | vdd vss en icp_ref ivco_ref vinj vbp vmid | Vgs/R reference on res_high_po with start-up, 14 uA pump and 50 uA VCO references, ILFD injection and top-source biases, vmid |
| pfd | vdd vss ref fb up upb dn dnb win | tri-state PFD with reset delay, win flags a cycle whose phase error exceeds about 400 ps |
| cp | vdd vss up upb dn dnb en icp_ref out | current-steering pump, 140 uA, rail-to-rail unity-gain buffer on the dummy branch |
| lpf | vdd vss cp_out vctl hold holdb vmid | third-order passive filter, transmission-gate hold to vmid |
| vco | vdd vss vctl b0 b1 b2 b3 ibias outp outn | complementary cross-coupled pair, 4-bit MIM bank, MOS varactor |
| vco_coil | a b vss | 1.5 nH pi model, Q 11 at 4 GHz |
| ilfd | vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct | NMOS pair fed at the centre tap by a PMOS source, two injection devices, 4-bit MIM bank |
| ilfd_coil | a b ta tb ct vss | centre-tapped 3 nH pi model, Q 11 at 2 GHz |
| dcc | vdd vss inp inn en out outb divclk | AC-coupled input, integrator of each output's duty, CMOS buffer, divclk tap |
| div2_tspc | vdd vss clk q qb | TSPC divide by 2, used twice |
| div4_static | vdd vss clk q | two static flip-flops as a Johnson counter |

A higher bank code switches more capacitance in, so it lowers the frequency of both the VCO and the ILFD. The VCO's frequency rises with vctl, so the PFD's up drives the pump's up side. `en` of the DCC gates only its integrators, so divclk and the output run whenever the supply is up.

## Whole loop on transistors

`model/run.py` is the command bench `loop`, and in its `cycles` mode the bench `cycles`. At each corner it first finds its presets on the oscillator with its real loads (VCO, coil, bias, ILFD, DCC and the first divider), the way the controller will: the VCO band nearest 4.0 GHz at vmid by binary steps, the ILFD code in the middle of the slip-free codes walked up and down from the VCO code (at most 6 each way), and the vctl that puts the VCO at 4.0 GHz. It then runs the whole loop with the reference held low and the pump parked for 60 ns, trims vctl until the parked loop is within 1.5 MHz of 4.0 GHz, and notes the feedback edges. The main run repeats that parked run exactly up to its first reference edge, which comes 800 ps after a feedback edge (100 ps for `cycles`). The pump is enabled 300 ps later.

`loop` then runs 1.2 us with trap at 5 ps steps and prints the largest phase error over the last 16 reference cycles, the first error after the loop closes and the average supply power over the last 16 cycles. The loop model in `model/loop.py` puts the error from an 800 ps start at 16 ps over those cycles with the plan's values and 150 MHz/V. `cycles` runs ten reference cycles and counts the feedback periods that do not hold exactly 32 VCO cycles. It prints a correction sign of 1 when the VCO frequency over the last five cycles has moved from its parked value against the phase error.

Note that the whole loop's operating point stalls in gmin stepping with the filter floating, so these decks add 1 Tohm from every node to ground (`rshunt`) and kick both tanks with a 100 ps current pulse at start. They also run with `reltol=2e-3`, which made the run about a fifth faster.

## Benches and run time

Each bench runs on one thread at each corner, and signoff runs the corners and the eight DCC mismatch samples side by side. The minutes below are read from the file times of signoff's run folders of a whole `signoff run` on 8 cores, so they include the slowdown of the other runs beside them.

| bench | kind | what it runs | tt | ss | ff | time-out |
|---|---|---|---|---|---|---|
| vco | command | 16 bands at vctl 0.45, 0.85 and 1.25 V, loaded by the ILFD | 2.8 | 2.6 | 3.0 | 10 |
| ilfd | command | the VCO driving the ILFD, code chosen at 4.0 GHz, input stepped from 3.75 to 4.25 GHz | 11.7 | 13.4 | 6.2 | 20 |
| spur | command | PFD, pump and filter in lock, pump currents at three vctl | 3.3 | 2.9 | 2.7 | 10 |
| dcc | deck | a 40/60 input through 200 ohm, 1.5 us, with and without the integrator | 2.6 | 2.4 | 2.6 | 10 |
| divider | deck | the divider chain at 0.1, 1.8, 2.0 and 2.1 GHz | 3.7 | 3.8 | 4.0 | 10 |
| pfd | deck | seven phase offsets from -600 to 600 ps | 2.1 | 1.8 | 1.8 | 10 |
| hold | deck | bias and filter, vctl from 0 V and from vdd to vmid | 0.2 | 0.3 | 0.2 | 5 |
| cycles | command | presets, then ten cycles of the whole loop | 12.2 | 9.3 | time-out | 30 |
| loop | command | presets, then 1.2 us of the whole loop | 47.2 | 42.9 | time-out | 60 |

The whole loop has about 300 MOSFETs and takes about 1.6 s of CPU a nanosecond at 5 ps steps, which is why the loop runs 1.2 us rather than the planned 1.6 us, and why its time-out is 60 minutes rather than 45. The eight DCC samples take about 2.5 minutes each. The whole CI run takes about an hour, because the ff loop and cycle runs wait for their time-outs.
