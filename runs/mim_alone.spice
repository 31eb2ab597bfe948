.subckt mim_alone top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 $ one half of the ILFD's fixed MIM
.ends

.subckt mim_alone_b0 top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49 $ ILFD bank, weight 1
.ends

.subckt mim_alone_b1 top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=13.42 l=13.42 $ weight 2
.ends

.subckt mim_alone_b2 top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=18.97 l=18.97 $ weight 4
.ends

.subckt mim_alone_b3 top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83 $ weight 8
.ends
