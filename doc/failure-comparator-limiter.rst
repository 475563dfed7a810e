Comparator limiter
==================

The decoder's comparator is an inverter whose pull-up current is limited, so that its idle current stays at a few nA. Its trip is where the input NMOS sinks the limited current, and the servo's replica must trip a fixed step above it at every corner.

Cause
-----

The first limiter had its gate at vss, since the decoder had no bias input. A pfet_01v8_hvt limiter carries only pA at a long channel (71 pA at W 0.42 um, L 0.5 um at tt). Four pfet_01v8_lvt devices of W 0.42 um and L 20 um in series gave 2.85 nA at tt, but any PMOS with its gate at vss follows its own threshold. Its current spread from 0.07 nA at sf_cold to 17.5 nA at ff_hot, and the trip spread with it from 0.09 V to 0.29 V. At sf_cold the output took 40 us to rise at a pulse start, and only the first pulse of 1101 reached the clock. A 50 fF reservoir on the limiter's drain shortened the rise but lengthened the pulse end.

Fix
---

The limiter's gate is driven from the bias reference through a vbias input added to lahra_decoder, so the comparator and its replica in lahra_fbbias now carry the same reference-derived current (Mlim, W 0.8 um, L 2 um, 3.6 nA at tt) and trip at a ratio of NMOS widths (20 um against 7 um). The trip then tracks the amplifier's mirror, whose current comes from the same reference. The series stack and the reservoir capacitor were removed. The change adds one port to the decoder's row in the block table.
