lahra detector alone: zero-bias resistance, input impedance and bias
.include benches/lmatch.spice

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vstart start 0 0
rsrc 0 src 50
xmatch src rfin_m 0 lahra_lmatch
vprobe rfin_m rfin dc 0
xdet rfin op on vbias start vddd 0 lahra_detector

* vbias from a copy of the reference in lahra_fbbias, so that it follows the corners as there
xm1 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xm2 nb vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xm3 nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm4 vbias nb rs 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xr1 r1 rs 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr2 r2 r1 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr3 r3 r2 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr4 0 r3 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
.nodeset v(vbias)={vdd-0.3}

* differential test current at the outputs; each side sees six devices in series
iop 0 op dc 0 ac 1
ion 0 on dc 0 ac -1

.options gmin=1e-15

.control
set num_threads=1
op
let iref_na = @m.xm4.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
let vg_mv = v(xdet.vg)*1e3
let vdet_mv = v(xdet.vdet)*1e3
let power_nw = -i(vddd)*v(vddd)*1e9
echo "iref_na = $&iref_na"
echo "vg_mv = $&vg_mv"
echo "vdet_mv = $&vdet_mv"
echo "power_nw = $&power_nw"

ac lin 1 100 100
let zdiff = real(v(op) - v(on))
let r0_kohm = zdiff/12/1e3
echo "r0_kohm = $&r0_kohm"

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
