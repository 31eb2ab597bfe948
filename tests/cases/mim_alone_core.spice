* ilfd, extracted by Magic
.subckt ilfd vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct
X0 outp outn sky130_fd_pr__cap_mim_m3_1 l=16.3 w=16.3
X1 outn outp sky130_fd_pr__cap_mim_m3_1 l=16.3 w=16.3
X2 outp sp0 sky130_fd_pr__cap_mim_m3_1 l=9.49 w=9.49
X3 outn sn0 sky130_fd_pr__cap_mim_m3_1 l=9.49 w=9.49
X4 vlow vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8 ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
Cw0 outn outp 6e-14
Cw1 outp sp0 9e-15
Cw2 outn sn0 9e-15
Cw3 outp vss 5e-14
Cw4 vlow vss 2e-14
.ends ilfd
