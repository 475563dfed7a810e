lahra threshold after one strong pulse
.include benches/lmatch.spice
.include build/netlist/lahra_rx.spice

.param level_dbm = {pin_dbm}
.param pin_w = {1e-3*pwr(10, level_dbm/10)}
.param amp = {2*sqrt(2*50*pin_w)}
.param fc = 433.92e6
.param edge = 50n
.param pace = 0.45
.param ramp = 20m
.param trise = 0.2m
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* one zero symbol, 10 us of carrier from 20 us
venv env 0 pwl(0 0 20u 0 {20u+edge} 1 30u 1 {30u+edge} 0)
brf srcv 0 v = {amp}*v(env)*sin(2*pi*{fc}*time)
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch

* the receiver of lahra_rx, with a differential ramp in series between detector and amplifier
* 2, 10 and 20 ms after the pulse began, each reading the comparator's trip at the amplifier input
.func ramp1(t, t0) {t < t0 ? 0 : t < t0 + trise ? (t - t0)/trise : t < t0 + trise + 50e-6 ? (t0 + trise + 50e-6 - t)/50e-6 : 0}
.func ramps(t) {ramp1(t, 2.02e-3) + ramp1(t, 10.02e-3) + ramp1(t, 20.02e-3)}
xdet rfin op on vbias start vdd 0 lahra_detector
btestp inp op v = {ramp/2}*ramps(time)
btestn inn on v = {-ramp/2}*ramps(time)
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder
xclk clk_lv rx_clk vdd vlogic 0 lahra_lshift
xdata data_lv rx_data vdd vlogic 0 lahra_lshift
cw_vout vout 0 10f
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

* step pacers as in the burst bench: the step stays near 0.1 ns while the carrier is on
.func pacewave(p) {p < 0.5 ? p*p*p/6 - p*p/8 + 1/192 : -1/192 - (p-0.5)*(p-0.5)*(p-0.5)/6 + (p-0.5)*(p-0.5)/8}
bpace0 pace0 0 v = {pace}*v(env)*pacewave(time*1e9 - floor(time*1e9))
cpace0 pace0 0 1p
bpace1 pace1 0 v = {pace}*v(env)*pacewave(time*1e9 + 1/6 - floor(time*1e9 + 1/6))
cpace1 pace1 0 1p
bpace2 pace2 0 v = {pace}*v(env)*pacewave(time*1e9 + 2/6 - floor(time*1e9 + 2/6))
cpace2 pace2 0 1p

bdet det 0 v = v(op) - v(on)
bgate gate 0 v = v(xamp.gp) - v(xamp.gn)
bin vin 0 v = v(inp) - v(op) - v(inn) + v(on)

.csparam ramp = {ramp}
.option klu

.control
set num_threads=1
save vdd det gate vin xdec.cmp xbias.vcb xdet.vg
tran 1u 20.6m

let vg_start = -1
meas tran vg_start find v(xdet.vg) at=0
if vg_start < 0.1
  echo "the bias did not start: vg at 0 is $&vg_start V"
  quit 1
end

* state before the pulse, then the largest and smallest trip of the three reads
meas tran vsup find v(vdd) at=10u
meas tran vcb0 find v(xbias.vcb) at=10u
meas tran detpeak max v(det) from=20u to=31u
let half = vsup/2
let peak_mv = detpeak*1e3
echo "detector_peak_mv = $&peak_mv"
meas tran vcbmax max v(xbias.vcb) from=31u to=20.02m
let vcb_rise_mv = (vcbmax - vcb0)*1e3
echo "vcb_rise_mv = $&vcb_rise_mv"

* a comparator held high when a ramp starts, or one that never switches in it, reads as the
* ramp's full 20 mV, so the row fails with a figure
let vos_mv = 0
let vos_low_mv = ramp*1e3
foreach tread 2.02e-3 10.02e-3 20.02e-3
  let tend = $tread + 0.2e-3
  meas tran cmpread find v(xdec.cmp) at=$tread
  meas tran gateread find v(gate) at=$tread
  let read_mv = ramp*1e3
  if cmpread > half
    echo "recovery: the comparator output is high when the ramp at $tread s starts"
  else
    meas tran cmpmax max v(xdec.cmp) from=$tread to=$&tend
    if cmpmax < half
      echo "recovery: the comparator did not switch within the ramp at $tread s"
    else
      meas tran tcross when v(xdec.cmp)=$&half rise=1 from=$tread to=$&tend
      meas tran vtrip find v(vin) at=tcross
      let read_mv = vtrip*1e3
    end
  end
  let gate_mv = gateread*1e3
  echo "read at $tread s: trip $&read_mv mV, pair gates $&gate_mv mV apart"
  if read_mv > vos_mv
    let vos_mv = read_mv
  end
  if read_mv < vos_low_mv
    let vos_low_mv = read_mv
  end
end
echo "vos_mv = $&vos_mv"
echo "vos_low_mv = $&vos_low_mv"
.endc
.end
