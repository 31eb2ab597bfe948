# The divider's register drives clk_logic through a kit clock buffer, and the SDC creates clk_logic
# on the buffer's output. A generated clock on the register's own output put the divider's feedback
# and the snapshot enable on the clock network, and the tree builder balanced them as sinks.
set driver {w:clk_logic %ci1:+[Y] t:$buf %i}
set buffer {w:clk_logic %ci1:+[X] t:sky130_fd_sc_hd__clkbuf_2 %i}

select -assert-count 1 {*}$driver
techmap -map [file join [file dirname [info script]] clock_buffer.v] {*}$driver
yosys rename -wire -suffix _buffer {*}$buffer
select -assert-count 1 c:clk_logic_buffer
