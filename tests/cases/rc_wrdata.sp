* RC step written by wrdata with and without vector names
.option num_threads=1
vin in 0 pulse(0 1.8 0 100p 100p 1n 2n)
r1 in out 1k
c1 out 0 100f
.control
set wr_vecnames
tran 200p 2n
wrdata rc_vecnames.txt v(in) v(out)
unset wr_vecnames
wrdata rc_plain.txt v(in) v(out)
.endc
.end
