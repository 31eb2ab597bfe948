# Design failures

Each note gives what went wrong, its cause and the fix. Figures are from schematic-level runs.

## Netlists and decks

- **Inline `*` comments.** ngspice takes a `*` after the first field as part of the line, so a comment such as `* l=1` overrode a real length and a bare word was read as a subcircuit name. Device comments use `$`.
- **Repeated time points.** ngspice writes a repeated time point at each breakpoint, which `measure.edge_times` refuses. Every reader drops repeated samples before measuring.
- **`wr_singlescale`.** It writes one time column for every vector, which breaks the x y pairs that `measure.read_wrdata` reads. It is not used.
- **`wrdata` names.** `wrdata divider_$f.txt` was read as the variable `f.txt`. Data files are named without a `$`.
- **Command benches without the HSPICE mode.** signoff's decks run with `ngbehavior=hsa`, and a command bench that starts ngspice itself does not inherit it. The loop script writes the same `.spiceinit` into its run folder.
- **Side-by-side runs reading a half-written `.spiceinit`.** `model/spice.py` rewrote the folder's `.spiceinit` before every run, and benches start runs side by side in one folder, so now and then a run started while another had just truncated the file and read none: its log showed no compatibility mode and none of the kit's SCALE options. In the clean-clone CI run of 33f0d83 the model bench's vctl step run at tt came out 11 MHz below its held twin from the start, the fitted step gain read 427.6 MHz/V in place of 145 and the loop near lock at 125 MHz 3.94 MHz with 40.5 degrees, so `loop_bandwidth_high`, `phase_margin` and `loop_bandwidth_tt` failed; the clean-clone CI run of 7e62a8c had one such run too (the model bench's pump charge deck at ff). The file is now written only when it is missing or different, whole, through a rename, and a run whose log lacks the compatibility-mode line fails. This is one cause of review Y5's movement between runs of one tree.
- **Coil counted twice.** An early VCO cell held its own coil while the top level added `vco_coil` too. Two ideal inductors in parallel made an inductor loop that stalled the time step and ran the VCO near 5.5 GHz. The coil is only in `vco_coil`, and the top level and benches place it.
- **Stray `bsim4v5.out`.** ngspice writes it into its working folder, which was the project root. Benches run ngspice in their own run folder.

## Whole loop

- **Operating point of the whole loop.** With the pump parked and the hold switch open the filter floats at DC, and with the `.ic` presets on it and on the VCO every whole-loop operating point went through failed gmin and source stepping before ngspice's transient operating point found it, up to 100 s a run. A `.nodeset` saved from one such point made the next one fail outright, so it is not used. The loop script instead finds the band, the ILFD code and the preset vctl on the oscillator with its real loads, which settles in seconds, and runs the whole loop only twice.
- **Loop sign.** The top level was first wired for a VCO whose frequency falls with vctl. The measured Kvco is positive (about +167 MHz/V at tt), so the PFD's up drives the pump's up side.
- **Transient operating point dropped the presets.** At ff gmin and source stepping failed and the capped transient operating point succeeded in 2 ns, but it ignores `.ic`, so vctl started at 0.66 V instead of its preset. The state nodes of the PFD, dividers, window latch and DCC now start at logic levels, and a loop deck that falls back to the transient operating point fails.
- **divclk stopped at start.** With the new DCC an `.ic` at vca of vdd/2 held the input stage off its trip point. `dcc_en` now rises at 1 ns, so the integrators leave the operating point from their null.
- **Whole loop stopped at 330 ns at ff.** ngspice stopped on a time step too small in the kit's pw2dn diode on the ILFD centre tap, reverse-biased by 1.1 V at -40 C, and the same diode made every ILFD run about three times slower. The junction is now its capacitance at 1 V (96 fF, 125 fF since the injection devices were widened), and the kit diode stays listed as open.
- **Whole loop stalled on the reference edge at ff.** With the 24 um injection devices the ff loop and the ff ten-cycle runs stopped with the time step too small exactly at the first reference edge's breakpoint (47.4925, 46.7925 and 46.5925 ns), at reltol 2e-3 and again at 1e-3, each time on a different node (the PFD's up node, a DCC tail's body node, a code source). Gear ran through, but it runs the VCO about 0.4% away from trap's frequency, for which the preset vctl is found, so the ff loop started 651 ps off with about 17 MHz of frequency error and agreed with the model to only 46.1%. The same trap deck with the reference train 1 ps earlier or later runs through: the solver stalls at that instant, not on a circuit state. A closed-loop run now keeps the parked run's options and, on a stall, moves the whole reference train by 1 ps, then by -1 ps; the start error is measured, so nothing is assumed about it.
- **Chained oscillator transients.** A transient chained by `alter` starts from the last oscillating state, and one stalled for minutes. `reset` before each change, or a deck for each point, fixed it. Note that `reset` undoes an earlier `alter`, so it must come first.
- **Behavioural feedback edge found late.** ngspice sets no breakpoint at an edge made by a B source, so at 100 ps steps the settle deck's fb edges were up to 44 ps off a run at 10 ps. `trtol=0.3` keeps them within 3 ps at a third of the cost.
- **Start-up charge at vctl.** A single run read 1.11 pF for the VCO at vctl, because the start of oscillation draws charge through the varactor bias for over 50 ns. A copy of the run without the step is subtracted.
- **Edge-by-edge model a hundred times slower on a busy machine.** OpenBLAS threads waited on each other in every 5 by 5 matrix exponential. The Makefile sets one BLAS thread a process.
- **Cost of a simulated ns.** The loop was thought to cost twice the first loop's 0.5 s of CPU a simulated ns. Run side by side for 20 ns parked at tt, the decks of ff4e9e1 and of today cost the same (40.6 and 40.9 s), and the first loop's own figure was 1.6 s a ns, so nothing had doubled. The block decks at the loop's settings show why the whole deck costs more than its parts: every device pays the oscillators' 3.2 Newton iterations a point, where the bias and pump need 2.0 to 2.4 on their own, plus about 20% a point. `bypass=1` saved about 15% but moved vctl 150 mV within 20 ns, and loading only each MOSFET's own model bin cut memory tenfold and time by under 4%, so neither is used. The bench is cut by length instead: the closed run holds 100 reference cycles (the slowest settling under 25 ps, cycle 69 at ff, 15 cycles of margin and the 16 judged) instead of 150.
- **CI slower than its runs.** The clean-clone CI of 8ec2d6b took 90 minutes. Its benches, run again by `signoff sim` four at a time on a machine of the same kind, took a third to a half as long (cycles 7.4 minutes at tt against 25.4, ilfd 12.5 against 37.7), and there a 20 ns parked loop deck took 17.8 s alone and 15.8 s on average with seven copies beside it, so eight runs at once cost no more each: the slow run was the machine, not the load the benches put on it. The work itself was cut where a run lasted longer than its settling: the dcc runs end 100 ns after the duty last moved 0.02% in 1 us runs at tt, ss and ff (0.7 and 0.5 us, duty within 0.03% of the 1 us runs, the drift of the last window printed), the divider runs 16 feedback periods, the closed loop 90 cycles (judged from cycle 74, settled at 56, 58 and 68), and the loop's model uses only the grid points around its run (`agree_pct` 18.98% at tt, as with the whole grid). Two cuts were tried and dropped: single-injection searches that start at the search's bounds took 33 ilfd runs at tt, as before, because the VCO missed those far targets and each took a second run, and gave coarser ends; and vntol 1e-5 with abstol 1e-10 took the Newton iterations of the loop deck only from 3.27 to 3.13 a point.
- **Shorter ILFD trials moved a lock edge.** To cut CI's CPU time, every ILFD trial was run for 51 ns in place of 61, the 40 ns judged window kept and the settling before it cut from 21 to 11 ns. In the ilfd bench at ss (`signoff sim` on the tree of 4cfc96d with the trial at 51 ns) the drift near the low lock edge rose from 0.006 to 0.026 input periods, past the judge's 0.02, so the run at 3.808 GHz that had locked was called unlocked and the low end moved to 3.816 GHz. The tank starts near its locked swing, but near a lock edge the phase still settles, as the trials of 21 ns had shown. The trials stay at 61 ns. The ilfd bench's trials now run at the band runs' solver options (KLU, reltol 2e-3), which ran a trial in 25 s of CPU in place of 37 s and gave the same codes, the same lock edges within 0.5 MHz and the same swings within 3 mV at tt, ss and ff; only the injection gates' mean Vgs, a DC average at a node with the tank's swing, moved (0.618 to 0.671 V at tt), and no row reads it.
- **Pump sweeps stepping at every point.** In the pump current sweeps at ff, direct iteration and gmin stepping failed at each of the 111 DC points and source stepping then found them, about 4 minutes a sweep. DC sweeps skip gmin stepping, which gives the same currents within 1.5 nA of 194 uA in 27 s.
- **Loop presets judged by a rule of their own.** The presets judged ILFD codes by 21 ns runs with their own 0.1 V swing and 0.1 period drift limits and no divider slips. They now walk by the ilfd bench's walk and judge each code by its 61 ns trial and judge. At tt and vmid that finds codes 3 to 10, where the ilfd bench at 4.0 GHz with its 200 mV start finds 3 to 11; the drive differs, not the rule.

- **Model ahead of the transistor loop.** Over the first five cycles of the tt loop run of the clean-clone CI run of ce466f1 the model moved the phase error 158 ps where the transistors moved 94 ps, and `model_agreement` read 19.1 % against 20. A rerun of that deck with the pump current and the filter nodes saved showed four causes: the switching pump adds about 0.48 pF on cp_out beside C2, the AC-coupled varactor gates delivered 19.5 % of Kvco with an 88 ns time constant, the VCO was still warming up (4.7 MHz to come when the pump closed) and parked 1.2 MHz above 4.0 GHz, and near zero error the pump puts out up to 2.4 times its current times the error. Each is now measured by its own block run into a `LoopFit`, and the loop bench starts the model from its own first edge and trim offset. Offline on the same transistor errors the agreement fell to 1.3, 3.3 and 1.4 % at tt, ss and ff.
- **Varactor gates slow to follow vctl.** The 140 kohm divider that biases the varactor gates left vvl with an 88 ns time constant, which set both the VCO's lag behind vctl and its slow warm-up. The divider is 2.85 um wide now (about 17 kohm, 0.19 mW more), which gives 17.9 % of Kvco late with a 24 ns time constant and a 25 ns warm-up at tt (the model bench's vctl step, `signoff sim` at tt).
- **Phase margin under its row once the pump and the lag were modelled.** With C2 at 1.0 pF, the pump's switched capacitance and the 88 ns lag the model gave 46 to 49 degrees. Halving the C2 MIM and the faster gate bias gave 49.1 degrees for 122.5 MHz at ff, where the kept band's low Kvco puts the crossover near the zero. A 0.2 pF C2 made the fitted switched capacitance grow to 1.7 pF and gave 46.6 degrees at ff, so it was not kept. C1 went from 16 to 19 units (33 pF), which gives 51.3 to 54.7 degrees over the three references and corners (`signoff sim` of the model bench at each corner). The cold start at 122.5 MHz at tt then takes 29.76 us against 30 (coldstart bench, `signoff sim` at tt), and the whole loop's 125 MHz tone on vctl rose with the smaller C2 (about 1.0 mV at tt in the loop runs of `signoff sim`, -64.9 dBc at the VCO, against 0.39 mV before).
- **Lock window on the tail of the zero.** Once the pump's charge was linear near zero error (PFD and dividers below), the 90-cycle loop run from an 851 ps start read 88.6 ps over its last 16 cycles at tt (`signoff sim` of the loop bench on the working tree of 9b33eab), against the 50 ps row. The error overshot to 147 ps and came back through the slow tail of the filter's zero, still falling by 1.5 ps a cycle at cycle 89; the pump's 2.4 times gain near zero had hidden that tail. The linear model of the same fit gives the same tail (62 ps at cycle 89 against 65). The run now starts from the 500 ps preset (about 550 ps at the first edge, inside the 500 ps least of `lock_start_error`) and holds 136 cycles, the 16 judged ones starting 5 cycles after the slowest corner's error stays under 25 ps, half the row (cycle 114 at ff in 151-cycle runs at each corner).
- **Model's loop near lock wider than the lock step at ss.** At ss the loop bench's lock step fitted 0.98 times the average pump current and 1.764 MHz, where the model's loop near lock, on the charge table's slope within 20 ps of zero, read 1.951 MHz: `near_lock_agreement` 10.6 % against 10 (1.0 and 3.3 % at tt and ff, clean-clone CI run of 7e62a8c). Three things were tried, each in `signoff sim signoff/escort.toml loop` at every corner. First, the charge table with fb's edges as the divider drives them (10 to 90 % in 260 to 304 ps rising and 125 to 222 ps falling, read from the loop run itself) in place of 100 ps source edges: the slope near zero moved by only 0.4 to 1.5 % (charge decks alone), so the steeper charge is not from the edges; kept, because those are the edges the pump sees. Second, the tuning curve's own slope at the lock from tuning runs 20 mV either side of it: 150.4, 184.6 and 144.1 MHz/V at tt, ss and ff and 6.87, 10.34 and 4.89 %, worse, because each 14 ns tuning run reads a VCO still warming up (6.8 MHz to come with 25 ns at tt), which over 40 mV leaves the slope several per cent off; taken out again. The cause was the VCO gain: the model took Kvco from the 0.2 V grid segment around the lock, 187.0 MHz/V at ss, where the VCO's 40 mV vctl step run at the same vctl, stepped against a held copy so that the warm-up cancels, gives 177.1 (141.3 against 141.4 at tt, 135.8 against 141.0 at ff). Third, and kept: the loop near lock takes that step run's gain at the band and vctl where it ran (`k_vco_small`), which gives 0.06, 6.38 and 0.72 % at tt, ss and ff (working tree of 7e62a8c, ss with its 91-cycle run).
- **Bandwidth at tt over its own row once the loop near lock took the small-step gain.** In the model bench the step run at the 125 MHz lock at tt reads 145.3 MHz/V against the curve's 141.4, and the loop near lock there read 1.657 MHz against the 1.35 to 1.65 MHz of `loop_bandwidth_tt` (`signoff sim` of the model bench at tt on the working tree of 7e62a8c with the change above). The pump reference's eight 4 um units went to 3.8 um, 16 to about 15.2 uA: 1.605 MHz at tt and 125 MHz, and over the three references 1.605 to 1.872, 1.763 to 1.819 and 0.916 to 1.763 MHz at tt, ss and ff with margins of 54.6 degrees or more (`signoff sim` of the model bench at each corner on the same tree). The ff figure at 122.5 MHz, 0.916 MHz against the 0.85 of row 7, is the loop of the average current in band 10, whose Kvco there is 78 MHz/V; it bounds how far the current can come down. The slower loop then settled under 25 ps at cycles 116, 73 and 117 at tt, ss and ff, after the 115, 70 and 115 cycles the loop runs allowed, and `loop_settled_before_judging` failed at every corner in the clean-clone CI run of 4e76ae7 (its judged errors 23.2 to 23.7 ps, inside the lock row); the allowances went to 120, 76 and 120 cycles.
- **Loop judged before it settled at ss.** With vinj from the bias core the clean-clone CI run of 9cb3a9c settled under 25 ps at cycle 121, 93 and 123 at tt, ss and ff, against the 120, 76 and 120 that the runs allowed, so `loop_settled_before_judging` missed at every corner (by 17 cycles at ss). The same bench on af70582 at ss settled at 73: its preset search had ended at 0.7127 V, 2.4 mV above the 0.7103 V that the loop averages in lock, against 0.7107 V with the new bias, and that faster start had shortened the slow tail of the filter's zero by 4 to 5 ps (`signoff sim` outside CI). The runs allow 125, 97 and 127 cycles.
- **Ten-cycle runs started 50 ps off.** The `cycles` bench started the reference edge 100 ps either side of an fb edge, but the error is read where that edge's 100 ps rise crosses mid-rail, 50 ps later, so its runs started at -150 and +50 ps. At the crossing corner `fast_high_supply_hot` the run from +50 ps moved the VCO 0.37 MHz over its last five cycles, under the 0.5 MHz that counts as a correction, and `lock_cycles_sign` read 0 (`signoff sim crossings/escort.toml cycles` on b9efdf9). The edge now starts `REF_MIDPOINT` earlier, as in the stop run: the runs start at -98 to -103 and +97 to +102 ps, and the sign is right at tt, ss, ff and the five crossing corners.

## VCO

- **First cut at 5.4 to 9.4 GHz.** The tank capacitance was far too small. A fixed MIM was added and the bank and varactor were resized.
- **Tail in triode at 2.9 mA.** The NMOS pair was too narrow and left the tail 0.08 V. The pair and tail were widened.
- **Flat tuning above 0.85 V.** With the varactor gates on the tank the steep part of f(vctl) sat near 0.45 V. The gates are AC-coupled and biased from a divider, in two halves at 0.84 and 0.58 of vdd, which also kept the reach at ss above 45 MHz.
- **Slow varactor bias.** Through 40 kohm the gate bias drifted for about 100 ns after start-up and moved the frequency during the measurement. It is fed through 10 kohm.
- **1.908 V across a device at ff.** The rail-to-rail swing with its common mode near 0.98 V pushed the node above vdd. The tail was cut to about 3.4 mA and the PMOS pair narrowed, which gives 1.868 V. The VCO then draws 6.15 mW instead of the planned 9 mW.
- **ILFD load.** The real injection input is about 55 fF a side against a 13 fF stand-in and pulled the VCO down 0.7%. The fixed MIM was trimmed with the real ILFD as load.
- **On bank switch below ground.** The tank's common mode at twice the frequency reached an on switch node through the bank capacitors, which dipped to -0.077 V, so the switch saw 1.877 V gate to drain at tt and about 1.95 V at ff. A 220 kohm resistor lifts the on node to about 0.15 V, and the gate sits 57 mV below its bit behind a small RC.
- **Gate-bias resistor bodies.** The varactor gates swing above vdd, and with the resistor bodies on vss the low pair reached 1.905 V at ff. The bodies are on vdd.
- **`.ic` across a coil.** Starting a tank with `.ic` forced amperes through the coil at the operating point, and with the coupled ILFD coil every later run in a deck found a false operating point. Each tank starts from a 100 ps current pulse.
- **No start at slow and cold.** At ss, 1.71 V and -40 C the standard NMOS and PMOS thresholds stacked took the whole supply: the pair drew 0.38 mA instead of 3.4 mA (0.65 mW in the vco bench), the tail sat at 9 mV and the 100 ps kick decayed, so the vco bench read the ringing of a dead tank (non-monotonic tuning, -213 MHz/V). The ilfd bench had not shown it, because its runs start both tanks from a 200 mV `.ic`, the state of a running ILFD. The NMOS pair is nfet_01v8_lvt, about 100 mV less VGS at the pair's current density, and the VCO there reaches full swing within about 8 ns at 3.0 mA (a 40 ns run of the VCO with its real loads, outside signoff); the low-Vt pair moved every band about 14 MHz down, so the fixed MIM was trimmed by 11 fF. The lock point at tt then sat where Kvco dips between the two varactor halves (138.5 MHz/V), and the fitted bandwidth at 125 MHz fell to 1.34 MHz; the pump reference went from 7 to 8 units (16 uA), which gives 1.51 MHz.

## ILFD

- **First tank at 4.37 GHz.** The bank had been sized for the whole tank. A 1.6 pF fixed MIM was added across it.
- **Oscillation quenched outside lock.** The injection devices' triode load stopped the oscillation. The pair was widened from 24 to 48 um.
- **Injection gate over 2.1 V to its body.** With the body on vss, vinj plus the 0.73 V VCO swing overstressed the gate, and lowering vinj cost lock range (175 MHz at 1.15 V). The injection devices and their dummies sit in a deep n-well p-well tied to the centre tap.
- **Code set by the bank end.** The 4.0 GHz slip-free run began at code 0 at tt and ss, because the tank was centred high and a step of about 46 MHz was small against a corner spread of about 220 MHz each way. XCF was reduced and the bank scaled to about 85 MHz of input a code, and the code comes from `choose_code`, which treats a run cut by a bank end as open.
- **Slip-free run of three codes at ss.** With 16 um injection devices the run at 4.0 GHz was codes 4 to 6 at ss, so the chosen code's range began at 3.870 GHz against 3.85. Outside its window the ILFD stops rather than slips, and the window follows the injection's conductance swing against the tank capacitance more than the core current. In single 61 ns trials of the ilfd bench's deck at ss and 4.0 GHz (a sweep outside CI), moving vinj by -0.1 or +0.1 V or raising the top source to 4.0 mA left the run at three codes, +0.2 V cut it to one, and 4.8 mA gave four. Injection devices of 24 um with the top source at 4.0 mA give codes 3 to 7 at ss. At ff the run then covers the whole bank (pending `ilfd_run_inside_low` and `ilfd_run_inside_high` at ff).
- **Bank switch node below ground.** A closed switch node on vss dipped about 30 mV with the common-mode ripple and put 1.917 V across a pull-up at ff. Closed nodes sit at vlow, about 0.1 V, and the pull-ups' n-well is on ct.
- **Lenient lock test.** 21 ns trials judged over 10 ns called slipping dividers locked. Trials run 61 ns and are judged over 40 ns at 0.02 period, with slips counted at the first divider too.
- **Time step stalls on the bank.** Trap stalled at the bit-3 switch nodes. A stalled trial is run again at a finer step, then with gear.
- **Kick start in the ilfd bench.** Started from a 100 ps kick instead of 200 mV, the codes at the edges of the run at ss did not build up (0.04 V of swing at code 7 and 4.01 GHz, where the 200 mV start locked), and ilfd_lock_low read 3.886 GHz. The bench keeps the 200 mV start, the range of a running ILFD whose input moves; a start from rest is the coldstart bench's start run. The model's band runs, first started from rest, now start the same way (see Cold starts lost at ff after the VCO trim).
- **A stop read as fast slipping.** At tt, code 12 at 4.0 GHz decayed from the 200 mV start within the judged window while the first divider still toggled four times in its first 8 ns, and `slip_count` read the missing edges as 3450 slips per us (ss codes 2 and 8 the same). A stop now needs the divider to be still over the last 20 ns of the window.
- **fb step read at the ILFD output.** The dcc's delay grows as the swing falls near the end codes, so the ILFD output understated fb's step between codes by 12 ps at tt and 17 ps at ss. The step is taken at the first divider, which fb follows.
- **Single injections over the wide search.** Injection a alone took 15 runs at tt once the search reached 4.45 GHz. The single injections keep the former 3.70 to 4.30 GHz search; since the unused device keeps its gate at vinj (review X4) they run at every corner.
- **Lock edges at ss set by the swing limit.** At ss 3.8101 GHz held without slips at 98 mV against the dcc's least input of 100 mV, and 4.2637 GHz at 61 mV, so both ends of the range there are swing edges, not slip edges.
- **Top source short once the wiring was in.** With the tank's computed wiring resistance (0.27 ohm at the worst code) in the coil's model, the top source's 100 copies (4.0 mA) gave ilfd_lock_low 3.851 GHz at ss (codes 3 to 6, `signoff sim` of the ilfd bench on the redrawn core), just over 3.85. 120 copies (4.8 mA) give 3.840 GHz.
- **Core alone short at ss.** Driven alone by a sine at the VCO's least swing less 10 % (`escort_ilfd`), the core with 24 um injection devices locked only down to 3.869 GHz at ss, an injection edge with 0.215 V of swing there, and a drive taken from the VCO's least swing over 3.55 to 4.45 GHz gave 3.888 GHz. Injection devices of 29.6 um give 3.825 GHz (clean-clone CI run of d9a7a50). Devices of 36 um gave 3.794 GHz, but the wider triode load slowed the tank's start from rest: at ff bands 12 to 15 built up over 40 to 60 ns, the coldstart bench's 61 ns trials called them unlocked, and the cold starts at 122.5 and 125 MHz failed, so 36 um was not kept. That verdict rested on band runs started from rest, since replaced by runs started as the ilfd bench's; 36 um has not been run again.
- **No lock at ff, 1.89 V and hot.** vinj was a divider tap at 16/19 of vdd, so it rose with the supply while the tank's common mode, set by the pair at the core's current, did not. At ff, 1.89 V and 125 C the injection devices sat 0.74 V over the tank at rest on fast, hot thresholds, and their triode load held the tank under its start-up condition: no code locked at 4.0 GHz, with at most 1 mV of swing at 125 C and 13 mV at 85 C (`ilfd` bench at the crossing corner `fast_high_supply_hot`, schematic with the extracted core, on 9615f32 and again on af70582). No crossing corner had put high supply and heat together with fast transistors; `fast_high_supply_hot` does now. vinj comes from the bias core (see Bias).
- **Bisection step out of the tuning's reach.** At ff, 1.89 V and 85 C the learnt tuning set no band to the midpoint between the last locked input (4.161 GHz) and the first unlocked one (4.536 GHz), and the bench stopped with an error. The end now stays at the last locked input, with a note.
- **A divider that clocks twice.** At ff with the passives high, code 10 past the run's high end swung 17 mV unlocked and clocked the divider twice, 0.8 ns apart, 19 ns before the end. That counts as a running divider, and its two edges held no slip count, so the bench stopped with an error. A divider's edges count only where they span one of its periods; the output's own count stands.

## ILFD layout

- **Deep n-well short of the last injection device.** Drawn 42 um high for four devices 14 um apart, it left the bottom dummy's tap ring on the substrate, and LVS found ct shorted to vss through it. The deep n-well now reaches 2.5 um past every device (56 um).
- **vlow in two halves.** The left and right vlow lines of the bank met nothing between them, so LVS counted one net too many. A met2 run below the bank joins them.
- **vlow on the decoupling capacitor's bottom plate.** With the capacitor mirrored, the met4 strap from vlow to its top plate ran over the bottom plate's met4 strip and shorted vlow to vss. The capacitor is placed unmirrored and the strap reaches the top plate from the side away from the strip.
- **Slots between via pads.** Two via1 pads 0.34 um apart, each 0.32 um high, left a 0.02 um met1 slot on every source and drain stripe: 496 met1 spacing errors in the KLayout deck. One pad now covers both cuts.
- **Cuts off the grid.** Cut edges snapped one by one from centres half a grid step off gave 0.145 and 0.155 um cuts. Centres and device origins are snapped first.
- **Bent resistor shorter than drawn.** Five legs of 30 um in the generator's snake extracted as 146.36 um against the schematic's 150, because the bends count for less than their length. The legs are 30.73 um, and LVS matches within 1%.
- **Trunk met3 beside the MIMs.** The redrawn tank trunks first carried met3 under their whole 16 um of met4, which came within 0.5 um of the fixed and bank MIMs' capm, and both DRC decks flagged capm.11 (capm to met3 that does not overlap it, 0.5 um). The met3 under each trunk now starts 0.9 um outside the trunk's inner edge, 1.34 um clear of every capm, and the via3 array covers only that overlap.
- **ct shorted to outp.** In the first draw of the new floor plan a via array was placed from a rail span with the device's origin counted twice, so it landed on the tank's metal and LVS found ct and outp joined. The span is taken as the device's `term_span` returns it, which already holds the origin.
- **Extraction moved the ILFD's codes by two.** On the first extracted core the slip-free run at 4.0 GHz was codes 1 to 9 at tt, 1 to 5 at ss and 0 to 14 at ff, against 3 to 11, 3 to 7 and 0 to 15 on the schematic (`signoff sim` of the ilfd bench at each corner). Most of it is capacitance that Magic puts between the plates of every MIM on top of the kit's MIM model: a lone generated 26.83 um unit extracts with 63.5 fF across it (4.4%, met4 over met3 at 84 aF/um2), and the fixed MIM with 56 fF; the wiring adds 57 fF from each of outp and outn to vss. The fixed MIM, two mirrored halves of 17.6 um with their plates swapped, went to 16.3 um, which put the run back at 3 to 11, 3 to 7 and 0 to 15. The chosen code at ss then locked from 3.8501 GHz against the row's 3.85, the last point of a search that stopped at 25 MHz, where 3.830 GHz ran without slips at 84 mV against the dcc's 100 mV. Halves of 16.64 um, meant to move that window down, cut the ss run to codes 3 to 6, whose lower middle code is chosen, so they were not kept. The range search now bisects to 10 MHz, and the ss low end reads 3.840 GHz at 112 mV (3.835 GHz at 99 mV does not hold): met, with 10 MHz to spare.
- **The extracted core slowed the VCO.** Its injection inputs load the VCO more than the schematic did, and every band fell about 20 MHz at tt. The model then found 125 MHz in band 6 at 0.858 V instead of 0.827 V, above the 0.85 V point of its three-point tuning curve, where the curve's slope jumps from 138.5 to 167 MHz/V, and `loop_bandwidth_tt` read 1.697 MHz against 1.65. The VCO's fixed MIMs went from 21.67 to 21.42 um (21 fF a side), which puts band 6 at vmid back at 4.004 GHz and the bandwidth at 1.509 MHz. A slope taken from a parabola through the same three points would be 150 to 154 MHz/V on either side of 0.85 V, so the row's margin at tt is nearer 1% than the 8.5% the table shows.
- **Wider injection gates slowed the VCO again.** With the 29.6 um injection devices every VCO band fell about 10 MHz (band 6 at vmid 3.993 GHz at tt, band 8 4.015 GHz at ff), and a clean-clone CI run of the code of 7d81ecd with the VCO's fixed MIMs still at 21.42 um failed two rows: the model found 125 MHz in band 6 at 0.892 V, above the 0.85 V break of its tuning curve, so `loop_bandwidth_tt` read 1.779 MHz against 1.65; and at ff the loop presets took band 8, which locks at 0.70 V where Kvco is about 100 MHz/V, and the whole transistor loop overshot to +171 ps and was still 50 ps out after 90 cycles (`lock_corners` 125.8 ps against 50). The VCO's fixed MIMs went from 21.42 to 21.29 um (11 fF a side), which puts band 6 at vmid back at 4.003 GHz at tt and band 9 at 3.980 GHz at ff, and the model's tt bandwidth at 1.513 MHz.
- **Cold starts lost at ff after the VCO trim.** With the VCO's fixed MIMs at 21.29 um a clean-clone CI run of the code of 7d81ecd found the ILFD at the reset offset unlocked in VCO band 12 at ff (3.856 GHz at vmid, 3.848 GHz before the trim, where it locked): in the coldstart bench's 61 ns trial from rest its swing was 7 mV at 20 ns and 0.17 V at 33 ns, and the judge, over the last 40 ns, counted the build-up as slips. Band search passes through band 12, so the cold starts at 122.5 and 125 MHz failed on the fitted plant and the bench stopped. The trial asked the wrong question: the controller steps bands and codes of tanks that run from the end of its START state on, so only the start run sees a tank at rest. The model's band runs now start both tanks from 200 mV, as the ilfd bench's trials do; band 12 at ff then holds 0.37 V from the first judged ns, the reset offset locks in every band at tt and ff, and all nine cold starts lock (`signoff sim` of the coldstart bench at each corner, extracted ILFD core). A 40 ns longer trial from rest gave the same verdicts but made the fit some 40 % slower, so it was not kept.

## DCC

- **Duties equal but both wrong.** One integrator comparing the averages of out and outb only made the two duties equal, and under mismatch both settled at 46.8%. Each side has its own integrator against a vdd/2 divider.
- **Averaged duty 1% high.** Unequal rise and fall times (74 and 50 ps) made the low-pass average differ from the mid-level duty. The output inverter and predriver were resized for equal edges.
- **Output stopped at 0.1 V input.** The DC-coupled inverter chain has far more gain at DC than at 2 GHz, so a few mV of integrator movement stopped the toggling and the loop limit-cycled. The input inverter is self-biased through 93 kohm, the correction enters through a gate-only inverter held at its replica null, and the detector pole was raised to about 15 MHz.
- **50.65% under the full load.** out rose in 73 ps and fell in 56 ps with the 150 fF serializer load. The output PMOS was widened to 26 um.

## PFD and dividers

- **win never set at 600 ps.** The RC delay was 600 ps and the latch needs about 90 ps of setup. The resistor was shortened.
- **Reset pulse of 390 ps.** A long-channel delay inverter was replaced by a minimum-length one, which gives 316 ps.
- **54 ps between up and upb.** The internal up node also drove the reset NAND and the NOR. Its driver was widened, which brought the skew to 18 ps.
- **Reset pulse of 316 ps.** The reset loop was seven gates with the flip-flop outputs loaded by the output drivers. A NOR of lightly loaded copies of the outputs gives about 100 ps at tt and 122 ps at ss.
- **win stuck high.** The master-slave window flip-flop could not switch within the short reset pulse. It is a set-clear latch clocked from a buffered copy of the reset.
- **Static phase offset of -42 to -48 ps.** With the reset pulse cut to 100 ps the pump left about 8 fC of net up charge each cycle, which adds straight to the locked phase error. A lone PMOS enable switch with little overdrive at 0.85 V left pout high after each pulse, a weak dn driver let nsw sag, and both switch pairs floated their switch nodes at the edges. The enables are transmission gates, the dn drivers are 3 um, and each dummy switch hands over before its output switch changes, which gives -5.4, -12.5 and -3.0 ps at tt, ss and ff. The own rows `pump_static_offset_low` and `pump_static_offset_high` hold it within 15 ps.
- **Charge near zero error 2.4 times the current.** The pump put 8.5 fC into out at +20 ps and -6.5 fC at -20 ps, 2.4 times its 150 uA times the error, where across 600 ps the slope was 0.92 times (pfd bench of c140338). A trace of the pfd deck at tt with every switch, dummy and buffer node and the output current saved, at errors of 0, 10, 20, 50, 100 and 600 ps each side, found three parts. The flip-flop of the later edge had not settled when the reset came back through it: its NAND output stopped at 0.16 V and the pass-gate node at 0.27 V, so the later switch turned off earlier, and the two gate pulses differed by 1.5 ps a ps of error near zero. The dn gate of the later side peaked at 1.57 V, where the NMOS switch with nsw near 0.7 V is only half on. And after a switch turned on, psw or nsw, loaded by the 200 um cascodes, settled through the switch's 1/gm for about 150 ps, so the output current ran about 180 uA for the first 100 ps of a pulse and 146 uA later; with ideal gate pulses the pump alone still gave 1.23 times. A reservoir on dummy alone did little (2.58 against 2.70 at 10 ps), and a reset pulse lengthened by two inverters to 145 ps gave 1.44 but would break the 150 ps row at ss. The flip-flops' NAND stacks went from 3 to 10 um and their clears from 2 to 6 um, the reset NOR's PMOS from 4 to 8 um, the pass gates from 0.75 to 1.5 um and the dn drivers from 3 to 4 um, and the pump's cascodes are an eighth as wide, with a 2 pF reservoir on dummy because the buffer's 30 to 40 uA tails cannot carry a steered pump current. The slopes over 10, 20 and 50 ps are now 1.05 to 1.15 times the slope across 600 ps at tt, ss and ff (pfd bench, `signoff sim` at each corner on the working tree of 9b33eab), the reset pulse 103.8, 132 and 80 ps and the offset -0.1, -2.3 and 2.8 ps. The narrower cascodes cost matching: with XMR5 4.5 % narrow in place of 1 %, up and down differ by 3.5 % at 0.85 V and 6.5 % at 1.25 V at tt (DC runs of the pump at held outputs), against 1 % before.
- **Windows early after the faster flip-flops.** The sharper flip-flop and reset edges moved both window thresholds about 30 ps earlier: win flagged 300 ps at fast and hot, and win_narrow sat at about 110 ps at tt, ss and ff, inside its latch's 20 to 30 ps indecision band above the 100 ps it must ignore (threshold sweeps of the pfd deck at the three corners and the four crossing corners, on the working tree of 9b33eab). XR1 and XR2 went from 14 to 16 um, which puts win at about 325 to 575 ps and win_narrow at about 120 to 150 ps at tt, ss and ff. The narrow threshold now spans about 90 ps at fast and hot and at ss with the passives low to about 195 ps at slow and cold, wider than the 100 to 200 ps it must fit: 18 um missed 200 ps at slow and cold and 14 um flagged 100 ps at fast and hot. Not mended; `pfd_narrow_quiet` misses at those two crossing corners (`crossings` in `signoff/pending`).
- **Spur search fitted the start-up.** The offset search read drift while the start-up still decayed. It now fits the decay out, searches in bounded secant steps and fails when the lock run misses the balance. At ff the fit still finds no decay at times.
- **Narrow window resistor on either_b.** A second resistor straight on either_b deepened the divider that R1 makes with the NOR's minimum pull-down, which left either_b at 0.2 to 0.27 V at ss and loaded the wide window. The narrow ramp is driven from a buffer of either_b.
- **Clocked-inverter narrow latch.** Its clear path through PMOS clocked by rst_b could not beat the keeper within the reset pulse, so the latch kept its power-up flag at ss and tt. It is an NMOS set-clear latch like the window latch.
- **Narrow squaring stage too slow.** A 0.84/0.42 um inverter loaded by the latch stacks lagged the slow RC ramp by 100 to 170 ps, so nothing flagged even at 240 ps. A light balanced squaring stage drives a separate buffer and a separate complement for the clear.
- **Extra clock gates on sample.** Two or four more gates on sample dropped its peak from 1.86 V to 1.4 to 1.6 V at tt, win kept its power-up flag for two cycles and the narrow latch showed hysteresis, while a wider sample driver made rst_b a runt. The narrow latch's set and clear stacks share one clock device.
- **Narrow window set by gate delay.** The first narrow window buffered either_b into its own RC. either_b falls slowly, because the wide NOR pulls it down with a minimum NMOS against XR1, and the squaring stage lagged on the slow ramp, so the threshold was nearly all gate delay: 140 to 160 ps at tt, 180 to 220 at ss and 80 to 120 at ff (sweep decks, schematic), which flagged 100 ps at ff and missed 200 ps with fb early at ss. The narrow window has its own NOR on ux and dx and a falling ramp through a res_high_po into a gate capacitor, whose delay less the gates from the second edge to the close of sample moves little over the corners: 120 to 160 ps at tt, 140 to 180 at ss and 110 to 140 at ff.
- **ux load moved the pump.** A NOR of 0.84 um devices on ux and dx shortened the reset pulse by 4 to 5 ps and moved the pump offset by 2.4 to 3.2 ps, because ux drives upb. The narrow NOR is minimum on ux.
- **Early and late asymmetry.** rst rises about 13 ps later when ref is the second edge, because of the stack order in the reset NOR (sweep deck, tt). A wider top PMOS on dx in the narrow NOR delays the ramp when fb comes first, which leaves about 10 ps.
- **Latch indecision band.** The sample pulse is shorter than twice the narrow latch's flip time, so within 20 to 30 ps of the threshold neither stack flips it and the latch keeps its last state. A three-inverter squaring chain widened that band to over 60 ps and was dropped.
- **Spur figure below the run's resolution.** The -97 to -99 dBc figure is a tone of about 26 uV on vctl, under ngspice's relative tolerance, and the early-against-late window check was skipped below -80 dBc. The check runs at every level, and the worst lock run is repeated at reltol 1e-4; where the two differ by more than 2 dB the worse is printed as a bound. At tt, ss and ff they agree within 0.4 dB.
- **Spur window past the record's end.** The 24-cycle deck prints its stop as 1.940000e-07 s, a rounding short of the computed 1.9400000000000002e-07 s, so the tone window was refused. The window ends at the record's end when that lies within 1% of a period of the planned end.
- **Spur search took an extra probe.** Illinois false position kept a far bracket end and stepped 0.31 ps where the secant through the last two probes gave 0.16 ps (tt, 0.45 V). The search takes the secant through the last two probes, falls back to the bracket's midpoint, and stops on the probe's own miss.

## Bias

- **20 uA drawn with en low.** A floating node left a device on. It has a pull-down.
- **Start-up latched at four times the current.** The kick device was too strong and held the core in a false state. It was made weak (L = 8 um).
- **Mirror out of headroom.** pfet_01v8's threshold is near 1.0 V, so a standard PMOS mirror left no drain voltage for the core. The mirrors and the vmid follower use pfet_01v8_lvt.
- **Model check fails at ss.** A pfet of L = 20 um fails the model's parameter check at ss (negative Pclm). It uses L = 10 um.
- **vinj at 1.69 V.** The divider tap was one unit off. It was rewired.
- **vinj settling in 60 ns.** With vinj fed by a mirror into resistors (37.5 kohm), the VCO's common mode, rising 0.08 V as it starts at ff, 1.89 V and 125 C, moved the injection MIMs' charge onto vinj, which was still 50 mV high in the ilfd bench's judged window there; code 8 locked only from 3.907 GHz. A PMOS follower drives vinj, with a time constant near 12 ns.
- **vinj moving 0.2 V a volt of supply.** With the mirror into the vinj resistors at the core's 2 um length, drain-induced barrier lowering moved vref 0.2 V for each volt of supply, which put vinj at 1.484 V at ff, 1.89 V and 125 C and the low lock end there at 3.8499 GHz, 0.1 MHz inside the limit. At 4 um vinj moves about 0.08 V a volt and stays at 1.43 to 1.46 V over process and temperature; the longer mirror then carries the resistor corner, 1.52 V at ss with the passives low and 1.36 V at ff with them high, where the ILFD still locks from 3.80 and 3.59 GHz.

## Sizing tables

- **fT too high.** ngspice's `cgg` leaves out the overlap capacitances, which gave 59 GHz at L = 0.15 um. The sweep adds cgso, cgdo and cgbo, which gives 35.9 GHz and agrees with an AC check of the gate current.
- **Three answers for one gm/ID.** gm/ID rises again below threshold, so the lookup takes the crossing nearest strong inversion.

## Controller and model

- **A single slip unseen.** With the trim and the lock detector on the 400 ps win, the model kept a code slipping once every 40 reference cycles as the low end of its run (run 4 to 11, code 7 instead of 5 to 11, code 8), and a single slip of a locked loop never set `lol`. Both read `win_narrow`, and the logic cases `ilfd_slow_slips_at_run_end` and `single_slip_sets_lol` hold it.
- **A stopped fb unseen in closed loop.** The pfd's window latches are clocked by the reset pulse, so when fb stops, up stays high and `win` and `win_narrow` keep the level of the last reset, low behind a quiet cycle (pfd bench at every corner). One code past its slip-free run the ILFD stops, so every trim trial past the run's end stops fb, but the controller read only the flags in a trial and in lock, and the plant flagged every reference cycle without fb, so no case showed it. On a plant whose flags latch as the cell's do, the controller of 000f5b8 failed 10 of 19 logic cases: its trim took codes that stop fb into the run (8 to 14 in `ilfd_slow_slips_at_run_end`, where 12 to 14 stop fb), and two of the three cold starts never locked. The controller now counts fb edges every logic cycle, and fewer than 3 of the 4 expected end a trial as a slip, restart the clean count and set `lol` in LOCK_WAIT and LOCKED. Logic cases `fb_stopped_in_trial` and `fb_stopped_in_lock` hold it.
- **Trials too long.** The first narrow-window trim counted 64 reference cycles a trial and raised the model's cold start to 25.5 to 26.3 us. A trial counts 48 cycles, still longer than the 40-cycle slip beat it must see.
- **Flags as numpy booleans.** The plant's flags came out as numpy booleans, and the JSON record of a logic case refused their sums. They are plain booleans, with a unit test.
- **Start run from a single kick.** The VCO sat at 1 mV until the bias came up (about 150 ns at tt, 215 ns at ss), so one kick at 100 ps died away. The start run kicks each tank with 20 uA for 100 ps every 5 ns.
- **Start at 90% of the final swing.** Over 200 ns at tt and 300 ns at ss the swings overshot and still moved 10 to 20% at the end, so the ILFD never held 90% of its final peak. A swing counts as up at half its final peak, and the ILFD's at the dcc's least input too, over a 400 ns run at a 25 ps largest step.
- **Bias fixtures with running tanks.** The reset-pulse run went over its 5-minute limit under load, and the pump DC sweeps took 2 minutes each at ff, because both bias fixtures carried the oscillating VCO and ILFD. Their coils are DC paths now, as in the hold bench, and the pump currents at tt are unchanged to 0.1 uA.
- **First guess of the ILFD window at ss.** With a 7-code window the trim's predicted code at ss was 4, while the measured windows keep code 5. The coldstart bench measures the edges of the newly kept code once more.
- **A reach taken for a lock edge moves the trim's choice.** At ff the kept code's window reaches below the VCO's lowest band, so its low end is the reach (3.712 GHz), and the cold-start bench scales that bound to the other codes as if it were an edge. The codes above it then get low ends that are too high, and every code measured moves the trim's choice one code up: codes 9, 10 and 11 gave 10, 11 and 12 (`signoff sim` of the coldstart bench at ff on the tree of 817667e, where a third measurement was tried). The high edges agree with the scaling within 6 MHz. With two measurements, as before, the fit keeps code 10's windows and the trim keeps a code whose window was scaled, not measured (11 at 125 MHz, in the clean-clone CI run of 8956d05 as on the tree of fd5359b). Not mended: the plant needs a bound kept as a bound; it is in `signoff/pending` as `coldstart_window_at_reach`.
- **Bandwidth of the 122.5 MHz reference at ff hidden.** The model bench used to give every band the tuning shape of the 125 MHz band. Measured on its own, band 10 at ff locks 122.5 MHz at 0.647 V where Kvco is 81 MHz/V, which gives 1.02 MHz, 0.17 MHz above the row.
- **Start code's window narrower than the acquisition.** The first logic case for a slip-free run of one code gave every ILFD code a window 20 to 42 MHz either side of its own band at vmid, so that only the start code held 4.0 GHz. Calibration ended in fail_ilfd before the first trial, with the walk of one code a trial as with the walk that jumps (nominal plant, 125 MHz). The first phase errors after the loop closed lifted vctl to 1.8 V and the VCO to 4.087 GHz, above the start code's window, so fb stopped, the pump held vctl at the rail, and CLEAR never saw 64 clean cycles. The measured windows hold 5 to 10 codes (tt, ss and ff), so no corner meets it, but an ILFD whose start code cannot hold the loop's acquisition is not calibrated. That case stays in the logic bench as the listed miss `ilfd_start_code_narrower_than_acquisition`, marked to fail, and `ilfd_run_of_one_code` gives the start code a window 300 MHz either side and every other code 20 MHz.

## Controller flow

- **Generated clock on the divider's own output.** With `clk_logic` created on the output of `divide[1]`, the clock-tree builder took the divider's feedback and the snapshot enable for clock sinks and put 14 clkbuf_16 on a data net. Synthesis now maps the buffer of `assign clk_logic = divide[1]` to a kit clock buffer, `clk_logic_buffer`, and the constraints create `clk_logic` on its output; the hook stops the flow when the buffer is missing.
- **Clock pin found through the net.** Once the constraints were read again after the tree, the driver of the `clk_logic` net was the output port's buffer, so the logic domain was timed on the reference clock. The constraints name `clk_logic_buffer/X`.
- **Max delay into an output port.** A bound to an output port includes its output delay, so ref_lost to reg_rdata read -8 ns. The bound is the output budget plus one fb period.
- **Snapshots timed at one reference period.** The reference-domain snapshots into `clk_logic` failed setup by 6.5 ns at one reference period and hold by about 2 ns from the clock skew. They load two reference periods before the rising edge of `clk_logic` they meet, and a two-period setup multicycle with its hold moved to match states it.
- **Two corners in one timing session.** With both Liberty corners loaded, `clk_logic` took the slow corner's delay up to its divider at the fast corner too, which gave false hold misses of -1.2 to -2.2 ns and about 10 % more area in hold buffers. Each corner is now timed in its own session on the routed design.
- **Errors lost in a pipe.** The flow's `run` target pipes through `tee`, so a script error did not fail make. Each report is written under a temporary name and renamed at its end, and the Makefile checks that it exists.
