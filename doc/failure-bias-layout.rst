Feedback bias layout: reference current and start window
========================================================

The start line of lahra_fbbias must fall 1 to 4 ms after the supply ramp. The bias_start bench (benches/bias_start.sp) ramps vdd in 100 us with vout held at mid-supply and measures the fall. On the schematic it gives 1.33 to 3.26 ms. The first two drawings of the block missed the window on the extracted netlist.

Cause
-----

In the first drawing every device wider than 4 um was split into fingers of at most 4.5 um (M30 into eight, M1, M2, M4, M16 and M19 into two), which LVS accepts as the same total width. The kit's models are binned by finger width, so the split devices took other bins. vbias rose by 33 mV at tt (vsg 273 mV against 306 mV), the reference current fell by about half, and the start line fell after 2.3 to 8.2 ms (extracted, bias_start).

In the second drawing, with the schematic's fingers, the start-up kick capacitor C1 (4 x 4 um, 32 fF) stood at the far end of the capacitor field. Its bottom plate su reached M5, M6 and M7 through over 200 um of track with 59 fF of wiring, so the kick at the ramp was weak and the reference started late at the slow corner. The start line fell at 4.33 ms at ss_cold, while 192 fF of extracted wiring on tc alone accounts for only 3.44 ms there (schematic with that load added).

Fix
---

Every device keeps its schematic's finger count and finger width, which the size table in layout/lahra_core.tcl now states. C1 and the two timer units stand in their own column at the left of the capacitor field, above the devices they load. The start line falls after 1.40 to 3.76 ms (extracted, bias_start, five corners). The planted fault tests/faults/kick_cap_far.patch puts C1 back at the far end and is caught by the start_window row.
