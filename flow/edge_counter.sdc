# CLOCK
# 50 MHz, so that the shortest SW_LV phase of the modulator (57 ns) spans nearly three periods
set clock_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
set timed_inputs [get_ports {RST_N WIN[*] LO[*] HI[*]}]
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk $timed_inputs
set_input_delay 0 -clock clk [get_ports SW_LV]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SW_LV is asynchronous and meets the synchroniser's first stage alone.
set_false_path -from [get_ports SW_LV]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
