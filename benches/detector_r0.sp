lahra detector zero-bias resistance, input impedance and bias
.include benches/lmatch.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
rsrc 0 src 50
xmatch src rfin_m 0 lahra_lmatch
vprobe rfin_m rfin dc 0
xdet rfin op on vbias start vddd 0 lahra_detector

xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
.nodeset v(vbias)={vdd-0.3}

* differential test current at the outputs; the chains meet at vdet, so each side sees six devices in series
iop 0 op dc 0 ac 1
ion 0 on dc 0 ac -1

.options gmin=1e-15

.control
set num_threads=1
op
let vg_mv = v(xdet.vg)*1e3
let vdet_mv = v(xdet.vdet)*1e3
let power_nw = -i(vddd)*v(vddd)*1e9
echo "vg_mv = $&vg_mv"
echo "vdet_mv = $&vdet_mv"
echo "power_nw = $&power_nw"

* zero-bias resistance, well below the output pole and above the gate bias corner
ac lin 1 100 100
let zdiff = real(v(op) - v(on))
let r0_kohm = zdiff/12/1e3
echo "r0_kohm = $&r0_kohm"

* input impedance at the carrier with the test current off
alter iop acmag = 0
alter ion acmag = 0
alter vprobe acmag = 1
ac lin 1 433.92e6 433.92e6
let yin = i(vprobe)/v(rfin)
let rin_kohm = 1/real(yin)/1e3
let cin_ff = imag(yin)/(2*pi*433.92e6)*1e15
echo "rin_kohm = $&rin_kohm"
echo "cin_ff = $&cin_ff"
.endc
.end
