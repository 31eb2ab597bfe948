Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. The first review found R1 to R10, and a second reading of the plan against the specification found S1 to S5. Each fix below is in the plan or the circuits. Where the part that carries the test is not built yet, the case stands in ``signoff/pending`` under that part's key.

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
     - Both neighbours counted over 512 cycles and the nearer kept, ``cal_fail`` beyond half a step plus one count, band span set from the corner spread. S1 changes the search itself.
     - Logic bench case with the target between two bands in both count orders, and a model cold start from 122.5 to 127.5 MHz at every corner. Both come with the controller and the model (pending ``controller``, ``model``).
   * - R2
     - With the ILFD tank at vdd the NMOS injection gates would need about 2.6 V of bias, and the tail-less pair's gates would sit above vdd.
     - high
     - A PMOS source feeds the coil centre tap from ``vbp`` so the tank sits near 0.85 V. The injection gates are AC-coupled from the VCO and biased at ``vinj``.
     - The ``ilfd`` bench prints the injection devices' DC Vgs, the lock range with each device alone and with both, and ``max_terminal_v``, held to 1.89 V by the row ``ilfd_device_voltage``.
   * - R3
     - The first filter ignored C3 and the varactor loading C2, and gave 0.74 MHz and under 50 deg at ss.
     - high
     - Icp 140 uA, R1 15 kohm, C1 28 pF, C2 1.0 pF, R3 5 kohm, C3 0.2 pF plus the varactor. Bandwidth is the open-loop unity-gain frequency of the whole network with the PFD's sampling delay.
     - ``model/loop.py`` computes it from the whole network (1.49 MHz and 60.1 deg with the plan's values and 150 MHz/V). The model bench will print it at every corner with Kvco at the locked vctl (pending ``model``).
   * - R4
     - At vctl 1.40 V and 1.71 V supply the up path had 0.31 V for three devices, and one input pair in the dummy buffer could not follow the output.
     - medium
     - Pump range 0.45 to 1.25 V at ss and 125 C, vmid 0.85 V, a rail-to-rail dummy buffer.
     - The ``spur`` bench prints up and down currents and their mismatch at 0.45, 0.85 and 1.25 V at every corner.
   * - R5
     - ``win`` lasts one reference cycle, so a controller sampling it at ref/4 sees one flag in four.
     - medium
     - ``win`` is counted in the reference domain and read by ``clk_logic``.
     - Logic bench case with single-cycle flags at every phase of ``clk_logic`` (pending ``controller``).
   * - R6
     - At ss and 127.5 MHz the ILFD trim can run past code 15 and never find its upper slip.
     - medium
     - ``ilfd_band`` saturates at 0 and 15, the bank end ends a run, and the walk is bounded to 6 codes.
     - Logic bench cases at VCO codes 1 and 14 (pending ``controller``). The transistor loop's ILFD preset uses the same bounded walk.
   * - R7
     - A stopped reference freezes the controller with ``locked`` high while the pump rails vctl.
     - medium
     - A watchdog in the fb domain clears ``locked`` and sets ``lol``. Unreachable test references are 100 and 150 MHz.
     - Logic bench case with the reference stopped after lock, and a model run of the capture range (pending ``controller``, ``model``).
   * - R8
     - The varactor's C-V curve moves 0.11 to 0.25 V over temperature and uses up the band's reach after a cold calibration.
     - medium
     - The nearest-band search leaves about 17 MHz of reach at ss, and loss of lock recalibrates beyond it.
     - Model run that calibrates at one corner and drifts to another, recorded (pending ``model``).
   * - R9
     - Block characterisation plus the transistor loop did not fit the 30-minute run limit, and a 1 ns preset against a 1000 ps minimum read 998 ps.
     - medium
     - The loop bench starts from an 800 ps preset against the 500 ps row, and faults aim at short benches. The whole loop on transistors took about 1.6 s of CPU a nanosecond, so the bench runs 1.2 us, which the loop model shows settled to 16 ps, at ``minutes = 60``.
     - The README records each bench's run time at each corner from signoff's run folders.
   * - R10
     - A VCO span of 3.72 to 4.28 GHz at tt falls to about 3.57 to 4.11 GHz at ss, so the ILFD bench could not apply 4.15 GHz there.
     - medium
     - The VCO span is set so that 3.85 to 4.15 GHz is reachable at every corner.
     - The ``vco`` bench prints its coverage at each corner, and the ``ilfd`` bench fails when the VCO cannot reach a frequency it needs.
   * - S1
     - Three binary steps of 128 cycles can drop the band nearest the target when one count reads high, and end 40 MHz off with ``cal_fail`` set for a valid reference.
     - high
     - Four binary steps find the two adjacent bands that bracket the target, a tested band stays an end of the bracket, and both are counted over 512 cycles.
     - Rule written into the controller's pending entry. Logic bench case with the count one high at the bracket (pending ``controller``).
   * - S2
     - A slipping ILFD trial pulls the VCO away and drives vctl to a rail, so the next trial starts off target and the trim ends on the edge code.
     - high
     - After each slipping trial the last slip-free code is restored, the pump is parked and ``lpf_hold`` pulls vctl to vmid, then the loop is released and ``win`` must clear before the next trial.
     - Rule written into the controller's pending entry, with a model run of a trim that starts near the lock edge (pending ``controller``, ``model``).
   * - S3
     - With the reset offset four codes from the ILFD's centre the uncalibrated ILFD is pulled but not locked during band search, so fb misreports the VCO by about 113 MHz.
     - high
     - The reset offset is set from the bank benches, a row shows the ILFD locked at that offset in every band the search may count, and ``cal_fail`` is set when no slip-free code is found.
     - The transistor loop benches print the ILFD code chosen at each corner. The row over every band and the ``cal_fail`` case come with the controller (pending ``controller``).
   * - S4
     - No block made vmid, and the filter had no supply or complementary hold input for a transmission gate, so vctl sat near 0 V during band search.
     - medium
     - The bias block has a ``vmid`` output, and the filter has ``vdd`` and ``holdb`` for a full transmission gate.
     - The ``hold`` bench settles vctl to vmid from 0 V and from vdd at every corner, held by the rows ``hold_settle_from_low`` and ``hold_settle_from_high``.
   * - S5
     - fb comes through the DCC, and if ``dcc_en`` powered the whole block and rose after lock there would be no fb during band search.
     - high
     - ``en`` gates only the DCC's integrator. The input stage, ``divclk`` and the output buffer run whenever vdd is up.
     - The transistor loop benches run with the integrator enabled. A DCC bench run with ``en`` low prints the open-loop duty from the same running ``divclk``. The cocotb model must stop fb whenever the circuit would (pending ``model``).
