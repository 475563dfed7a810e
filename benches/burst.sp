lahra four-symbol burst
.include benches/lmatch.spice
.include build/netlist/lahra_rx.spice

.param level_dbm = {pin_dbm}
.param pin_w = {1e-3*pwr(10, level_dbm/10)}
.param amp = {2*sqrt(2*50*pin_w)}
.param fc = 433.92e6
.param edge = 100n
.param pace = 0.45
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* pattern 0110, symbols of 50 us from 20 us: a one after a zero, a one after a one and a zero
* after a one, as 1101 holds them, with 100 us of carrier against 130 (doc/failure-burst-run-time.rst)
venv env 0 pwl(0 0 20u 0 {20u+edge} 1 30u 1 {30u+edge} 0
+ 70u 0 {70u+edge} 1 110u 1 {110u+edge} 0
+ 120u 0 {120u+edge} 1 160u 1 {160u+edge} 0
+ 170u 0 {170u+edge} 1 180u 1 {180u+edge} 0)
brf srcv 0 v = {amp}*v(env)*sin(2*pi*{fc}*time)
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdut rfin rx_clk rx_data vdd vlogic 0 lahra_rx
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

* step pacers
* three isolated capacitors follow a 1 GHz piecewise cubic while the carrier is on. Their
* truncation error holds the step near 0.1 ns in the pulses and lets it grow to 10 ns in the
* gaps, which a fixed maximum step cannot do (doc/failure-burst-run-time.rst)
.func pacewave(p) {p < 0.5 ? p*p*p/6 - p*p/8 + 1/192 : -1/192 - (p-0.5)*(p-0.5)*(p-0.5)/6 + (p-0.5)*(p-0.5)/8}
bpace0 pace0 0 v = {pace}*v(env)*pacewave(time*1e9 - floor(time*1e9))
cpace0 pace0 0 1p
bpace1 pace1 0 v = {pace}*v(env)*pacewave(time*1e9 + 1/6 - floor(time*1e9 + 1/6))
cpace1 pace1 0 1p
bpace2 pace2 0 v = {pace}*v(env)*pacewave(time*1e9 + 2/6 - floor(time*1e9 + 2/6))
cpace2 pace2 0 1p

.csparam vlog = {vlogic}

* klu solves the same matrix as the default solver, about 15 % faster on this deck
.option klu

.control
set num_threads=1
save env xdut.xdec.cmp xdut.clk_lv xdut.data_lv rx_clk rx_data xdut.op xdut.on xdut.xdet.vg
tran 10n 235u

* a failed operating point falls back to a transient op, which can settle with the reference off
let vg_start = -1
meas tran vg_start find v(xdut.xdet.vg) at=0
if vg_start < 0.1
  echo "the bias did not start: vg at 0 is $&vg_start V"
  quit 1
end

let dpeak = v(xdut.op) - v(xdut.on)
meas tran vpeak max dpeak from=70u to=110u
let peak_mv = vpeak*1e3
echo "detector_peak_mv = $&peak_mv"

* the record goes out on the 10 ns grid of the tran step
linearize env xdut.xdec.cmp xdut.clk_lv xdut.data_lv rx_clk rx_data
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(env) v(xdut.xdec.cmp) v(xdut.clk_lv) v(xdut.data_lv) v(rx_clk) v(rx_data)

* shifter edges are faster than that grid, so they come from the full-resolution plot
setplot tran1
source benches/shifter_edges.ngc
.endc
.end
