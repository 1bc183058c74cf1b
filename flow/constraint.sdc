# RHOTA trim logic constraints

current_design rhota_trim

# Clock at a hundred times the tester's
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# Derate every cell and wire by 5%
# OpenSTA takes one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the tester and comparator inputs
# CMP follows the rising edge, and the tester's inputs are held to the same budget.
set input_delay [expr {0.2 * $period}]
set_input_delay $input_delay -clock clk [get_ports {cmp trim_in[*]}]

# Time the release of the asynchronous clear
# rst_n and test both clear the search asynchronously. They are given an input delay against the
# rising edge so that their release gets recovery and removal checks at the falling-edge flops.
set_input_delay $input_delay -clock clk [get_ports {rst_n test}]

# Bound and load the outputs
# TRIM drives the divider's tap switches and inverters, up to 0.4 pF a bit.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.4 [get_ports {trim[*]}]
set_load 0.01 [get_ports done]
