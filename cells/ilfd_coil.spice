.subckt ilfd_coil a b ta tb ct vss

* WINDING
* Each half is two segments split at its tap. The halves are wound in the same sense, so
* differential current sees L(1 + k) and common-mode current from a and b into ct sees L(1 - k).
L1 a n1 0.3606n $ segment, 3.0 nH between a and b with the couplings below
R1 n1 ta 0.860 $ metal loss, Q 11 at 2 GHz
L2 ta n2 0.3606n $ as L1
R2 n2 ct 0.860 $ as R1
L3 ct n3 0.3606n $ as L1
R3 n3 tb 0.860 $ as R1
L4 tb n4 0.3606n $ as L1
R4 n4 b 0.860 $ as R1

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
* centre-tap underpass on the axis. The core's pins are 41 um either side of the axis (outp,
* outn), 38 um either side (tapp, tapn) and on the axis (ct). Each feed is a 2 um met4 wire at about 0.2 fF/um. They sit in
* the coil's model, as the coil's ports are at the core's pins, so every bench of the core
* with its coil has them.
CLA a vss 11f $ feed a to outp, 35 um across and 20 um up
CLB b vss 11f $ as CLA
CLTA ta vss 7.6f $ feed ta to tapp, 18 um across and 20 um up
CLTB tb vss 7.6f $ as CLTA
CLCT ct vss 4f $ feed ct, 20 um up

* SUBSTRATE
CA a vss 40f $ oxide under the outer turn
CB b vss 40f $ as CA
CTA ta vss 20f $ tap underpass
CTB tb vss 20f $ as CTA
CCT ct vss 20f $ centre-tap underpass
.ends
