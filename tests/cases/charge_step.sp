* vctl step into 0.5 pF and a 0.2 pF coupling to a 4 GHz tank, with and without the step
.option num_threads=1 method=trap
vstep stepped 0 pwl(0 0.75 20n 0.75 20.1n 0.77)
vflat flat 0 0.75
vtank tank 0 sin(0.9 0.5 4e9)
c1 stepped 0 0.5p
c2 stepped tank 0.2p
c3 flat 0 0.5p
c4 flat tank 0.2p
.control
tran 2p 50n
wrdata charge_step.txt i(vstep) v(tank) i(vflat) v(tank)
.endc
.end
