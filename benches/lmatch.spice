* off-chip l-match, 50 ohm source side (src) to the detector input (rfin)
* tuned once on the extracted detector for the best worst corner; inductor q 40 at 433.92 mhz as a series loss resistor

.subckt lahra_lmatch src rfin gnd
lshunt src shunt_loss 680n
rshunt shunt_loss gnd 46.35
lseries src series_loss 497n
rseries series_loss rfin 33.87
.ends
