Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. The first review found R1 to R10, and a second reading of the plan against the specification found S1 to S5. The first closed loop on transistors was then reviewed by rerunning its benches, which found V1 to V13, and the controller, the fitted model and every corner were reviewed in the same way, which found W1 to W6. The drawn ILFD core and the slip-aware controller were then reviewed on main at 000f5b8, which found X1 to X9, and the jitter by source, the whole loop's spur and the flow on main at c140338, which found Y1 to Y8. The ilfd bench at a crossing corner of fast transistors, high supply and heat found Z1. Each fix below is in the plan, the circuits, the controller or the benches. Where the part that carries the test is not built yet, or the test does not pass yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss a 125 MHz reference falls between two bands, and a plain binary search keeps the band whose reach (34 MHz) is short of the 45 MHz needed, so vctl rails and ``cal_fail`` stays low.
     - high
     - Both neighbours counted over 512 cycles (256 since the fix of Y8) and the nearer kept, ``cal_fail`` beyond half a step plus one count, band span set from the corner spread. S1 changes the search itself.
     - Logic bench cases ``bracket_nearer_counted_first`` and ``bracket_nearer_counted_second``. The ``model`` bench runs the cold start with the controller in Icarus at 122.5, 125 and 127.5 MHz at every corner. The sweep in 0.25 MHz steps has been run with the plan's values only (21 references, all locked), not with the fitted corners.
   * - R2
     - With the ILFD tank at vdd the NMOS injection gates would need about 2.6 V of bias, and the tail-less pair's gates would sit above vdd.
     - high
     - A PMOS source feeds the coil centre tap from ``vbp`` so the tank sits near 0.85 V. The injection gates are AC-coupled from the VCO and biased at ``vinj``.
     - The ``ilfd`` bench prints the injection devices' DC Vgs, the lock range with each device alone and with both, and ``max_terminal_v``, held to 1.89 V by the row ``ilfd_device_voltage``.
   * - R3
     - The first filter ignored C3 and the varactor loading C2, and gave 0.74 MHz and under 50 deg at ss.
     - high
     - Icp 140 uA, R1 15 kohm, C1 28 pF, C2 1.0 pF, R3 5 kohm, C3 0.2 pF plus the varactor. Bandwidth is the open-loop unity-gain frequency of the whole network with the PFD's sampling delay.
     - The ``model`` bench fits the network from an AC run of the ``lpf`` cell loaded by the VCO's measured vctl capacitance, and prints bandwidth and margin for 122.5, 125 and 127.5 MHz at every corner with Kvco at the locked vctl (rows ``loop_bandwidth_low``, ``loop_bandwidth_high``, ``phase_margin``).
   * - R4
     - At vctl 1.40 V and 1.71 V supply the up path had 0.31 V for three devices, and one input pair in the dummy buffer could not follow the output.
     - medium
     - Pump range 0.45 to 1.25 V at ss and 125 C, vmid 0.85 V, a rail-to-rail dummy buffer.
     - The ``spur`` bench prints up and down currents and their mismatch at 0.45, 0.85 and 1.25 V at every corner.
   * - R5
     - ``win`` lasts one reference cycle, so a controller sampling it at ref/4 sees one flag in four.
     - medium
     - ``win`` is counted in the reference domain and read by ``clk_logic``.
     - Logic bench case ``win_flag_every_logic_phase``, and the fault ``win_sampled_at_logic_clock``, which the case catches.
   * - R6
     - At ss and 127.5 MHz the ILFD trim can run past code 15 and never find its upper slip.
     - medium
     - ``ilfd_band`` saturates at 0 and 15, the bank end ends a run, and the walk is bounded to 6 codes.
     - Logic bench cases ``ilfd_run_past_code_0`` and ``ilfd_run_past_code_15``. The transistor loop's ILFD preset uses the same rule, ``model/ilfd_code.py``.
   * - R7
     - A stopped reference freezes the controller with ``locked`` high while the pump rails vctl.
     - medium
     - A watchdog in the fb domain clears ``locked`` and sets ``lol``. Unreachable test references are 100 and 150 MHz.
     - Logic bench cases ``reference_stopped_after_lock``, ``unreachable_100M`` and ``unreachable_150M``. ``make capture`` (``doc/capture.py``, outside CI) runs the controller's cold start around each corner's coldstart fit of the clean-clone CI run of ce466f1 and finds the references acquired: 112.625 to 137.125 MHz at tt, 118.875 to 129.625 MHz at ss and 116.5 to 132.625 MHz at ff (datasheet, capture and hold range).
   * - R8
     - The varactor's C-V curve moves 0.11 to 0.25 V over temperature and uses up the band's reach after a cold calibration.
     - medium
     - The nearest-band search leaves about 17 MHz of reach at ss, and loss of lock recalibrates beyond it.
     - ``make capture`` calibrates at 125 MHz on one corner's fit and moves the plant to another's in 100 steps with recalibration off, and at tt moves the bands by the vco bench's shifts at -40 and 125 C (``signoff sim`` outside CI, on the netlists of the CI run of ce466f1). Calibrated at tt, lock holds from -40 to 125 C, vctl 0.886 and 0.645 V at the ends; the corner-to-corner moves, which carry process and passives as well, lose lock 43 to 85 % of the way (datasheet, capture and hold range).
   * - R9
     - Block characterisation plus the transistor loop did not fit the 30-minute run limit, and a 1 ns preset against a 1000 ps minimum read 998 ps.
     - medium
     - The loop bench starts from an 800 ps preset against the 500 ps row, and faults aim at short benches. The loop bench runs 1.2 us from an 800 ps start at ``minutes = 80``. In the CI run of c5b438e it took 44 to 59 minutes a corner, the rows 87.5 minutes and the whole CI run 124 minutes, nearly three times the 45 planned (the README gives each part).
     - The README records each bench's run time at each corner from signoff's run folders.
   * - R10
     - A VCO span of 3.72 to 4.28 GHz at tt falls to about 3.57 to 4.11 GHz at ss, so the ILFD bench could not apply 4.15 GHz there.
     - medium
     - The VCO span is set so that 3.85 to 4.15 GHz is reachable at every corner.
     - The ``vco`` bench prints its coverage at each corner, and the ``ilfd`` bench fails when the VCO cannot reach a frequency it needs.
   * - S1
     - Three binary steps of 128 cycles can drop the band nearest the target when one count reads high, and end 40 MHz off with ``cal_fail`` set for a valid reference.
     - high
     - Four binary steps find the two adjacent bands that bracket the target, a tested band stays an end of the bracket, and both are counted over 512 (256 since the fix of Y8) cycles.
     - Logic bench cases ``bracket_nearer_counted_first`` and ``bracket_nearer_counted_second``. The binary steps count over 128 cycles and stop early on a count that equals the target.
   * - S2
     - A slipping ILFD trial pulls the VCO away and drives vctl to a rail, so the next trial starts off target and the trim ends on the edge code.
     - high
     - After each slipping trial the last slip-free code is restored, the pump is parked and ``lpf_hold`` pulls vctl to vmid, then the loop is released and ``win`` must clear before the next trial.
     - The controller does this. Logic bench cases ``ilfd_run_past_code_0`` and ``ilfd_run_past_code_15`` run the trim through slipping trials. The loop releases on the start code or the chosen code, because a release on the last slip-free code, 1.5 MHz inside its window, slipped again at once.
   * - S3
     - With the reset offset four codes from the ILFD's centre the uncalibrated ILFD is pulled but not locked during band search, so fb misreports the VCO by about 113 MHz.
     - high
     - The reset offset is set from the bank benches, a row shows the ILFD locked at that offset in every band the search may count, and ``cal_fail`` is set when no slip-free code is found.
     - Logic bench case ``ilfd_start_code_never_clean`` ends in ``cal_fail``. The own row ``ilfd_reset_offset`` counts the bands, of all 16 at vmid, in which the ILFD at the reset offset does not lock, from 61 ns runs of the ``model`` bench judged by the ``ilfd`` bench's rule. It holds at tt and ff and misses 6 bands (10 to 15) at ss, where the ILFD's step runs ahead of the VCO's (pending with three attempts); bands 0 to 9 hold every reference of the range there.
   * - S4
     - No block made vmid, and the filter had no supply or complementary hold input for a transmission gate, so vctl sat near 0 V during band search.
     - medium
     - The bias block has a ``vmid`` output, and the filter has ``vdd`` and ``holdb`` for a full transmission gate.
     - The ``hold`` bench settles vctl to vmid from 0 V and from vdd at every corner, held by the rows ``hold_settle_from_low`` and ``hold_settle_from_high``. The bias outputs and vctl are loaded by the real ``vco`` and ``ilfd`` cells, their coils replaced by their DC paths so that the tanks stay still.
   * - S5
     - fb comes through the DCC, and if ``dcc_en`` powered the whole block and rose after lock there would be no fb during band search.
     - high
     - ``en`` gates only the DCC's integrator. The input stage, ``divclk`` and the output buffer run whenever vdd is up.
     - The transistor loop benches run with the integrator enabled. The ``dcc`` bench prints the duty with ``en`` low from the same running ``divclk``. The plant model in ``model/plant.py`` stops fb while bias is off or starting, and whenever the VCO lies outside the ILFD's window for its code (logic bench case ``fb_stopped_in_search``, ``tests/test_plant.py``).
   * - V1
     - The transistor loop corrected about two thirds as fast as its model with the plan's values, so it settled like a 1.0 MHz loop at tt.
     - high
     - The model is fitted from what the loop sees: the band's tuning curve through R3 and C3 on the VCO with its real loads, the pump's up and down currents against vctl, the VCO's capacitance at vctl with the tank oscillating (0.57 to 0.75 pF against 0.35 pF planned), and the filter from an AC run. The low-Vt VCO pair later moved the lock point at tt into the dip of Kvco between the two varactor halves, and the fitted bandwidth fell to 1.34 MHz; the pump reference went from 7 to 8 units (16 uA, about 157 uA of pump at tt), and the fitted bandwidth at 125 MHz is 1.51 MHz at tt in the CI run of c5b438e, inside the own row ``loop_bandwidth_tt`` (1.5 MHz within 10%). Most of the slow start was the tuning curve: at tt vctl swings from 0.70 V to 0.52 V, where Kvco is about 105 MHz/V, so the edge-by-edge model follows the measured curve rather than a Kvco at the preset.
     - ``model`` bench at every corner, the ``settle`` bench's comparison with the model, and ``loop.agree_pct`` (row ``model_agreement``). The CI run of c5b438e gave 15.5%, 13.2% and 14.6% at tt, ss and ff with the curve-following model. An earlier ff run read 46.1% because it had stalled on trap's time step at the first reference edge and run under gear, whose VCO runs about 0.4% off the trap-found preset; a stalled closed-loop run now keeps trap and moves the reference train by 1 ps (``tests/test_loop_checks.py``).
   * - V2
     - At ff the whole loop's operating point fell into ngspice's transient fallback and ran for hours.
     - high
     - Divider, PFD, latch and DCC state nodes start at logic levels with ``.ic``, ``dcc_en`` rises at 1 ns, the transient fallback is capped at 2 ns and a loop deck that used it fails, and every ngspice call has its own time limit. ``rshunt`` is gone.
     - In the CI run of c5b438e the whole loop locked at every corner (11.0, 19.9 and 6.8 ps over the last 16 cycles at tt, ss and ff, all under trap) and the ``cycles`` bench gave 0 count errors and sign 1 at every corner.
   * - V3
     - The PFD reset pulse was 316, 419 and 244 ps at tt, ss and ff.
     - medium
     - The reset is a NOR of lightly loaded copies of the flip-flop outputs, three gates long, and the window flag is a set-clear latch that works with the short pulse.
     - Own row ``pfd_reset_pulse`` (at most 150 ps) on the ``pfd`` bench at every corner (91.4, 112.8 and 73.5 ps in the CI run of c5b438e), and the fault ``pfd_reset_nor_long``. The pump's static phase offset grew with the short pulse and was mended, held by ``pump_static_offset_low`` and ``pump_static_offset_high`` (-5.0, -11.6 and -3.1 ps).
   * - V4
     - The PMOS pump switches had one more inversion than the NMOS switches, and the pfd bench hid it behind small stand-in loads.
     - medium
     - Every pump switch gate is two stages from its flip-flop, each driver sized for its switch, and the ``pfd`` bench drives the real ``cp`` cell.
     - ``pfd.switch_skew_ps`` on the real load at every corner, and the spur rows.
   * - V5
     - The spur bench took ripple at 0.85 V only, swapped up and down against the top level, and its offset search fitted drift during start-up.
     - medium
     - Ripple at 0.45 V, the locked vctl and 1.25 V with Kvco from the vco bench's own code, the pump wired as the top level, and a bounded secant search that fails when it does not settle.
     - ``tests/test_spur.py`` and the rows ``ref_spur`` and ``ref_spur_stretch``. At ff the search does not settle yet (pending ``ref_spur``).
   * - V6
     - At 4.0 GHz the ILFD's slip-free codes started at code 0, so the chosen code was biased by the bank end, and code 2 missed the row at ss.
     - high
     - The tank and bank are re-centred (about 85 MHz of input a code), and one rule in ``model/ilfd_code.py`` picks the code with the largest margin, a run cut by a bank end being open at that end. The controller uses the same rule.
     - ``ilfd`` bench at every corner with the own rows ``ilfd_run_inside_low`` and ``ilfd_run_inside_high``, ``tests/test_ilfd_code.py`` and ``tests/test_ctrl_centre.py``. With 24 um injection devices the run is codes 3 to 11 at tt and 3 to 7 at ss; at ff every code is slip-free (both rows pending at ff). A step matched to the VCO's, which the reset offset would want, made the run fill the bank at tt and ff as well, so it was not kept.
   * - V7
     - 21 ns trials judged over 10 ns called a slipping divider locked.
     - high
     - Trials of 61 ns judged over the last 40 ns with a drift limit of 0.02 input period, slips counted at the ILFD output and at the first divider, and a swing limit from the DCC's least working input at each corner.
     - ``tests/test_ilfd_bench.py`` holds a slip between 29 and 37 ns that the old judge passed, and the ``ilfd`` rows at every corner.
   * - V8
     - The DCC bench drove a 0.8 V trapezoid against the ILFD's 0.1 to 0.24 V sine and loaded it with 45 fF.
     - medium
     - A 2 GHz sine with a common 4 GHz term (56% raw duty), through 300 ohm, at 0.22 V and 0.1 V, the full serializer load and a ``div2_tspc`` on divclk. The cell was mended to work at 0.1 V.
     - ``dcc`` bench at every corner and over the 8 samples, and ``loop.clk2g_duty_pct`` from the whole loop.
   * - V9
     - An on bank switch node dipped below ground, so a switch saw about 1.95 V at ff, and the row covered one band at one vctl.
     - medium
     - On switch nodes sit above ground in the VCO (0.15 V) and the ILFD (about 0.1 V), the ILFD pull-ups' n-well is on ct, and the VCO gate-bias resistors' bodies are on vdd.
     - Own rows ``vco_device_voltage`` (every band, vctl 0.45, 0.85 and 1.25 V, every terminal pair) and ``ilfd_device_voltage`` at every corner.
   * - V10
     - The injection devices' isolated p-well had no junctions, the varactor wells on vctl had no capacitance to substrate, and the ILFD coil was four uncoupled segments.
     - medium
     - The coil is four coupled segments with 0.6 between the halves (3.03 nH, Q 10.8 at 2 GHz). The varactor wells carry the kit's pd2nw diodes. Since the ILFD core is drawn, its p-well to deep n-well and deep n-well to substrate junctions are the capacitances Magic extracts from the layout (linear, pending ``ilfd_pwell_junction`` for the kit's diodes, of which pw2dn stopped the ff loop).
     - ``vco`` and ``ilfd`` benches at every corner.
   * - V11
     - Outside its window the ILFD stops, so an unlocked count reads as no fb, not as a slow band.
     - high
     - The controller reads a count under half the target as fb missing and sets ``cal_fail``, and the plant model stops fb outside the ILFD's window.
     - Logic bench case ``fb_stopped_in_search``, and the own row ``ilfd_reset_offset``. The model's window of each code is corrected by the lock measured at its band at the reset offset, and its cold start then locks at every reference and corner (row ``cold_start_locks``).
   * - V12
     - A reversed correction sign or a count that always returns 0 passed the tests, and the vctl search could return a point it never simulated.
     - medium
     - ``count_errors`` and ``correction_sign`` are in ``model/measure.py`` with tests, the ten cycles run from both signs of error and report the worse, and the vctl search fails when it does not converge.
     - ``tests/test_loop_checks.py`` and the ``cycles`` rows at every corner.
   * - V13
     - Documents claimed more than was run.
     - low
     - Every figure in the README and datasheet names its run and says whether it is model or schematic, and ``signoff/pending`` lists every unbuilt part.
     - Reading, at the next review.
   * - W1
     - One ILFD slip steps fb by a VCO period, 250 ps, and ``win`` flags only near 400 ps, so the trim kept a code that slips now and then and a locked loop that slipped kept ``locked`` high. In the model, a code slipping once every 40 reference cycles was kept as the low end of its run, and one slip of a locked loop left ``lol`` low.
     - medium
     - The pfd has a second window, ``win_narrow`` (110 to 180 ps over the corners, its own NOR and RC), read by the trim and the lock detector; band search keeps ``win``. Each trial waits about 20 reference cycles for the code change's fb step to settle, then counts narrow flags over 48. The plant gives the ILFD its locking phase across the window and can slip. The ilfd bench prints what the ILFD does one code past each end of its run (a stop, or its slip rate) and the fb step between codes at the run's ends, 22, 36 and 8 ps at tt, ss and ff, inside the 125 ps the wait is sized for.
     - Logic bench cases ``ilfd_slow_slips_at_run_end`` and ``single_slip_sets_lol``, the plant's slip and locking-phase tests, and own rows ``pfd_narrow_quiet`` (quiet at 100 ps) and ``pfd_narrow_flags`` (flags at 200 ps) at every corner, both signs of error.
   * - W2
     - The loop and cycles presets judged an ILFD code over 10 ns of a 21 ns run with their own swing and drift limits and no divider slips.
     - medium
     - The presets walk with the ilfd bench's walk (``slip_free_run``), judge each code by the shared 61 ns trial and judge, and choose with ``choose_code``; their own judgement and limits are gone.
     - ``tests/test_loop_checks.py`` (the presets and the ilfd bench share the judge, the walk and the choice), and the ``loop`` and ``cycles`` rows at every corner.
   * - W3
     - The model's ILFD windows were 7 codes wide, the win threshold 400 ps, the hold 1 kohm (30 ns against the 1.4 to 2.2 us measured) and the start time 1 us, all typed in, and the dcc's least input came from runs outside CI.
     - medium
     - The ``coldstart`` bench bisects the lock edges of the code the trim keeps with the shared judge and scales the other codes by the bank's measured curve, and the measured width sets ``RUN_WIDTH_RESET``. The hold resistance is fitted to a hold run, both window thresholds come from bisected pfd runs and the start time from a start run after ``bias_en``. The ilfd bench and the band runs measure the dcc's least input at their own corner.
     - ``tests/test_fit.py`` (no ``Fit`` field keeps its default after ``measure_fit``), and rows ``lock_time`` and ``cold_start_locks`` at every corner on the measured fit.
   * - W4
     - The spur of -97 to -99 dBc is a tone of about 26 uV on vctl, under the simulator's relative tolerance, and the window check was skipped below -80 dBc.
     - medium
     - The window check runs at every level, and the worst lock run is repeated at reltol 1e-4; where the two differ by more than 2 dB the worse is printed as a bound (``spur_resolved``).
     - ``tests/test_spur.py`` and the ``spur`` bench at every corner (resolved at tt, ss and ff, within 0.4 dB).
   * - W5
     - CI took 100 to 124 minutes against its 120-minute limit. The loop bench ran 1.2 us closed, the model bench carried the band table and the cold starts, and the phase-margin fault reran all of it at every corner.
     - high
     - The closed run holds 90 reference cycles (settling at ff, 5 cycles of margin and the 16 judged). The ``model`` bench measures only the loop gain, and the ``coldstart`` bench the calibration. The ilfd bench runs its single injections at tt only and only the codes its figures need, the spur bench runs shorter probes, DC sweeps skip gmin stepping, the dcc runs end once the corrector has settled (with the drift of the last window printed), the divider deck runs 16 feedback periods, and the loop's model is fitted on the grid points around its run. The cost of a simulated ns was profiled block by block and had not doubled; no cut that keeps the answer was found there.
     - The README's run-time table from the clean-clone CI run of cde5f7c, with the extracted ILFD core in every bench, the drawn core's own configuration beside the models configuration and the controller's flow: 43.7 minutes, 37.5 of them the rows and 5.4 the faults (34 minutes in the run of 522c708 without the flow, 33 in the schematic run of 207833b). The same kind of machine ran the benches of 8ec2d6b 1.7 to 3.4 times slower (90 minutes); scaled by 2.5, the rows of 522c708 would take about 73 minutes, an estimate, not a run.
   * - W6
     - ilfd_lock_low and ilfd_lock_high were the search's bounds at tt and ff, and the datasheet read them as the range.
     - low
     - The search spans 3.55 to 4.45 GHz, and the bench prints for each end whether it is a lock edge or the bound (``lock_low_edge``, ``lock_high_edge``); the datasheet writes a bound as "at least".
     - The ``ilfd`` bench's output and the datasheet.
   * - X1
     - The pfd's window latches are clocked by the reset pulse, so when fb stops, up stays high and ``win`` and ``win_narrow`` keep the last reset's level. One code past its slip-free run the ILFD stops, and the controller read only the flags in a trial and in lock, so the trim could keep a code that stops fb and a locked part whose ILFD stops kept ``locked`` high. The plant flagged every reference cycle without fb, so no case showed it.
     - high
     - The controller reads the synchronised fb count every logic cycle, and fewer than 3 of the 4 expected edges is a missing fb edge. It ends a trial as a slip, restarts the 64 clean cycles, and sets ``lol`` in LOCK_WAIT and LOCKED (``MISS_COUNT`` counts it). The hold after a slip or a stop returns the ILFD code halfway through, not one cycle before the loop closes, so an ILFD that stopped has built up again before LOCK_WAIT counts missing edges. The plant's flags are latches that change only at a PFD reset.
     - The pfd bench prints both flags and up after fb stops behind a quiet and behind a flagged cycle, at every corner and the four crossing corners (flags low and high, up high, each time). Logic cases ``fb_stopped_in_trial`` and ``fb_stopped_in_lock``, own rows ``fb_stop_rejected`` and ``fb_stop_lol`` on each corner's fitted plant in the ``coldstart`` bench, and every case and cold start on the latching plant (the controller of 000f5b8 fails 10 of 19 cases there). The loop bench's ``stop`` mode (``make ilfd-stop``, outside CI, schematics around the extracted ILFD core, tree of 221d4b8) starts the locked transistor loop at the high end of the ILFD's slip-free run and steps the code one past it: at tt from 11 to 12 the ILFD's swing falls from 0.105 V to under 1 mV within two reference cycles, fb has no edge in the ten cycles after, and ``win`` and ``win_narrow`` stay low; at ss from 7 to 8 the same (0.134 V to 0.3 mV). At ff the run reaches code 15, so no code lies past it.
   * - X2
     - The drawn tank's wiring resistance (2 um met4 trunks, single via2 and via3 cuts) is not simulated, since extraction is capacitance-only, and one via carries the ILFD's whole 4 mA of bias.
     - high
     - The core is redrawn: 16 um met4 trunks with met3 and via3 arrays under them, each MIM strapped to them on full-height met4, bank rungs on met2 with via2 arrays, via arrays on ct, the pair's drains and the supplies, vdd on 2.4 um met2, vss joined on met3 lines and every guard ring tied. ``layout/wiring.py`` computes from the drawn pieces the series resistance that remains, 0.122 ohm at code 0 to 0.272 ohm at code 12, with the kit's sheet and cut resistances (SKY130 Magic technology description, extract section), and the coil model holds it as ``RWA`` and ``RWB`` beside the feeds' resistance and inductance (ends 0.073 ohm and 34 pH, taps 1.47 ohm and 54 pH, ct 0.235 ohm and 10 pH). The top source went from 100 to 120 copies (4.8 mA) to keep the ss swing with that resistance in.
     - The ilfd bench at every corner with the resistance in, printing the swing at the chosen code's range ends (rows ``ilfd_lock_low`` and ``ilfd_lock_high``, met in the clean-clone CI run of d9a7a50: 3.704, 3.808 and at least 3.748 GHz low, at least 4.387, 4.264 and 4.487 GHz high at tt, ss and ff, the ss low end with 0.104 V of swing against the dcc's 0.100 V). The datasheet's table of current per um and per cut on the tank, ct, vdd and vss against the kit's limits (SKY130 high-density standard cell library's technology LEF), written from the geometry: none over, the largest the vdd risers at 85 % of the met2 DC limit. ``make ilfd-rc`` at ss, on the tree of 7d81ecd with the VCO's fixed MIMs at 21.42 um: the core extracted with resistance swings 0.231 V near 4.0 GHz and 0.130 V at 3.84 GHz, against 0.250 and 0.161 V for the capacitance-only core with the computed resistance, so the computed figure leaves out part of the loss; the resistive core still swings above the dcc's 0.100 V there. Before the redraw, 0.85 ohm in each coil feed cut the ss range to 3.987 GHz (000f5b8).
   * - X3
     - Magic's met4-over-met3 capacitance across each MIM, on which both tanks were re-centred, may not be in silicon, so the tanks may run about one code high.
     - medium
     - ``make mim-alone`` extracts lone MIMs of the tank's five sizes and compares them with the kit's model alone: Magic adds 4.4 to 4.6 % (88 to 95 aF/um2). Were none of it in silicon the ILFD tank would run 46 to 102 MHz of input high over the codes at tt, 0.55 to 1.21 codes, which the datasheet states as the tank centre's uncertainty. The trim's slip-free run absorbs it.
     - ``make ilfd-cap`` at tt and ss with the fixed MIM 2 % smaller and larger, on the same tree: the run stays inside the bank (1 to 11 and 1 to 10 at tt, 2 to 7 and 2 to 6 at ss) and the lock rows hold (ss low ends 3.825 and 3.794 GHz). The datasheet's schematic-against-extracted table sets ``make ilfd-schematic`` of d9a7a50 beside the CI run of the same commit.
   * - X4
     - The single-injection runs tie the unused device's gate to vss, which takes away its triode loading as well as its injection, so they compare two tanks.
     - medium
     - The unused device's coupling MIM has its input plate on vss, so its gate stays at ``vinj`` through its resistor and keeps its triode load; only its AC drive goes. The single-injection runs run at every corner, in the ilfd bench's ``core`` mode on the drawn core under the VCO's least drive.
     - The ``core`` mode of ``escort_ilfd`` prints swing and range for each device alone and for both at every corner (clean-clone CI run of d9a7a50, 0.1 GHz steps alone). At ss, under the least drive, the tank device alone locks from 3.85 to 4.20 GHz (3.80 and 4.30 slip), the tap device alone from 4.00 to 4.10 GHz, and both from 3.825 to 4.263 GHz, so the tank device carries the range and the tap device adds at most 25 MHz at the low end over the tank device's last locked point; at ff the tap device alone swings 0.075 V at 4.0 GHz against 0.169 V with both. Driven by the VCO (full ilfd bench, CI run of the code of 7d81ecd) the second injection moved the ss low end by 92 MHz, from 3.900 to 3.808 GHz. The datasheet states both in its notes.
   * - X5
     - The crossing runs of the pfd predate ``win_narrow``'s own NOR and ramp, and the slip cases ran on the nominal plant only.
     - medium
     - A pfd row for the 250 ps step of one ILFD slip. The ``coldstart`` bench runs a single slip in lock and a code that slips once every 20 and 40 reference cycles on each corner's fitted plant.
     - Own rows ``pfd_narrow_slip``, ``single_slip_lol`` and ``slow_slip_rejected`` at every corner. The pfd bench at the four crossing corners on the current cell (``signoff sim crossings/escort.toml pfd``): ``win_narrow`` low at 100 ps and set at 200 and 250 ps at each, recorded in the ``crossings`` row of ``signoff/pending``.
   * - X6
     - The drawn core's own configuration drives it with the VCO, bias, DCC and divider, which will not be drawn, so signoff holds its rows open for ever.
     - high
     - The ilfd bench's ``core`` mode drives the extracted core and its coil alone with a differential sine at the VCO's least swing between 3.80 and 4.20 GHz less 10 %, at the VCO's common mode (``CORE_DRIVE_V``, from ``signoff sim`` of the vco bench at each corner on the redrawn core: 0.678, 0.518 and 0.804 V at tt, ss and ff), loads the outputs with the dcc's and first divider's input capacitance computed from their devices, and finds the calibrated code and its lock range with the shared judge against the dcc's least input (``CORE_LEAST_SWING_V``, from the CI run of 3fabffc). The injection devices went from 24 to 29.6 um: with 24 um the core alone locked only down to 3.869 GHz at ss, an injection edge. Their larger gate load moved the VCO's bands down about 10 MHz, and the VCO's fixed MIMs went from 21.42 to 21.29 um to put them back. The models configuration keeps its row with the VCO's own drive.
     - ``signoff run signoff/escort_ilfd.toml`` ends in SIGNOFF PASS in the clean-clone CI run of d9a7a50, as in the CI runs of the code of 7d81ecd with the VCO's fixed MIMs at 21.42 and at 21.29 um: 3.644 GHz to at least 4.450 GHz at tt (code 6 of 2 to 10), 3.825 to 4.263 GHz at ss (code 4 of 3 to 6, both lock edges, 0.165 V of swing at the low end) and at least 3.550 to at least 4.450 GHz at ff (code 7 of 0 to 14), "at least" marking the search's bounds. Its two pending rows are gone.
   * - X7
     - The transistor loop is 7 to 10 % slower than the model at every corner, and ``model_agreement`` has 1 % left at tt.
     - medium
     - A rerun of the CI run of ce466f1's tt loop deck with the pump current and filter nodes saved showed what the model missed: the switching pump's capacitance on cp_out, the pump's charge a cycle near zero error (up to 2.4 times its current times the error), the AC-coupled varactor gates delivering 19.5 % of Kvco with an 88 ns time constant, and a VCO still warming up and parked 1.2 MHz high when the pump closed. Each now comes from its own block run into a ``LoopFit`` (``model/fit.py``, ``model/loop.py``), in the model, loop and jitter benches, and the loop bench starts the model from its own first edge and trim offset. The varactor gates' bias divider was made about 8 times stiffer, which cut the lag to about 18 % with 24 ns and the warm-up to 25 ns, and with the pump and lag modelled the phase margin fell under 50 degrees at ff, so C2's MIM was halved and C1 went from 16 to 19 units (design failure notes).
     - ``model_agreement`` 6.5, 6.3 and 5.0 % at tt, ss and ff in the clean-clone CI run of 7e08be4 (schematic loop with the extracted ILFD core). The loop bench prints the model's bandwidth at its preset beside that of a linear loop fitted to the transistor transient: 1.492 against 1.470 MHz at tt, 1.788 against 1.717 at ss and 1.575 against 1.490 at ff; the datasheet's loop table gives both. The model bench's margin is 51.3 to 54.7 degrees over the corners and references.
   * - X8
     - The ILFD swings 0.1 to 0.2 V, so the DCC's input noise over its slope is a jitter source.
     - medium
     - The jitter bench runs the oscillator at the band, vctl and ILFD code of each of the three references and takes the DCC's and buffer's noise at clk2g, with their inputs held at the crossing, over the gain from the input and the ILFD's differential slope at the crossing; the total uses the least swing of the three.
     - The jitter bench prints ``rj_dcc_at_1225_ps``, ``rj_dcc_at_1250_ps`` and ``rj_dcc_at_1275_ps``: 0.353, 0.311 and 0.295 ps at tt in the clean-clone CI run of 7e08be4 (estimate), with 0.262, 0.277 and 0.284 V of ILFD swing. The DCC is the third source of the 0.768 ps total, after the tail current's flicker and the bias's white noise through the tail mirror.
   * - X9
     - The whole loop's vctl carries 20 to 30 dB more 125 MHz than the spur bench, so the datasheet's spur leaves out a mechanism of the whole loop.
     - medium
     - From the loop bench's own waveforms: the tone has the shape and phase of a net pump charge at each reference edge, which makes up a DC current that the running VCO's varactors draw from vctl, and clk2g's edges carry the phase modulation that the vctl tone implies within about 1 dB; no direct 125 MHz path of the divider's load shows. The spur bench's VCO does not run, so it misses this. The loop bench fits the tone and the drift together (``model/measure.py``) and prints the tone, the spur it implies at the VCO and the spur from clk2g's edges; the datasheet gives the whole loop's spur.
     - ``vctl_ref_uv``, ``loop_spur_dbc`` and ``clk2g_spur_dbc`` at every corner, with a unit test on a synthetic tone, drift and 8 GHz term. In the clean-clone CI run of 7e08be4: 1.05, 0.51 and 1.79 mV, -64.6, -68.3 and -59.9 dBc at the VCO and -71.0, -75.8 and -67.1 dBc at clk2g (tt, ss, ff), against the spur bench's -93 to -96 dBc. The halved C2 raised the tone from 0.39 mV at tt in the CI run of ce466f1.
   * - Y1
     - Within 20 ps of zero error the pump's charge a cycle rises 2.4 times faster than across 600 ps (pfd bench of c140338 at tt, also at a 1 ps step and reltol 1e-4), so the loop that holds lock is about 4 MHz wide with about 40 degrees at every corner, outside row 7, while the rows read the loop of the average current. The reset reaches the two switches at a time that depends on which edge came last, and dn's gate pulse is 26 ps longer than up's at zero error.
     - high
     - The PFD's flip-flops, clears, reset NOR, pass gates and dn drivers were sized up, and the pump's cascodes narrowed with a 2 pF reservoir on the dummy branch (design failure notes, PFD and dividers), so the later switch no longer turns off early and the switch nodes settle inside the pulse: the charge slope over 10, 20 and 50 ps each side is 1.05 to 1.15 times the slope across 600 ps at every corner, with reset pulses of 80 to 132 ps. The loop bench measures the loop in lock: two closed runs from the preset vctl with fb 20 ps ahead and behind, 16 cycles each, whose half difference a linear loop fits with its pump current alone free. Row 7's model figures are the worse of the loop near lock and the loop of the average current. The loop near lock takes the charge slope within 20 ps of zero, the table taken with fb's edges as the loop's divider drives them, and the VCO gain of a 40 mV vctl step run at the lock where one ran, because the 0.2 V tuning-grid segment gave Kvco 5.6 % high at ss (187.0 against 177.1 MHz/V) and `near_lock_agreement` read 10.6 % there. With that gain the tt loop near lock at 125 MHz read 1.657 MHz, over the 1.65 of the own row ``loop_bandwidth_tt``, and the pump reference went from 16 to about 15.2 uA.
     - The pfd bench's own rows ``pump_slope_10_low`` to ``pump_slope_50_high`` (0.8 to 1.25): 1.147, 1.123 and 1.075 at tt, 1.143, 1.144 and 1.110 at ss, 1.118, 1.106 and 1.045 at ff in the clean-clone CI run of 4e76ae7, and 1.04 to 1.15 at the four crossing corners (``signoff sim crossings/escort.toml pfd`` on the cells of 4e76ae7). The loop bench's own rows ``lock_step_bandwidth_low`` and ``lock_step_bandwidth_high`` (0.85 to 2.6 MHz), ``lock_step_margin`` (50 degrees), ``lock_step_misfit`` (10 %) and ``near_lock_agreement`` (10 %), in the same run: 1.571, 1.691 and 1.599 MHz, 57.4, 55.9 and 56.0 degrees, misfits of 0.5, 0.3 and 1.3 % and agreement within 0.55, 6.41 and 0.49 % at tt, ss and ff. The model bench's rows ``loop_bandwidth_low``, ``loop_bandwidth_high``, ``phase_margin`` and ``loop_bandwidth_tt`` read the worse loop: 0.916 to 1.872 MHz and 54.6 to 57.4 degrees over the three references and corners, 1.605 MHz at tt and 125 MHz. Unit tests ``test_near_lock_takes_the_charge_slope_within_its_span``, ``test_near_lock_takes_the_small_step_gain_where_one_was_measured``, ``test_parameters_at_take_the_step_gain_only_at_its_own_band_and_vctl`` and ``test_worse_loop_is_the_one_with_less_margin``. ``pump_gain_near_lock`` has left ``signoff/pending``. Still open: at ss the model's loop near lock is 6.4 % wider than the lock step, because the charge slope times the step gain is 7.6 % above the gain the lock step fits there; no run has yet shown why.
   * - Y2
     - At 5 ps (50 steps a VCO cycle) and reltol 2e-3 the vco bench's charge deck draws 391 nA from vctl where the varactors have no DC path, 10 to 19 nA at 1 ps. In the loop the same error shifts the static phase error by about 10 ps and makes the 125 MHz tone behind the datasheet's whole-loop spur.
     - high
     - Not covered yet. Every DC or small average at a node that carries the tank's swing is to come from a run at 1.25 ps or to be shown to hold at half the step, and the whole loop's spur from a short run at 1.25 ps started in lock.
     - Not covered yet: the vco bench is to print the DC current at vctl at 5 and at 1.25 ps, and the datasheet's whole-loop spur is to name its fine-step run.
   * - Y3
     - The tail's flicker and the bias's white noise, two thirds of the jitter, enter only through the mean of the tail's phase response read 0.9 to 1.5 ns after each kick. A DC step into the tail moves the VCO 1.27 times as far as that mean predicts, and into vco_p 1.9 times.
     - high
     - Not covered yet. A pushing run is to set the gain of each node's baseband noise where it differs from the phase response's mean by more than 20 %.
     - Not covered yet: the jitter bench is to print the pushing gain beside the mean of the phase response for each node it uses.
   * - Y4
     - fb samples every 16th divclk edge, so the DCC's edge noise reaches the VCO aliased through the loop's low-pass, a term the estimate leaves out (read, not run).
     - medium
     - Not covered yet. The DCC line is to be the direct term times the loop's high-pass plus the aliased term times its low-pass, and the PFD's and dividers' edge noise is to get a line the same way.
     - Not covered yet: a unit test of white edge noise on a 2 GHz clock decimated by 16 through a known loop, against the closed form, and the lines in the jitter bench.
   * - Y5
     - The jitter figure moved from 0.768 to 0.711 and 0.761 ps between clean-clone runs of the same netlists, and the ss model rows moved in their third digit. In the clean-clone run of c140338 made alongside this table it read 0.618 ps.
     - medium
     - Not covered yet. What differs between runs of one tree in the jitter bench and the ss model fit is to be found and removed.
     - Not covered yet: the jitter bench run twice on one tree, with equal printed figures. One cause is found and mended: runs started side by side in one folder could read a half-written ``.spiceinit`` and run without the HSPICE mode (design failure notes, netlists and decks; one such run in each of the clean-clone CI runs of 7e62a8c and 33f0d83). ``model/spice.py`` now writes the file whole through a rename and fails a run whose log lacks the compatibility-mode line (unit tests ``test_spiceinit_is_written_once_and_replaced_whole``, ``test_a_run_that_read_no_spiceinit_fails`` and ``test_ngspice_reads_the_spiceinit``). No repeat run of the jitter bench has been made since.
   * - Y6
     - C2 was halved on the pump's fitted switched capacitance, which is on cp_out only during the pulses, and C1 grew without the loop run growing, so at cycle 89 the tt error still falls by 0.3 ps a cycle and the judged window sits on the settling tail.
     - medium
     - C2 stays at 0.5 pF, chosen again from the margin of the loop in lock and the spur: with it the lock step's margin is 55.9 to 57.4 degrees and the model's worse loop keeps 54.6 degrees or more at every corner and reference, while each 0.25 pF more costs the loop near lock about 2 degrees, and the spur bench, the specification's method, reads -95.5 to -98.6 dBc against -40 (clean-clone CI run of 4e76ae7). The pump's switched capacitance stays in the model beside C2 and is not counted as ripple capacitance. The whole loop's spur at a fine step is part of Y2 and not run yet. The loop run is as long as each corner needs: its 16 judged cycles start 5 cycles after the corner's allowance, which is its measured settling under 25 ps, half the lock row, plus three or four cycles (``SETTLE_CYCLES`` in ``benches/loop.py`` with its runs beside it), and the own row ``loop_settled_before_judging`` fails a run that settles later.
     - The loop bench's rows in the clean-clone CI run of 8c1a768: ``lock_corners`` 21.2, 21.2 and 21.5 ps (tt, ss, ff; at most 50) over the last 16 cycles of runs of 141, 97 and 141 cycles, ``loop_settled_before_judging`` 4, 3 and 3 cycles to spare (settling at cycles 116, 73 and 117), and the spur bench's ``ref_spur`` -98.6, -95.5 and -96.0 dBc (at most -40). In the clean-clone CI run of 33f0d83, whose allowances were 115, 70 and 115 cycles from the settling with 16 uA, ``loop_settled_before_judging`` failed at every corner once the pump reference was trimmed, and the allowances followed.
   * - Y7
     - CI needs about 276 CPU-minutes (clean-clone run of c140338), so on a machine of 2 cores it would take at least 138 minutes against the 120-minute limit.
     - high
     - ``.ci/run`` prints its CPU time and each bench's (``.ci/cpu_by_bench.py``). The single-injection runs and the jitter bench's two checks moved out of CI into make targets, the ilfd bench's trials run at the band runs' solver options, the cycles runs start at the reset code where it locks, the filter fault reruns the model bench at tt alone, and the benches' own side-by-side runs are sized from the cores they may use. Then the loop runs start at the reset code where one trial shows it locked, as the cycles runs do, the ilfd bench bisects each end of the lock range from the search's bound in place of stepping out 100 MHz a run, the cold-start bench guesses the second code's edges from the first code's, the reset-pulse run steps at 5 ps, and a bench runs each tuning deck once. Trials of 51 ns were tried and dropped, because they moved the ss low lock edge. Last, both configurations simulate the drawn core with each transistor's parallel fingers joined into one instance (``layout/merge.py``, ``make extracted``), because Magic writes its 138 fingers as 138 transistors: an ILFD trial took 42 % less CPU with the same figures, and DRC and LVS still judge the layout as Magic extracts it. What is left is the ILFD trials (61 ns each, the shared judge's length) and the whole loop's 780 ns at each corner.
     - The clean-clone CI run of 03c8341: 232.1 CPU-minutes (281.3 for c140338 counted the same way), 46.5 minutes on six cores. The same tree on two cores (``taskset -c 0,1``, clean clone, beside it): green, 120.0 minutes and 235.1 CPU-minutes, over the 110 minutes aimed at, so Y7 stays open. On eight cores alone (16a0b82, documents only changed): 35.0 minutes, 238.3 CPU-minutes. 8956d05 on eight cores: 36.5 minutes, 251.8 CPU-minutes, the same values. 817667e on eight cores (clean clone, empty HOME): 37.2 minutes, 238.1 CPU-minutes, green. 0b3492c on two cores (``taskset -c 0,1``, clean clone, empty HOME): still running after 136 minutes, past the 120-minute limit, and stopped. ba7ce9a, with the fingers joined in ``signoff/escort.toml``, on eight cores alone: green, 31.2 minutes, 198.6 CPU-minutes. 15d89a9, with the fingers joined in both configurations, on six cores (``taskset -c 2-7``, clean clone, empty HOME) beside its own two-core run: green, 36.7 minutes, 188.5 CPU-minutes; on two cores (``taskset -c 0,1``, clean clone, empty HOME), the six-core run and then other runs on the other cores for its first hour: green, 98.6 minutes and 191.9 CPU-minutes, within the 110 minutes and 1.9 CPU-minutes over the 190 aimed at, so Y7 stays open until a two-core run with nothing beside it counts under 190. 8cdb8fb (documents only changed) on eight cores alone: green, 30.3 minutes, 194.9 CPU-minutes. 18c109a on eight cores alone: green, 28.7 minutes, 178.0 CPU-minutes. 173d434, the same CI work, on two cores (``taskset -c 0,1``, clean clone, empty HOME) with no other CI run beside it and single ngspice runs on up to four other cores: green, 86.7 minutes and 168.9 CPU-minutes, every value the same as the eight-core run of 18c109a, which meets both the 110 minutes and the 190 CPU-minutes. The README's run-time section lists each bench's CPU-minutes and each cut with its figures before and after. With the loop in lock (issue work after 173d434), on eight cores alone, clean clone, empty HOME: 7e62a8c green in 36.3 minutes and 231.2 CPU-minutes, 4e76ae7 29.6 minutes and 188.4 CPU-minutes (one row failing), 33f0d83 28.2 minutes and 177.0, 8c1a768 green in 30.7 minutes and 194.3 CPU-minutes, 4.3 over the 190 aimed at; the runs' CPU for nearly the same work spans 177 to 231 CPU-minutes on this machine. No two-core run of the present tree has been made, so Y7 is open again for it.
   * - Y8
     - The cold start at 122.5 MHz at tt took 29.76 us against the 30 us row, because the trim walked a slip-free run of nine codes in trials of 20 and 48 reference cycles.
     - medium
     - The trim walks down a code a trial to the first rejected code, then jumps up to the run width less two above the low end and walks up from there (``trim_walk`` in ``model/ilfd_code.py`` models it), and the loop is closed for 1 us in place of 3 us before the trim, the wait for 64 clean cycles ending the settling as it does after every hold. The trials, the wait and every detection rule are unchanged. That left 122.5 MHz at tt at 27.04 us, because band search took 13.2 us; band search now counts the two bands of its bracket over 256 reference cycles in place of 512 (15.6 MHz a count at 4.0 GHz, under half the least band step of 36.5 MHz), which takes 4.1 us off every cold start, and the logic cases ``bracket_nearer_counted_first`` and ``bracket_nearer_counted_second`` still keep the nearer band (35 against 40 MHz in the second). The jump changes the ILFD code by up to seven codes while the ILFD runs; the plant takes the new code's window alone, and no transistor run yet steps the running ILFD by more than one code (the ``ilfd_stop`` run). Should the ILFD stop or slip during a jump into its run, the trial is rejected, the ceiling is put below the jump and the walk goes up a code a trial from the start code, so the cold start is slower but still locks on a clean code.
     - The coldstart bench prints each cold start's start, band search, trim and lock wait and its clean and rejected trials (datasheet). In the clean-clone CI run of 817667e: 15.42 to 22.11 us over the nine corners and references (band search 6.6 to 9.0 us), so the own row ``lock_time_margin`` (24 us) is met at every corner and left ``signoff/pending``; every slip, stop and lock-detection row met (20.58 to 27.04 us in the run of 03c8341). Logic cases ``ilfd_run_fills_bank`` and ``ilfd_run_of_one_code``, the listed miss ``ilfd_start_code_narrower_than_acquisition``, and a unit test that the RTL's walk matches ``trim_walk`` over every short run.
   * - Z1
     - At ff, 1.89 V, 85 to 125 C the ILFD stopped: vinj, a supply tap, rose; the tank's common mode did not.
     - high
     - vinj from the bias core, through a follower.
     - ``ilfd`` bench at ``fast_high_supply_hot`` (``crossings/``).
