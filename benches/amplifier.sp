lahra amplifier gain, bandwidth and overload recovery
.include build/netlist/lahra_bbamp.spice
.include build/netlist/lahra_fbbias.spice
.include build/netlist/lahra_decoder.spice

.param step = 20m
vdd vdd 0 {vdd}

* small signal: the servo is held at its operating point by a choke at the replica input
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
xampa acp acn vbiasa vcma starta vouta vfba vdd 0 lahra_bbamp
lhold vouta sensea 1e9
xbiasa sensea vbiasa vcma vfba starta vdd 0 lahra_fbbias
xdeca vouta vbiasa clka dataa vdd 0 lahra_decoder

* overload: a step that saturates vout for 40 us, servo closed
vinp inp 0 pwl(0 0 20u 0 20.1u {step/2} 60u {step/2} 60.1u 0)
vinn inn 0 pwl(0 0 20u 0 20.1u {-step/2} 60u {-step/2} 60.1u 0)
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

.control
set num_threads=1
save vouta vout xdec.cmp vdd
ac dec 20 10 10meg
let gain = db(v(vouta))
meas ac gainmax max gain
let level = gainmax - 3
let fhigh = -1
meas ac fhigh when gain=$&level fall=last
if fhigh < 0
  echo "amplifier: no upper -3 dB point"
  quit 1
end
let gain_db = gainmax
let bandwidth_khz = fhigh/1e3
echo "gain_db = $&gain_db"
echo "bandwidth_khz = $&bandwidth_khz"

tran 20n 100u 0 20n
meas tran vrest find v(vout) at=19u
meas tran vlow min v(vout) from=20u to=60u
let back = vrest - 10m
let tback = -1
meas tran tback when v(vout)=$&back rise=1 from=60.1u
if tback < 0
  echo "amplifier: vout did not recover"
  quit 1
end
let half = vrest*0 + 0.5*v(vdd)[0]
let trelease = -1
meas tran trelease when v(xdec.cmp)=$&half fall=1 from=60.1u
let swing_mv = (vrest - vlow)*1e3
let recovery_us = (tback - 60.1u)*1e6
let release_us = (trelease - 60.1u)*1e6
echo "swing_mv = $&swing_mv"
echo "recovery_us = $&recovery_us"
echo "comparator_release_us = $&release_us"
.endc
.end
