lahra detector fall and gate recovery after a 40 us carrier pulse
.include benches/lmatch.spice

* the carrier runs from 0.5 us to 40.5 us; after a strong pulse the run goes on for 100 us to
* show the gates' recovery, after a weak one for 5 us to show the fall
.param pin_w={1e-3*10**(pin_dbm/10)}
.param amp={2*sqrt(2*50*pin_w)}
.param ton=0.5u
.param toff=40.5u
.param edge=100n
.param tafter={pin_dbm > -30 ? 100u : 5u}
.param tstop={toff + edge + tafter}
venv env 0 pwl(0 0 {ton} 0 {ton+edge} 1 {toff} 1 {toff+edge} 0)
brf vin 0 v={amp}*v(env)*sin(2*pi*433.92e6*time)
rsrc vin src 50
xmatch src rfin 0 lahra_lmatch

vdd vdd 0 {vdd}
xdet rfin op on vbias start vdd 0 lahra_detector

xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
.nodeset v(vbias)={vdd-0.3}

bdet det 0 v=v(op)-v(on)
bdiff diff 0 v=v(xamp.gp)-v(xamp.gn)
.save v(det) v(diff) v(xdet.vg) v(xdet.vdet) v(xdet.g2) v(xdet.g3) v(xdet.g4) v(xdet.g5) v(xdet.g6) v(xdet.g7)
+ v(xdet.g8) v(xdet.g9) v(xdet.g10) v(xdet.g11) v(xdet.g12)

* see ocvs for the tolerances
.options gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7
.param tmax={pin_dbm > -30 ? 0.5n : 0.1n}
.tran 0.1n {tstop} 0 {tmax}

.csparam tend={toff + edge}
.csparam tstop={tstop}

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

let peak = -1
let cpeak = -1
let vdet_rest = -1
meas tran peak max v(det) from=1u to=$&tend
meas tran cpeak max v(diff) from=1u to=$&tend
meas tran vdet_rest avg v(xdet.vdet) from=0.1u to=0.4u
if ( peak < 0 ) or ( cpeak < 0 ) or ( vdet_rest < 0 )
  echo "detector_pulse: a measure failed"
  quit 1
end
let peak_mv = peak*1e3
let coupled_peak_mv = cpeak*1e3
echo "peak_mv = $&peak_mv"
echo "coupled_peak_mv = $&coupled_peak_mv"

* fall to 3 mV after the carrier's end; a run whose output never falls reports the run's length
let tfall = tstop
let tcfall = tstop
meas tran tfall when v(det)=3m fall=last from=$&tend
meas tran tcfall when v(diff)=3m fall=last from=$&tend
let fall_us = (tfall - tend)*1e6
let coupled_fall_us = (tcfall - tend)*1e6
echo "fall_us = $&fall_us"
echo "coupled_fall_us = $&coupled_fall_us"

* each coupled gate and vdet at the end of the run, against its own rest before the pulse
let tlate = tstop - 0.2u
let gate_shift = 0
foreach n 2 3 4 5 6 7 8 9 10 11 12
  let g_rest = -10
  let g_late = -10
  meas tran g_rest avg v(xdet.g$n) from=0.1u to=0.4u
  meas tran g_late avg v(xdet.g$n) from=$&tlate to=$&tstop
  if ( g_rest < -5 ) or ( g_late < -5 )
    echo "detector_pulse: a gate measure failed"
    quit 1
  end
  if abs(g_late - g_rest) > abs(gate_shift)
    let gate_shift = g_late - g_rest
  end
end
meas tran vdet_late avg v(xdet.vdet) from=$&tlate to=$&tstop
let gate_shift_mv = gate_shift*1e3
let vdet_shift_mv = (vdet_late - vdet_rest)*1e3
echo "gate_shift_mv = $&gate_shift_mv"
echo "vdet_shift_mv = $&vdet_shift_mv"
rusage time
.endc
.end
