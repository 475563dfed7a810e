lahra offset at the amplifier input
.include build/netlist/lahra_bbamp.spice
.include build/netlist/lahra_fbbias.spice
.include build/netlist/lahra_decoder.spice

.param ramp = 50m
.param tramp = 500u
vdd vdd 0 {vdd}
vinp inp 0 pwl(0 0 {tramp} {ramp/2})
vinn inn 0 pwl(0 0 {tramp} {-ramp/2})
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

.control
set num_threads=1
save vdd inp inn vout xdec.cmp xbias.vcb
op
let cmp0 = v(xdec.cmp)
let half = v(vdd)/2
let vout0 = v(vout)*1e3
echo "vout_rest_mv = $&vout0"
if cmp0 < half
  tran 1u 500u
  meas tran vsup find v(vdd) at=1u
  let half = vsup/2
  let tcross = -1
  meas tran tcross when v(xdec.cmp)=$&half rise=1
else
  alterparam ramp = -50m
  reset
  tran 1u 500u
  meas tran vsup find v(vdd) at=1u
  let half = vsup/2
  let tcross = -1
  meas tran tcross when v(xdec.cmp)=$&half fall=1
end
if tcross < 0
  echo "offset: the comparator did not switch within the ramp"
  quit 1
end
meas tran vp find v(inp) at=tcross
meas tran vn find v(inn) at=tcross
let vos_mv = (vp - vn)*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
