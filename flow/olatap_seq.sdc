# corner figures
# tseq is 1.8 times the clock-to-output of dfrtp_1 at 10 fF, the delay that every transistor bench
# gives d_cosim
set tseq [dict get {slow 1.35 typical 0.63 fast 0.432} $::env(SEQUENCER_CORNER)]

# sequencer clock
# the clock net has no buffer because the clock drivers' SCLK inverter drives it. the budget counts
# from SCLK at mid-rail, so the port gets an edge and not the inverter's delay. 0.15 ns lies above
# that inverter's 20-80 % edges into 100 fF in the clock-driver block deck, at most 0.058 ns
# rising and 0.038 ns falling at ss.
create_clock -name sclk -period 12.5 [get_ports clk]
set_input_transition -rise 0.15 [get_ports clk]
set_input_transition -fall 0.15 [get_ports clk]

# enable loads
# gate width on each enable at 1.4 fF/um, plus 15 fF of wire to one path driver and 20 fF to
# the three gates on track
set_load 0.035 [get_ports {charge[*]}]
set_load 0.029 [get_ports {read[*]}]
set_load 0.028 [get_ports mute]
set_load 0.066 [get_ports track]

# enable budget
# every enable launched on the rising edge must reach mid-rail within tseq of it, because the
# analog gap is sized on that delay
set rising [get_ports {charge[*] read[*] mute}]
set_output_delay -clock sclk -max [expr {12.5 - $tseq}] $rising
set_output_delay -clock sclk -min 0 $rising

# track
# track is launched on the falling edge, and the clock drivers use it only while CLK is high, so it
# is timed to 1 ns before the next rising edge rather than to tseq
set_output_delay -clock sclk -max 1.0 [get_ports track]
set_output_delay -clock sclk -min 0 [get_ports track]

# static pins
# delay, test and tpath change rarely and at any time, and each passes two flip-flops, so no
# clock edge is theirs. the bound only keeps the route to the first flip-flop short, and they
# get no hold check.
set static [get_ports {delay[*] test tpath[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $static
set_input_delay -clock sclk 0 $static
set_max_delay -ignore_clock_latency 2.0 -from $static
set_false_path -hold -from $static

# reset release
# rst_n reaches only the two flip-flops of the reset synchroniser, whose output releases every other
# flip-flop and is timed from the clock. rst_n is released in the low phase of the clock, at least
# 2 ns before the rising edge, so its own recovery and removal checks take that window. a release
# outside it is still safe, because the second flip-flop resolves a metastable first one.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock sclk -clock_fall -max 4.25 [get_ports rst_n]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports rst_n]
