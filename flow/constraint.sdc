set period 20.0
set port_share 0.3
set inputs [get_ports {test rst_n}]
set outputs [all_outputs]

create_clock -name tck -period $period [get_ports tck]

# tester edges of 1 ns, and the wire and gates of the test block on each output
set_input_transition 1.0 [all_inputs]
set_load 0.05 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tck]
set_input_delay {*}$outside -max [expr {$port_share * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$port_share * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
