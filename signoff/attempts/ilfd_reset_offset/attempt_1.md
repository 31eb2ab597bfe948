# ilfd_reset_offset, attempt 1

Reset offset 0; coldstart bench, CI runs of 522c708 and cde5f7c: the ILFD misses in VCO bands 10 to 15 at ss, 8 bands with band 9.
