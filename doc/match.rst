Input match
===========

Design
------

The 50 Ohm source reaches rfin through an off-chip L-match of two
lumped inductors: a shunt inductor from the source node to ground and a
series inductor from the source node to rfin. Each inductor has a Q of
40 at 433.92 MHz, modelled as a series loss resistor. The subcircuit is
``lahra_lmatch`` in ``benches/lmatch.spice``.

At 433.92 MHz the detector input is a capacitance of about 0.4 pF in
parallel with the rectifying diodes. Its series equivalent is a
resistance below 50 Ohm, so the series inductor resonates the input
capacitance and the shunt inductor trims the real part to 50 Ohm. The
capacitance at rfin comes from the tuning capacitor (cap_mim_m3_1,
12 um by 12 um), the bottom plates of the six coupling capacitors and
the diodes. The loaded Q is about 19, so the match is narrow.

=================  ========  ==============
element            value     loss resistor
=================  ========  ==============
shunt inductor     870.4 nH  59.33 Ohm
series inductor    316.1 nH  21.55 Ohm
=================  ========  ==============

Tuning
------

The match is tuned once and then fixed for every corner. The detector's
input impedance at rfin was taken at each corner from a small-signal AC
analysis at zero bias, with the amplifier inputs as the load. For each
corner, both inductances were chosen by a grid search to deliver the
most available power into that impedance, with the inductor losses
included. Each of the five tunings was then applied at every corner,
and the resulting sensitivity was estimated from the AC voltage at rfin
and a rectification factor per corner taken from transient runs. Tuning
at ff_hot gave the best worst-corner sensitivity, and its inductances
were kept. At ff_hot about 67 % of the available power reaches the
detector, and the rest is lost in the series inductor. The optimum is
flat in the shunt inductance, which can lie anywhere above about
200 nH for less than 0.5 % loss of delivered power.

Results
-------

Sensitivity from ``benches/ocvs.sp`` at -60 dBm with the amplifier and its bias connected, from the schematic, in the full ``signoff run`` of this design:

=========  ==============
corner     OCVS (mV/nW)
=========  ==============
tt         1.44
ss_cold    0.90
ff_hot     0.73
sf_cold    0.80
fs_cold    not settled
=========  ==============

At fs_cold the detector output is still rising at the end of the 400 us run, so the bench fails there. During tuning, with 0.2 pF in place of the amplifier, fs_cold reached 2.64 mV/nW and was still rising after 700 us. ff_hot is the worst corner, with about 5 % margin on 0.7 mV/nW.

The bottom-plate capacitance of the coupling capacitors is an estimate
(12 % of each capacitor) and sets a large part of the tuning, so the
match must be checked against the extracted capacitance at rfin.
