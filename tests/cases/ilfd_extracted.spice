* ilfd, extracted by Magic
.subckt ilfd vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct
X0 ct vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 tapn net_g4_7 tapp ct sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X2 outp g3 outn ct sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X3 tapp net_g4_7 tapn ct sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X4 outn g3 outp ct sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=1.86 ps=12.62 w=6 l=0.15
X5 ct net_n0_885_n62_89 ct ct sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X6 vss outp outn vss sky130_fd_pr__nfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X7 outn outp sky130_fd_pr__cap_mim_m3_1 l=16.3 w=16.3
X8 outp outn sky130_fd_pr__cap_mim_m3_1 l=16.3 w=16.3
X9 outp sp0 sky130_fd_pr__cap_mim_m3_1 l=9.49 w=9.49
X10 g3 injp sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X11 injp net_g4_7 sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X12 injn net_n0_885_n62_89 sky130_fd_pr__cap_mim_m3_1 l=12.25 w=12.25
X13 vinj g3 vss sky130_fd_pr__res_high_po w=0.35 l=20
X14 vinj net_g4_7 vss sky130_fd_pr__res_high_po w=0.35 l=20
X15 sp0 b0 outn vss sky130_fd_pr__nfet_01v8 ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=0.15
Cw0 g3 injp 1.42609e-14
Cw1 net_g4_7 injp 1.42881e-14
Cw2 injp outp 5.185e-17
Cw3 g3 vss 6.32496e-15
Cw4 outp outn 1.2e-13
.ends ilfd
