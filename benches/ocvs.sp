lahra ocvs, differential detector output per available input power
.include benches/lmatch.spice

.param tstop=12u
.param pin_w={1e-3*10**(pin_dbm/10)}
vsrc vin 0 sin(0 {2*sqrt(2*50*pin_w)} 433.92e6)
rsrc vin src 50
xmatch src rfin 0 lahra_lmatch

vdd vdd 0 {vdd}
xdet rfin op on vbias start vdd 0 lahra_detector

xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
.nodeset v(vbias)={vdd-0.3}

bdet det 0 v=v(op)-v(on)
bdiff diff 0 v=v(xamp.gp)-v(xamp.gn)
.save v(det) v(diff) v(xdet.vg)

* the rectified output is a small dc on a large carrier, so the tolerances are tight. At the
* project's reltol of 1e-4 the pA nodes of the gate bias drift by mV and the output reads 20 %
* low. Tighter vntol and abstol than these stall the operating point at sf_cold.
.options gmin=1e-15 reltol=1e-5 abstol=1e-14 vntol=1e-6
.tran 0.1n {tstop} 0 0.1n

.csparam tstop={tstop}
.csparam pin_nw={1e9*pin_w}

.control
set num_threads=1
run

* a failed operating point falls back to a transient op, which can settle with the reference off
let vg_start = -1
meas tran vg_start find v(xdet.vg) at=0
if vg_start < 0.1
  echo "the bias did not start: vg at 0 is $&vg_start V"
  quit 1
end

* settling, a quarter of the run apart
let early_start = 0.75*tstop - 1u
let early_stop = 0.75*tstop
let late_start = tstop - 1u
* a failed measure keeps the value it had, so start all out of range
let early = -1e9
let late = -1e9
let late_det = -1e9
meas tran early avg v(diff) from=$&early_start to=$&early_stop
meas tran late avg v(diff) from=$&late_start to=$&tstop
meas tran late_det avg v(det) from=$&late_start to=$&tstop
if ( early < -1e8 ) or ( late < -1e8 ) or ( late_det < -1e8 )
  echo "ocvs: a measure failed"
  quit 1
end
let drift = abs(late - early)/abs(late)
echo "settle_drift = $&drift"
if ( drift > 0.01 )
  echo "ocvs: output not settled"
  quit 1
end

let ocvs_mv_per_nw = 1e3*late/pin_nw
let detector_mv_per_nw = 1e3*late_det/pin_nw
echo "ocvs_mv_per_nw = $&ocvs_mv_per_nw"
echo "detector_mv_per_nw = $&detector_mv_per_nw"
rusage time
quit 0
.endc
.end
