.subckt ilfd_coil a b ta tb ct vss

* Four uncoupled segments of 0.75 nH give 3 nH between a and b, Q 11 at 2 GHz.
L1 a n1 0.75n
R1 n1 ta 0.860
L2 ta n2 0.75n
R2 n2 ct 0.860
L3 ct n3 0.75n
R3 n3 tb 0.860
L4 tb n4 0.75n
R4 n4 b 0.860

* SUBSTRATE
CA a vss 40f
CB b vss 40f
CTA ta vss 20f
CTB tb vss 20f
CCT ct vss 20f
.ends
