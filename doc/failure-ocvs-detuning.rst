OCVS lost at the capacitor corners
==================================

Cause
-----

The first detector had 50 fF coupling capacitors and took almost all of
the capacitance at rfin from a 375 fF cap_mim_m3_1 to vss. The match,
tuned at ff_hot, then read 0.74 mV/nW at ff_hot but only 0.48 mV/nW at
ss_cold and 0.61 mV/nW at sf_cold. The loaded Q at rfin is about 19, so
the resonance is a few percent wide, while the MIM moves by 11.5 % from
the nominal to either capacitor corner. ss_cold has the high capacitor
corner and ff_hot the low one, so ss_cold sat about 26 % of the MIM away
from the tuned point.

Fix
---

The coupling capacitors were raised to 200 fF with their bottom plates
on rfin, and the tuning MIM was cut to 12 um by 12 um. About half of the
capacitance at rfin is now bottom plate, which does not follow the MIM
corner, and the coupling capacitors themselves sit in series with the
small diode capacitances, so their corner hardly reaches rfin. The
worst corner is ff_hot again.

The bottom-plate estimate (12 % of each coupling capacitor) now sets
the tuning, so the match must be checked against the extracted
capacitance at rfin before the layout is accepted.

Extracted detector
------------------

The bottom plates carry far less than the estimate. With the extracted detector the input at the carrier is 284 fF and 24.5 kOhm at tt, against 385 fF and 22.0 kOhm on the schematic with its wire loads (detector_r0 bench, amplifier and bias connected). The match, tuned to the estimate, then delivers 12% of the available power at tt and ff_hot instead of 55% and 66% (from those impedances and benches/lmatch.spice), and the ocvs bench gives 0.21 mV/nW at tt (extracted core), while at ff_hot the output does not settle within the run.

The match has not been retuned yet. Either the two inductors are chosen again for the extracted input, or about 100 fF is added at rfin, for example by growing the tuning capacitor C22 from 7 x 7 um to about 10 x 10 um, which keeps the present inductors.
