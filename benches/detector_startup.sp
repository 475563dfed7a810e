lahra detector start-up: supply ramp, start window, gate settling
.include benches/lmatch.spice

* start follows the ramp, stays high for 1 ms and falls in 1 us, as lahra_fbbias drives it
.param tstart=1m
.param tstop=10m
vdd vdd 0 pwl(0 0 100u {vdd})
vstart start 0 pwl(0 0 100u {vdd} {tstart} {vdd} {tstart+1u} 0)
rsrc 0 src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias start vdd 0 lahra_detector

* amplifier input stand-in, as in ocvs
xcp1 op inp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcp2 op inp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcn1 on inn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcn2 on inn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
cgp inp 0 0.35p
cgn inn 0 0.35p
rgp inp 0 1T
rgn inn 0 1T

xbias 0 vbias 0 vdd 0 lahra_fbbias

* worst coupled gate against vg
bworst worst 0 v=max(max(max(max(abs(v(xdet.g2)-v(xdet.vg)), abs(v(xdet.g3)-v(xdet.vg))),
+ max(abs(v(xdet.g4)-v(xdet.vg)), abs(v(xdet.g5)-v(xdet.vg)))),
+ max(max(abs(v(xdet.g6)-v(xdet.vg)), abs(v(xdet.g7)-v(xdet.vg))),
+ max(abs(v(xdet.g8)-v(xdet.vg)), abs(v(xdet.g9)-v(xdet.vg))))),
+ max(max(abs(v(xdet.g10)-v(xdet.vg)), abs(v(xdet.g11)-v(xdet.vg))), abs(v(xdet.g12)-v(xdet.vg))))
* time stamps while any gate is more than 1 mV or 5 mV off vg
bout1 out1 0 v={v(worst) > 1m ? time : 0}
bout5 out5 0 v={v(worst) > 5m ? time : 0}
.save v(worst) v(out1) v(out5) v(xdet.vg) v(xdet.vdet) v(op) v(on)

.options gmin=1e-15
.tran 1u {tstop} 0 2u uic

.csparam tstart={tstart}
.csparam tstop={tstop}

.control
set num_threads=1
run

let tfall = tstart + 1u
let tend_start = tstop - 0.1m
let tbefore = tstart - 1u
meas tran gate_at_start find v(worst) at=$&tbefore
meas tran gate_end avg v(worst) from=$&tend_start to=$&tstop
meas tran vdet_at_start find v(xdet.vdet) at=$&tfall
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
