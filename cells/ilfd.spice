.subckt ilfd vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct

* CORE
XMP ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=80 $ 80 copies of the 4/0.5 vbp diode, 3.2 mA into the centre tap
XM1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ keeps oscillating under the injection devices' triode load, tank CM near 0.8 V
XM2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matches M1
XCF outp outn sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28 $ fixed tank capacitance, 2.0 GHz at code 7 with the 3 nH coil

* INJECTION
* M3, M4 and their dummies sit in a deep n-well p-well tied to ct. With the body on vss the
* gate (vinj plus the VCO swing) would see over 2.1 V to the body, and the body effect
* would cost lock range.
XM3 outp g3 outn ct sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ injection across the tank, its triode resistance lowers the loaded Q
XM4 tapp g4 tapn ct sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ second injection across the coil taps, same gate phase as M3 so the currents add
XC3 injp g3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ about 85% of the VCO swing reaches the gate
XC4 injp g4 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ as C3
XR3 vinj g3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, high-pass corner near 30 MHz
XR4 vinj g4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ as XR3

* DUMMY LOAD ON THE OTHER VCO PHASE
XM3D ct g3d ct ct sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of M3 so injn sees the gate load of injp
XM4D ct g4d ct ct sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of M4
XC3D injn g3d sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ copy of C3
XC4D injn g4d sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ copy of C4
XR3D vinj g3d vss sky130_fd_pr__res_high_po w=0.35 l=20 $ copy of XR3
XR4D vinj g4d vss sky130_fd_pr__res_high_po w=0.35 l=20 $ copy of XR4

* CAPACITOR BANK
* An open switch node is parked at the tank CM through MUP/MUN, not at vdd, so that
* with the tank swing on it no device sees more than vdd across its terminals.
* bit 0
XCP0 outp sp0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 50 fF across the tank, weight 1
XCN0 outn sn0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ as CP0
XMS0 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on resistance below 1/40 of the branch reactance at 2 GHz
XMDP0 sp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN0 sn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP0 sp0 b0 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN0 sn0 b0 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 1
XCP1 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=10.00 l=10.00 $ weight 2
XCN1 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=10.00 l=10.00 $ as CP1
XMS1 sp1 b1 sn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ scaled with the capacitor
XMDP1 sp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN1 sn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP1 sp1 b1 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN1 sn1 b1 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 2
XCP2 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ weight 4
XCN2 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ as CP2
XMS2 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ scaled with the capacitor
XMDP2 sp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN2 sn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP2 sp2 b2 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN2 sn2 b2 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 3
XCP3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=20.00 l=20.00 $ weight 8
XCN3 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=20.00 l=20.00 $ as CP3
XMS3 sp3 b3 sn3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ scaled with the capacitor
XMDP3 sp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN3 sn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP3 sp3 b3 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN3 sn3 b3 ct vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
.ends
