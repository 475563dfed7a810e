* off-chip l-match, 50 ohm source side (src) to the detector input (rfin)
* tuned once at ff_hot; inductor q 40 at 433.92 mhz as a series loss resistor

.subckt lahra_lmatch src rfin gnd
lshunt src shunt_loss 870.4n
rshunt shunt_loss gnd 59.33
lseries src series_loss 316.1n
rseries series_loss rfin 21.55
.ends
