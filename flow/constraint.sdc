current_design xo_cal

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# soc side
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_load 0.02 [get_ports {locked fail amp_ok_out clk_en}]

# analog side
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports amp_ok]
set_load 0.005 [get_ports {code[*]}]
set_load 0.01 [get_ports det_en]

# the soc releases reset from its own register on clk
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# the comparator decides while clk is high, and its latch holds until the next rising edge
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports amp_ok]
set_input_delay -clock clk -min 2.0 [get_ports amp_ok]

# det_en leaves on the falling edge and must settle before the comparator's next rising edge
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
