Threshold drift over a packet at ff_hot
=======================================

While a carrier pulse holds vout low, the servo's weak side charges C_B and raises the threshold at the amplifier input. Between pulses the strong side pulls it back, but only while vout sits above the replica's trip. The plan budgets 0.3 mV of drift over a packet of 32 ones.

Cause
-----

The weak side carries the leakage that the pump's off copy adds to it (doc/failure-pump-leakage.rst), so at ff_hot it passes 56 pA against 12.6 pA at tt, and the strong-to-weak ratio falls to 105. The model bench's packet transient (32 one-symbols of 12 mV at the amplifier input, then a ramp, on the extracted amplifier and feedback bias, doc/runs/model.txt) reads the threshold 0.49 mV higher after the packet at tt, 0.08 at ss_cold, 3.38 at ff_hot, 0.10 at sf_cold and 0.93 at fs_cold. The model judges misses at the end of a packet, so at ff_hot the threshold there, 6.23 mV against 2.85 mV at rest, sets the sensitivity of -49.37 dBm.

Fix
---

None yet. The drift stays listed as packet_drift in signoff/pending. A weak side that follows the strong side's leakage without adding to it, or a limit on how far C_B may move while the comparator is high, would bring ff_hot back near the other corners; the second is also the anti-windup that a strong carrier needs.
