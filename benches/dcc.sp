dcc bench: skewed 2 GHz differential input, duty with the corrector closed and open

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ven en 0 {vdd}

* SKEWED INPUT
* The pulses are 40/60 at mid level. The AC coupling in the cell takes back part of that skew.
Vinp srcp 0 PULSE(0.45 1.25 0 100p 100p 100p 500p)
Vinn srcn 0 PULSE(1.25 0.45 0 100p 100p 100p 500p)
Rsp srcp inp 200
Rsn srcn inn 200
Csp inp 0 30f
Csn inn 0 30f

* DEVICE UNDER TEST
xdut vdd 0 inp inn en out outb divclk dcc

* LOADS
xdiv vload 0 divclk div_q div_qb div2_tspc
xserp vload 0 out serp serializer_input
xsern vload 0 outb sern serializer_input
Cwire_out out 0 50f $ wire to the serializer
Cwire_outb outb 0 50f $ wire to the serializer

* Stand-in for the serializer clock input, a kit inverter of about 100 fF of gate.
.subckt serializer_input vdd vss in y
XMp y in vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMn y in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cy y vss 20f
.ends serializer_input

.option method=trap
.control
set num_threads=1
set wr_vecnames

* CLOSED LOOP
tran 10p 1.5u 0 10p
wrdata dcc_closed.txt v(out) v(outb) i(vdd) v(xdut.vca) v(xdut.vm)

* OPEN LOOP
alter ven dc=0
tran 10p 200n 0 10p
wrdata dcc_open.txt v(out) v(outb) i(vdd) v(xdut.vca) v(xdut.vm)
.endc
.end
