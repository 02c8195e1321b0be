# sar_engine in the converter, 1 MHz conversion clock

current_design sar_engine

create_clock -name clk -period 1000 [get_ports clk]

# port environment
set_input_transition 0.5 [all_inputs]
set_load 0.005 [all_outputs]

# start request, from logic on the same clock
set_input_delay -clock clk -max 100 [get_ports start]
set_input_delay -clock clk -min 0 [get_ports start]

# ready and comp come from the comparator at any time in the cycle, and the engine samples them in one register.
# Both paths into it are held within 2 ns, so that their skew stays below the 2.9 ns by which the ready delay
# cell holds ready back behind comp at ff_hot. No hold check applies to an asynchronous input.
set_max_delay 2 -ignore_clock_latency -from [get_ports {ready comp}]
set_false_path -hold -from [get_ports {ready comp}]
# rst_n is asynchronous and reaches only the reset synchroniser.
set_false_path -from [get_ports rst_n]

# Every output drives a switch driver and must settle within 10 ns of the clock edge that launches it,
# because start_gen begins the ring's reset 10 ns after the rising edge while the DAC settles.
set_output_delay -clock clk -max 990 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# smp_top also falls at the falling edge (the sampling instant), so it gets the same window after that edge.
# Each path is then timed against the window of the edge that launched it, never the other one.
set_output_delay -clock clk -clock_fall -max 990 -add_delay [get_ports smp_top]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [get_ports smp_top]
set_false_path -rise_from [get_clocks clk] -through [get_ports smp_top] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports smp_top] -rise_to [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
