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
shunt inductor     680 nH    46.35 Ohm
series inductor    497 nH    33.87 Ohm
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

Retuning on the extracted detector
----------------------------------

The extracted detector has 268 to 302 fF at rfin (detector_r0 bench on the extracted core, ff_hot and ss_cold) against 368 to 402 fF with the estimated wire loads, so the match tuned on the schematic delivered only 9 to 13 % of the available power. It was retuned once, on the extracted core. The input resistance and capacitance came from the detector_r0 bench at each corner, and the rectification factor per corner from the schematic's ocvs runs. The series inductor was chosen to maximise the lowest predicted sensitivity over the five corners. The shunt inductor stays, because the optimum is flat above about 200 nH. About 59 % of the available power reaches the detector at ff_hot, 48 % at tt and 23 % at ss_cold, where the capacitor corner detunes the narrow match most.

Results
-------

Sensitivity from ``benches/ocvs.sp`` at -60 dBm with the amplifier and its bias connected, on the extracted detector, amplifier and bias with the retuned match. tt, ss_cold, ff_hot and fs_cold come from the CI run of commit 89e31b9, sf_cold from a run of the same bench with its tolerances eased (``signoff sim signoff/lahra.toml ocvs --corner sf_cold,ff_hot``, which gives ff_hot within 0.02 % of the CI run):

=========  ======================  ===================
corner     at the amplifier input  at the detector
=========  ======================  ===================
tt         0.823                   0.868
ss_cold    0.646                   0.677
ff_hot     0.644                   0.687
sf_cold    1.220                   1.290
fs_cold    0.874                   0.916
=========  ======================  ===================

The specification's 0.7 mV/nW at the amplifier input is missed at ss_cold and ff_hot. At ff_hot the detector converts less per nW than at any other corner, because R0 is lowest there (150 kOhm), and at ss_cold the high capacitor corner moves the match off its centre. The input coupling passes 0.94 to 0.95 of the detector output. doc/failure-ocvs-detuning.rst keeps the attempts.
