Start-up at fs_cold with the first detector
===========================================

While start is high, the start switches hold the pair's gates on vcm, and the coupling capacitors' other plates are held by the detector's outputs. Once start falls, any further movement of op and on reaches the gates.

Cause
-----

lahra_rx still carries the first detector, whose outputs rest on diode-connected natives of about 44 Mohm each at fs_cold. As vcm rises during start, the coupling capacitors lift op and on by up to 235 and 155 mV, and the detector lets them down again with a time constant of about 2 ms, mostly after start has fallen. The gates follow, 60 mV apart, and the servo runs to its rail. The start-up bench reports 20 ms at fs_cold (schematic).

Fix
---

The revised detector holds its outputs on vdet through 150 to 300 kOhm diodes at every corner, so they settle within tens of us. With a 1.8 Mohm stand-in to a 200 mV line in place of the first detector (scratch copy of the start-up deck), the receiver settles in 2.8 ms at fs_cold. The start-up bench gives 2.3 to 4.0 ms at the other corners. With the rebuilt detector in lahra_rx the start-up bench gives 2.0 to 6.7 ms at every corner, 6.7 ms at fs_cold (schematic).
