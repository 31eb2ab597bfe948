* mim_alone, extracted by Magic
.subckt mim_alone top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bottom top 6e-15
Cw1 top bottom 3f
Cw2 bottom untied_substrate 5e-15
Cw3 top untied_substrate 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_alone
