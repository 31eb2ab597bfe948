.subckt dcc vdd vss inp inn en out outb divclk

* WIRE LOADS
Cwire_inp inp vss 20f $ wire 100 um
Cwire_inn inn vss 20f $ wire 100 um
Cwire_divclk divclk vss 15f $ wire 80 um

* INPUT COUPLING
XCa inp na sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, about 10 times the gate load of na
XCb inn nb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as XCa
XRa vca na vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 47 kohm, high-pass corner near 26 MHz
XRb vcb nb vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as XRa

* THRESHOLD REPLICA
XM1 vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM3 at the same ratio, so vm sits at the input trip point
XM2 vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XM4

* INPUT INVERTERS
XM3 pa na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XM4, trip point near vdd/2
XM4 pa na vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate so the coupling loses under 10%
XM5 pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM3
XM6 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM4

* SECOND STAGE
XM7 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 times XM8 for equal edges
XM8 qa pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out near 4 into XM11 and XM15
XM9 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XM7
XM10 qb pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM8

* DIVIDER TAP
XM11 divclk qa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 15 fF wire plus about 10 fF of TSPC clock in about 50 ps
XM12 divclk qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM8
XM13 spare qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy, loads qb as the tap loads qa
XM14 spare qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13

* OUTPUT BUFFER
XM15 ra qa vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ predriver, fan-out near 3 into XM19
XM16 ra qa vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as XM15
XM17 rb qb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XM15
XM18 rb qb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as XM15
XM19 out ra vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 fF load with edges near 40 ps, rise matched to fall
XM20 out ra vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM19
XM21 outb rb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM19
XM22 outb rb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM19

* DUTY DETECTORS
XRp out spa vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kohm, 42 ns with XCp
XCp spa vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF, ripple near 5 mV peak to peak at 2 GHz
XRn outb spb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRp
XCn spb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as XCp
XRu vdd half vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRp, 10 uA divider
XRd half vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRu

* INTEGRATOR FOR OUT
XM23 mirror_a half tail_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm near 8 uS, long for low offset
XM24 vca spa tail_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM25 mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance and matching
XM26 vca mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM27 tail_a vm enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 2 uA from the replica voltage
XCia vca vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, loop bandwidth near 1 MHz
XM28 vca en vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the integrator at the trip point while en is low

* INTEGRATOR FOR OUTB
XM29 mirror_b half tail_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM30 vcb spb tail_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM31 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM32 vcb mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM33 tail_b vm enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM27
XCib vcb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as XCia
XM34 vcb en vm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM28

* ENABLE
XM35 enable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts both integrator tails

.ends dcc
