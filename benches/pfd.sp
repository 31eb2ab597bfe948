pfd check at seventeen phase offsets and two fb stops, 125 MHz, pump cell on the outputs

.param shift=0 pulses=0
.option num_threads=1 method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}

* REFERENCE AND FEEDBACK
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {2n+shift} 100p 100p 3.9n 8n {pulses}) $ pulses=0 runs without end
Rfb fb_src fb 50

xdut vpfd 0 ref fb up upb dn dnb win win_narrow pfd

* PUMP AND ITS BIAS
xbias vdd 0 vdd icp_ref ivco_ref vinj vbp vmid bias
XLV ivco_ref ivco_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 50 uA VCO reference, as the tail mirror input
xcp vdd 0 up upb dn dnb vdd icp_ref out cp
XCF out 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 140 uA for 100 ps moves out by 2.8 mV
.ic v(out)=0.85

* CONTROLLER INPUT
XCW win 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ wire, about 60 fF
XWP win_b win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ controller input, minimum 2:1
XWN win_b win 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XWP
XCN win_narrow 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ as XCW
XNP narrow_b win_narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XWP
XNN narrow_b win_narrow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XWP

* 5 ps steps give the reset_pulse_ps and pump_offset_ps of 2 ps steps (91.3 against 91.2 ps and -5.0 ps,
* pfd bench at tt on the schematic of 204d248) in less than half the run time.
.control
set num_threads=1
set wr_vecnames
option numdgt=7
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) v(win_narrow) v(out) vpfd#branch
foreach offset -600 -300 -250 -200 -100 -50 -20 -10 0 10 20 50 100 200 250 300 600
  let shift_s = $offset*1e-12
  alterparam shift=$&shift_s
  reset
  tran 5p 36n 0 5p
  wrdata pfd_$offset v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) v(win_narrow) v(out) i(vpfd)
end

* FB STOPS AFTER THREE EDGES
* The last fb edge is at 18 ns plus the offset, and the run ends after five more whole reference cycles.
alterparam pulses=3
alterparam shift=0
reset
tran 5p 67n 0 5p
wrdata pfd_stop_quiet v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) v(win_narrow) v(out) i(vpfd)

alterparam shift=600p
reset
tran 5p 67n 0 5p
wrdata pfd_stop_flagged v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) v(win_narrow) v(out) i(vpfd)
.endc

.end
