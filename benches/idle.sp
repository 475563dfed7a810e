lahra idle power
.include benches/lmatch.spice
.include build/netlist/lahra_rx.spice

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vsrc srcv 0 0
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdut rfin rx_clk rx_data vdd vlogic 0 lahra_rx
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save vdd vdd#branch xdut.xamp.tail xdut.vout xdut.vfb xdut.vcm xdut.xbias.vcb xdut.xdec.cmp
tran 10u 6m
let iavg = -1
let tail = -1
meas tran iavg avg vdd#branch from=2m to=6m
meas tran vsup avg v(vdd) from=2m to=6m
meas tran vtail avg v(xdut.xamp.tail) from=2m to=6m
meas tran vout avg v(xdut.vout) from=2m to=6m
meas tran vfb avg v(xdut.vfb) from=2m to=6m
meas tran vcm avg v(xdut.vcm) from=2m to=6m
meas tran vcmp max v(xdut.xdec.cmp) from=2m to=6m
if iavg >= 0
  echo "idle: no supply current measured"
  quit 1
end
let power_nw = -iavg*vsup*1e9
let tail_vsd_mv = (vsup - vtail)*1e3
let pair_vsd_out_mv = (vtail - vout)*1e3
let pair_vsd_fb_mv = (vtail - vfb)*1e3
let cmp_high_mv = vcmp*1e3
let vcm_mv = vcm*1e3
echo "power_nw = $&power_nw"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_out_mv = $&pair_vsd_out_mv"
echo "pair_vsd_fb_mv = $&pair_vsd_fb_mv"
echo "cmp_peak_mv = $&cmp_high_mv"
echo "vcm_mv = $&vcm_mv"
.endc
.end
