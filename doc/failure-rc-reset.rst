RC reset window
===============

Cause
-----

The reset switch (Mrst) is a weak nfet_01v8_lvt so that data_lv falls after clk_lv rises. Its current changes about 50 times between ff_hot and ss_cold at a gate of vdd, and the charge to remove changes too (the RC node ends a one near 0.5 V at ff_hot and near 0.35 V at ss_cold). The reset must finish within 3 us of the pulse end and still hold data 0.2 us past the clock, a ratio of 15. With W = 3.36 um the reset took 4.7 us at ss_cold while the hold was only 0.08 us at ff_hot. The hold also shrank by about 0.3 us when the level shifter's falling delay was cut from 313 ns to 22 ns at tt, since rx_data's fall follows that path.

Fix
---

Mrst is W = 0.84 um, L = 0.5 um, chosen for the hold at ff_hot (0.25 us). The reset then takes 1.4 us at tt, 2.5 to 4.6 us at fs_cold and 8.7 to 10.6 us at ss_cold, so the RC node still holds charge when the next pulse starts, and the second decision time falls to 25.5 us at ss_cold and 19.1 us at fs_cold. The pattern still decodes at both corners, but the 3 us budget is not met. A reset gate driven through its own delay that tracks the clock path, rather than a weak switch, is the next step.
