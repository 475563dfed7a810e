Detector sensitivity below the square-law estimate
==================================================

Cause
-----

The square-law estimate R0/(2 n Vt) for the differential open-circuit
sensitivity assumes an ideal exponential diode. With nfet_03v3_nvt
diodes of W 0.42 um and L 0.7 um (R0 of 83 kOhm at ff_hot) it predicts
about 1 mV/nW through a lossless match, but the transient through the
match (73 % of the available power reaching the diodes) gave
0.28 mV/nW at ff_hot. A diode-connected transistor in weak inversion
rectifies less than a junction diode, because its reverse current
saturates near its forward scale current and drain-induced barrier
lowering softens the curvature further in the shorter native lengths.

Fix
---

The diodes were moved to the longest model bin, L 0.908 um at the
least width, 0.42 um. R0 at ff_hot rose to 188 kOhm and the sensitivity
at ff_hot to about 0.75 mV/nW, which meets the 0.7 mV/nW limit with
little margin. The design target of 1.2 mV/nW at the worst corner is
not reached: with two diodes a stage there is no larger R0 left in the
model's bins, and a larger R0 also raises the Q that the match needs
and with it the inductor loss.

Zero-bias resistance of one diode (W 0.42 um), from a DC sweep of
+-1 mV:

============  ========  ========  ========  ========  ========
L (um)        tt        ss_cold   ff_hot    sf_cold   fs_cold
============  ========  ========  ========  ========  ========
0.5           30 k      68 k      18 k      16 k      133 k
0.7           280 k     1.6 M     83 k      96 k      5.7 M
0.908         1.06 M    15 M      188 k     266 k     48 M
============  ========  ========  ========  ========  ========
