# escort-lc datasheet

escort-lc is a 4.0 GHz integer-N LC PLL for a SKY130 1.8 V chip. It takes a 125 MHz CMOS reference and delivers a 2.0 GHz half-rate clock, corrected to 50% duty, to a serializer load of 100 fF plus 50 fF of wire. A controller at the reference divided by 4 calibrates the VCO band and the ILFD band at start-up and reports lock.

<!-- source: written by doc/datasheet.py from the clean-clone CI run of ce5d957 on eight cores -->

Every figure here comes from the clean-clone CI run of ce5d957 on eight cores (`.ci/run`, which runs `signoff run` on `signoff/escort.toml` and `signoff/escort_ilfd.toml`, whole), called the CI run below, at the specification's three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). The exceptions name their own runs: the crossing corners and the sections on runs outside CI, the extraction table, which sets `make ilfd-schematic` on ce5d957 beside the CI run, the block power (`make power`), the capture and hold range (`make capture`, the model with the controller) and the area of the blocks not yet drawn, which is estimated from their netlists.

<!-- end of source -->

The ILFD core is drawn, and every ILFD figure is from its extracted netlist (capacitance only), which every bench that simulates the ILFD runs. The benches of both configurations run Magic's extraction with each transistor's parallel fingers joined into one instance of m fingers, its junction area and perimeter on each net kept and every extracted capacitance as Magic wrote it (`layout/merge.py`, `make extracted`; signoff matches it to the schematic before any bench runs, and the drawn core's DRC and LVS still judge the layout as Magic extracts it); an ILFD trial of the coldstart bench gave the same lock verdict and input frequency and a swing within 1 uV of Magic's netlist as written, with 42 % less CPU. The other blocks are simulations of their schematic netlists, with junction areas and estimated wire loads, and whole-loop figures are those schematics around the extracted core. Loop dynamics and lock time are from the model, fitted at each corner to block runs of the same netlists. The simulator is ngspice-45 with the SKY130 PDK's combined models as installed under `$PDK_ROOT` (sky130A); the layout is drawn with the kit's Magic device generators and extracted by signoff with Magic.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.8 V ±5% |
| temperature | -40 to 125 C |
| reference | 125 MHz (122.5 to 127.5 MHz), CMOS |
| VCO | 4.0 GHz, 16 bands |
| output | 2.0 GHz differential CMOS, clk2g and clk2gb |
| feedback divide | 32 (ILFD 2, TSPC 2 and 2, static 4) |

<!-- interface: written by doc/datasheet.py from rtl/escort_ctrl.sv and cells/escort_top.spice -->

## Pins

The analog blocks sit in `escort_top` (`cells/escort_top.spice`), whose pins are listed below in netlist order. Every logic pin is CMOS at vdd.

| pin | direction | width | what it is |
|---|---|---|---|
| vdd | supply | 1 | 1.8 V supply of every block |
| vss | supply | 1 | ground and substrate |
| ref | in | 1 | 125 MHz CMOS reference to the PFD |
| bias_en | in | 1 | starts the bias core and with it every mirror, from the controller's bias_en |
| cp_en | in | 1 | enables the pump; low parks both currents in its dummy branch |
| hold | in | 1 | high connects cp_out to vmid through the filter's hold gate, from lpf_hold |
| holdb | in | 1 | complement of hold |
| dcc_en | in | 1 | releases the DCC's duty integrators; divclk runs without it |
| vb0 to vb3 | in | 4 | VCO bank code, from vco_band |
| ib0 to ib3 | in | 4 | ILFD bank code, from ilfd_band |
| clk2g | out | 1 | 2.0 GHz clock to the serializer, 100 fF of input and 50 fF of wire |
| clk2gb | out | 1 | complement of clk2g, same load |
| fb | out | 1 | 125 MHz feedback clock from div4_static, to the PFD and the controller's fb_clk |
| win | out | 1 | PFD flag, high for a reference cycle whose phase error exceeded about 400 ps |
| win_narrow | out | 1 | PFD flag, high for a reference cycle whose phase error exceeded about 150 ps |
| vctl | analog | 1 | VCO control voltage at the filter's output, for observation |

The controller `escort_ctrl` (`rtl/escort_ctrl.sv`) has 20 ports and drives the analog pins of the same names.

| port | direction | width | what it is |
|---|---|---|---|
| ref_clk | in | 1 | reference, divided by 4 inside for clk_logic |
| fb_clk | in | 1 | fb from the divider chain |
| win | in | 1 | PFD wide-window flag, counted in the reference domain |
| win_narrow | in | 1 | PFD narrow-window flag, read by the ILFD trim and the lock detector |
| rst_n | in | 1 | asynchronous reset, released synchronously in each clock domain |
| reg_addr | in | 4 | register address, synchronous to clk_logic |
| reg_wdata | in | 8 | register write data |
| reg_we | in | 1 | register write enable |
| reg_rdata | out | 8 | register read data, combinational from reg_addr |
| clk_logic | out | 1 | reference divided by 4, for the host's register access |
| vco_band | out | 4 | VCO bank code to vb |
| ilfd_band | out | 4 | ILFD bank code to ib, vco_band plus the offset during band search, the walked code in the trim |
| bias_en | out | 1 | to bias_en; dcc_en rises with it |
| cp_en | out | 1 | to cp_en |
| lpf_hold | out | 1 | to hold (and through an inverter to holdb) |
| dcc_en | out | 1 | to dcc_en |
| locked | out | 1 | high once 64 reference cycles pass without a narrow flag after calibration |
| lol | out | 1 | loss of lock, sticky until cleared through register 0x0 |
| cal_done | out | 1 | calibration finished, with or without lock |
| cal_fail | out | 1 | calibration failed, with the cause in register 0x0 (fail_reach, fail_fb or fail_ilfd) |

## Registers

The register port is synchronous to clk_logic. Reset values are read from the RTL in Icarus with rst_n low and the parameters at their defaults `OFFSET_RESET = 5'sd0`, `RUN_WIDTH_RESET = 4'd7`; the coldstart bench sets `RUN_WIDTH_RESET` to each corner's measured run width. Unlisted addresses read 0.

| address | register | bits | field | access | reset | what it does |
|---|---|---|---|---|---|---|
| 0x0 | STATUS | 7 | ref_lost | r | 0 | the fb-domain watchdog saw clk_logic stop |
|  |  | 6 | fail_ilfd | r | 0 | no 64 quiet reference cycles within the wait limit, before a trial or before lock |
|  |  | 5 | fail_fb | r | 0 | a band count found fb missing |
|  |  | 4 | fail_reach | r | 0 | the kept band lies beyond half a step and one count from the target |
|  |  | 3 | cal_fail | r | 0 | calibration failed (the output of the same name) |
|  |  | 2 | cal_done | r | 0 | calibration finished |
|  |  | 1 | lol | r | 0 | loss of lock (the output of the same name) |
|  |  | 1 | clear lol | w |  | writing 1 clears lol |
|  |  | 0 | locked | r | 0 | locked (the output of the same name) |
| 0x1 | CONTROL | 2 | restart | w | 0 | writing 1 starts band search again; clears itself |
|  |  | 1 | manual | rw | 0 | band search and the ILFD trim are skipped, and the loop closes on vco_manual |
|  |  | 0 | recal_enable | rw | 0 | a loss of lock in LOCKED starts band search again; set it where the temperature can move across the range after calibration |
| 0x2 | VCO_BAND | 3:0 | vco_band | r | 8 | VCO code in use |
|  |  | 3:0 | vco_manual | w | 8 | VCO code that band search takes when manual is set |
| 0x3 | ILFD_BAND | 3:0 | ilfd_band | r | 8 | ILFD code in use |
| 0x4 | OFFSET | 7:0 | offset_read | r | 0 | ILFD code minus VCO code in use, two's complement |
| 0x5 | OFFSET_START | 7:0 | start_read | r | 0 | offset that the ILFD code follows in band search and the trim starts from |
|  |  | 4:0 | offset_start | w | 0 | the same offset, two's complement, 5 bits |
| 0x6 | BAND_COUNT_LOW | 7:0 | band_count[7:0] | r | 0 | fb edges counted over 256 reference cycles for the kept band |
| 0x7 | BAND_COUNT_HIGH | 3:0 | band_count[11:8] | r | 0 | the same count's upper bits |
| 0x8 | RUN_WIDTH | 3:0 | run_width | rw | 7 | slip-free codes assumed for a run cut by a bank end or the walk limit, and for the jump of the upward walk |
| 0x9 | RUN | 7:4 | run_high | r | 0 | high end of the trim's slip-free run |
|  |  | 3:0 | run_low | r | 0 | low end of that run |
| 0xA | RUN_OPEN | 1 | high_open | r | 0 | the run's high end was cut by the bank or the walk limit |
|  |  | 0 | low_open | r | 0 | the run's low end was cut likewise |
| 0xB | WIN_COUNT | 7:0 | win_snap | r | 0 | reference cycles with win, wrapping |
| 0xC | NARROW_COUNT | 7:0 | narrow_snap | r | 0 | reference cycles with win_narrow, wrapping |
| 0xD | MISS_COUNT | 7:0 | miss_total | r | 0 | logic cycles with a missing fb edge while the pump runs, wrapping |

<!-- end of interface -->

## Figures

<!-- tables: written by doc/datasheet.py from the bench outputs of the clean-clone CI run of ce5d957 on eight cores -->

### Loop, model fitted at each corner (model)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth at 122.5, 125 and 127.5 MHz, the worse of the loop near lock and the loop of the average pump current (MHz) | 1.75, 1.57, 1.87 | 1.76, 1.82, 1.80 | 1.56, 1.58, 1.76 | 0.85 to 2.6 |
| phase margin at the same references (deg) | 56.6, 57.7, 55.8 | 55.2, 54.7, 54.9 | 57.0, 57.0, 56.6 | at least 50 |
| at 125 MHz, loop of the average current: bandwidth (MHz), margin (deg) | 1.456, 58.3 | 1.750, 55.4 | 1.536, 57.0 |  |
| at 125 MHz, loop near lock (charge slope within 20 ps): bandwidth (MHz), margin (deg) | 1.570, 57.7 | 1.820, 54.7 | 1.576, 57.0 |  |
| pump current on average and its charge slope near lock at 125 MHz (uA) | 147.2, 160.1 | 117.3, 128.5 | 182.7, 199.5 |  |
| cold start to lock at the same references (us) | 19.8, 19.4, 20.0 | 20.2, 17.9, 16.8 | 16.9, 16.6, 15.7 | at most 30 |
| VCO bands whose ILFD misses lock at the reset offset, of 16 | 0 | 7 | 0 | 0 (own row) |
| one ILFD slip in lock sets lol, 125 MHz (1 yes) | 1 | 1 | 1 | 1 (own row) |
| last clean code of the upward walk, slipping every 20 and every 40 cycles, rejected (1 both) | 1 | 1 | 1 | 1 (own row) |
| fb stopped in lock with both flags low sets lol, 125 MHz (1 yes) | 1 | 1 | 1 | 1 (own row) |
| last clean code of the upward walk, stopping fb, rejected (1 yes) | 1 | 1 | 1 | 1 (own row) |
| measured ILFD window of the kept code, in codes | 9 | 5 | 12 |  |
| win and win_narrow thresholds in the fit (ps) | 422, 141 | 453, 141 | 352, 125 |  |
| hold resistance fitted to the hold run (kohm) | 3.33 | 4.72 | 2.31 |  |
| start from bias_en to a running divider (ns) | 219 | 326 | 193 |  |
| Kvco at the locked vctl, 125 MHz (MHz/V) | 141.6 | 187.1 | 141.6 |  |
| pump current at the locked vctl (uA) | 147.2 | 117.3 | 182.7 |  |
| C3 with the VCO's vctl capacitance (pF) | 0.908 | 0.922 | 0.852 |  |
| PFD reset pulse in the fit (ps) | 117 | 149 | 88 |  |

### Cold start by phase (model, with the controller)

The `coldstart` bench times each cold start at the controller's state changes: the start from release to band search, band search up to the loop's closing, the ILFD trim from the closing to the choice of the code (its 1 us of closed loop, the wait for clean cycles, the trials and the holds) and the wait for lock. A trial is rejected when its code slips or stops fb, and each rejected trial is followed by a hold.

| corner | reference (MHz) | start (us) | band search (us) | ILFD trim (us) | lock wait (us) | sum (us) | trials, clean and rejected |
|---|---|---|---|---|---|---|---|
| tt | 122.5 | 1.37 | 5.62 | 10.81 | 2.02 | 19.82 | 6, 2 |
| tt | 125.0 | 1.34 | 7.74 | 8.61 | 1.70 | 19.39 | 5, 2 |
| tt | 127.5 | 1.31 | 8.69 | 8.63 | 1.38 | 20.01 | 5, 2 |
| ss | 122.5 | 1.37 | 7.90 | 10.35 | 0.59 | 20.21 | 4, 2 |
| ss | 125.0 | 1.34 | 6.62 | 8.35 | 1.63 | 17.94 | 3, 2 |
| ss | 127.5 | 1.31 | 8.69 | 6.02 | 0.75 | 16.77 | 3, 2 |
| ff | 122.5 | 1.37 | 9.04 | 5.91 | 0.59 | 16.91 | 3, 1 |
| ff | 125.0 | 1.34 | 8.86 | 5.82 | 0.58 | 16.60 | 2, 1 |
| ff | 127.5 | 1.31 | 8.69 | 5.08 | 0.56 | 15.64 | 1, 1 |

### Capture and hold range (model, with the controller)

`doc/capture.py` (`make capture`) runs the controller in Icarus around the plant fitted at each corner by the `coldstart` bench of the clean-clone CI run of 15d89a9 on six cores, from its `fit.json`, as that bench runs its cold starts. Its 16 bands are the band table at vmid with the shape of the band measured over vctl, so the curves stop at the fit's grid, 0.30 to 1.40 V. A reference is acquired when the cold start ends locked without cal_fail. References were tried every 1 MHz out from 125 MHz, and each edge was bisected to 0.125 MHz; a reference acquired again past the first miss would not be seen.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest reference acquired (MHz), its VCO band and locked vctl | 112.500 (band 15, 0.669 V) | 118.500 (band 8, 0.657 V) | 116.375 (band 15, 0.649 V) |
| next reference tried below it (MHz), and what the controller did | 112.375, cal_fail, the kept band beyond reach (fail_reach) | 118.375, cal_fail, fb missing in a band count (fail_fb) | 116.250, cal_fail, the kept band beyond reach (fail_reach) |
| highest reference acquired (MHz), its VCO band and locked vctl | 137.000 (band 0, 1.139 V) | 129.625 (band 2, 0.928 V) | 135.875 (band 2, 1.035 V) |
| next reference tried above it (MHz), and what the controller did | 137.125, cal_fail, the kept band beyond reach (fail_reach) | 129.750, cal_fail, no quiet ILFD code (fail_ilfd) | 136.000, cal_fail, no quiet ILFD code (fail_ilfd) |

For the hold range each run calibrates at 125 MHz on one fit and then moves the plant's tuning curves and ILFD windows to another's in 100 equal steps, 2 us apart, with recal_enable low. Lock is lost when lol rises or locked falls, and in every run that lost lock here vctl had run past the end of the fitted curve. The degrees are read as linear between the two fits' temperatures. The pump is specified from 0.45 to 1.25 V; the model's pump keeps its measured current to 1.40 V, so lock holds a little past that range.

Between corners the fits also differ in process, supply and passives (the MIMs by 11.5 % each way), so the table below holds the whole corner-to-corner shift and much overstates the drift per degree.

| calibrated at, moved toward | VCO band, ILFD code and vctl at calibration | vctl leaves 0.45 to 1.25 V at | lock lost at |
|---|---|---|---|
| tt (27 C) to ss (125 C) | 6, 6, 0.794 V | 100.5 C (75 %) | 110.3 C (85 %) |
| tt (27 C) to ff (-40 C) | 6, 6, 0.794 V | 3.6 C (35 %) | -1.8 C (43 %) |
| ss (125 C) to tt (27 C) | 4, 5, 0.718 V | 82.9 C (43 %) | 70.1 C (56 %) |
| ss (125 C) to ff (-40 C) | 4, 5, 0.718 V | 92 C (20 %) | 80.4 C (27 %) |
| ff (-40 C) to tt (27 C) | 9, 11, 0.974 V | -14.5 C (38 %) | -2.5 C (56 %) |
| ff (-40 C) to ss (125 C) | 9, 11, 0.974 V | -7 C (20 %) | 6.2 C (28 %) |

For temperature alone the tt fit's bands are moved by the shift of each band that the `vco` bench measures at tt process between 27 C (the clean-clone CI run of ce5d957 on eight cores) and the other temperature (`signoff sim signoff/escort.toml vco --corner tt --at temp=-40,125` outside CI, on netlists identical to the CI run's, VCO schematic with the extracted ILFD core), at vctl 0.45, 0.85 and 1.25 V and carried flat beyond them. The ILFD windows keep their tt values, because the ILFD was not run at those temperatures at tt process.

| calibrated at, moved toward | band shift over vctl and bands (MHz) | VCO band, ILFD code and vctl at calibration | vctl leaves 0.45 to 1.25 V at | lock lost at |
|---|---|---|---|---|
| tt, 27 C to -40 C | -16 to -0.9 | 6, 6, 0.794 V | not left | held to -40 C (vctl 0.881 V) |
| tt, 27 C to 125 C | 15.7 to 31.7 | 6, 6, 0.794 V | not left | held to 125 C (vctl 0.638 V) |

At the ss and ff processes the codes that calibration keeps at one end of the temperature range were run on transistors at the other end (`signoff sim` outside CI, schematics with the extracted ILFD core). At ss and 1.71 V the controller keeps VCO band 4 and ILFD code 5 at 125 C and 125 MHz (the `coldstart` bench of the clean-clone CI run of 9615f32). At -40 C band 4 spans 3.936 to 4.059 GHz over the pump's 0.45 to 1.25 V (the `vco` bench's band deck on the netlists of 9615f32, run for 60 ns in place of 7 and read over its last 10 ns), and the `ilfd` bench at slow and cold (`crossings/escort.toml`, on the cells of 7961aa2) finds codes 2 to 7 slip-free at 4.0 GHz, so that calibration still holds at -40 C. At ff and 1.89 V, on the cells of 7961aa2, the `coldstart` bench keeps VCO band 9 and ILFD code 13 at -40 C and 125 MHz. At 125 C band 9 still reaches 4.0 GHz, at 0.71 V (`ilfd` bench at `fast_high_supply_hot`), but the ILFD's slip-free codes at 4.0 GHz are 5 to 12, and code 13 slips there at 3250 slips a microsecond; at 85 C they are 4 to 13 (`--at temp=85`). So a calibration at ff and -40 C holds to 85 C but not to 125 C, where the slips take the loop out of lock. From there the controller waits for quiet cycles on the same codes and then flags fail_ilfd with `recal_enable` low, or searches the bands again with it set (its LOCKED state, read in the RTL, not run). Calibrated at 125 C (`coldstart` bench with `--at temp=125`) the controller keeps band 10 and ILFD code 9. At -40 C every ILFD code is slip-free at 4.0 GHz (`ilfd` bench at ff), but band 10 spans 3.907 to 3.999 GHz over 0.45 to 1.25 V (`vco` bench at ff), so 4.0 GHz lies just past the pump's specified range; the model's pump, which keeps its current to 1.40 V, would hold it, and no transistor run of the pump there was made. The code that the trim keeps at ff and -40 C sits near the top of a slip-free run that fills the bank (`coldstart_window_at_reach`), which is what the heat takes away.

### Loop on transistors (schematic, with the extracted ILFD core)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| VCO band, ILFD code and vctl preset | 6, 6, 0.788 V | 4, 4, 0.711 V | 9, 9, 0.943 V | loop |
| phase error at the first edge after the pump is enabled (ps) | 551.0 | 550.8 | 550.6 | loop |
| reference cycles run closed | 146 | 118 | 148 | loop |
| cycle from which the phase error stays under 25 ps | 121 | 93 | 123 | loop |
| largest phase error over the last 16 cycles (ps) | 21.5 | 19.5 | 21.2 | loop |
| supply power in lock, DCC and buffer included (mW) | 19.4 | 15.4 | 24.3 | loop |
| clk2g duty cycle over the last 16 cycles (%) | 50.52 | 50.28 | 50.69 | loop |
| vctl at the end (V) | 0.759 | 0.741 | 0.951 | loop |
| model against transistors, largest difference in % of the start error | 4.8 | 5.2 | 4.8 | loop |
| loop bandwidth of the model fitted from the run's preset (MHz) | 1.454 | 1.750 | 1.537 | loop |
| its phase margin (deg) | 58.2 | 55.4 | 57.1 | loop |
| bandwidth of the linear loop fitted to the transistor transient (MHz) | 1.366 | 1.566 | 1.419 | loop |
| loop in lock: bandwidth of the loop fitted to a 20 ps phase step from the preset (MHz) | 1.498 | 1.698 | 1.507 | loop |
| its phase margin (deg) | 58.0 | 55.9 | 57.1 | loop |
| its largest misfit (% of the step) | 0.3 | 0.8 | 0.8 | loop |
| model's loop near lock at the run's preset, bandwidth (MHz) and margin (deg) | 1.534, 57.8 | 1.796, 54.9 | 1.521, 57.1 | loop |
| model near lock against the lock step, larger difference (%) | 2.4 | 5.8 | 0.9 | loop |
| 125 MHz on vctl over the last 20 cycles (uV) | 423.1 | 321.2 | 500.9 | loop |
| reference spur at the VCO that it implies (dBc) | -72.4 | -72.4 | -70.9 | loop |
| reference spur at clk2g from its edges (dBc) | -78.9 | -79.8 | -78.2 | loop |
| feedback periods not 32 VCO cycles, ten cycles each side of lock | 0 | 0 | 0 | cycles |
| correction sign, worse of both sides | 1 | 1 | 1 | cycles |
| settling run with behavioural VCO and dividers, last 16 cycles (ps) | 6.3 | 12.2 | 0.4 | settle |
| start error of that run (ps) | 802.8 | 803.9 | 802.0 | settle |

The reference spur of the IP is the whole loop's: -72.4, -72.4, -70.9 dBc at the VCO (tt, ss, ff), from the 125 MHz tone on vctl over the loop run's last 20 reference cycles and the tuning slope there, and -78.9, -79.8, -78.2 dBc at clk2g from its rising edges. The spur bench reads -98.5, -95.5, -95.9 dBc, because its VCO does not run. The running VCO's varactors draw a DC current from vctl, which the pump makes up with a net up charge at each reference edge, and the ripple that charge leaves on vctl modulates the VCO; clk2g's edges carry the modulation that the vctl tone implies.

### Blocks (the ILFD core extracted, the other blocks schematic)

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| vco | coverage (GHz) | 3.586 to 4.414 | 3.468 to 4.313 | 3.716 to 4.519 |
| vco | smallest overlap of adjacent bands (% of step) | 128.9 | 127.5 | 116.2 |
| vco | band nearest 4.0 GHz at vmid, and its frequency (GHz) | 6, 4.005 | 4, 4.022 | 9, 3.985 |
| vco | Kvco near lock through R3 and C3 (MHz/V) | 155.8 | 186.4 | 145.3 |
| vco | 8 GHz ripple on vctl (mV) | 44.5 | 34.3 | 60.3 |
| vco | capacitance at vctl, tank oscillating (fF) | 683 | 672 | 625 |
| vco | largest voltage across two terminals, every band, vctl 0.45 to 1.25 V (V) | 1.800 | 1.710 | 1.890 |
| vco | supply power (mW) | 6.60 | 5.14 | 8.23 |
| ilfd (extracted) | VCO code and ILFD code chosen at 4.0 GHz | 6, 6 | 4, 4 | 9, 7 |
| ilfd (extracted) | slip-free codes at 4.0 GHz | 1 to 11 | 2 to 6 | 0 to 15 |
| ilfd (extracted) | slip-free input range, both injection devices (GHz) | at least 3.672 to 4.418 (the high end is the search's bound) | at least 3.817 to 4.314 (the high end is the search's bound) | at least 3.720 to 4.523 (both ends are the search's bound) |
| ilfd (extracted) | swing of that code at the low and high end of its range (V) | 0.088, 0.206 | 0.128, 0.127 | 0.254, 0.271 |
| ilfd (extracted) | one code past each end of the slip-free run | low: code 0 runs, 3925.0 slips/us at 0.001 V, high: code 12 runs, 3925.0 slips/us at 0.000 V | low: code 1 stops, high: code 7 runs, 0.0 slips/us at 0.011 V | low: bank end, high: bank end |
| ilfd (extracted) | fb step between codes at the run's ends, and over the run (ps) | 43.6, 97.8 | 22.6, 46.6 | 6.6, 47.3 |
| ilfd (extracted) | dcc's least input, corrector held (V) | 0.060 | 0.100 | 0.030 |
| ilfd (extracted) | injection devices' mean Vgs (V), a mean at the tank's swing taken at 5 ps and reltol 2e-3, which moved from 0.618 to 0.671 V at tt with reltol 1e-3 to 2e-3, so not shown to hold at half the step | 0.624 | 0.601 | 0.644 |
| ilfd (extracted) | largest voltage across two terminals (V) | 1.800 | 1.710 | 1.890 |
| ilfd (extracted) | output swing, peak each side (V) | 0.302 | 0.256 | 0.305 |
| ilfd (extracted) | supply power (mW) | 8.17 | 6.24 | 10.59 |
| spur | reference spur at the VCO, worst of vctl 0.45 V, lock and 1.25 V (dBc) | -98.5 | -95.5 | -95.9 |
| spur | that spur at reltol 1e-3 and 1e-4, and resolved (1) or a bound (0) | -98.5, -98.5, 1.0 | -95.5, -95.5, 1.0 | -96.7, -95.9, 1.0 |
| spur | static phase offset at the locked vctl (ps) | -0.7 | 1.2 | -0.7 |
| cp | up and down current at the locked vctl (uA) | 144.9, 149.6 | 116.7, 118.1 | 178.7, 187.1 |
| cp | up and down mismatch at vctl 0.45 and 1.25 V (%) | -0.1 to -6.4 | 1.5 to -7.2 | -0.4 to -6.3 |
| dcc | duty cycle, integrator settled, worse of 0.22 and 0.1 V input (%) | 50.36 | 49.94 | 50.60 |
| dcc | correction of a 56% input at 0.22 V and 0.1 V (%) | 0.68, 2.43 | 0.87, 6.12 | 1.27, -0.03 |
| dcc | change of that duty from the 100 ns before, 0.22 V and 0.1 V input (%) | 0.037, 0.029 | 0.035, 0.073 | 0.009, 0.014 |
| dcc | duty cycle over the mismatch samples at tt (%) | 49.26 to 50.77 (8 samples) |  |  |
| dcc | supply power with the buffer (mW) | 3.70 | 3.35 | 4.13 |
| pfd | reset pulse, upb low against dn high (ps) | 103.7 | 132.0 | 80.0 |
| pfd | pump static offset, phase error of zero net charge (ps) | 0.1 | -2.4 | 3.2 |
| pfd | win at 300 and 600 ps of error | 0, 1 | 0, 1 | 0, 1 |
| pfd | win_narrow at 100, 200 and 250 ps of error, worse of both signs | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| pfd | win and win_narrow with fb stopped, behind a quiet and a flagged cycle | 0, 0; 1, 1 | 0, 0; 1, 1 | 0, 0; 1, 1 |
| dividers | divide ratio, 0.1 to 2.1 GHz in | 16 | 16 | 16 |
| dividers | supply power at 2 GHz in (mW) | 0.20 | 0.19 | 0.21 |
| bias | pump reference (uA) | 15.1 | 12.0 | 18.7 |
| bias | vinj (V) | 1.456 | 1.434 | 1.458 |
| bias | vmid (V) | 0.851 | 0.805 | 0.895 |
| bias | supply power (mW) | 0.33 | 0.25 | 0.43 |
| lpf | vctl to vmid from 0 V and from vdd, loaded by the vco and ilfd cells (us) | 1.69, 1.86 | 2.41, 2.64 | 1.16, 1.27 |

### Drawn ILFD core (extracted), on its own configuration

Area 32749 um2 (`ilfd.area_um2`), extracted wiring capacitance 1507 fF (`ilfd.wiring_fF`); DRC (the kit's KLayout deck and Magic's full rules) pass, LVS pass, extraction pass.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| ILFD code chosen at 4.0 GHz, of the slip-free codes | 6 of 2 to 10 | 4 of 3 to 6 | 7 of 0 to 15 |  |
| slip-free input range of that code, driven by the sine (GHz) | at least 3.672 to 4.450 (the high end is the search's bound) | 3.831 to 4.263 | at least 3.550 to 4.450 (both ends are the search's bound) | from at most 3.85 to at least 4.15 |
| swing of that code at the low and high end of its range (V) | 0.077, 0.108 | 0.180, 0.209 | 0.139, 0.245 |  |
| swing at 4.0 GHz, chosen code (V) | 0.314 | 0.337 | 0.252 |  |

Each injection device alone, from `make ilfd-single` on ce5d957. It runs outside CI now (`make ilfd-single`).

| figure | tt | ss | ff |
|---|---|---|---|
| ILFD code chosen at 4.0 GHz | 6 | 4 | 7 |
| slip-free input range with the tank device alone, the tap device's gate at vinj without drive, 0.1 GHz steps (GHz) | at least 3.750 to 4.300 (the high end is the search's bound) | 3.900 to 4.200 | at least 3.700 to 4.300 (both ends are the search's bound) |
| the same with the tap device alone, the tank device's gate at vinj without drive (GHz) | 4.000 to 4.100 | 4.000 to 4.100 | does not lock at 4.0 GHz |
| swing at 4.0 GHz with the tank device alone and with the tap device alone (V) | 0.316, 0.243 | 0.334, 0.249 | 0.261, 0.151 |

### The rows the extraction moves: schematic and extracted ILFD core

Each cell gives the schematic figure (`make ilfd-schematic` on ce5d957) and then the extracted one (the clean-clone CI run of ce5d957 on eight cores).

| figure | tt | ss | ff |
|---|---|---|---|
| slip-free codes at 4.0 GHz | 4 to 13; 1 to 11 | 4 to 8; 2 to 6 | 0 to 15; 0 to 15 |
| ILFD code chosen | 8, 6 | 6, 4 | 7, 7 |
| lowest input locked, chosen code (GHz) | 3.682, 3.672 | 3.820, 3.817 | 3.737, 3.720 |
| highest input locked, chosen code (GHz) | 4.447, 4.418 | 4.324, 4.314 | 4.554, 4.523 |
| ILFD output swing, peak each side (V) | 0.297, 0.302 | 0.247, 0.256 | 0.296, 0.305 |
| ILFD supply power (mW) | 8.48, 8.17 | 6.49, 6.24 | 10.99, 10.59 |
| swing of the chosen code at its range's low end (V) | 0.082, 0.088 | 0.123, 0.128 | 0.224, 0.254 |
| swing of the chosen code at its range's high end (V) | 0.207, 0.206 | 0.101, 0.127 | 0.313, 0.271 |
| VCO coverage, low end (GHz) | 3.602, 3.586 | 3.483, 3.468 | 3.733, 3.716 |
| VCO coverage, high end (GHz) | 4.444, 4.414 | 4.340, 4.313 | 4.550, 4.519 |

### Drawn ILFD core: tank wiring resistance and current density

Computed by `layout/ilfd.py wiring` (`make wiring`) from the drawn geometry, with the sheet and cut resistances of the SKY130 Magic technology description (extract section) and the current limits of the SKY130 high-density standard cell library's technology LEF (layer sections, at 90 C; a cut's rms current is held to its DC limit, since the LEF gives none). Extraction is capacitance-only, so the series resistance goes into the coil's model (`RWA` and `RWB` in `cells/ilfd_coil.spice`, half of the worst code each). The tank's rms currents are for 0.35 V peak a side at 2.0 GHz at the code that loads each piece most; ct, vdd and vss carry 5.7 mA DC.

series resistance of the core's tank wiring: 0.272 ohm at code 12 (code 0 0.122, code 7 0.197)

| net | piece | kind | current (mA) | per um or cut (mA) | limit (mA) |
|---|---|---|---|---|---|
| tank | trunk, top segment | rms | 15.01 | 0.994 | 29.80 |
| tank | fixed half left, top plate to trunk, met4 | rms | 3.31 | 0.208 | 14.90 |
| tank | fixed half left, bottom plate via3 | rms | 3.31 | 0.017 | 0.48 |
| tank | fixed half left, bottom plate bar, met4 | rms | 3.31 | 0.199 | 14.90 |
| tank | fixed half right, top plate to trunk, met4 | rms | 3.31 | 0.208 | 14.90 |
| tank | fixed half right, bottom plate via3 | rms | 3.31 | 0.017 | 0.48 |
| tank | fixed half right, bottom plate bar, met4 | rms | 3.31 | 0.199 | 14.90 |
| tank | bank bit 3, top plate to trunk, met4 | rms | 4.48 | 0.169 | 14.90 |
| tank | bank bit 3, bottom plate via2 | rms | 4.48 | 0.099 | 0.48 |
| tank | bank bit 3, rung to the switch, met2 | rms | 4.48 | 1.119 | 6.10 |
| tank | bank bit 3, switch exit bar and rails, met2 | rms | 4.48 | 2.798 | 6.10 |
| tank | bank bit 3, switch via1 | rms | 4.48 | 0.124 | 0.29 |
| tank | bank bit 3, top plate to trunk, met4 | rms | 4.48 | 0.169 | 14.90 |
| tank | bank bit 3, bottom plate via2 | rms | 4.48 | 0.099 | 0.48 |
| tank | bank bit 3, rung to the switch, met2 | rms | 4.48 | 1.119 | 6.10 |
| tank | bank bit 3, switch exit bar and rails, met2 | rms | 4.48 | 2.798 | 6.10 |
| tank | bank bit 3, switch via1 | rms | 4.48 | 0.140 | 0.29 |
| tank | bank bit 2, top plate to trunk, met4 | rms | 2.24 | 0.120 | 14.90 |
| tank | bank bit 2, bottom plate via2 | rms | 2.24 | 0.050 | 0.48 |
| tank | bank bit 2, rung to the switch, met2 | rms | 2.24 | 0.560 | 6.10 |
| tank | bank bit 2, switch exit bar and rails, met2 | rms | 2.24 | 1.399 | 6.10 |
| tank | bank bit 2, switch via1 | rms | 2.24 | 0.112 | 0.29 |
| tank | bank bit 2, top plate to trunk, met4 | rms | 2.24 | 0.120 | 14.90 |
| tank | bank bit 2, bottom plate via2 | rms | 2.24 | 0.050 | 0.48 |
| tank | bank bit 2, rung to the switch, met2 | rms | 2.24 | 0.560 | 6.10 |
| tank | bank bit 2, switch exit bar and rails, met2 | rms | 2.24 | 1.399 | 6.10 |
| tank | bank bit 2, switch via1 | rms | 2.24 | 0.140 | 0.29 |
| tank | bank bit 1, top plate to trunk, met4 | rms | 1.12 | 0.086 | 14.90 |
| tank | bank bit 1, bottom plate via2 | rms | 1.12 | 0.025 | 0.48 |
| tank | bank bit 1, rung to the switch, met2 | rms | 1.12 | 0.280 | 6.10 |
| tank | bank bit 1, switch exit bar and rails, met2 | rms | 1.12 | 0.700 | 6.10 |
| tank | bank bit 1, switch via1 | rms | 1.12 | 0.093 | 0.29 |
| tank | bank bit 1, top plate to trunk, met4 | rms | 1.12 | 0.086 | 14.90 |
| tank | bank bit 1, bottom plate via2 | rms | 1.12 | 0.025 | 0.48 |
| tank | bank bit 1, rung to the switch, met2 | rms | 1.12 | 0.280 | 6.10 |
| tank | bank bit 1, switch exit bar and rails, met2 | rms | 1.12 | 0.700 | 6.10 |
| tank | bank bit 1, switch via1 | rms | 1.12 | 0.140 | 0.29 |
| tank | bank bit 0, top plate to trunk, met4 | rms | 0.56 | 0.062 | 14.90 |
| tank | bank bit 0, bottom plate via2 | rms | 0.56 | 0.012 | 0.48 |
| tank | bank bit 0, rung to the switch, met2 | rms | 0.56 | 0.140 | 6.10 |
| tank | bank bit 0, switch exit bar and rails, met2 | rms | 0.56 | 0.350 | 6.10 |
| tank | bank bit 0, switch via1 | rms | 0.56 | 0.070 | 0.29 |
| tank | bank bit 0, top plate to trunk, met4 | rms | 0.56 | 0.062 | 14.90 |
| tank | bank bit 0, bottom plate via2 | rms | 0.56 | 0.012 | 0.48 |
| tank | bank bit 0, rung to the switch, met2 | rms | 0.56 | 0.140 | 6.10 |
| tank | bank bit 0, switch exit bar and rails, met2 | rms | 0.56 | 0.350 | 6.10 |
| tank | bank bit 0, switch via1 | rms | 0.56 | 0.140 | 0.29 |
| vdd | top source risers and bar, met2 | dc | 5.70 | 2.375 | 2.80 |
| vdd | top source exit bar, met2 | dc | 2.85 | 1.781 | 2.80 |
| vdd | top source rails, two of 0.8 um, met2 | dc | 2.85 | 1.781 | 2.80 |
| ct | top source exit bar, met2 | dc | 2.85 | 1.781 | 2.80 |
| ct | top source to ct line | dc | 5.70 | 0.130 | 0.48 |
| ct | ct line to the coil, met3 | dc | 5.70 | 2.850 | 6.80 |
| vss | pair exit bar, met2 | dc | 2.85 | 1.781 | 2.80 |
| vss | pair source rails to the vss pin between the devices, two of 0.8 um, met2 | dc | 2.85 | 1.781 | 2.80 |
| pair drain | via2 onto the drain bar | dc | 2.85 | 0.089 | 0.48 |
| pair drain | drain bar, met3 | dc | 2.85 | 0.750 | 6.80 |
| pair drain | via2 onto the drain bar | dc | 2.85 | 0.089 | 0.48 |
| pair drain | drain bar, met3 | dc | 2.85 | 0.750 | 6.80 |
| pair drain | pair exit bar, met2 | dc | 2.85 | 1.781 | 2.80 |

### Random jitter by source at tt (estimate)

The jitter bench estimates the random jitter at clk2g at tt in the clean-clone CI run of ce5d957 on eight cores, from simulated sensitivities and device noise (ngspice has no periodic noise analysis and its devices are silent in a transient). The VCO's phase response comes from 20 kicks of 10 fC a node (vco_p, vco_n, the tail and ilfd_p) into the oscillating VCO with its real loads, against an unkicked copy in the same transient; the device noise from `.noise` with those nodes held at their voltages at 24 phases of the ILFD's cycle, every device's generator weighted by the phase response of the nodes it reaches. The pump, the filter, the varactors' gate bias and the DCC and buffer each have their own `.noise` run, and the loop model fitted at tt shapes each line. The reference is taken as noiseless.

| source | rms jitter at clk2g (ps), estimate |
|---|---|
| VCO devices, white (pair, tail, coil, bank, varactor and its bias network) | 0.230 |
| VCO devices, flicker | 0.755 |
| bias (through the VCO's tail mirror and the pump's reference) | 0.361 |
| pump current during the reset pulse | 0.220 |
| filter R1 | 0.094 |
| filter R3 | 0.056 |
| ILFD (its phase against the VCO's, and its pull on the VCO) | 0.009 |
| DCC, at the least ILFD swing of the three references | 0.312 |
| output buffer, at the same swing | 0.012 |
| total, 10 kHz to 50 MHz at clk2g | 0.955 |

The lines are shaped by the loop that small noise sees. Within 20 ps of lock the pump's charge a cycle rises as 160.1 uA times the error, against its 147.2 uA of current, so that loop is 1.57 MHz wide with 57.7 degrees of margin. Shaped by the linear loop of the average current the total is 1.000 ps. The largest single lines (ps): VCO tail flicker 0.755, VCO bias white 0.352, dcc edge 0.312, pump (pump current) 0.220, VCO tail white 0.216, filter R1 0.094. The free-running VCO's phase noise from its own devices is -96.9 dBc/Hz at 1 MHz from 4.0 GHz, mostly the tail current's low-frequency noise turned into frequency through the mean of the tail's phase response. The DCC's share is 0.312 ps at 122.5 MHz, 0.278 ps at 125 MHz, 0.265 ps at 127.5 MHz, at the ILFD's swing and slope in each reference's band. A second method injects seeded `trrandom` currents, sized from `.noise` of the tank at its common mode, into both tank nodes of the free-running oscillator and grows the timing error over 1 to 16 cycles. It runs outside CI (`make jitter-random`, which also halves the kick at vco_p to show the response is linear); in the clean-clone CI run of c140338 its phase diffusion differed from the one the phase responses give by 0.83 dB, and the half kick gave 0.5001 of the phase step. A 125 MHz crystal reference of -120 dBc/Hz at 1 kHz, -140 at 10 kHz, -150 at 100 kHz and -155 from 1 MHz, multiplied by 16 and low-passed by the loop, would add 0.069 ps rms (in quadrature). The edge noise of the PFD and the dividers is not estimated.

### Controller

Logic bench: 24 self-checking cases with 0 failures, 2 of the 100 and 150 MHz references flagged, 0 unknown output bits of 459 checked after reset.

The controller through the stock OpenROAD flow on sky130hd (`flow` bench), routed, with parasitics from the flow's own extraction.

| figure | value | limit |
|---|---|---|
| reference and fb clocks timed (MHz), clk_logic the reference divided by 4 | 135.0, 160.0 | at least 135, 160 |
| timing derate, early and late (%) | 5.0 | at least 5 |
| setup and hold slack at the slow corner, ss 100 C 1.60 V (ns) | 0.895, 0.335 | at least 0 |
| setup and hold slack at the fast corner, ff -40 C 1.95 V (ns) | 2.905, 0.092 | at least 0 |
| routing and antenna violations | 0, 0 | 0 |
| standard-cell area, without fill and tap cells (um2) | 23863 |  |
| cells, without fill and tap cells | 2320 |  |
| power at tt 25 C 1.80 V with a 125 MHz reference, default activity (mW) | 2.20 |  |

<!-- end of tables -->

### Notes

- The first two tables hold model figures, fitted at each corner to block runs with the extracted ILFD core (the second with the controller in Icarus); the others are simulations, of the extracted ILFD core and the other blocks' schematics, except the agreement row, which compares the model with the transistor loop.
- Extraction moved the ILFD's slip-free run at 4.0 GHz down by two codes (1 to 9 at tt, 1 to 5 at ss and 0 to 14 at ff, `signoff sim` of the ilfd bench on the tree of 844727f) and the VCO's bands down by about 20 MHz at tt (band 6 at vmid 3.982 GHz against 4.002, `signoff sim` of the vco bench with the re-centred ILFD and the former VCO MIMs). Magic puts 63.5 fF across a lone 26.83 um MIM unit on top of the kit's MIM model (4.4%, met4 over met3), which is most of the ILFD's shift. The ILFD's fixed MIM went from two halves of 17.6 um to 16.3 um and the VCO's fixed MIMs from 21.67 to 21.42 um, which put both back where the schematic had them then. The redrawn core's wider trunks and MIM straps add wiring capacitance again (1507 fF extracted against 1225 fF), so the table above, which sets the schematic run of 15d89a9 (`make ilfd-schematic`) beside the CI run's extracted core, shows the extracted run two to three codes lower.
- At ss the low end of the chosen code's range, 3.817 GHz, locks with 0.128 V of swing against the dcc's least input of 0.100 V, and 3.808 GHz holds without slips at 0.095 V, under it, so the end is a swing edge; the high end there is the VCO's reach (4.315 GHz, band 0 at 1.25 V). The range search bisects to 10 MHz.
- `loop_bandwidth_tt` reads the model's Kvco at the lock vctl from a tuning curve of three points (0.65, 0.85 and 1.05 V) joined by straight lines, so Kvco jumps from 141.5 to 169 MHz/V across 0.85 V in the CI run. Band 6 locks 125 MHz at 0.804 V, just under it. A parabola through the same points gives about 149 MHz/V there, and a bandwidth that scaled with Kvco would be near 1.65 MHz, the row's upper limit, so the row's margin at tt is about nil rather than the 5 % the table shows.
- The `model` bench fits only what the loop gain needs, for the band that band search keeps at each reference. At ff the 122.5 MHz reference keeps band 11, which locks at 1.00 V where Kvco is 132 MHz/V, so its bandwidth (1.565 MHz) is the lowest of the table.
- The `coldstart` bench fits what calibration needs. The ILFD windows come from the lock edges of the code that the trim keeps, bisected with the ilfd bench's judge and scaled to the other codes by the bank's measured free-running curve, and each band's 61 ns run at vmid with the ILFD at the reset offset, started from 200 mV as the ilfd bench's trials are, corrects them. The hold resistance, both window thresholds and the start time are measured at the corner too.
- At ss the ILFD at the reset offset of 0 does not lock in VCO bands 9 to 15 (3.77 to 3.51 GHz at vmid), because its step of about 85 MHz of input a code runs ahead of the VCO's 41 to 45 MHz there. The bands that the three cold starts keep at ss (6, 4 and 3) lock, and every cold start locks, so calibration is not affected, but the row `ilfd_reset_offset` is missed at ss. At tt and ff every band locks at the reset offset. The band runs used to start from rest, and then band 15 at tt and band 12 at ff, still building in the judged window, were called unlocked; band search passes through band 12 at ff, and the cold starts at 122.5 and 125 MHz failed there on the fitted plant (the design failures' note "Cold starts lost at ff after the VCO trim"). Band search and the trim step the codes of tanks that run from the end of the controller's START state, so the runs now start as the ilfd bench's trials do; the start from rest is the start run's.
- The capture range ends at tt where the kept band is beyond the VCO's reach at both ends (`fail_reach`). At ss it ends low where band search meets the bands in which the ILFD at the reset offset does not lock (`fail_fb`, the bands of `ilfd_reset_offset`), and at ss and ff it ends high where the trim finds no quiet ILFD code on the fitted windows (`fail_ilfd`), which scale one code's measured window by the bank's curve. The specification's 122.5 to 127.5 MHz lies inside at every corner. The ff high end read 127.875 MHz on the fit of the CI run of 817667e, which measured a third ILFD code at ff, and 135.875 MHz on this run's fit of two codes: it rests on the scaled windows of the codes above the measured one, which the pending key `coldstart_window_at_reach` describes, so the ff figure is the fitted plant's, not a measured window's.
- The whole-loop run holds 146, 118 and 148 reference cycles at tt, ss and ff: each corner's settling under 25 ps (cycles 121, 93 and 123 in the clean-clone CI run of 9cb3a9c) and four cycles more, 5 cycles of margin and the 16 judged cycles. When a closed run stalls at its first reference edge, it runs again with the reference train 1 ps later and then 1 ps earlier.
- An ILFD range end written "at least" is where the bench's search stopped (3.55 to 4.45 GHz, or the VCO's reach), not a lock edge.
- Each injection device alone is run in the `core` mode of `escort_ilfd`, on the extracted core driven by the sine at the VCO's least swing, with the other's gate kept at vinj through its resistor and its coupling MIM's input plate on vss, so the other device keeps its triode load and loses only its drive; each end is searched in 0.1 GHz steps, since no row reads them. At ss the tank device alone holds 3.90 to 4.20 GHz (3.80 and 4.30 GHz slip) and the tap device alone 4.00 to 4.10 GHz (3.90 and 4.20 GHz slip), where both hold 3.831 to 4.263 GHz. At the least drive the tank device carries the range, and the 0.1 GHz searches do not resolve what the tap device adds: both ends with both devices lie inside the tank device's own brackets (locked at 3.90, slipping at 3.80 GHz; locked at 4.20, slipping at 4.30 GHz). At tt the tank device alone holds 3.75 to at least 4.30 GHz and the tap device alone 4.00 to 4.10 GHz; at ff the tank device alone reaches both bounds of its search, and the tap device alone does not lock at 4.0 GHz, with 0.151 V of swing there against 0.252 V with both (`make ilfd-single` on ce5d957). Driven by the VCO in the full ilfd bench of the CI run of the code of 7d81ecd, the second injection moved the low end at ss by 92 MHz (tank device alone 3.900 to 4.226 GHz, tap device alone 3.977 to 4.100 GHz, both 3.808 GHz to at least 4.264 GHz), and at tt the tap device alone did not lock at 4.0 GHz.
- One code past each end of the slip-free run the ILFD does not lock: at tt code 0 keeps 0.8 mV of swing and code 12 0.4 mV while the first divider toggles (3925 slips per us counted at each); at ss code 1 stops and code 7 holds its phase at 11 mV, under the dcc's 100 mV there. At ff the run fills the bank. No slow slipping was seen.
- The pump current moves from 117 uA at ss through 147 uA at tt to 183 uA at ff (the loop bench's mean of up and down), while Icp times R1 moves much less, because R1 and the reference resistor are the same res_high_po unit.

## ILFD code stepped past its run in the locked loop

The controller's trim steps the ILFD code one at a time, so one code past the slip-free run is a trial it makes in every calibration. The loop bench's `stop` mode (`make ilfd-stop`, the `ilfd_stop` bench of `runs/escort.toml`, outside CI) starts the whole transistor loop in lock with the ILFD at the high end of its run at 4.0 GHz, as the ilfd bench finds it with both tanks started from 200 mV, and steps the code one past it 200 ps after a reference edge through 50 ohm and a 100 ps edge. These figures come from `signoff sim runs/escort.toml ilfd_stop --corner C --samples 0` on the tree committed as 221d4b8, schematics around the extracted ILFD core.

| figure | tt | ss | ff |
|---|---|---|---|
| VCO band, ILFD code stepped | 6, 11 to 12 | 4, 7 to 8 | no code past the run, which reaches code 15 |
| ILFD swing in the cycle before the step, and over the last five cycles (V) | 0.105, 0.0004 | 0.134, 0.0003 |  |
| fb edges in the ten reference cycles after the step | 0 | 0 |  |
| reference cycles with `win`, with `win_narrow` | 0, 0 | 0, 0 |  |
| VCO period after the step, pump up throughout (ps) | 244.5 | 245.2 |  |

The ILFD stops within two reference cycles of the step and does not slip, as the plant's stop rule has it, and both flags stay at the level of the last quiet reset, so only the controller's fb count sees the stop. The walk of the loop presets once started the ILFD from rest for each code, and on the tree of 000f5b8 it put the run's high end one code lower at tt and ss (10 and 6) than the ilfd bench's runs; stepped from there the loop stayed locked (ten fb edges, no slips, swing 0.114 and 0.128 V after the step, in runs of an earlier version of the mode that took the end from that walk). The model's band runs, which the walk and the `coldstart` bench's windows use, now start both tanks from 200 mV as the ilfd bench does, and in the CI run of d9a7a50 the walk's run is the ilfd bench's at every corner (codes 1 to 10, 2 to 6 and 0 to 15 at tt, ss and ff). The stop runs in the table, on the tree of 221d4b8, have not been run again on the redrawn core.

## Drawn ILFD core: wiring resistance, tank centre and the core alone

The runs in this section are outside CI; each names its command. "The 21.42 um tree" is the tree of 7d81ecd with the VCO's fixed MIMs at 21.42 um instead of 21.29 um, run from a copy: the ILFD core, its layout and its coil model are those of 7d81ecd and d9a7a50, and the VCO that drives the core in the `point` and `lock` modes runs about 10 MHz higher.

**Core extracted with resistance.** `make ilfd-rc` runs the ilfd bench's `point` mode at ss, ILFD code 4 (the code the bench chooses there) and two fixed VCO settings, once on the core extracted with resistance (`parasitics = "rc"`, `runs/ilfd_rc.toml`, its coil model without the computed core wiring `RWA` and `RWB`) and once on the capacitance-only core with that computed wiring in the coil model, as every CI bench runs it. The 21.42 um tree, schematics of the VCO, bias, dcc and divider around the core.

| VCO setting at ss | core | input (GHz) | locked | swing, peak each side (V) | common mode (V) |
|---|---|---|---|---|---|
| band 4, vctl 0.701 V | extracted with resistance | 3.997 | yes | 0.231 | 0.847 |
| band 4, vctl 0.701 V | capacitance only, computed wiring in the coil | 3.986 | yes | 0.250 | 0.835 |
| band 8, vctl 0.918 V | extracted with resistance | 3.840 | yes | 0.130 | 0.872 |
| band 8, vctl 0.918 V | capacitance only, computed wiring in the coil | 3.832 | yes | 0.161 | 0.863 |

The core extracted with resistance swings 8 % less near 4.0 GHz and 19 % less at 3.84 GHz, so the computed wiring resistance (0.12 to 0.27 ohm over the codes) leaves out part of the core's loss. The wiring ledger counts the trunks, the MIM straps, the bank rungs and switch exit bars and the via arrays; it leaves out the devices' own contacts and local li and met1, which the rc extraction holds, and which of these makes the difference was not traced. At 3.84 GHz the resistive core still swings 0.130 V against the dcc's least input of 0.100 V at ss. Its own low range end was not searched: one 61 ns trial of the rc netlist takes about 4 minutes.

**Lone MIMs.** `make mim-alone` draws lone MIMs of the tank's sizes with the same generator, extracts them with signoff's Magic extraction and compares them with the kit's `cap_mim_m3_1` model alone (ngspice AC at 2 GHz, tt). The 21.42 um tree.

| MIM (w = l, um) | kit model (fF) | Magic adds (fF) | adds (%) | per area (aF/um2) |
|---|---|---|---|---|
| 16.30, fixed half | 541.2 | 24.13 | 4.46 | 90.8 |
| 9.49, bank bit 0 | 185.9 | 8.59 | 4.62 | 95.4 |
| 13.42, bit 1 | 368.3 | 16.61 | 4.51 | 92.2 |
| 18.97, bit 2 | 731.1 | 32.35 | 4.42 | 89.9 |
| 26.83, bit 3 | 1455.8 | 63.49 | 4.36 | 88.2 |

Magic puts met4-over-met3 overlap across every MIM on top of the kit's model, 4.4 to 4.6 % of it. The extracted core holds 48.3 fF of it across the fixed MIM and 8.6 to 63.5 fF across each bank MIM. Were none of it in silicon, the core's differential capacitance at tt would be 49 fF lower at code 0, 77 fF at code 7 and 108 fF at code 15, and the tank would run 46, 73 and 102 MHz of input higher there, 0.55 to 1.21 codes of about 85 MHz. That is the uncertainty of the tank centre from this overlap: up to about one code high, never low.

**Fixed MIM 2 % smaller and larger.** `make ilfd-cap` runs the ilfd bench's `lock` mode (the walk, the chosen code and its lock range, driven by the VCO) with the fixed MIM's capacitance scaled, at tt and ss (the `ilfd_cap_low` and `ilfd_cap_high` benches of `runs/escort.toml`), the 21.42 um tree, extracted core.

| corner | fixed MIM | code chosen, of the slip-free codes | slip-free input range of that code (GHz) | swing at the low and high end (V) |
|---|---|---|---|---|
| tt | 0.98 | 6 of 1 to 11 | at least 3.658 to at least 4.378 (both ends are the search's bound) | 0.069, 0.211 |
| tt | 1.02 | 5 of 1 to 10 | 3.684 to at least 4.379 (the high end is the search's bound) | 0.063, 0.237 |
| ss | 0.98 | 4 of 2 to 7 | 3.825 to at least 4.263 (the high end is the search's bound) | 0.102, 0.204 |
| ss | 1.02 | 4 of 2 to 6 | 3.794 to at least 4.264 (the high end is the search's bound) | 0.121, 0.155 |

With the fixed MIM 2 % either way the trim still finds a slip-free run inside the bank at tt and ss, and `ilfd_lock_low` and `ilfd_lock_high` hold. At ss with the MIM 2 % smaller the low end is a swing edge 2 mV above the dcc's 0.100 V, so the margin of `ilfd_lock_low` there is 25 MHz.

## Crossing corners

`make crossings` runs the short benches at slow and cold (ss, 1.71 V, -40 C), fast and hot (ff, 1.71 V, 125 C), with the passives against the transistors (ss with res and cap low, ff with res and cap high) and at fast transistors with high supply and heat (ff, 1.89 V, 125 C, res and cap low; since 7961aa2, last table of this section). The figures below come from `signoff sim crossings/escort.toml BENCH` runs of commit 201294e on 2026-12-20, schematic.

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
| vco: coverage (GHz), overlap (% of step) | 3.416 to 4.305, 123.3, read while bands 3 to 15 still build up (text below) | 3.759 to 4.585, 161.1 | not run | not run |
| spur: reference spur (dBc) | no value, the offset search at 1.25 V finds no decay in its record | not run | not run | not run |
| settle: phase error over the last 16 cycles (ps) | 40.5 | not run | not run | not run |
| cycles: wrong feedback periods, correction sign | 0, 1 | not run | not run | not run |
| ilfd: slip-free input range (GHz), codes at 4.0 GHz | 3.870 to 4.255, 4 to 7 | not run | not run | 3.704 to 4.211, 0 to 6 |

At slow and cold every VCO band starts, but the low bands start slowly, and the `vco` bench reads each frequency 4 to 7 ns after its kick. Its band deck was run again for 60 ns in place of 7 (ngspice outside signoff, on the netlists of `signoff sim crossings/escort.toml vco --corner slow_cold` on commit 9615f32, VCO schematic with the extracted ILFD core). At vctl 0.45 V, 4 to 7 ns after the kick, band 3 has 1.04 V of differential amplitude (half the peak-to-peak of outp minus outn) against its final 1.33 V, and band 15 has 13 mV. Band 15 has 0.18 V 20 to 30 ns after the kick and 0.97 V 50 to 60 ns after it, and that holds at half the time step (0.98 V). Frequencies read during that build-up lie up to 35 MHz from those read 50 to 60 ns after the kick. Read there, the bands cover 3.451 to 4.307 GHz with an overlap of 111.6 % of a step, against 3.418 to 4.305 GHz and 132.1 % read 4 to 7 ns after the kick in the same runs, so `vco_cover_low`, `vco_cover_high` and `vco_band_overlap` hold at slow and cold on the settled tank. The coverage and overlap hold at fast and hot. On c5b438e the DCC needed 0.26 V with its corrector held at slow and cold, and the ILFD's range judged with that limit started at 3.870 GHz, above the 3.85 GHz of `ilfd_lock_low`; with vinj from the bias core it starts at 3.803 GHz (last table of this section). The DCC chain lacks gain at 2 GHz there (pending `dcc_slow_cold`). The spur bench stops on its own offset search at 1.25 V (pending `spur_slow_cold`). With the passives high at ff the slip-free run is open at the bank's low end, as at ff (pending `ilfd_fast_passives_high`). The `loop`, `model`, `coldstart` and `logic` benches are not in the crossing set.

The pfd bench, with its 250 ps offsets and its two fb stops, was run again at the four crossing corners by `signoff sim crossings/escort.toml pfd` on the tree committed as 13b7c42 (schematic, the pfd cell unchanged since 000f5b8). At each, `win_narrow` stays low at 100 ps and is set at 200 and 250 ps, `win` stays low at 300 ps and is set at 600 ps, and when fb stops both flags keep the last reset's level, low behind a quiet cycle and high behind a flagged one, with up high throughout.

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | 119.8, -12.0 | 86.0, -9.3 | 111.4, -8.7 | 71.2, -1.9 |

With the pump's charge made linear near zero error (sharper PFD flip-flops, window resistors 16 um in place of 14, narrow pump cascodes and a 2 pF reservoir on the dummy branch), `signoff sim crossings/escort.toml pfd` was run again on the working tree of 9b33eab, the cells as committed in 200b200. `win` stays low at 300 ps and is set at 600 ps, `win_narrow` is set at 200 and 250 ps, and both flags keep the last reset's level when fb stops, at all four. `win_narrow` is also set at 100 ps at fast and hot and at ss with the passives low, whose narrow threshold is about 90 ps, so `pfd_narrow_quiet` misses there (pending `crossings`).

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | 136.2, 10.5 | 102.1, -0.4 | 132.3, 2.7 | 79.8, 7.3 |
| pfd: charge slope over 10, 20 and 50 ps against the slope across 600 ps | 1.045, 1.054, 1.058 | 1.150, 1.148, 1.101 | 1.130, 1.128, 1.093 | 1.127, 1.118, 1.057 |
| pfd: win_narrow at 100 ps (1 set) | 0 | 1 | 1 | 0 |

With the pump reference trimmed from 16 to about 15.2 uA, `signoff sim crossings/escort.toml pfd` was run again at the four crossing corners on the cells committed as 4e76ae7. Every pfd row holds as before but `pfd_narrow_quiet` at fast and hot and at ss with the passives low, which still misses there (pending `crossings`).

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high |
|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | 136.0, 9.1 | 102.1, -0.5 | 132.3, 1.6 | 79.8, 8.0 |
| pfd: charge slope over 10, 20 and 50 ps against the slope across 600 ps | 1.043, 1.052, 1.056 | 1.152, 1.150, 1.103 | 1.131, 1.129, 1.094 | 1.128, 1.120, 1.058 |
| pfd: win_narrow at 100 ps (1 set) | 0 | 1 | 1 | 0 |

Commit 7961aa2 takes vinj from the bias core through a PMOS follower in place of a tap of a supply divider, and adds the crossing corner `fast_high_supply_hot` (ff, 1.89 V, 125 C, res and cap low). The divider tap rose with the supply while the tank's common mode did not: on af70582 the `ilfd` bench at that corner finds no code locked at 4.0 GHz, every code's tank swinging at most 1 mV at 125 C and at most 13 mV at 85 C (`--at temp=85`). The `ilfd` bench was run at every crossing corner, and at `fast_high_supply_hot` at 85 C too, by `signoff sim crossings/escort.toml ilfd` on the cells of 7961aa2, schematic with the extracted ILFD core. Each cell gives the slip-free input range of the chosen code, the swing at its two ends, the slip-free codes at 4.0 GHz, and the DCC's least input that the bench measured there and judged with.

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high | ff, 1.89 V, 125 C | ff, 1.89 V, 85 C |
|---|---|---|---|---|---|---|
| ilfd: slip-free input range (GHz), codes at 4.0 GHz | 3.803 to 4.313, 2 to 7 | 3.817 to 4.401, 5 to 12 | 3.803 to 4.439, 5 to 12 | 3.595 to 4.260, 0 to 10 | 3.818 to 4.394, 5 to 12 | 3.734 to 4.476, 4 to 13 |
| ilfd: swing at the low and high end (V), DCC's least input (V) | 0.239, 0.279; 0.23 | 0.059, 0.050; 0.04 | 0.126, 0.120; 0.10 | 0.193, 0.203; 0.03 | 0.030, 0.036; 0.03 | 0.041, 0.049; 0.03 |
| ilfd: the same on af70582 | not run | not run | not run | not run | no code locked at 4.0 GHz, swing at most 1 mV | no code locked at 4.0 GHz, swing at most 13 mV |

Every `ilfd` row holds at each of these corners but `ilfd_run_inside_low` with the passives high at ff, where the run is open at the bank's low end as at ff (pending `ilfd_fast_passives_high`). At ff, 1.89 V and 125 C both ends of the chosen code's range are swing edges at the DCC's least input (30 and 36 mV against 30 mV), 32 MHz below 3.85 GHz and 0.24 GHz above 4.15 GHz.

On the cells of b9efdf9 the other benches of `make crossings` were run at `fast_high_supply_hot` by `signoff sim crossings/escort.toml BENCH --corner fast_high_supply_hot`, and `hold` at the four other crossing corners, schematic with the extracted ILFD core. Every row of those benches holds there but `lock_cycles_sign` at `fast_high_supply_hot`, which read 0: the `cycles` bench started its runs at -150 and +50 ps in place of 100 ps either side (its reference edge's 100 ps rise, design failure notes), and from +50 ps the VCO moved 0.37 MHz over the last five cycles, under the 0.5 MHz that counts as a correction. With the start mended, `cycles` was run at the five crossing corners (and at tt, ss and ff by `signoff sim signoff/escort.toml cycles`) on the working tree after b9efdf9 with that change alone. At ff with the passives high the run from fb 100 ps ahead corrects slowly: its error grows from -99.2 to -102.6 ps over five cycles and is back at -97.3 ps by the tenth, the VCO 1.0 MHz below its parked frequency over the last five, against 40.7 to 61.3 ps of correction by the tenth cycle from the same start at the other crossing corners. The spur, settle and cycles benches at the four other crossing corners, and the pfd, divider, dcc and vco benches there, were not run again after 7961aa2.

| figure | slow and cold | fast and hot | ss, passives low | ff, passives high | ff, 1.89 V, 125 C |
|---|---|---|---|---|---|
| pfd: reset pulse, pump static offset (ps) | not run | not run | not run | not run | 88.2, 0.7 |
| pfd: charge slope over 10, 20 and 50 ps against the slope across 600 ps | not run | not run | not run | not run | 1.181, 1.164, 1.109 |
| divider: ratio | not run | not run | not run | not run | 16 |
| hold: vctl to vmid, worse of both starts (us); vinj (V) | 3.94; 1.450 | 1.56; 1.436 | 1.62; 1.519 | 2.08; 1.364 | 1.56; 1.456 |
| dcc: duty cycle (%) | not run | not run | not run | not run | 49.87 |
| vco: coverage (GHz), overlap (% of step) | not run | not run | not run | not run | 3.741 to 4.556, 160.2 |
| spur: reference spur (dBc) | not run | not run | not run | not run | -93.4 |
| settle: phase error over the last 16 cycles (ps) | not run | not run | not run | not run | 1.2 |
| cycles: wrong feedback periods, correction sign, on b9efdf9 | not run | not run | not run | not run | 0, 0 |
| cycles: the same, the start mended | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |

## Known misses

- The thinnest cold-start margin is at 122.5 MHz at ss: 20.22 us against the 24 us of the own row `lock_time_margin` and the 30 us of `lock_time` (the cold start table above).
- At ss the model's loop near lock is 5.8 % wider than the loop the lock step measures on transistors (row `near_lock_agreement`, met within its 10 %): the charge table's slope near zero times the VCO's small-step gain is 6.7 % above the gain the lock step fits there, which no run has yet explained (review Y1).
- At fast and hot and at ss with the passives low, `win_narrow` flags a 100 ps error (the crossing corners above).
- At ff every ILFD code is slip-free at 4.0 GHz, so the run is cut by both ends of the bank (rows `ilfd_run_inside_low` and `ilfd_run_inside_high`). The chosen code then sits in the middle of the bank, and its range still covers 3.85 to 4.15 GHz.
- At ss the ILFD does not lock at the reset offset in VCO bands 9 to 15 (row `ilfd_reset_offset`), as the notes above explain.
- The ILFD's p-well to deep n-well junction and its deep n-well to substrate are the linear capacitances Magic extracts (about 58 fF for the p-well), not the kit's diodes; pw2dn stopped the whole loop at ff.
- At slow and cold the DCC does not toggle divclk from its 0.1 V input and needs about 0.23 V with its corrector held, and the spur bench's offset search stops (see the crossing corners).
- The random jitter is an estimate from simulated sensitivities and device noise; the edge noise of the PFD and the dividers is not in it.
- The computed wiring resistance in the coil model leaves out part of the core's loss: at ss the core extracted with resistance swings 8 % less near 4.0 GHz and 19 % less at 3.84 GHz than the capacitance-only core with that resistance, which every CI bench runs (`make ilfd-rc`, above).
- The clean-clone CI run counted 194.5 CPU-minutes, 4.5 over the 190 aimed at for a machine of two cores (see the README's run-time table); no two-core run of this tree was made.

<!-- budget: written by doc/datasheet.py from the clean-clone CI run of ce5d957 on eight cores -->

## Power by block

`doc/power.py` (`make power`, outside CI) runs the loop bench's whole transistor loop at tt once more with every block of `escort_top` on its own supply source: the header and netlists of the `loop` bench of the clean-clone CI run of ce466f1 at tt, its preset (VCO band 6, ILFD code 5, vctl 0.8287 V) and its 90 closed reference cycles, each supply averaged over the last 16 as the bench's `power_mw` is (lock error 7.0 ps there). Schematics, with the extracted ILFD core. The block benches' own figures of the clean-clone CI run of ce5d957 on eight cores are set beside them; each runs its block alone at its own operating point. The bias row includes the reference currents that the bias sends to the pump and the VCO.

| block | in the locked loop (mW) | block bench at tt (mW) |
|---|---|---|
| bias | 0.258 | 0.33 (`hold`) |
| pfd | 0.072 | no bench prints it |
| cp | 0.452 | no bench prints it |
| lpf | 0.000 | no bench prints it |
| vco | 6.272 | 6.60 (`vco`) |
| ilfd | 8.168 | 8.17 (`ilfd`) |
| dcc | 3.672 | 3.70 (`dcc`, with the buffer) |
| dividers (div_a, div_b, div_c) | 0.196 | 0.20 (`divider`, all three at 2 GHz in) |
| controller input loads on win, win_narrow and fb | 0.000 |  |
| sum | 19.090 |  |

The blocks add up to 19.090 mW against the 19.091 mW of that run's whole loop (`loop.power_mw`), 0.001 mW (0.003 %) less, so the split run repeats its operating point. In the clean-clone CI run of ce5d957 on eight cores the whole loop draws 19.450 mW (row `power`). The blocks that a bench also prints (bias, vco, ilfd, dcc, dividers) draw 18.57 mW in the loop against 19.00 mW on their own benches, and the pfd, cp and lpf, which no bench prints, draw 0.52 mW. The controller is not in the transistor deck; the flow puts it at 2.20 mW at tt with a 125 MHz reference and its default activity (`flow` bench).

## Area

The ILFD core is drawn (`ilfd.area_um2` of `escort_ilfd` in the clean-clone CI run of ce5d957 on eight cores) and the controller's standard-cell area comes from the stock OpenROAD flow (`flow` bench of the same run). Every other block is estimated by `doc/area.py` from the netlists of the clean-clone CI run of ce5d957 on eight cores: a MOSFET counts its gate (w times l) and its drain and source areas, a MIM and a resistor their w times l, each times its multiplier, and the sum takes a layout factor of 1.3 on MIMs (plate spacing and straps) and 4 on transistors and resistors (guard rings, taps and local wiring). The same rule on the ILFD core's own schematic gives 8509 um2, against 32749 um2 drawn, because its tank trunks and mirrored floor plan take most of the core, so the VCO, an LC tank laid out the same way, takes the drawn core's ratio instead. Coils count their square outline, without a keep-out ring; the wiring between blocks and the pads are left out.

| block | area (um2) | source | how |
|---|---|---|---|
| bias | 19221 | estimated | 1350 um2 of MIM times 1.3, 4366 um2 of transistors and resistors times 4 |
| pfd | 616 | estimated | 0 um2 of MIM times 1.3, 154 um2 of transistors and resistors times 4 |
| cp | 4259 | estimated | 1024 um2 of MIM times 1.3, 732 um2 of transistors and resistors times 4 |
| lpf | 22400 | estimated | 16797 um2 of MIM times 1.3, 141 um2 of transistors and resistors times 4 |
| vco | 39523 | estimated | 5770 um2 of devices times 6.85, the drawn ILFD core's ratio |
| vco_coil | 102400 | estimated | 320 um square outline, taken from the ILFD coil, its own size unrecorded |
| ilfd | 32749 | drawn | ilfd.area_um2 of the drawn core |
| ilfd_coil | 102400 | estimated | 320 um square outline, from its model |
| dcc | 3670 | estimated | 1955 um2 of MIM times 1.3, 282 um2 of transistors and resistors times 4 |
| div2_tspc (x2) | 80 | estimated | 0 um2 of MIM times 1.3, 10 um2 of transistors and resistors times 4 |
| div4_static | 77 | estimated | 0 um2 of MIM times 1.3, 19 um2 of transistors and resistors times 4 |
| escort_ctrl | 23863 | from the flow | standard-cell area, without fill and tap cells; the flow's die is 248.56 by 248.56 um (61785 um2) |
| total | 351257 |  | 146457 um2 without the two coils |

## Plots

Every plot is drawn by `doc/plots.py` from the clean-clone CI run of ce5d957 on eight cores, ngspice-45 with sky130A, except the layout.

- VCO tuning. Every band at vctl 0.45, 0.85 and 1.25 V at each corner (points), VCO schematic loaded by the extracted ILFD core (`vco` bench), with the `coldstart` bench's fitted curves (model, lines). The shaded band is 3.92 to 4.08 GHz, and the grey span the pump's 0.45 to 1.25 V.

  ![VCO bands](vco_bands.png)

- Lock transient at tt, ss and ff. Whole transistor loop, schematics with the extracted ILFD core (`loop` bench): the phase error at each reference edge after the pump is enabled, beside the model fitted at the same corner from the same preset, and vctl's mean and range over each reference cycle.

  ![Lock transient at tt](lock_tt.png)

  ![Lock transient at ss](lock_ss.png)

  ![Lock transient at ff](lock_ff.png)

- Phase noise at clk2g by source at tt, an estimate from the jitter bench (`doc/phase_noise.py`): each line shaped by the loop fitted at tt, the seven largest apart and the rest summed, and the total. The shaded span is the 10 kHz to 50 MHz of the jitter row.

  ![Phase noise by source](phase_noise.png)

- ILFD core layout. Drawn by `doc/layout_plot.py` at 7d81ecd, before the last change to `layout/` (18c109a), so it may not show the present core, with the kit's KLayout colours: the 16 um tank trunks down both sides with the tap lines outside them, the coil pins at their top, the top source, the cross-coupled pair, the two fixed-MIM rows, the four bank bits from bit 3 down, the injection devices in their deep n-well on the axis with the coupling capacitors and gate resistors on either side, and the vlow divider.

  ![ILFD core layout](ilfd_layout.png)

<!-- end of budget -->
