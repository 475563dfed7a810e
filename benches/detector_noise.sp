lahra detector noise at its outputs, with the match and the 50 ohm source
.include benches/lmatch.spice

vdd vdd 0 {vdd}
vsrc srcv 0 dc 0 ac 1
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias 0 vdd 0 lahra_detector

* amplifier input stand-in, as in ocvs
xcp1 op inp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcp2 op inp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcn1 on inn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
xcn2 on inn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
cgp inp 0 0.35p
cgn inn 0 0.35p
rgp inp 0 1T
rgn inn 0 1T

xbias 0 vbias 0 vdd 0 lahra_fbbias
.nodeset v(vbias)={vdd-0.3}

.options gmin=1e-15

.control
set num_threads=1
noise v(op,on) vsrc dec 20 100 200k
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"

* at the amplifier's gates
noise v(inp,inn) vsrc dec 20 100 200k
setplot noise4
let coupled_noise_uv = onoise_total*1e6
echo "coupled_noise_uv = $&coupled_noise_uv"
.endc
.end
