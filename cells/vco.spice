.subckt vco vdd vss vctl b0 b1 b2 b3 ibias outp outn

* TAIL MIRROR
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ takes the 50 uA ivco_ref at 12.5 uA/um, the density of XMT
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=270 l=0.5 nf=54 ad=39.15 as=40.6 pd=285.7 ps=296.2 $ 67.5 times XMD for 3.4 mA, kept below 5 mA so the swing at ff stays under 1.89 V
XCF ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, keeps the 8 GHz tail ripple off the mirror gate

* CROSS-COUPLED PAIRS
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=20 ad=10.15 as=11.16 pd=75.8 ps=83.38 $ 24 uA/um, gm/ID near 11 (sizing/nfet_01v8_lvt.csv), 18 mS, four times the tank loss; low Vt, 100 mV less VGS than nfet_01v8, so the pair starts at ss, 1.71 V and -40 C
XMN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=20 ad=10.15 as=11.16 pd=75.8 ps=83.38 $ as XMN1
XMP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ 19 uA/um, gm/ID near 5.6 (sizing/pfet_01v8.csv), 9.5 mS, narrower than XMN so the peak stays below vdd at ff
XMP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ 19 uA/um, gm/ID near 5.6 (sizing/pfet_01v8.csv), 9.5 mS

* FIXED CAPACITANCE
XCX1 outp vss sky130_fd_pr__cap_mim_m3_1 w=21.29 l=21.29 $ 0.91 pF fixed, puts the bank span at 3.59 to 4.41 GHz at tt; 43 fF under 0.95 pF, 11 fF because the low-Vt pair moved every band about 14 MHz down, 21 fF because the extracted ILFD core's load moved them about 20 MHz more and 11 fF because its 29.6 um injection gates moved them about 10 MHz more
XCX2 outn vss sky130_fd_pr__cap_mim_m3_1 w=21.29 l=21.29 $ as XCX1

* VARACTOR
* The gates are AC-coupled and biased from a divider of vdd, because gates tied to the
* tank put the steep part of the curve near vctl 0.45 V. Two halves biased apart
* spread Kvco over the whole vctl range and across corners.
XRV1 vdd vvh vss sky130_fd_pr__res_high_po w=2.85 l=24 $ vvh at 0.84 of vdd, 1.51 V at tt; 2.85 um wide for about 2.7 kohm, so the gates follow vctl with a 24 ns time constant at tt rather than 88 ns (the model bench's vctl step)
XRV2 vvh vvl vss sky130_fd_pr__res_high_po w=2.85 l=39 $ vvl at 0.58 of vdd, 1.05 V at tt
XRV3 vvl vss vss sky130_fd_pr__res_high_po w=2.85 l=88 $ a ratio, so the resistor corner cancels
XCCHP outp ghp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.80 pF, about 3.5 times the varactor
XRGHP ghp vvh vdd sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 10 kohm, 10 ns gate time constant, body on vdd because the gate swings above it
XMVHP vctl ghp vctl vctl sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48 $ accumulation varactor, 0.23 pF at full accumulation, Kvco near 150 MHz/V
XDWHP vss vctl sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35 $ n-well of XMVHP to substrate, 5.5 by 8.2 um of active and its tap ring, about 20 fF
XCCHN outn ghn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.80 pF, about 3.5 times the varactor
XRGHN ghn vvh vdd sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 10 kohm, 10 ns gate time constant, body on vdd because the gate swings above it
XMVHN vctl ghn vctl vctl sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48 $ accumulation varactor, 0.23 pF at full accumulation, Kvco near 150 MHz/V
XDWHN vss vctl sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35 $ n-well of XMVHN to substrate, 5.5 by 8.2 um of active and its tap ring, about 20 fF
XCCLP outp glp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.80 pF, about 3.5 times the varactor
XRGLP glp vvl vdd sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 10 kohm, 10 ns gate time constant, body on vdd because the gate peaks near vdd at ff
XMVLP vctl glp vctl vctl sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48 $ accumulation varactor, 0.23 pF at full accumulation, Kvco near 150 MHz/V
XDWLP vss vctl sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35 $ n-well of XMVLP to substrate, 5.5 by 8.2 um of active and its tap ring, about 20 fF
XCCLN outn gln sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.80 pF, about 3.5 times the varactor
XRGLN gln vvl vdd sky130_fd_pr__res_high_po w=0.35 l=10.8 $ 10 kohm, 10 ns gate time constant, body on vdd because the gate peaks near vdd at ff
XMVLN vctl gln vctl vctl sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48 $ accumulation varactor, 0.23 pF at full accumulation, Kvco near 150 MHz/V
XDWLN vss vctl sky130_fd_pr__model__parasitic__diode_pd2nw area=77 perim=35 $ n-well of XMVLN to substrate, 5.5 by 8.2 um of active and its tap ring, about 20 fF

* BANK
* An off switch node is held near vdd/2 through mid, so with the tank swing on it no
* junction or gate sees more than the supply. An on switch node is lifted to about 0.15 V
* through RE, because the tank's common mode at twice the frequency reaches it through the
* bank capacitors and would take it below ground, putting more than vdd across gate and drain.
* The switch gate sits about 60 mV below the bit through RS, which carries RE's current, and
* CG holds the common mode that the channel couples onto it below that margin, so the gate
* never rises above vdd.
XCA0 outp sp0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 57 fF, bit 0 of the binary bank
XCB0 outn sn0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 57 fF
XMS0 sp0 g0 sn0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ switch, Q near 20 at 4 GHz, width scales with the capacitor
XRS0 b0 g0 vss sky130_fd_pr__res_high_po w=0.35 l=7.63 $ 8 kohm, drops 57 mV with RE's 7 uA while the bit is on
XCG0 g0 vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ 50 fF, five times the switch gate, keeps the coupled ripple to a fifth
XRA0 sp0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, defines the switch node
XRB0 sn0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
XRC0 bb0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ with RD, half of bb
XRD0 mid0 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 20 uA while the bit is off
XRE0 g0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=236 $ 220 kohm from the gate against RC and RD, mid at 0.08 of vdd when on, 0.46 when off
XMIP0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives only RC
XMIN0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

XCA1 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57 $ 114 fF, bit 1 of the binary bank
XCB1 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=7.57 l=7.57 $ 114 fF
XMS1 sp1 g1 sn1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ switch, Q near 20 at 4 GHz, width scales with the capacitor
XRS1 b1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=7.63 $ 8 kohm, drops 57 mV with RE's 7 uA while the bit is on
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pF, five times the switch gate, keeps the coupled ripple to a fifth
XRA1 sp1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, defines the switch node
XRB1 sn1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
XRC1 bb1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ with RD, half of bb
XRD1 mid1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 20 uA while the bit is off
XRE1 g1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=236 $ 220 kohm from the gate against RC and RD, mid at 0.08 of vdd when on, 0.46 when off
XMIP1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives only RC
XMIN1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

XCA2 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 $ 229 fF, bit 2 of the binary bank
XCB2 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 $ 229 fF
XMS2 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ switch, Q near 20 at 4 GHz, width scales with the capacitor
XRS2 b2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=7.63 $ 8 kohm, drops 57 mV with RE's 7 uA while the bit is on
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 $ 0.2 pF, five times the switch gate, keeps the coupled ripple to a fifth
XRA2 sp2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, defines the switch node
XRB2 sn2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
XRC2 bb2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ with RD, half of bb
XRD2 mid2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 20 uA while the bit is off
XRE2 g2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=236 $ 220 kohm from the gate against RC and RD, mid at 0.08 of vdd when on, 0.46 when off
XMIP2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives only RC
XMIN2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

XCA3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 $ 458 fF, bit 3 of the binary bank
XCB3 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 $ 458 fF
XMS3 sp3 g3 sn3 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ switch, Q near 20 at 4 GHz, width scales with the capacitor
XRS3 b3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=7.63 $ 8 kohm, drops 57 mV with RE's 7 uA while the bit is on
XCG3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14 $ 0.4 pF, five times the switch gate, keeps the coupled ripple to a fifth
XRA3 sp3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, defines the switch node
XRB3 sn3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
XRC3 bb3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ with RD, half of bb
XRD3 mid3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ about 20 uA while the bit is off
XRE3 g3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=236 $ 220 kohm from the gate against RC and RD, mid at 0.08 of vdd when on, 0.46 when off
XMIP3 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives only RC
XMIN3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* WIRE LOADS
CWP outp vss 30f $ wire 150 um
CWN outn vss 30f $ wire 150 um
CWV vctl vss 40f $ wire 200 um
.ends vco
