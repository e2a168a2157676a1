# ==============================================================================
# constraint.sdc    trim_ctrl at the 100 MHz trim clock
# ==============================================================================

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Link controller registers on CLK
set controller_inputs [get_ports {rst_n test_en w_pin[*]}]
set_input_delay -max 1.5 -clock clk $controller_inputs
set_input_delay -min 0.2 -clock clk $controller_inputs

# DEC is launched by the node's comparator on the falling edge. The slowest
# decision at 0.5 mV is 2.71 ns (ss, 1.08 V, -20 C), so 3 ns is allowed, and
# its latch holds DEC until the next falling edge.
set_input_delay -max 3.0 -clock clk -clock_fall [get_ports dec]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports dec]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The weight, trim code and comparator request drive the tap's core and the
# node's comparator switches, which must settle before the comparator
# evaluates on the falling edge. 2 ns of the half period is kept for that.
set core_outputs [all_outputs]
set_output_delay -max 2.0 -clock clk -clock_fall $core_outputs
set_output_delay -min 0.0 -clock clk -clock_fall $core_outputs

set_load 0.02 $core_outputs
