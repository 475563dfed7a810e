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

None yet within the power limit. A three times larger tail would meet the bandwidth but exceed the 200 nW idle power at ff_hot. A comparator input of a few fF, or a swing limiter that keeps vout within about 100 mV of its rest, would shorten the recovery. The stretch that the recovery adds to each pulse must be carried in the decoder's timing until then.
