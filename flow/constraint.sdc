# PWM logic constraints

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name osc_on -period 1000.0 [get_ports osc_on]
set_clock_uncertainty 0.1 [all_clocks]

# Oscillator against the bench clock
# osc_on clears the blanking counter while it is low and releases it at the set edge,
# and blank returns to the latch through its clear. The oscillator is unrelated to clk,
# so a release near a clk edge takes that edge or the next and blanking ends 70 to 80 ns
# after the set edge, which the blanking budget allows. Only bit 0 moves on the first
# count. Blank rises again only while osc_on is low, about 100 ns before the next set edge.
set_clock_groups -asynchronous -group clk -group osc_on

# Asynchronous clears
# cmp_trip, osc_max and rst_n come from continuous-time comparators and the supervisor,
# unrelated to either clock, and only clear the latch and the counter. Each gets a 2 ns
# budget to the reset pins instead of an input delay. They need no removal check,
# because blanking holds the trip's clear off around the set edge, osc_max falls long
# before it, and a reset released there only delays the first pulse by a cycle.
set_max_delay 2.0 -from [get_ports {cmp_trip osc_max rst_n}]

# Set edge to the level shifter
set_max_delay 2.0 -to [get_ports hs_on]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports hs_on]

# Timing derate, 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
