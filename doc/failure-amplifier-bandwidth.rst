Amplifier bandwidth and overload recovery
=========================================

The amplifier's budget asks for a gain of at least 26 dB, a bandwidth of at least 200 kHz and a recovery from a saturated output within 2 us at every corner. The amplifier bench (benches/amplifier.sp) measures the gain and the upper -3 dB frequency with the servo held at its operating point, and the recovery as the time from the end of a 20 mV, 40 us input step until vout is back within 10 mV of its rest.

Cause
-----

The 5-transistor amplifier's gain-bandwidth product is its pair's transconductance over the capacitance at vout. In weak inversion the transconductance is fixed by the current (1.6 uS a side at tt with a 138 nA tail), and vout carries about 100 fF: the comparator's input (26 fF), the skewed replica (8 fF), 15 fF of wire and the drains and overlaps of the pair and the mirror. The product is 1.0 to 1.8 MHz over the corners, against the 4 MHz that 26 dB and 200 kHz need together. The recovery follows the output time constant, so it misses with the bandwidth. At fs_cold the gain is also short: vout rests at the comparator's trip, 336 mV, on a 0.55 V rail, so the pair keeps only about 108 mV and its output conductance rises.

Attempts, schematic, amplifier bench and scratch noise runs with an ideal source in place of the detector, at the five corners (gain in dB, bandwidth in kHz, amplifier noise alone in uV rms):

==========================================  ===============  ===============  ===========
pair and mirror                             gain             bandwidth        noise
==========================================  ===============  ===============  ===========
pair W 80 L 0.5, mirror W 80 L 0.5          14.5 to 19.9     135 to 344       98 to 123
pair W 80 L 1, mirror W 80 L 1              18.8 to 24.9     64 to 187        108 to 129
pair W 40 L 1, mirror W 40 L 1              18.2 to 24.8     97 to 278        111 to 126
pair W 40 L 2, mirror W 40 L 1              21.0 to 27.1     69 to 189        116 to 136
pair W 80 L 1.5, mirror W 80 L 1            20.7 to 26.2     54 to 144        112 to 135
pair W 80 L 2, mirror W 40 L 1              21.0 to 26.9     59 to 166        116 to 139
pair W 80 L 2, mirror W 80 L 2              21.0 to 28.0     41 to 133        119 to 144
pair W 80 L 2, mirror W 80 L 1 (drawn)      21.3 to 27.0     47 to 126        117 to 141
==========================================  ===============  ===============  ===========

Shorter devices trade gain for bandwidth at a nearly constant product, and narrower ones gain about 40 % in bandwidth. The pair of W 40 um needs 20 mV more gate drive, which leaves vcm at 83 mV at sf_cold, and the mirror of W 40 um widens the threshold's spread over mismatch seeds at ss_cold and sf_cold from 0.39 to 0.96 mV, so the drawn sizes keep W 80 um. They meet 26 dB at four corners. Their recovery is 4.6 us at ff_hot, 9.7 us at tt and 10.8 to 10.9 us at ss_cold and sf_cold, and the comparator output falls 3.9 to 11.9 us after the input step ends.

Fix
---

A three times larger tail would meet the bandwidth but exceed the 200 nW idle power at ff_hot. The gain was given up instead. The servo takes up the pair's and the mirror's mismatch, and the replica's skew sets the threshold, so the amplifier needs only enough gain to keep that threshold inside 1.1 to 8 mV at every corner. The pair is now W 40 um, L 1 um and the mirror W 40/35 um, L 0.5 um, which halves the capacitance that the amplifier itself puts on vout (from about 92 fF to 46 fF, against 36 fF of comparator input, in ac runs at tt with and without the decoder and with 100 fF added to vout) and gives the following (amplifier bench, schematic):

===========================  ======  =======  ======  =======  =======
figure                       tt      ss_cold  ff_hot  sf_cold  fs_cold
===========================  ======  =======  ======  =======  =======
gain (dB)                    23.5    22.1     23.3    23.3     15.9
bandwidth (kHz)              157     158      199     121      369
comparator release (us)      2.8     3.9      2.2     4.3      1.9
===========================  ======  =======  ======  =======  =======

The gain is below the 26 dB of the budget and the bandwidth below 200 kHz at four corners, but the gain-bandwidth product rose to 1.8 to 2.9 MHz. The recovery to the comparator's release is treated in doc/failure-comparator-release.rst. The budget's 26 dB and 200 kHz stay missed and are listed in signoff/pending (amplifier_recovery).
