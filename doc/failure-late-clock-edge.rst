Late clock edge after the last symbol
=====================================

The first circuit's -45 dBm burst counted one stray rx_clk edge at tt and at sf_cold (burst_clean). The cause was found by running the burst bench again on the first circuit's schematic at both corners, with the deck also writing op, on and vout.

Cause
-----

The edge is the last symbol's own clock edge, delayed past the end of its 50 us window. The pattern's last pulse ends at 210 us and its window closes at 220 us. At tt the comparator stays high until 220.9 us, so rx_clk rises at 221.4 us. At sf_cold the comparator falls at 224.8 us and the slow clock chain adds 5.5 us, so rx_clk rises at 230.3 us. The measurement then counts the edge as outside every window, and the symbol as missing.

The stretch has two parts. At tt the detector's differential output is still 4.4 mV 5 us after the carrier ends, above the 3.9 mV threshold, and vout recovers from 21 mV to its rest of 263 mV over about 10 us. At sf_cold the detector has fallen below 0.1 mV after 5 us, but vout is at 136 mV after 5 us and 172 mV after 10 us against a rest of 194 mV, because the amplifier's tail has 37 mV of headroom there. The same stretch closes the 10 us gaps between the earlier symbols, which is why only two clock edges appear in the whole burst.

The same runs give the first circuit's decision time at sf_cold: data_lv rises 42.6 us after the comparator rises at the first pulse (window 17 to 35 us), with the comparator rising 3.7 us after each pulse starts.

Fix
---

The revised biasing in doc/architecture.rst sets the detector's zero-bias resistance from a reference current, so its output falls within a few us at every corner, and gives the amplifier's tail and pair their headroom at every corner through the AC-coupled inputs and the vcm replica. The burst rows at every corner cover it.
