* three fingers of one device, the middle one drawn with drain and source swapped, a dummy of two
* fingers with drain and source on one net, and a device that only looks like the first one
.subckt fingers d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=2.0 pd=10.0 as=1.0 ps=6.0 w=9 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=9 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=3.0 ps=14.0 w=9 l=0.15
X3 b g b b sky130_fd_pr__nfet_01v8 ad=1.5 pd=8.0 as=0.5 ps=4.0 w=9 l=0.15
X4 b g b b sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.5 ps=4.0 w=9 l=0.15
X5 d g s b sky130_fd_pr__nfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=9 l=0.5
C0 d s 1.5f
X6 d b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends fingers
