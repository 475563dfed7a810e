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

The series inductor was retuned to 497 nH on the extracted core (doc/match.rst), which lifts the sensitivity at the amplifier input to 0.717 mV/nW at tt, 0.571 at ss_cold, 0.555 at ff_hot, 1.064 at sf_cold and 0.777 at fs_cold (ocvs bench, extracted core). Growing C22 instead was rejected, because more capacitance at rfin raises the loaded Q and so the loss in the series inductor.

Attempts on the 0.7 mV/nW limit
-------------------------------

======  ==============================================================  ===========================
number  change                                                          worst corner (mV/nW)
======  ==============================================================  ===========================
1       detector with coupled gates and R0 set by the follower, match   ff_hot 0.64 (schematic)
        tuned on the schematic's wire loads
2       the same detector extracted, match retuned once for it          ff_hot 0.555, ss_cold 0.571
                                                                        (extracted)
3       amplifier coupling of 3.6 pF with its bottom plate on the       ff_hot 0.644, ss_cold 0.646
        detector side, passing 0.94 to 0.95 of the detector output      (extracted, CI run)
======  ==============================================================  ===========================

In all three, ff_hot's detector converts least per nW because its R0 is lowest (150 kOhm), and ss_cold loses most in the match, whose narrow resonance the high capacitor corner detunes. The detector itself gives 0.687 and 0.677 mV/nW there, under the limit before any coupling loss, so the next step is in the detector or the match: a higher R0 at ff_hot (which lengthens the fall at the cold corners) or a lower loaded Q at rfin.

With the element replica narrowed to hold the detector gates near vg at 70 C and the follower sink at W 0.99 (doc/failure-startup-overshoot.rst), R0 rose by about 1 % and the gates sit closer to vg: `signoff sim` of the ocvs bench on that drawn circuit gives 0.830, 0.652, 0.678, 1.227 and 0.902 mV/nW at tt, ss_cold, ff_hot, sf_cold and fs_cold, and the detector itself 0.684 at ss_cold and 0.725 at ff_hot. ff_hot's detector now clears the limit, and the coupling takes it back under; ss_cold still misses before the coupling. These changes were made for start-up and are not counted as attempts here.
