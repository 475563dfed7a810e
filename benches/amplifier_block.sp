lahra amplifier alone: input-referred noise and gain
vdd vdd 0 {vdd}
vstart start 0 0
vtest inp 0 dc 0 ac 1
xamp inp 0 vbias vcm start vout vfb vdd 0 lahra_bbamp

* vbias and vcm from copies of the reference and the vcm replica in lahra_fbbias
xm1 vbias vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xm2 nb vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xm3 nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm4 vbias nb rs 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xr1 r1 rs 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr2 r2 r1 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr3 r3 r2 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xr4 0 r3 0 sky130_fd_pr__res_high_po W=0.35 L=942 mult=1 m=1
xm29 tr vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xm30 0 vbias tr tr sky130_fd_pr__pfet_01v8_lvt L=2 W=36 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 nrd=0.008 nrs=0.008 sa=0 sb=0 sd=0 mult=1 m=1
xm19 vcm vcm tr vcm sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xm20 vcm nb vh 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xm35 vh nb 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.nodeset v(vbias)={vdd-0.3}

* the servo's place: a current into vfb that holds vout at mid-supply at dc only
rlp vout vlp 1e9
clp vlp 0 1
vmid mid 0 {vdd/2}
gservo 0 vfb vlp mid 1u

.options gmin=1e-15

.control
set num_threads=1
op
let vout_mv = v(vout)*1e3
echo "vout_mv = $&vout_mv"
noise v(vout) vtest dec 20 100 200k
setplot noise2
let vn_in_uv = inoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
setplot noise1
let gain_db = db(onoise_spectrum[20]/inoise_spectrum[20])
echo "gain_1khz_db = $&gain_db"
.endc
.end
