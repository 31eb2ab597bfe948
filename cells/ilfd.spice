.subckt ilfd vdd vss injp injn b0 b1 b2 b3 vinj vbp outp outn tapp tapn ct

* CORE
XMP ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=120 $ 120 copies of the 4/0.5 vbp diode, 4.8 mA into the centre tap, keeps the ss swing above the dcc's need with the tank wiring's resistance in the coil model
XM1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ keeps oscillating under the injection devices' triode load, tank CM near 0.8 V
XM2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matches M1
XCF1 outp outn sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 $ fixed tank capacitance, centres the slip-free run at 4.0 GHz input near code 7 at tt on the extracted core
XCF2 outn outp sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 $ second half, plates swapped so outp and outn each carry one top and one bottom plate

* INJECTION
* M3, M4 and their dummies sit in a deep n-well p-well tied to ct. With the body on vss the
* gate (vinj plus the VCO swing) would see over 2.1 V to the body, and the body effect
* would cost lock range.
XM3 outp g3 outn ct sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 nf=4 ad=4.292 as=6.438 pd=30.76 ps=46.14 $ injection across the tank, its triode resistance lowers the loaded Q; 29.6 um takes the core alone under the VCO's least drive down to 3.825 GHz at ss, where 24 um left 3.869; 36 um (3.794) was set aside on band runs then started from rest, not run since
XM4 tapp g4 tapn ct sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 nf=4 ad=4.292 as=6.438 pd=30.76 ps=46.14 $ second injection across the coil taps, same gate phase as M3 so the currents add
XC3 injp g3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ about 85% of the VCO swing reaches the gate
XC4 injp g4 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ as C3
XR3 vinj g3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, high-pass corner near 30 MHz
XR4 vinj g4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ as XR3

* DUMMY LOAD ON THE OTHER VCO PHASE
XM3D ct g3d ct ct sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 nf=4 ad=4.292 as=6.438 pd=30.76 ps=46.14 $ copy of M3 so injn sees the gate load of injp
XM4D ct g4d ct ct sky130_fd_pr__nfet_01v8 w=29.6 l=0.15 nf=4 ad=4.292 as=6.438 pd=30.76 ps=46.14 $ copy of M4
XC3D injn g3d sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ copy of C3
XC4D injn g4d sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ copy of C4
XR3D vinj g3d vss sky130_fd_pr__res_high_po w=0.35 l=20 $ copy of XR3
XR4D vinj g4d vss sky130_fd_pr__res_high_po w=0.35 l=20 $ copy of XR4

* ISOLATED P-WELL
* The p-well holds M3, M4, M3D and M4D with their tap rings. Its deep n-well is tied to vdd
* through its n-well ring. The p-well to deep n-well and deep n-well to substrate
* capacitances come from extraction of the drawn core; the schematic has no well elements,
* since LVS refuses ideal ones.

* CAPACITOR BANK
* An open switch node is parked at the tank CM through MUP/MUN, not at vdd, so that
* with the tank swing on it no device sees more than vdd across its terminals. The
* pull-ups' n-well sits on ct for the same reason.
* A closed switch node is held at vlow, about 0.1 V, not at vss. The 2f ripple of the
* tank CM reaches it through the bank capacitor, and from vss it dipped below ground,
* which put more than vdd between the switch gate and its drain at ff.
XRL1 ct vlow vss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 140 kohm, with XRL2 vlow near ct/8
XRL2 vlow vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ about 20 kohm
XCL vlow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, keeps the pull-downs' ripple off vlow
* bit 0
XCP0 outp sp0 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49 $ 90 fF across the tank, weight 1, a step of about 85 MHz input so the run fits the bank over corners
XCN0 outn sn0 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49 $ as CP0
XMS0 sp0 b0 sn0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ on resistance below 1/40 of the branch reactance at 2 GHz
XMDP0 sp0 b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN0 sn0 b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP0 sp0 b0 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN0 sn0 b0 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 1
XCP1 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=13.42 l=13.42 $ weight 2
XCN1 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=13.42 l=13.42 $ as CP1
XMS1 sp1 b1 sn1 vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ scaled with the capacitor
XMDP1 sp1 b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN1 sn1 b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP1 sp1 b1 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN1 sn1 b1 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 2
XCP2 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=18.97 l=18.97 $ weight 4
XCN2 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=18.97 l=18.97 $ as CP2
XMS2 sp2 b2 sn2 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ scaled with the capacitor
XMDP2 sp2 b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN2 sn2 b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP2 sp2 b2 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN2 sn2 b2 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
* bit 3
XCP3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ weight 8
XCN3 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ as CP3
XMS3 sp3 b3 sn3 vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22 $ scaled with the capacitor
XMDP3 sp3 b3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only, minimum size
XMDN3 sn3 b3 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MDP
XMUP3 sp3 b3 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, holds the open node at DC only
XMUN3 sn3 b3 ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as MUP
.ends
