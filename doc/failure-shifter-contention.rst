Level shifter contention and fall delay
=======================================

Cause
-----

The first shifter had pull-downs of W = 2 um, L = 0.15 um and cross-coupled pfet_01v8 loads of L = 8 um. At fs_cold the pull-down (gate at 0.55 V) gave about 0.15 uA against 2.3 uA from the load at 1.98 V, so the latch never flipped and drew 33 uA from vlogic. Loads of two L = 20 um devices in series fixed the contention but made the falling output 1.8 us late at sf_cold, because the long loads were also the cross-coupled devices and their gates added about 50 fF to each latch node. pfet_01v8 at L = 20 um also has no valid model bin at ss (negative Pclm), which stops ngspice.

Fix
---

Each side is a current limiter (pfet_01v8, W = 0.42 um, L = 15 um, gate at vss) in series with a small cross-coupled device (L = 1 um). The pull-downs are nfet_01v8_lvt of W = 8 um, L = 0.5 um, and the input inverter's PMOS is W = 2 um so that it charges the pull-down's gate quickly at sf_cold. The output is taken from the node that the input's rising edge pulls down, through three inverters.
