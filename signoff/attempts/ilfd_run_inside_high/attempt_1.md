# ilfd_run_inside_high, attempt 1

The ILFD bank re-scaled to about 85 MHz of input a code and the tank re-centred; ilfd bench, extracted core, CI runs of 522c708 and cde5f7c: slip-free at 4.0 GHz up to code 15 at ff.
