current_design ttd_ctrl

# CLOCK
# 50 MHz serial clock
set period 20.0
create_clock -name sclk -period $period [get_ports SCLK]
set_clock_uncertainty 0.25 [get_clocks sclk]
set_clock_transition 0.5 [get_clocks sclk]

# INPUTS
# SDI, LE and RST_N change on the falling SCLK edge, half a period before the
# rising edge that samples them (serial load timing table of the README).
set_input_delay 0.0 -clock sclk -clock_fall [get_ports {SDI LE RST_N}]
set_input_transition 0.5 [get_ports {SDI LE RST_N}]

# OUTPUTS
# SDO feeds the next register's SDI, which must be stable half a period before
# the next rising edge. D has no receiving clock and gets the same budget, so a
# new code reaches the drivers within the latch cycle.
set_output_delay [expr {$period / 2}] -clock sclk [get_ports {SDO D[*]}]
set_load 0.02 [get_ports {SDO D[*]}]    ;# one driver input, about 20 fF of gate

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
