lahra detector noise at its outputs, with the match and the 50 ohm source
.include benches/lmatch.spice

vdd vdd 0 {vdd}
vsrc srcv 0 dc 0 ac 1
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias start vdd 0 lahra_detector

xamp op on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
.nodeset v(vbias)={vdd-0.3}

.options gmin=1e-15

.control
set num_threads=1
noise v(op,on) vsrc dec 20 100 200k
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"

* at the amplifier's gates
noise v(xamp.gp,xamp.gn) vsrc dec 20 100 200k
setplot noise4
let coupled_noise_uv = onoise_total*1e6
echo "coupled_noise_uv = $&coupled_noise_uv"
.endc
.end
