# Constraints of mb_sar

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
set outside [at_mean_arrival clk]

# The comparator decides on the falling edge of clk, so cmp settles between 5 ns and 100 ns after it.
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 5 [get_ports cmp]

# range is set before wake and read only at the load of 128, at least two edges later, so it gets the same
# budget as cmp from the rising edge.
set_input_delay {*}$outside -max 100 [get_ports range]
set_input_delay {*}$outside -min 5 [get_ports range]

set_output_delay {*}$outside -max 10 [get_ports {code[*] done cmp_en range_q lna_join lna_on}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] done cmp_en range_q lna_join lna_on}]

# wake is asynchronous and only clears the two-stage synchroniser, which takes care of its release. We keep
# a bound on the wire to both stages and drop the hold (removal) check, which has no meaning for it.
set_input_delay {*}$outside 0 [get_ports wake]
set_max_delay -ignore_clock_latency 20 -from [get_ports wake]
set_false_path -hold -from [get_ports wake]
