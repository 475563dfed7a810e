Charging switch and reset at the cold corners
=============================================

Cause
-----

With the first circuit's timer (2.37 Mohm and 9.8 pF) the charging switch Msw, a pfet_01v8_lvt of W 4 um and L 1 um, saturates at 61 nA at sf_cold and 180 nA at ss_cold with its gate at vss, against 230 nA drawn by the resistor at the start of a pulse. In the decoder bench (schematic) the RC node rose at about 6 mV/us at sf_cold and never reached the decision level in a 40 us pulse. At fs_cold the reset switch, an nfet_01v8_lvt of W 4 um and L 0.5 um, saturates at about 1.4 uA, so 9.8 pF took over 3 us to empty and 94 mV was left 3 us after the pulse end.

Fix
---

The timer runs at a tenth of the current: 32 res_high_po segments of W 0.35 um and L 500 um (16 Mohm at tt) and 1.57 pF, so the resistor draws about 35 nA at the pulse start. Msw is W 8 um, L 1 um (122 nA at sf_cold), and the reset empties the smaller capacitor in under 1 us at every corner. The resistor's own capacitance to its body (17 fF a segment, 0.56 pF in all) is about a third of the timing capacitance, and the time constant was set from the simulated decision times rather than from R times C. The cost is leakage at ff_hot, where Msw adds about 5 nA while it is off.
