divider chain check, div2_tspc to div2_tspc to div4_static

.param fin=2e9
.option num_threads=1 method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* CLOCK SOURCE
Vclk src 0 pulse(0 {vdd} 0 100p 100p {0.5/fin-100p} {1/fin})
Rsrc src in 50
XD1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first shaping inverter
XD2 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XD1
XD3 clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drive as the divclk tap
XD4 clk mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XD3
Cclk clk 0 15f $ wire 80 um

* CHAIN
xa vdiv 0 clk a a_b div2_tspc
xb vdiv 0 a b b_b div2_tspc
xc vdiv 0 b fb div4_static

* FB LOAD
Vref ref 0 0
xpfd vdd 0 ref fb up upb dn dnb win win_narrow pfd
Cctrl fb 0 2f

.control
set num_threads=1
set wr_vecnames
option numdgt=7
foreach mhz 2000 1800 2100 100
  let fin = $mhz*1e6
  alterparam fin=$&fin
  reset
  let period = 1/fin
  * 16 fb periods: three to settle and 13 edges for the post script, which needs 10
  let stop = 256*period
  let step = period/50
  tran $&step $&stop
  wrdata divider_$mhz v(clk) v(fb) i(vdiv)
end
.endc

.end
