Idle leakage
============

Cause
-----

pfet_01v8_lvt leaks 1.4 nA per um at L = 0.35 um at tt and 116 nA per um at ff_hot with its gate at its source. The first decoder used L = 0.35 um for devices that are off between pulses (the charging switch, two chain inverters and the shifter input inverter), so the idle vdd current was 9.6 nA at tt and 467 nA at ff_hot, against 2.85 nA and 12 nA of comparator current.

In lahra_fbbias two pfet_01v8_lvt devices that are off once start has fallen had L = 0.5 um and L = 1 um: the boost enable M32 and the start driver M26. At ff_hot they leaked 6.0 nA and 2.1 nA, and with the rebuilt detector the idle power at ff_hot was 200.5 nW against the limit of 200 nW (idle bench, schematic).

Fix
---

Every pfet_01v8_lvt that is off between pulses has L = 1 um (16 pA per um at tt, 2.1 nA per um at ff_hot). The idle vdd current of the decoder with two shifters is now 2.85 nA at tt and 17.5 nA at ff_hot.

M32 and M26 are now L = 4 um and leak 0.17 nA and 0.18 nA at ff_hot (operating point of the idle deck, schematic). Both still switch their loads within the start window.
