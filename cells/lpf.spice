.subckt lpf vdd vss cp_out vctl hold holdb vmid

* ZERO BRANCH
XR1 cp_out zero vss sky130_fd_pr__res_high_po w=1.41 l=63.93 $ 15.0 kohm with head, the same unit the bias core R is built from
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ 1.75 pF unit, 19 units give 33 pF, which keeps the zero far enough under the 122.5 MHz band's crossover at ff for 50 degrees with the pump's switched capacitance and the varactor lag
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1e zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1f zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1g zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1h zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1i zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1j zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1k zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1l zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1m zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1n zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1o zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1p zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1q zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1r zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit
XC1s zero vss sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43 $ C1 unit

* RIPPLE CAPACITOR
XC2 cp_out vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF: the model's loop near lock keeps 54.7 degrees at ss with it (clean-clone CI run of 4e76ae7) and each 0.25 pF more costs about 2, while the spur bench reads -95.5 to -98.6 dBc against -40

* THIRD POLE
XR3 cp_out vctl vss sky130_fd_pr__res_high_po w=1.41 l=20.50 $ 5.0 kohm with head
XC3 vctl vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, the varactor adds about 0.35 pF

* HOLD SWITCH
XM1 cp_out hold vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 1 kohm at mid rail (sizing/nfet_01v8.csv L 0.15), small against R1
XM2 cp_out holdb vmid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ takes over near vdd where the nfet runs out of Vgs, off at mid rail

.ends lpf
