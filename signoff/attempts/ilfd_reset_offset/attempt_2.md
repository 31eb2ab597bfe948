# ilfd_reset_offset, attempt 2

Reset offset -1 in single trials of the coldstart bench's band runs at ss, outside CI: bands 1 and 12 to 15 miss.
