lahra feedback bias alone: start line after the supply ramp
vdd vdd 0 pwl(0 0 100u {vdd})
vout vout 0 {vdd/2}
xdut vout vbias vcm vfb start vdd 0 lahra_fbbias

.control
set num_threads=1
save vdd start vbias
tran 10u 12m 0 10u uic
meas tran vsup find v(vdd) at=12m
let half = vsup/2
let tstart = -1
meas tran tstart when v(start)=$&half fall=1
if tstart < 0
  echo "bias_start: the start line never fell"
  quit 1
end
let start_ms = tstart*1e3
echo "start_ms = $&start_ms"
meas tran vbias_end find v(vbias) at=12m
let vsg_mv = (vsup - vbias_end)*1e3
echo "vsg_mv = $&vsg_mv"
.endc
.end
