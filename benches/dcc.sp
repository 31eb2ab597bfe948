dcc bench: ILFD-like sine with a second-harmonic skew, duty held and settled at two amplitudes

.param amp=0.22
.param skew=0.22

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en 0 PWL(0 0 150n 0 150.1n {vdd})

* ILFD OUTPUT
* The 4 GHz term is common to both sides, as the tank's even harmonic is. At 0.22 of the fundamental
* it stretches the high phase of each side to about 56% after the AC coupling.
Vinp_f srcp_f 0 SIN(0.8 {amp} 2e9 0 0 0)
Vinp_h srcp srcp_f SIN(0 {amp*skew} 4e9 0 0 90)
Vinn_f srcn_f 0 SIN(0.8 {amp} 2e9 0 0 180)
Vinn_h srcn srcn_f SIN(0 {amp*skew} 4e9 0 0 90)
Rsp srcp inp 300 $ tank output impedance near resonance
Rsn srcn inn 300 $ as Rsp

* DEVICE UNDER TEST
xdut vdd 0 inp inn en out outb divclk dcc

* LOADS
xdiv vload 0 divclk div_q div_qb div2_tspc
xserp vload 0 out serp serializer_input
xsern vload 0 outb sern serializer_input
Cwire_out out 0 50f $ wire to the serializer
Cwire_outb outb 0 50f $ wire to the serializer

* Serializer clock input, a kit inverter of 101 fF of switched gate charge at tt.
.subckt serializer_input vdd vss in y
XMp y in vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ with XMn, 101 fF of input
XMn y in vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ half of XMp for a mid-rail trip point
Cy y vss 40f $ wire to the serializer's latches
.ends serializer_input

.option method=trap
.control
set num_threads=1
set wr_vecnames
save v(out) v(outb) v(divclk) v(div_q) v(xdut.vca) v(xdut.vcb) v(xdut.vi) v(inp) i(vdd)

* TYPICAL SWING
* The integrator runs from 150 ns. In the 1 us runs of the bench at tt, ss and ff (schematic) the
* output duty moved under 0.02% after 600 ns at this swing and after 400 ns at the least one, so
* each run ends 100 ns after that; the post script prints how far the last two windows differ.
tran 10p 700n 0 10p
wrdata dcc_typical.txt v(out) v(outb) v(divclk) v(div_q) v(xdut.vca) v(xdut.vcb) v(xdut.vi) v(inp) i(vdd)

* LEAST SWING
alterparam amp=0.1
reset
tran 10p 500n 0 10p
wrdata dcc_least.txt v(out) v(outb) v(divclk) v(div_q) v(xdut.vca) v(xdut.vcb) v(xdut.vi) v(inp) i(vdd)
.endc
.end
