# ilfd_run_inside_low, attempt 2

Vinj lowered by 0.1 and 0.2 V at ff in single 61 ns trials of the ilfd bench's deck, outside CI: slip-free from code 2 and from code 3, but up to code 15, so one end stays at the bank's end whatever the centring.
