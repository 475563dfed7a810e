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
