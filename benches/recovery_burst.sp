lahra -45 dBm burst 2 ms after a strong burst
.include benches/lmatch.spice
.include build/netlist/lahra_rx.spice

.param strong_dbm = -20
.param level_dbm = {pin_dbm}
.param amp = {2*sqrt(2*50*1e-3*pwr(10, level_dbm/10))}
.param amp_strong = {2*sqrt(2*50*1e-3*pwr(10, strong_dbm/10))}
.param fc = 433.92e6
.param edge = 100n
.param pace = 0.45
.param t0 = 2.02m
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* pattern 0110 at strong_dbm from 20 us, then 0110 at pin_dbm from t0
venvs envs 0 pwl(0 0 20u 0 {20u+edge} 1 30u 1 {30u+edge} 0
+ 70u 0 {70u+edge} 1 110u 1 {110u+edge} 0
+ 120u 0 {120u+edge} 1 160u 1 {160u+edge} 0
+ 170u 0 {170u+edge} 1 180u 1 {180u+edge} 0)
venv env 0 pwl(0 0 {t0} 0 {t0+edge} 1 {t0+10u} 1 {t0+10u+edge} 0
+ {t0+50u} 0 {t0+50u+edge} 1 {t0+90u} 1 {t0+90u+edge} 0
+ {t0+100u} 0 {t0+100u+edge} 1 {t0+140u} 1 {t0+140u+edge} 0
+ {t0+150u} 0 {t0+150u+edge} 1 {t0+160u} 1 {t0+160u+edge} 0)
brf srcv 0 v = ({amp_strong}*v(envs) + {amp}*v(env))*sin(2*pi*{fc}*time)
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdut rfin rx_clk rx_data vdd vlogic 0 lahra_rx
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

* step pacers of the burst bench, on while either burst's carrier is on
.func pacewave(p) {p < 0.5 ? p*p*p/6 - p*p/8 + 1/192 : -1/192 - (p-0.5)*(p-0.5)*(p-0.5)/6 + (p-0.5)*(p-0.5)/8}
bon on 0 v = max(v(env), v(envs))
bpace0 pace0 0 v = {pace}*v(on)*pacewave(time*1e9 - floor(time*1e9))
cpace0 pace0 0 1p
bpace1 pace1 0 v = {pace}*v(on)*pacewave(time*1e9 + 1/6 - floor(time*1e9 + 1/6))
cpace1 pace1 0 1p
bpace2 pace2 0 v = {pace}*v(on)*pacewave(time*1e9 + 2/6 - floor(time*1e9 + 2/6))
cpace2 pace2 0 1p

.option klu

.control
set num_threads=1
save env xdut.xdec.cmp xdut.clk_lv xdut.data_lv rx_clk rx_data xdut.xbias.vcb xdut.vout

* only the weak burst is kept, so the strong burst's clock edges do not count as stray
tran 10n 2.2m 2m

meas tran vcb_start find v(xdut.xbias.vcb) at=2.001m
let vcb_mv = vcb_start*1e3
echo "vcb_at_2ms_mv = $&vcb_mv"
meas tran vout_start find v(xdut.vout) at=2.001m
let vout_mv = vout_start*1e3
echo "vout_at_2ms_mv = $&vout_mv"

linearize env xdut.xdec.cmp xdut.clk_lv xdut.data_lv rx_clk rx_data
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(env) v(xdut.xdec.cmp) v(xdut.clk_lv) v(xdut.data_lv) v(rx_clk) v(rx_data)
.endc
.end
