.subckt vco_coil a b vss

* SERIES BRANCH
L1 a mid 1.5n $ differential inductance
R1 mid b 3.3 $ metal loss, series Q 11.4 at 4 GHz

* SHUNT BRANCHES
* With the substrate loss below, the differential Q at 4 GHz is 11.0 and the
* effective inductance 1.53 nH.
C1 a sa 40f $ oxide capacitance to substrate
RS1 sa vss 100 $ substrate loss
C2 b sb 40f $ oxide capacitance to substrate
RS2 sb vss 100 $ substrate loss

.ends vco_coil
