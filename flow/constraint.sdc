# PWM logic constraints

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name osc_on -period 1000.0 [get_ports osc_on]
set_clock_uncertainty 0.1 [all_clocks]

# Oscillator into the clk domain
# osc_on reaches clk flip-flops only through asynchronous clears: it holds the blanking
# counter at zero while low, and its toggle flip-flops hold each period counter through
# the other's period. The oscillator is unrelated to clk, so a release near a clk edge
# takes that edge or the next. Blanking then ends 70 to 80 ns after the set edge, which
# the blanking budget allows, and a period count moves by one. Only bit 0 moves on the
# first count.
set_false_path -from [get_clocks osc_on] -to [get_clocks clk]

# Clock domain back to the latch
# The latch loads the top bit of the period counter at the set edge. That bit rises once
# a period, at the 64th clk edge, and falls only through the clear that the set edge
# itself starts. With clk above 64 f_osc it has settled at least one clk period before the
# read (14 ns at 65 edges of a 1.1 MHz period), so the crossing gets a 5 ns bound instead
# of a clk relationship. Only a clk within one edge of 64 f_osc can land the bit inside
# the latch's setup window, where the set edge may go either way or resolve late, so the
# operating range stays clear of that limit. Blank reaches the latch's clear on the same
# bound. It falls at the end of blanking, where the clear's assertion needs no check, and
# rises only while osc_on is low, about 100 ns before the next set edge, so no hold
# relationship applies.
set_max_delay 5.0 -from [get_clocks clk] -to [get_clocks osc_on]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc_on]

# Asynchronous clears
# cmp_trip, osc_max and rst_n come from continuous-time comparators and the supervisor,
# unrelated to either clock, and only clear the latch and the counters. Each gets a 2 ns
# budget to the reset pins instead of an input delay. They need no removal check,
# because blanking holds the trip's clear off around the set edge, osc_max falls long
# before it, and a reset released there only starts the first whole period one set edge
# later.
set_max_delay 2.0 -from [get_ports {cmp_trip osc_max rst_n}]

# Set edge to the level shifter
set_max_delay 2.0 -to [get_ports hs_on]

# Soft-start release
# run changes at most once a period and feeds a gate on VIN that switches in tens of
# nanoseconds, so a loose bound is enough.
set_max_delay 20.0 -to [get_ports run]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports {hs_on run}]

# Timing derate, 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
