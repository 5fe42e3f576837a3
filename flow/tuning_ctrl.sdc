current_design tuning_ctrl

set period 61.095
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks CLK]

# derates for sign-off
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# comparator decisions
# ABOVE and BELOW change once the latches resolve after STROBE rises in the
# middle of P3, so they arrive at most 60% of a period after the edge that
# starts P3 and never before the middle of it.
set comparators [get_ports {ABOVE BELOW}]
set_input_delay -clock CLK -max [expr {0.6 * $period}] $comparators
set_input_delay -clock CLK -min [expr {0.5 * $period}] $comparators

# reset
# The controller has no reset synchroniser, so RST_N must be released in the
# low phase of CLK, between 60% and 90% of a period after a rising edge, as
# the benches release it. This gives recovery and removal checks on every
# register, the falling-edge one included.
set_input_delay -clock CLK -clock_fall -max [expr {0.4 * $period}] [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min [expr {0.1 * $period}] [get_ports RST_N]

set inputs [get_ports {ABOVE BELOW RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# switch drivers in the filter and the replica
set outputs [all_outputs]
set_output_delay -clock CLK -max [expr {0.2 * $period}] $outputs
set_output_delay -clock CLK -min 0 $outputs
set_load 0.05 $outputs
