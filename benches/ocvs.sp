lahra ocvs, differential detector output per available input power
.include benches/lmatch.spice

.param tstop=400u
.param pin_w={1e-3*10**(pin_dbm/10)}
vsrc vin 0 sin(0 {2*sqrt(2*50*pin_w)} 433.92e6)
rsrc vin src 50
xmatch src rfin 0 lahra_lmatch

xdet rfin op on 0 lahra_detector
xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
vdd vdd 0 {vdd}

bdiff diff 0 v=v(op)-v(on)
.save v(diff)

* the rectified output is a small dc on a large carrier, so node and step tolerances are tight
.options reltol=1e-4 abstol=1e-15 vntol=1e-9
.tran 0.1n {tstop} 0 0.1n

.csparam tstop={tstop}
.csparam pin_nw={1e9*pin_w}

.control
set num_threads=1
run

* settling, a quarter of the run apart
let early_start = 0.75*tstop - 1u
let early_stop = 0.75*tstop
let late_start = tstop - 1u
* a failed measure keeps the value it had, so start both out of range
let early = -1e9
let late = -1e9
meas tran early avg v(diff) from=$&early_start to=$&early_stop
meas tran late avg v(diff) from=$&late_start to=$&tstop
if ( early < -1e8 ) or ( late < -1e8 )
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
echo "ocvs_mv_per_nw = $&ocvs_mv_per_nw"
rusage time
quit 0
.endc
.end
