# rx_clk is the 20 kbps symbol clock, a 50 us period. It is timed 100 times faster,
# and every port window below shrinks by the same factor.
set symbol_period 50000.0
set period 500.0
set scale [expr {$period / $symbol_period}]

# symbol clock
# Only rising edges clock the registers, and each phase lasts at least 10 us, so the
# default waveform serves. The flow's global route step redefines the clock without one anyway.
create_clock -name rx_clk -period $period [get_ports rx_clk]

# level shifter outputs, about an inv_1 each
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {rx_clk rx_data}]

# rx_data valid from 2 us before to 0.2 us after the rising edge
set_input_delay -clock rx_clk -max [expr {$period - 2000.0 * $scale}] [get_ports rx_data]
set_input_delay -clock rx_clk -min [expr {200.0 * $scale}] [get_ports rx_data]

# host settings and reset
set host_inputs [get_ports {id_code[*] max_errors[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_delay -clock rx_clk 0.0 $host_inputs

# id_code and max_errors are static and rst_n is asynchronous, so no clock edge times them.
# Each is bounded by the shortest clock phase instead, and has no hold or removal check.
set_max_delay -ignore_clock_latency [expr {10000.0 * $scale}] -from $host_inputs
set_false_path -hold -from $host_inputs

# wake holds until reset, so it has the whole period to reach the host
set_load 0.01 [get_ports wake]
set_output_delay -clock rx_clk 0.0 [get_ports wake]

# 5 % on every cell and net delay, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05
