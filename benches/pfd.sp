pfd check at seven phase offsets, 125 MHz

.param shift=0
.option num_threads=1 method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}

* REFERENCE AND FEEDBACK
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {2n+shift} 100p 100p 3.9n 8n)
Rfb fb_src fb 50

xdut vpfd 0 ref fb up upb dn dnb win pfd

* PUMP SWITCH STAND-INS
XL1 0 up 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch gate stand-in
XL2 0 upb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL1
XL3 vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL1
XL4 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL1

* CONTROLLER INPUT
Cwin win 0 62f $ 60 fF of wire plus a standard cell input

.control
set num_threads=1
set wr_vecnames
option numdgt=7
foreach offset -600 -300 -100 0 100 300 600
  let shift_s = $offset*1e-12
  alterparam shift=$&shift_s
  reset
  tran 2p 50n 0 2p
  wrdata pfd_$offset v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(win) i(vpfd)
end
.endc

.end
