current_design sequencer

# CLOCK
create_clock -name chop -period 20000 [get_ports chop]
set_clock_uncertainty -setup 1 [get_clocks chop]
set_clock_uncertainty -hold 0.1 [get_clocks chop]
set_input_transition 2 [get_ports chop]

# ENABLE
# enable is asynchronous to chop. It reaches only the flops' resets and the synchroniser, whose
# later stages hold their reset value at D until bias_en rises, so no path from it is timed.
set_input_transition 2 [get_ports enable]
set_input_delay 0 -clock chop [get_ports enable]
set_false_path -from [get_ports enable]

# OUTPUTS
# bias_en, rst and ready drive the always-on holds of the sequencer's power domain, which drive
# the channel's pins. They must settle within half a chop period of the rising edge.
set_load 0.01 [all_outputs]
set_output_delay -max 10000 -clock chop [all_outputs]
set_output_delay -min 0 -clock chop [all_outputs]
