Slow first clock stage at sf_cold
=================================

Cause
-----

At sf_cold the comparator output falls at only 45 to 80 mV/us once vout returns to its rest, because its currents are set by the limited pull-up. The first clock inverter (Mp1, a weak pfet_01v8_lvt of W 0.42 um and L 2 um, against a strong Mn1) tripped at about 0.1 V, so clk_lv rose 5 to 7 us after vout had returned. In the decoder bench (schematic) with low passives at sf_cold, clk_lv rose only 0.5 us before the next pulse began, which left no time for the reset and the auto-zero in the 10 us gap after a one.

Fix
---

Mp1 takes its current from vbias like Mlim (W 0.8 um, L 2 um), so the first clock stage trips where Mn1 sinks that current, near a third to a half of vdd at every corner. The gap after a one is then 9.9 us at the flop at sf_cold, and the pulse start is seen at the same point of the comparator edge. This removes the clock chain's share of the stretch described in "Late clock edge after the last symbol", though not the comparator's own slow fall.
