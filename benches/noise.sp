lahra input-referred noise of detector and amplifier
.include benches/lmatch.spice
.include build/netlist/lahra_detector.spice
.include build/netlist/lahra_bbamp.spice
.include build/netlist/lahra_fbbias.spice
.include build/netlist/lahra_decoder.spice

vdd vdd 0 {vdd}
vsrc srcv 0 0
rsrc srcv src 50
xmatch src rfin 0 lahra_lmatch
xdet rfin op on vbias 0 vdd 0 lahra_detector
* differential test input in series with op; it carries no noise of its own
vtest inp op dc 0 ac 1
xamp inp on vbias vcm start vout vfb vdd 0 lahra_bbamp
xbias vout vbias vcm vfb start vdd 0 lahra_fbbias
xdec vout vbias clk_lv data_lv vdd 0 lahra_decoder

.control
set num_threads=1
noise v(vout) vtest dec 20 100 200k
setplot noise2
let vn_in_uv = inoise_total*1e6
let vn_out_uv = onoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"
setplot noise1
let gain_db = db(onoise_spectrum[20]/inoise_spectrum[20])
echo "gain_1khz_db = $&gain_db"
.endc
.end
