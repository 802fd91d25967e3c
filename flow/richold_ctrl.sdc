current_design richold_ctrl

# CLOCK
# PH2 rises once a slot (1562.5 ns), but TRIM, SEL and PRE must settle
# within a few ns of it, early in the hold, so the block is closed at 10 ns.
create_clock -name ph2 -period 10.0 [get_ports ph2]

# 5% on every cell and net delay
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a control line across the core and its gates
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# PORTS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ph2]
set inputs [get_ports {cal_en mode ch[*] comp}]

# MODE and CH may change until CLK falls, which is about 4.5 ns before
# PH2 rises at ff_hot, so the input paths get 4 ns.
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# outputs settle within 5 ns of PH2, under 1% of the hold
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is released at any time and the two-stage synchroniser absorbs
# it, so only its wire is bounded.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
