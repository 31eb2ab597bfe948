# Design failures

Each note gives what went wrong on the way to the first closed loop, its cause and the fix. Figures are from schematic-level runs.

## Netlists and decks

- **Inline `*` comments.** ngspice takes a `*` after the first field as part of the line, so a comment such as `* l=1` overrode a real length and a bare word was read as a subcircuit name. Device comments use `$`.
- **Repeated time points.** ngspice writes a repeated time point at each breakpoint, which `measure.edge_times` refuses. Every reader drops repeated samples before measuring.
- **`wr_singlescale`.** It writes one time column for every vector, which breaks the x y pairs that `measure.read_wrdata` reads. It is not used.
- **`wrdata` names.** `wrdata divider_$f.txt` was read as the variable `f.txt`. Data files are named without a `$`.
- **Command benches without the HSPICE mode.** signoff's decks run with `ngbehavior=hsa`, and a command bench that starts ngspice itself does not inherit it. The loop script writes the same `.spiceinit` into its run folder.
- **Coil counted twice.** An early VCO cell held its own coil while the top level added `vco_coil` too. Two ideal inductors in parallel made an inductor loop that stalled the time step and ran the VCO near 5.5 GHz. The coil is only in `vco_coil`, and the top level and benches place it.
- **Stray `bsim4v5.out`.** ngspice writes it into its working folder, which was the project root. Benches run ngspice in their own run folder.

## Whole loop

- **Operating point of the whole loop.** With the pump parked and the hold switch open the filter floats at DC, and with the `.ic` presets on it and on the VCO every whole-loop operating point went through failed gmin and source stepping before ngspice's transient operating point found it, up to 100 s a run. A `.nodeset` saved from one such point made the next one fail outright, so it is not used. The loop script instead finds the band, the ILFD code and the preset vctl on the oscillator with its real loads, which settles in seconds, and runs the whole loop only twice.
- **Loop sign.** The top level was first wired for a VCO whose frequency falls with vctl. The measured Kvco is positive (about +167 MHz/V at tt), so the PFD's up drives the pump's up side.

## VCO

- **First cut at 5.4 to 9.4 GHz.** The tank capacitance was far too small. A fixed MIM was added and the bank and varactor were resized.
- **Tail in triode at 2.9 mA.** The NMOS pair was too narrow and left the tail 0.08 V. The pair and tail were widened.
- **Flat tuning above 0.85 V.** With the varactor gates on the tank the steep part of f(vctl) sat near 0.45 V. The gates are AC-coupled and biased from a divider, in two halves at 0.84 and 0.58 of vdd, which also kept the reach at ss above 45 MHz.
- **Slow varactor bias.** Through 40 kohm the gate bias drifted for about 100 ns after start-up and moved the frequency during the measurement. It is fed through 10 kohm.
- **1.908 V across a device at ff.** The rail-to-rail swing with its common mode near 0.98 V pushed the node above vdd. The tail was cut to about 3.4 mA and the PMOS pair narrowed, which gives 1.868 V. The VCO then draws 6.15 mW instead of the planned 9 mW.
- **ILFD load.** The real injection input is about 55 fF a side against a 13 fF stand-in and pulled the VCO down 0.7%. The fixed MIM was trimmed with the real ILFD as load.

## ILFD

- **First tank at 4.37 GHz.** The bank had been sized for the whole tank. A 1.6 pF fixed MIM was added across it.
- **Oscillation quenched outside lock.** The injection devices' triode load stopped the oscillation. The pair was widened from 24 to 48 um.
- **Injection gate over 2.1 V to its body.** With the body on vss, vinj plus the 0.73 V VCO swing overstressed the gate, and lowering vinj cost lock range (175 MHz at 1.15 V). The injection devices and their dummies sit in a deep n-well p-well tied to the centre tap.

## DCC

- **Duties equal but both wrong.** One integrator comparing the averages of out and outb only made the two duties equal, and under mismatch both settled at 46.8%. Each side has its own integrator against a vdd/2 divider.
- **Averaged duty 1% high.** Unequal rise and fall times (74 and 50 ps) made the low-pass average differ from the mid-level duty. The output inverter and predriver were resized for equal edges.

## PFD and dividers

- **win never set at 600 ps.** The RC delay was 600 ps and the latch needs about 90 ps of setup. The resistor was shortened.
- **Reset pulse of 390 ps.** A long-channel delay inverter was replaced by a minimum-length one, which gives 316 ps.
- **54 ps between up and upb.** The internal up node also drove the reset NAND and the NOR. Its driver was widened, which brought the skew to 18 ps.

## Bias

- **20 uA drawn with en low.** A floating node left a device on. It has a pull-down.
- **Start-up latched at four times the current.** The kick device was too strong and held the core in a false state. It was made weak (L = 8 um).
- **Mirror out of headroom.** pfet_01v8's threshold is near 1.0 V, so a standard PMOS mirror left no drain voltage for the core. The mirrors and the vmid follower use pfet_01v8_lvt.
- **Model check fails at ss.** A pfet of L = 20 um fails the model's parameter check at ss (negative Pclm). It uses L = 10 um.
- **vinj at 1.69 V.** The divider tap was one unit off. It was rewired.

## Sizing tables

- **fT too high.** ngspice's `cgg` leaves out the overlap capacitances, which gave 59 GHz at L = 0.15 um. The sweep adds cgso, cgdo and cgbo, which gives 35.9 GHz and agrees with an AC check of the gate current.
- **Three answers for one gm/ID.** gm/ID rises again below threshold, so the lookup takes the crossing nearest strong inversion.
