# CLOCK
create_clock -name clk -period 2.5 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# Enable and reset reach the registers only through their asynchronous clears,
# the clock gate and the reset synchroniser, so no edge of clk times them. They
# keep a bound of one period to every clear, the gate and the outputs; hold and
# removal against clk do not apply.
set asynchronous_inputs [get_ports {rst_n enable}]
set_max_delay 2.5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# iref_ok is sampled by one flop that is enabled only once the synchroniser has
# taken its first edge, and it may change at any phase of clk, so setup and hold
# against clk do not apply. The flop's output is used a period later, which
# leaves it time to resolve. The same bound of one period keeps its input short.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports iref_ok]
set_false_path -hold -from [get_ports iref_ok]
