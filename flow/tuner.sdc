# Tuner constraints

current_design tuner

set period 3906.25
create_clock -name clk -period $period [get_ports clk]

# Derate every delay
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_max_fanout 8 [current_design]

# Budget the clocked ports
set clocked_inputs [get_ports {force_en chop_en fw[*] cmp}]
set_input_delay [expr {0.2 * $period}] -clock clk $clocked_inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# Bound the asynchronous inputs
# pd and por_n set and clear the registers without the clock. Until pd has crossed the two
# synchroniser flops, every register that they release either holds its reset value or samples
# its input again on the next edge, so the release needs no recovery or removal margin, only a
# bound on how late it reaches the registers.
set asynchronous_inputs [get_ports {pd por_n}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {0.25 * $period}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The armed latch stays untimed. Its gate is pd or por_n low, not a clock, and it changes only
# while pd or por_n holds the registers that read it in reset.
