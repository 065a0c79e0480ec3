# sine_ctrl constraints

current_design sine_ctrl

# clock from the comparator, 10 kHz
set period 100000
create_clock -name phase -period $period [get_ports phase]

# drive and load
# The comparator's output inverter and the bias block's rdy inverter give
# edges of about a nanosecond into a few fF; 2 ns is taken for both.
set_input_transition 2 [get_ports {phase bias_ready}]
set_load 0.01 [get_ports ready]

# bias_ready recovery and removal
# bias_ready rises while the comparator is parked, so the first rising phase
# edge comes three quarters of a period later (60 us at the fastest corner,
# 80 us period) and the last one came at least 46 us before. Its arrival is
# bounded to 20 us to 40 us after an edge, which times its release on every
# counter flop.
set_input_delay -clock phase -max 40000 [get_ports bias_ready]
set_input_delay -clock phase -min 20000 [get_ports bias_ready]

# ready is sampled by the chip within half a period
set_output_delay -clock phase -max 50000 [get_ports ready]
set_output_delay -clock phase -min 0 [get_ports ready]

# derate 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
