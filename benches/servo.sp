lahra feedback-bias loop gain
.include build/netlist/lahra_bbamp.spice
.include build/netlist/lahra_fbbias.spice
.include build/netlist/lahra_decoder.spice

.param step = 0
vdd vdd 0 {vdd}
vinp inp 0 pwl(0 0 10u {step/2})
vinn inn 0 pwl(0 0 10u {-step/2})
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder
* loop broken at the bias input; the replica gate is a far higher impedance than the amplifier output
vbreak sense vout dc 0 ac 1
xbias sense vbias vcm vfb start vdd 0 lahra_fbbias

.control
set num_threads=1
ac dec 20 0.01 10meg
let loop = -v(vout)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dcgain find loop_db at=0.01
echo "loop_gain_low_db = $&dcgain"
let fcross = -1
meas ac fcross when loop_db=0 fall=1
if fcross < 0
  echo "servo: no unity-gain crossing"
  quit 1
end
meas ac phase find loop_deg at=fcross
let phase_margin_deg = 180 + phase
let fcross_hz = fcross
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&fcross_hz"

alterparam step = 20m
reset
tran 10u 3m
meas tran vcb1 find v(xbias.vcb) at=1m
meas tran vcb3 find v(xbias.vcb) at=3m
let weak_slew_mv_per_ms = (vcb1 - vcb3)/2*1e3
echo "weak_slew_mv_per_ms = $&weak_slew_mv_per_ms"
.endc
.end
