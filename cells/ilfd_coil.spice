.subckt ilfd_coil a b ta tb ct vss

* WINDING
* Each half is two segments split at its tap. The halves are wound in the same sense, so
* differential current sees L(1 + k) and common-mode current from a and b into ct sees L(1 - k).
L1 fa n1 0.3606n $ segment, 3.0 nH between a and b with the couplings below
R1 n1 tai 0.860 $ metal loss, Q 11 at 2 GHz
L2 tai n2 0.3606n $ as L1
R2 n2 cti 0.860 $ as R1
L3 cti n3 0.3606n $ as L1
R3 n3 tbi 0.860 $ as R1
L4 tbi n4 0.3606n $ as L1
R4 n4 fb 0.860 $ as R1

* COUPLING
K12 L1 L2 0.30 $ turns of one half
K34 L3 L4 0.30 $ as K12
K13 L1 L3 0.39 $ 0.39 per segment pair gives 0.6 between the halves
K14 L1 L4 0.39 $ as K13
K23 L2 L3 0.39 $ as K13
K24 L2 L4 0.39 $ as K13

* FEED WIRES TO THE CORE
* The coil, about 320 um across, sits 20 um above the drawn core's top edge, with its ends
* 6 um either side of the axis, the tap underpasses coming out 20 um either side and the
* centre-tap underpass on the axis. The core's pins are 51 um either side of the axis (outp,
* outn, the middle of its 16 um trunks), 62.5 um either side (tapp, tapn) and on the axis (ct).
* The end feeds are 16 um of met4 under met5, 45 um across and 20 um up, the tap feeds 2 um of
* met4, 42.5 um across and 20 um up, and the ct feed 4 um of met4, 20 um up. Resistance at the kit's
* sheet resistance (met4 0.047, met5 0.0285 ohm a square), inductance by the straight-wire formula,
* capacitance at the kit's met4 area and edge figures (8.4 aF/um2, 36.7 aF/um).
RFA a2 fa 0.073 $ 65 um over 16 um at 0.0177 ohm a square
RFB b2 fb 0.073 $ as RFA
LFA a a1 34p $ 65 um, 16 um wide
LFB b b1 34p $ as LFA
RFTA tai ta1 1.47 $ 62.5 um of 2 um met4
LFTA ta1 ta 54p $ 62.5 um, 2 um wide
RFTB tbi tb1 1.47 $ as RFTA
LFTB tb1 tb 54p $ as LFTA
RFCT cti ct1 0.235 $ 20 um of 4 um met4, carries the core's 5.7 mA
LFCT ct1 ct 10p $ 20 um, 4 um wide
CLA a vss 14f $ feed a, 1040 um2 and 130 um of edge
CLB b vss 14f $ as CLA
CLTA ta vss 6f $ feed ta, 125 um2 and 125 um of edge
CLTB tb vss 6f $ as CLTA
CLCT ct vss 2f $ feed ct

* CORE TANK WIRING
* The drawn core's trunks, straps and rungs, which a capacitance-only extraction leaves out: the
* worst over the bank's codes of the series resistance that layout/ilfd.py computes from the
* drawn geometry (python3 layout/ilfd.py wiring), half on each side.
RWA a1 a2 0.136 $ half of 0.272 ohm, code 12
RWB b1 b2 0.136 $ as RWA

* SUBSTRATE
CA a vss 40f $ oxide under the outer turn
CB b vss 40f $ as CA
CTA ta vss 20f $ tap underpass
CTB tb vss 20f $ as CTA
CCT ct vss 20f $ centre-tap underpass
.ends
