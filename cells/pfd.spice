.subckt pfd vdd vss ref fb up upb dn dnb win win_narrow

* UP FLIP-FLOP
XM1 ua_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps ua from fighting XM3 when rst comes with ref low, narrow to spare rst
XM2 ua ref ua_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM1, ua has the whole low half of ref to charge
XM3 ua rst vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clears ua and the gates of XM4, XM5, XM4r and XM5r, about 40 fF, so the clear is sharp whichever edge came last
XM4 uqb ua vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives XM7, XM8 and the XM17 pass gate into XM19; fast edges let a late flip-flop settle inside the reset pulse
XM5 uqb ua uqb_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stack of two, strong enough that uqb reaches vss before rst comes
XM6 uqb_s ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM5
XM4r uqr ua vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM4 that drives only the reset NOR, so the outputs stay off the reset loop; narrower than XM4 to keep the reset pulse under 150 ps at ss
XM5r uqr ua uqr_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM5, as narrow as XM4r
XM6r uqr_s ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM5r
XM7 ux uqb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives XM21, XM22 and the error NOR, about 9 fF, in step with the XM17 pass gate
XM8 ux uqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XM7

* DOWN FLIP-FLOP
XM9 da_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM1
XM10 da fb da_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM2
XM11 da rst vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3
XM12 dqb da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM4
XM13 dqb da dqb_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM5
XM14 dqb_s fb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM5
XM12r dqr da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM4r
XM13r dqr da dqr_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM5r
XM14r dqr_s fb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM6r
XM15 dx dqb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM7
XM16 dx dqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM8

* UP OUTPUTS
* Every pump switch gate sits two stages behind its flip-flop. The pass gates take the place of an
* inverter on the up and dn side, so upb and dn, which turn the output pair on, switch within about 7 ps.
* Each dummy switch turns off after its output switch turns on and back on before the output switch
* turns off, so psw and nsw never float while the current is steered.
XM17 uqb vdd ut vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, delay set equal to XM7 and XM8; twice minimum so ut settles inside the reset pulse
XM18 uqb vss ut vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM17
XM19 up ut vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy PMOS switch of the pump, about 20 fF, in 40 ps
XM20 up ut vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as XM19, so up falls before upb rises
XM21 upb ux vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output PMOS switch of the pump, about 20 fF, as XM19
XM22 upb ux vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XM21, turns the output switch on

* DOWN OUTPUTS
XM23 dqb vdd dt vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM17
XM24 dqb vss dt vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM17
XM25 dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output NMOS switch of the pump, about 12 fF, rises with the fall of upb and ahead of the fall of dnb
XM26 dn dt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XM25, so dn falls after dnb rises
XM27 dnb dx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy NMOS switch of the pump, as XM25
XM28 dnb dx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM26

* RESET
* rst is one NOR stage behind the flip-flops, so the reset pulse is three gate delays long. Every node
* on the path of the later flip-flop must settle inside that pulse, or the switch that turns on last
* turns off early and the charge near zero error grows faster than the error. The flip-flops and
* pass gates are therefore sized for sharp edges rather than a longer pulse.
XM29 rst_s uqr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair lifts rst and the clear gates, about 25 fF, in 40 ps
XM30 rst dqr rst_s vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM29
XM31 rst uqr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ends the pulse, speed not needed
XM32 rst dqr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM31

* ERROR PULSE DELAY
XM33 either_b ux either_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR, series PMOS at twice the width
XM34 either_s dx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XM33
XM35 either_b ux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XM36 either_b dx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM35
XR1 either_b late_b vss sky130_fd_pr__res_high_po w=0.35 l=16 $ about 15 kohm into XM37 puts the window near 410 ps at tt, 340 at ff and 450 at ss, and 325 to 575 ps at the four crossing corners
XM37 vss late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 25 fF, flat over process unlike a MIM
XM38 late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the RC ramp
XM39 late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM38
XM40 early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the clear stack, minimum 2:1
XM41 early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM40

* WINDOW LATCH
* A master-slave flip-flop cannot turn over within a reset pulse this short, so a set-clear
* latch samples late while a buffered copy of rst is high.
XM42 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum 2:1, the only window load on rst
XM43 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM42
XM44 sample rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two stack gates, about 4 fF
XM45 sample rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of XM44
XM46 wqb sample set_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set stack, about twice the drive of XM50
XM47 set_s late vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM46
XM48 wq sample clear_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clear stack, as XM46
XM49 clear_s early vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XM46
XM50 wq wqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong enough to lift wq before sample falls
XM51 wq wqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM52 wqb wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM50
XM53 wqb wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM51

* WINDOW OUTPUT
XM54 win_b wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper into XM56
XM55 win_b wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM54
XM56 win win_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 62 fF of wire and controller input at 125 MHz
XM57 win win_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM56

* NARROW WINDOW
* The narrow window has its own NOR on ux and dx, so its ramp starts one gate after the first edge and
* either_b keeps the load that sets win. The threshold is the ramp's delay less the gates from the second
* edge to the close of sample, and these slow down at ss as the RC does, so it moves little over corners.
* Within about 20 ps of the threshold neither stack flips the latch, and the flag keeps its last state.
XM58 narrow_either_b ux narrow_either_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum on ux, whose load moves upb and so the reset pulse and the pump offset
XM59 narrow_either_s dx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider than XM58, so a first edge on fb must also empty narrow_either_s, as rst is later with ref second
XM60 narrow_either_b ux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as XM58
XM61 narrow_either_b dx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM60
XR2 narrow_either_b narrow_ramp vss sky130_fd_pr__res_high_po w=0.35 l=16 $ as XR1, lengthened with it when the faster flip-flops moved both thresholds about 30 ps earlier
XM62 vss narrow_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=1.5 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ gate capacitor, inverted over the whole fall to the trip of XM63 and XM64
XM63 narrow_late narrow_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the falling ramp
XM64 narrow_late narrow_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM63
XM65 narrow_early narrow_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the clear stack, as XM40
XM66 narrow_early narrow_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM40

* NARROW WINDOW LATCH
* sample is a short pulse off a minimum inverter, and every gate added to it lowers its peak and
* weakens the window latch's clear. The set and clear stacks therefore share one clock device,
* which works because narrow_late and narrow_early are never both high.
XM67 narrow_common sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock of both stacks, as XM46
XM68 narrow_qb narrow_late narrow_common vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ set, as XM47
XM69 narrow_q narrow_early narrow_common vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clear, as XM49
XM70 narrow_q narrow_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM50
XM71 narrow_q narrow_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM51
XM72 narrow_qb narrow_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM50
XM73 narrow_qb narrow_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM51

* NARROW WINDOW OUTPUT
XM74 win_narrow_b narrow_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper into XM76, keeps the output's Miller charge off the latch
XM75 win_narrow_b narrow_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM74
XM76 win_narrow win_narrow_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM56
XM77 win_narrow win_narrow_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM76

.ends pfd
