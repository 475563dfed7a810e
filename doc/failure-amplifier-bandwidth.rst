Amplifier bandwidth and overload recovery
=========================================

The amplifier's budget asks for a gain of at least 26 dB, a bandwidth of at least 200 kHz and a recovery from a saturated output within 2 us at every corner. The amplifier bench (benches/amplifier.sp) measures the gain and the upper -3 dB frequency with the servo held at its operating point, and the recovery as the time from the end of a 20 mV, 40 us input step until vout is back within 10 mV of its rest.

Cause
-----

The 5-transistor amplifier's gain-bandwidth product is its pair's transconductance over the capacitance at vout. In weak inversion the transconductance is fixed by the current (1.6 uS a side at tt with a 138 nA tail), and vout carries about 100 fF: the comparator's input (26 fF), the skewed replica (8 fF), 15 fF of wire and the drains and overlaps of the pair and the mirror. The product is 1.3 to 1.5 MHz at every corner, against the 4 MHz that 26 dB and 200 kHz need together. The recovery follows the output time constant, so it misses with the bandwidth. At fs_cold the gain is also short: vout rests at the comparator's trip, 336 mV, on a 0.55 V rail, so the pair keeps only about 105 mV and its output conductance rises.

Attempts, schematic, amplifier bench and scratch AC runs at the five corners (gain in dB, bandwidth in kHz, amplifier noise alone in uV rms):

==========================================  ===============  ===============  ===========
pair and mirror                             gain             bandwidth        noise
==========================================  ===============  ===============  ===========
pair W 80 L 0.5, mirror W 80 L 0.5          10 to 20         100 to 480       not run
pair W 80 L 1.5, mirror W 80 L 1            19.5 to 26.4     49 to 152        125 to 147
pair W 40 L 1, mirror W 40 L 1              17.9 to 25.0     86 to 261        124 to 179
pair W 80 L 2, mirror W 80 L 2 (drawn)      21.0 to 28.0     41 to 133        119 to 144
==========================================  ===============  ===============  ===========

The drawn sizes keep the noise limit and 26 dB at four corners. Their recovery is 5.9 us at ff_hot, 11.4 us at tt and 13 to 14 us at ss_cold and sf_cold, and the comparator output falls 5 to 13 us after the input step ends. The smaller devices of the third row halve the capacitance of the amplifier's own devices but raise the flicker noise of the pair and the mirror past the 150 uV share.

Fix
---

None yet within the power limit. A three times larger tail would meet the bandwidth but exceed the 200 nW idle power at ff_hot. A comparator input of a few fF, or a swing limiter that keeps vout within about 100 mV of its rest, would shorten the recovery. The stretch that the recovery adds to each pulse must be carried in the decoder's timing until then.
