.subckt bias vdd vss en icp_ref ivco_ref vinj vbp vmid

* ENABLE
XME1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, light gate load
XME2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XME3 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls pgate to vdd, every PMOS mirror off
XME4 ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds ngate, every NMOS mirror off
XME5 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parks the ILFD top source off
XME6 dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV drop at the 6.3 uA divider current
XME7 gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the vmid follower
XME8 gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ opens the vmid follower
XME9 drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps XM2 off, a floating drive leaks 20 uA through it

* VGS OVER R CORE
XM1 drive ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5 $ 5 units, Vgs 0.72 V at 9.6 uA sets the core current
XM2 pgate drive ngate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt and wide, so drive stays clear of the XM3 headroom despite body effect
XM3 drive pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ 5 units of 2 uA, low Vt leaves pgate near 1.15 V so XM2 keeps its Vds
XM4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ diode, 5 units
XR1 ngate rcore1 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ same 15 kohm unit as the LPF R1, so Icp times R1 carries no resistor corner
XR2 rcore1 rcore2 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core R unit
XR3 rcore2 rcore3 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core R unit
XR4 rcore3 rcore4 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core R unit
XR5 rcore4 vss vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core R unit
XCP pgate vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, damps the core loop

* START-UP
* XMS1 draws about 1 uA for as long as the bias is enabled.
XMS1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
XMS2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at Vgs 0.7 by sizing/nfet_01v8.csv L 0.5, outruns XMS1 once the core runs
XMS3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose, a stronger kick held pgate at ngate and latched the start-up on
XMS4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick off when disabled

* REFERENCE OUTPUTS
XM5 icp_ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 mult=8 m=8 $ 8 units, about 15.2 uA: with the loop near lock on the VCO's small-step gain, 4 um units (16 uA) gave 1.657 MHz at tt and 125 MHz against the 1.35 to 1.65 of loop_bandwidth_tt, and 7 units gave 1.34 MHz with the low-Vt VCO pair, before the linear pump
XM6 ivco_ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=26 m=26 $ 26 units, 50 uA, one over the ratio as the core runs 4% low
XM7 vbp ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=22 m=22 $ 22 units for 40 uA, two over the ratio because vbp sits 0.9 V below the XM1 drain
XM8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ILFD top source mirrors it, Vsg 1.34 V at 40 uA (sizing/pfet_01v8.csv L 0.5)

* DIVIDER FOR VMID
XRD1 dtop dtap1 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD2 dtap1 dtap2 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD3 dtap2 dtap2a vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD4 dtap2a dtap3 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD5 dtap3 dtap4 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD6 dtap4 dtap5 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD7 dtap5 dtap6 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD8 dtap6 dtap7 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD9 dtap7 dtap8 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD10 dtap8 mref vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD11 mref dtap9 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ mref at 9/19 of the supply
XRD12 dtap9 dtap10 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD13 dtap10 dtap11 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD14 dtap11 dtap12 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD15 dtap12 dtap13 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD16 dtap13 dtap14 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD17 dtap14 dtap15 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD18 dtap15 dtap16 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit
XRD19 dtap16 vss vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ divider unit

* INJECTION GATE BIAS
* The tank's common mode is set by the NMOS pair at the top source's current, which the core sets,
* so the injection devices' gate bias comes from the core too and not from the supply. The core
* current, a threshold over R, runs through resistors of the core's own unit into vref. At twice
* the core's length the mirror's ratio to the core rises with the core's overdrive, which about
* offsets ngate's fall with heat: vref holds within about 2 % over process, supply and temperature,
* and moves about 5 % where the resistor corner runs against the transistors'. A PMOS follower
* drives vinj from vref: the VCO's common mode moves the injection MIMs' charge onto vinj whenever
* its swing changes, and the follower's few kohm return it with a time constant near 12 ns (11.8 ns
* at ff, 1.89 V and 125 C, at 5 ps and at 2.5 ps alike, where vinj then holds 1.4563 V in both).
XM15 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6 $ 6 units of twice the core's length, about 10 uA, the level shift's 2 uA of it not through the resistors; the length cuts drain-induced barrier lowering, so vref moves about 0.08 V a volt of supply
XRI1 vref rinj1 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ 11 core units, 165 kohm: vinj 1.43 to 1.46 V at tt, ss, ff and the crossings of supply and temperature, 1.36 to 1.52 V with the passives against the transistors
XRI2 rinj1 rinj2 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI3 rinj2 rinj3 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI4 rinj3 rinj4 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI5 rinj4 rinj5 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI6 rinj5 rinj6 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI7 rinj6 rinj7 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI8 rinj7 rinj8 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI9 rinj8 rinj9 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI10 rinj9 rinj10 vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XRI11 rinj10 vss vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ core unit
XM16 gpi gpi vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift, a unit of XM17 at 2 uA
XM18 gpi ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 2 uA through the level shift
XM17 vss gpi vinj vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 $ follower, 2 units at 8 times the shift's density, so vinj sits 0.12 to 0.17 V above vref and vref keeps the headroom of its mirror; 3 to 7 kohm out
XM19 vinj pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16 $ 16 units, 31 uA into the follower
XCI vinj vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, holds vinj against coupling from the injection gates

* VMID FOLLOWER
XM9 gn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit, 2 uA into the level shift
XM10 gn gn mref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XM13
XM11 gp gp mref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XM14, low Vt keeps gp above ground
XM12 gp ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, 2 uA out of the level shift
XM13 vdd gn vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ 8 uA at rest, sources the hold current
XM14 vss gp vmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ 8 uA at rest, sinks the hold current
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, takes the C2 charge share when hold closes

.ends bias
