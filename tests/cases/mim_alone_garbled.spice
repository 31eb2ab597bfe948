* mim_alone, extracted by Magic
.subckt mim_alone top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bottom top 6e-15x
Cw1 bottom untied_substrate 5e-15
.ends mim_alone
