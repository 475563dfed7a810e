* off-chip l-match, 50 ohm source side (src) to the detector input (rfin)
* tuned once at ff_hot; inductor q 40 at 433.92 mhz as a series loss resistor

.subckt lahra_lmatch src rfin gnd
lshunt src shunt_loss 680n
rshunt shunt_loss gnd 46.35
lseries src series_loss 362.7n
rseries series_loss rfin 24.72
.ends
