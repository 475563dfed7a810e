writes burst_pwl.dat, a pwl burst in the burst bench's wrdata format (ngspice -b tests/cases/burst_pwl.sp from the project root)

v_env env 0 pwl(0.0000u 0 9.9500u 0 10.0500u 1 49.9500u 1 50.0500u 0 59.9500u 0 60.0500u 1 99.9500u 1 100.0500u 0 109.9500u 0 110.0500u 1 119.9500u 1 120.0500u 0 159.9500u 0 160.0500u 1 199.9500u 1 200.0500u 0 230.0000u 0)
v_cmp cmp 0 pwl(0.0000u 0 10.9750u 0 11.0250u 0.6 51.9750u 0.6 52.0250u 0 61.4750u 0 61.5250u 0.6 100.9750u 0.6 101.0250u 0 110.7750u 0 110.8250u 0.6 122.9750u 0.6 123.0250u 0 161.1750u 0 161.2250u 0.6 201.4750u 0.6 201.5250u 0 230.0000u 0)
v_clk_lv clk_lv 0 pwl(0.0000u 0.6 11.1750u 0.6 11.2250u 0 52.1750u 0 52.2250u 0.6 61.6750u 0.6 61.7250u 0 101.1750u 0 101.2250u 0.6 110.9750u 0.6 111.0250u 0 123.1750u 0 123.2250u 0.6 161.3750u 0.6 161.4250u 0 201.6750u 0 201.7250u 0.6 230.0000u 0.6)
v_data_lv data_lv 0 pwl(0.0000u 0 33.9750u 0 34.0250u 0.6 61.7750u 0.6 61.8250u 0 85.9750u 0 86.0250u 0.6 111.0750u 0.6 111.1250u 0 183.1750u 0 183.2250u 0.6 230.0000u 0.6)
v_rx_clk rx_clk 0 pwl(0.0000u 1.8 11.4995u 1.8 11.5005u 0 52.4995u 0 52.5005u 1.8 61.9995u 1.8 62.0005u 0 101.4995u 0 101.5005u 1.8 111.2995u 1.8 111.3005u 0 123.4995u 0 123.5005u 1.8 161.6995u 1.8 161.7005u 0 201.9995u 0 202.0005u 1.8 230.0000u 1.8)
v_rx_data rx_data 0 pwl(0.0000u 0 34.2495u 0 34.2505u 1.8 62.0495u 1.8 62.0505u 0 86.2495u 0 86.2505u 1.8 111.3495u 1.8 111.3505u 0 183.4495u 0 183.4505u 1.8 230.0000u 1.8)

.control
set num_threads=1
tran 0.5u 230u
set wr_singlescale
set wr_vecnames
wrdata tests/cases/burst_pwl.dat env cmp clk_lv data_lv rx_clk rx_data
.endc

.end
