lahra supply start-up
.include benches/lmatch.spice
.include build/netlist/lahra_rx.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vlogic vlogic 0 {vlogic}
vsrc srcv 0 0
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdut rfin rx_clk rx_data vdd vlogic 0 lahra_rx
xflop rx_clk rx_data 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1

* worst coupled detector gate against vg, and a time stamp while it is more than 1 mV off
bgate gate_worst 0 v=max(max(max(max(abs(v(xdut.xdet.g2)-v(xdut.xdet.vg)), abs(v(xdut.xdet.g3)-v(xdut.xdet.vg))),
+ max(abs(v(xdut.xdet.g4)-v(xdut.xdet.vg)), abs(v(xdut.xdet.g5)-v(xdut.xdet.vg)))),
+ max(max(abs(v(xdut.xdet.g6)-v(xdut.xdet.vg)), abs(v(xdut.xdet.g7)-v(xdut.xdet.vg))),
+ max(abs(v(xdut.xdet.g8)-v(xdut.xdet.vg)), abs(v(xdut.xdet.g9)-v(xdut.xdet.vg))))),
+ max(max(abs(v(xdut.xdet.g10)-v(xdut.xdet.vg)), abs(v(xdut.xdet.g11)-v(xdut.xdet.vg))), abs(v(xdut.xdet.g12)-v(xdut.xdet.vg))))
bgate_out gate_out 0 v={v(gate_worst) > 1m ? time : 0}

.control
set num_threads=1
save vdd gate_worst gate_out xdut.vout xdut.xdec.cmp xdut.xbias.vcb xdut.vbias xdut.start xdut.xamp.gp xdut.xamp.gn
tran 10u 20m 0 10u uic
meas tran vfinal avg v(xdut.vout) from=19m to=20m
meas tran vlate avg v(xdut.vout) from=18m to=19m
meas tran vsup find v(vdd) at=20m
meas tran vcbfinal find v(xdut.xbias.vcb) at=20m
let drift_mv = abs(vfinal - vlate)*1e3
echo "vout_drift_mv = $&drift_mv"
let band = 3m
let vhigh = vfinal + band
let vlow = vfinal - band
let half = vsup/2
let tcmp = 0
let tup = 0
let tdown = 0
meas tran tcmp when v(xdut.xdec.cmp)=$&half fall=last
meas tran tup when v(xdut.vout)=$&vhigh cross=last
meas tran tdown when v(xdut.vout)=$&vlow cross=last
meas tran cmpend find v(xdut.xdec.cmp) at=20m

* start line: high from the ramp, then low once
let tstart = -1
meas tran tstart when v(xdut.start)=$&half fall=1
meas tran startend find v(xdut.start) at=20m
if tstart < 0
  echo "startup: the start line never fell"
  quit 1
end
let start_ms = tstart*1e3
echo "start_ms = $&start_ms"

* pair gates after start falls, differential within 0.5 mV
let gate_band = 0.5m
let gate_low = -gate_band
let gate_diff = v(xdut.xamp.gp) - v(xdut.xamp.gn)
let tgate_up = 0
let tgate_down = 0
meas tran tgate_up when gate_diff=$&gate_band cross=last
meas tran tgate_down when gate_diff=$&gate_low cross=last
meas tran gatefinal find gate_diff at=20m
let gate_offset_mv = gatefinal*1e3
echo "gate_offset_mv = $&gate_offset_mv"

* detector gates within 1 mV of vg
let gate_last = -1
meas tran gate_last max v(gate_out) from=0 to=20m
meas tran gate_worst_end find v(gate_worst) at=20m
if gate_last < 0
  echo "startup: no detector gate measure"
  quit 1
end
let detector_gate_mv = gate_worst_end*1e3
echo "detector_gate_mv = $&detector_gate_mv"

let settle = tcmp
if gate_last > settle
  let settle = gate_last
end
if tup > settle
  let settle = tup
end
if tdown > settle
  let settle = tdown
end
if tgate_up > settle
  let settle = tgate_up
end
if tgate_down > settle
  let settle = tgate_down
end
let settle_ms = settle*1e3
if drift_mv > 1
  let settle_ms = 20
end
if cmpend > half
  let settle_ms = 20
end
if abs(gatefinal) > gate_band
  let settle_ms = 20
end
if gate_worst_end > 1m
  let settle_ms = 20
end
if startend > half
  let settle_ms = 20
end
* a charge pump at either rail has lost regulation, even with vout still
let margin = 50m
if vcbfinal < margin
  let settle_ms = 20
end
if vcbfinal > vsup - margin
  let settle_ms = 20
end
let vcb_mv = vcbfinal*1e3
echo "vcb_settled_mv = $&vcb_mv"
echo "settle_ms = $&settle_ms"
let vout_mv = vfinal*1e3
echo "vout_settled_mv = $&vout_mv"
.endc
.end
