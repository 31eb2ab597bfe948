.subckt dcc vdd vss inp inn en out outb divclk

* WIRE LOADS
Cwire_inp inp vss 20f $ wire 100 um
Cwire_inn inn vss 20f $ wire 100 um
Cwire_divclk divclk vss 15f $ wire 80 um

* INPUT COUPLING
XCa inp na sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 255 fF, about 10 times the gate and Miller load of na
XCb inn nb sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ as XCa
XRfa pa na vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm, biases XM3 at its own trip point, high-pass near 50 MHz
XRfb pb nb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRfa

* CORRECTION INJECTORS
* Keep vca loaded by gates only. A resistive load makes the integrator lossy, and a resistor
* from vca to na left about 1% of duty error.
XM36 na vca vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 1 uA, with XRfa a gain near 2.3 from vca to pa
XM37 na vca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a quarter of XM36
XM38 nb vcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XM36
XM39 nb vcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM37

* REPLICAS
XM1 vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of XM3, vm tracks the input trip point and biases the tails
XM2 vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of XM4
XM40 vi vi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XM36, vi is the injectors' null, about 0.17 V under vm
XM41 vi vi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XM37

* INPUT INVERTERS
XM3 pa na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XM4, trip point near vdd/2
XM4 pa na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain near 4 at 2 GHz into XM7, so 0.1 V at na gives about 0.4 V at pa
XM5 pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM3
XM6 pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM4

* SECOND STAGE
XM7 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio of XM3, so a small pa swings about this stage's trip point
XM8 qa pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out near 2 into XM11 and XM15
XM9 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM7
XM10 qb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM8

* DIVIDER TAP
XM11 divclk qa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 15 fF wire plus about 10 fF of TSPC clock in about 50 ps
XM12 divclk qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XM11 over 2.5 for equal edges
XM13 spare qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy, loads qb as the tap loads qa
XM14 spare qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13

* OUTPUT BUFFER
XM15 ra qa vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ predriver, fan-out near 3 into XM19
XM16 ra qa vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as XM15
XM17 rb qb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XM15
XM18 rb qb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as XM15
XM19 out ra vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 101 fF of serializer gate and 50 fF of wire, 20-80% edges near 58 ps, rise matched to fall at tt
XM20 out ra vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM19
XM21 outb rb vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ as XM19
XM22 outb rb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM19

* DUTY DETECTORS
XRp out spa vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 23 kohm, 10 ns with XCp, pole near 15 MHz well above the loop crossover
XCp spa vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF, ripple near 20 mV peak to peak at 2 GHz
XRn outb spb vss sky130_fd_pr__res_high_po w=0.35 l=25 $ as XRp
XCn spb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as XCp
XRu vdd half vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 93 kohm, 10 uA divider
XRd half vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ as XRu

* INTEGRATOR FOR OUT
* spa drives the mirror side because the injector inverts: a high duty raises vca, which lowers na.
XM23 mirror_a spa tail_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm near 4 uS, long for low offset
XM24 vca half tail_a vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM25 mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance and matching
XM26 vca mirror_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM27 tail_a vm enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.7 uA from vm, keeps the loop crossover under the detector pole at ss
XCia vca vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, settles within 0.5 us
XM28 vca en vi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the integrator at the injectors' null while en is low

* INTEGRATOR FOR OUTB
XM29 mirror_b spb tail_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM30 vcb half tail_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM23
XM31 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM32 vcb mirror_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM33 tail_b vm enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM27
XCib vcb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as XCia
XM34 vcb en vi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XM28

* ENABLE
XM35 enable en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts both integrator tails

.ends dcc
