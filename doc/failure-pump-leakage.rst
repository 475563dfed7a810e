Charge-pump leakage at ff_hot
=============================

The servo's charge pump on C_B has a strong side of about 4 nA and a weak side of about 12 pA at tt. The weak side must pull C_B down against whatever the off strong side still passes.

Cause
-----

A pfet_01v8_lvt switch of W 0.42 um and L 4 um with its gate at its source leaks 96 pA at ff_hot, while the weak side gives about 40 pA there. At the operating point C_B then rose to the rail, the trim reached its ceiling, vout fell below the comparator's trip and the comparator stayed high. A pfet_01v8 switch leaks nothing but carries under 1 pA when on at sf_cold.

A first repair dumped the strong current to vss while the pump pulled down, so that the switch's source fell below C_B and the switch was reverse biased. The dump made the strong side's source node an amplifying stage (gain 5 to 30), which raised the loop's crossover to 3 to 20 kHz, left 36 degrees of phase margin at ff_hot and let the replica's own noise into the noise row through the loop.

Fix
---

The strong side passes two pfet_01v8_lvt switches in series (M12, M39), and an off copy of them at twice their width (M36, M40) feeds its leakage through a mirror (M37, M38) into the weak side, so that the pump always pulls down harder than the strong side leaks. The loop crosses over at 35 to 140 Hz with 88 to 91 degrees of margin (servo bench, schematic), and the weak side rises to about 58 pA at ff_hot. The start-up needs more strong current than the narrow switches pass at the slow corners, so a boost of four times the strong side runs only while start is high, through its own wide switch (M41) that is reverse biased whenever the pump pulls down and isolated by M42 and M43 once start falls.
