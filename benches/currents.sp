lahra charge-pump and gate-bias-element currents at the servo's operating point
.include build/netlist/lahra_bbamp.spice
.include build/netlist/lahra_fbbias.spice
.include build/netlist/lahra_decoder.spice

vdd vdd 0 {vdd}

* the receiver's loop closed, inputs at rest: sets c_b's level and the bias elements' control line
vinp inp 0 0
vinn inn 0 0
xamp inp inn vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

* probe: a copy of one bias element (w 0.42, l 4) with the control line's and vcm's voltages,
* diode-connected like its replica, so it carries the replica's current without loading the line
ectl pctl 0 xamp.vctl 0 1
ecm pcm 0 vcm 0 1
vprobe pd pctl 0
xprobe pd pctl pcm pcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4

* a second feedback bias with c_b held at the closed loop's level and the replica input set,
* so the pump's two sides are read as the current into the holding source
vsw sw 0 0
vhold xbias2.vcb 0 0
xamp2 inp inn vbias2 vcm2 start2 vout2 vfb2 vdd 0 lahra_bbamp
xbias2 sw vbias2 vcm2 vfb2 start2 vdd 0 lahra_fbbias

.control
set num_threads=1
op
let vcb_op = v(xbias.vcb)
let vout_op = v(vout)
let element_pa = i(vprobe)*1e12
let vctl_mv = v(xamp.vctl)*1e3
let vcm_mv = v(vcm)*1e3
echo "element_pa = $&element_pa"
echo "vctl_mv = $&vctl_mv"
echo "vcm_mv = $&vcm_mv"
alter vhold dc = vcb_op
* current into c_b, read 50 mV either side of the closed loop's vout, where the replica inverter
* has switched fully (its output vr is printed at both points)
* each op opens a new plot, so the values carried across are kept as variables
let vlo = vout_op - 0.05
let vhi = vout_op + 0.05
let vout_op_mv = vout_op*1e3
echo "vout_op_mv = $&vout_op_mv"
set vlo = "$&vlo"
set vhi = "$&vhi"
alter vsw dc = $vlo
op
let vr_below_mv = v(xbias2.vr)*1e3
echo "vr_below_mv = $&vr_below_mv"
set iweak = "$&i(vhold)"
alter vsw dc = $vhi
op
let vr_above_mv = v(xbias2.vr)*1e3
echo "vr_above_mv = $&vr_above_mv"
let iweak = $iweak
let istrong = i(vhold)
let strong_na = istrong*1e9
let weak_pa = -iweak*1e12
let ratio = -istrong/iweak
echo "strong_na = $&strong_na"
echo "weak_pa = $&weak_pa"
echo "ratio = $&ratio"
.endc
.end
