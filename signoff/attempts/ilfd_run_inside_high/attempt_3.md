# ilfd_run_inside_high, attempt 3

24 um and then 29.6 um injection devices with the tank's wiring resistance in the coil model; ilfd bench, CI runs of the code of 7d81ecd and the clean-clone CI run of d9a7a50: codes 0 to 15 at ff, 10 at tt and 6 at ss.
