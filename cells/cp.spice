.subckt cp vdd vss up upb dn dnb en icp_ref out

* REFERENCE MIRRORS
XMR1 nref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit sink for the 15.2 uA reference, L 1 for matching, icp_ref sits near 0.75 V
XMR2 icp_ref icp_ref nref vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ self-cascode top, narrow so that its copies in XMN2 put little capacitance on nsw
XMR3 nmid icp_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of XMR1 for the PMOS reference
XMR4 pref icp_ref nmid vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMR2
XMR5 pmid pref vdd vdd sky130_fd_pr__pfet_01v8 w=9.55 l=1 ad=2.77 as=2.77 pd=19.68 ps=19.68 $ unit source 4.5% narrow, offsets the low Vsd of XMP1 and XMP2
XMR6 pref pref pmid vdd sky130_fd_pr__pfet_01v8 w=2.475 l=0.5 ad=0.7178 as=0.7178 pd=5.53 ps=5.53 $ self-cascode top, narrow as XMR2 for psw

* PUMP SOURCES
* After a switch turns on, psw or nsw settles through the switch's 1/gm, and until it has the output
* current runs high. With wide cascodes that took longer than the reset pulse, so a small phase error
* drew more charge a picosecond than a large one. The cascodes are narrow to keep these nodes light.
XMN1 nsrc icp_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=10 m=10 $ 10 copies of XMR1, about 152 uA
XMN2 nsw icp_ref nsrc vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=10 m=10 $ 10 copies of XMR2
XMP1 psrc pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=10 m=10 $ 10 copies of XMR5, about 152 uA
XMP2 psw pref psrc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=10 m=10 $ 10 copies of XMR6

* STEERING SWITCHES
* The PFD drives these gates directly, upb and dn on the output pair, so both paths are two stages
* from the flip-flops and each PFD driver carries exactly one switch gate.
XMS1 pout upb psw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 70 to 80 mV drop at out 1.25 V, about 20 fF of gate
XMS2 pdum up psw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMS1
XMS3 nout dn nsw vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 mV drop, wide so nsw settles well inside the reset pulse, about 12 fF of gate
XMS4 ndum dnb nsw vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMS3

* ENABLE
* en is static in operation, so it sits in series with the out switches instead of in their gate drive.
* Each series switch is a transmission gate. A lone PMOS with its body at vdd has almost no overdrive
* near out 0.85 V and leaves pout high after every pulse, which reaches out as up charge.
* The dummy paths carry always-on copies so that psw and nsw do not step when the current is steered.
XME1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
XME2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XME1
XME3 out enb pout vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice XMS1, carries the up current from out 1 V up
XME4 dummy vss pdum vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XME3
XME5 out en nout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice XMS3
XME6 dummy vdd ndum vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XME5
XME9 out en pout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the up current from out 1 V down, as wide as XME3 so pout settles within the pulse
XME10 dummy vdd pdum vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XME9
XME11 out enb nout vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the down current from out 0.8 V up, the width of XME3
XME12 dummy vss ndum vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XME11
XME7 dummy en psw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the up current, any size carries it
XME8 dummy enb nsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the down current

* DUMMY RESERVOIR
* The buffer below cannot sink or source a whole pump current, so while one switch is on alone the
* other current would move dummy, and psw or nsw with it, by an amount that grows with the error.
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 152 uA for 100 ps moves dummy by 7.6 mV

* DUMMY BUFFER, NMOS INPUT HALF
* Two low-Vt halves in parallel cover out from 0.45 to 1.25 V, and long devices give a follower error near 1% of out.
XMB1 ntail icp_ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice XMR1 without the cascode, about 40 uA at tt
XMB2 nload out ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on from out 0.6 V up
XMB3 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMB2
XMB4 nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt keeps the diode Vsd near that of XMB5 at out 1.25 V
XMB5 dummy nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMB4

* DUMMY BUFFER, PMOS INPUT HALF
XMB6 ptail pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice XMR5 without the cascode, about 30 uA at tt
XMB7 pload out ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ on from out 1.0 V down
XMB8 dummy dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMB7
XMB9 pload pload vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt keeps the diode Vds near that of XMB10 at out 0.45 V
XMB10 dummy pload vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMB9

.ends cp
