lahra detector start-up: supply ramp, start window, gate settling
.include benches/lmatch.spice

.param tstop=15m
vdd vdd 0 pwl(0 0 100u {vdd})
rsrc 0 src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias start vdd 0 lahra_detector

* start comes from the bias block's own timer
xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias

* worst coupled gate against vg
bworst worst 0 v=max(max(max(max(abs(v(xdet.g2)-v(xdet.vg)), abs(v(xdet.g3)-v(xdet.vg))),
+ max(abs(v(xdet.g4)-v(xdet.vg)), abs(v(xdet.g5)-v(xdet.vg)))),
+ max(max(abs(v(xdet.g6)-v(xdet.vg)), abs(v(xdet.g7)-v(xdet.vg))),
+ max(abs(v(xdet.g8)-v(xdet.vg)), abs(v(xdet.g9)-v(xdet.vg))))),
+ max(max(abs(v(xdet.g10)-v(xdet.vg)), abs(v(xdet.g11)-v(xdet.vg))), abs(v(xdet.g12)-v(xdet.vg))))
* time stamps while any gate is more than 1 mV or 5 mV off vg
bout1 out1 0 v={v(worst) > 1m ? time : 0}
bout5 out5 0 v={v(worst) > 5m ? time : 0}
.save v(worst) v(out1) v(out5) v(xdet.vg) v(xdet.vdet) v(op) v(on) v(start) v(vdd)

.options gmin=1e-15
.tran 1u {tstop} 0 2u uic


.csparam tstop={tstop}

.control
set num_threads=1
run

let tfall = -1
meas tran vsup find v(vdd) at=$&tstop
let half = vsup/2
meas tran tfall when v(start)=$&half fall=1
if tfall < 0
  echo "detector_startup: start never fell"
  quit 1
end
let start_ms = tfall*1e3
echo "start_ms = $&start_ms"

let tbefore = tfall - 1u
let tend_start = tstop - 0.1m
meas tran gate_at_start find v(worst) at=$&tbefore
meas tran gate_end avg v(worst) from=$&tend_start to=$&tstop
meas tran vdet_at_start find v(xdet.vdet) at=$&tbefore
meas tran vdet_end avg v(xdet.vdet) from=$&tend_start to=$&tstop
meas tran vg_end avg v(xdet.vg) from=$&tend_start to=$&tstop
meas tran op_end avg v(op) from=$&tend_start to=$&tstop
meas tran on_end avg v(on) from=$&tend_start to=$&tstop
let gate_at_start_mv = gate_at_start*1e3
let gate_balance_mv = gate_end*1e3
let vdet_step_mv = (vdet_end - vdet_at_start)*1e3
let vg_mv = vg_end*1e3
let vdet_mv = vdet_end*1e3
let outputs_uv = (op_end - on_end)*1e6
echo "gate_at_start_mv = $&gate_at_start_mv"
echo "gate_balance_mv = $&gate_balance_mv"
echo "vdet_step_mv = $&vdet_step_mv"
echo "vg_mv = $&vg_mv"
echo "vdet_mv = $&vdet_mv"
echo "outputs_uv = $&outputs_uv"

* settling after start falls; a gate still out at the end reports the whole run
meas tran last1 max v(out1) from=$&tfall to=$&tstop
meas tran last5 max v(out5) from=$&tfall to=$&tstop
let settle_1mv_ms = 0
let settle_5mv_ms = 0
if last1 > tfall
  let settle_1mv_ms = (last1 - tfall)*1e3
end
if last5 > tfall
  let settle_5mv_ms = (last5 - tfall)*1e3
end
echo "settle_1mv_ms = $&settle_1mv_ms"
echo "settle_5mv_ms = $&settle_5mv_ms"
rusage time
.endc
.end
