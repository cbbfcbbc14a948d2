# jorldo_cal constraints

current_design jorldo_cal

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# The host buffers the 10 MHz clock. Every other input comes from a single kit
# buffer or inverter in the analog blocks, and every output drives one
# sg13g2_buf_1 across the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en boot dout}]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# dout changes only after a strobe that this FSM raised, so its delay counts
# from the clock edge that raised the strobe and is sampled one edge later.
# The budget holds the strobe's way out, the AND gate, the latch's
# regeneration and its SR latch, with 30 ns of the period left for the logic.
# The fastest change is four gate delays after the strobe.
set_input_delay -clock clk -max 70.0 [get_ports dout]
set_input_delay -clock clk -min 0.5 [get_ports dout]

# Asynchronous inputs
# en clears the reset synchroniser and boot enters a two-stage synchroniser,
# so neither has a phase to the clock. Bound their wire delay to a tenth of
# the period to keep both synchronisers' first stages close to the pins, and
# drop the hold and removal checks, which mean nothing for them.
set_input_delay -clock clk 0.0 [get_ports {en boot}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en boot}]
set_false_path -hold -from [get_ports {en boot}]

# Outputs
# trim and swap settle for several clocks before the next strobe, and cmp_en
# and done are levels, so a fifth of the period covers the route and the
# analog block's buffer. The strobe's budget is part of dout's above.
set_output_delay -clock clk -max 20.0 [get_ports {trim[*] swap cmp_en done}]
set_output_delay -clock clk -max 10.0 [get_ports strobe]
set_output_delay -clock clk -min 0.0 [all_outputs]
