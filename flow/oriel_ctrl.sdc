current_design oriel_ctrl

# 160 MHz from clkgen's gated clock
set period 6.25
create_clock -name ck -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks ck]

# the retimed thermometer bits change after the falling edge
set_input_delay -clock ck -clock_fall -max 1.0 [get_ports {therm[*]}]
set_input_delay -clock ck -clock_fall -min 0.1 [get_ports {therm[*]}]
set_input_transition 0.1 [all_inputs]

# pd is asynchronous and its release passes the synchroniser, tmode is static
set_false_path -from [get_ports {pd tmode}]

set_output_delay -clock ck [expr 0.2 * $period] [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
