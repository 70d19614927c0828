# Flaband control logic, 50 MHz
current_design flaband_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# core_en and trim_q drive the shifter and trim switches, ready the chip,
# about 20 fF each.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Clocked output
# ready leaves the done register and is sampled by the chip on clk.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports ready]

# Asynchronous inputs
# en, rst_n, trim and core_ok have no clock, so they get no input delay and
# start unclocked paths. en, rst_n and core_ok reach the flops only through
# clear_n. Its release is taken by the two-flop synchroniser, and the counter
# holds zero until the synchroniser's output rises, so no recovery check is
# needed there.
# The enable to the level shifter gets a max delay instead.
set_max_delay 5.0 -from [get_ports {en rst_n}] -to [get_ports core_en]

# The trim latch's gate is clear_n, not a clock, and trim_q is left untimed.
# The latch closes when core_ok rises, microseconds after en, and trim is
# static by then. ready also falls straight from en, rst_n and core_ok, and
# the chip takes that edge as asynchronous.
