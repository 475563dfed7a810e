current_design lahra_correlator
create_clock -name rx_clk -period 500.0000 [get_ports {rx_clk}]
set_propagated_clock [get_clocks {rx_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
