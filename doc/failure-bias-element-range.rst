Range of the gate bias elements
===============================

Each pair gate is held on vcm by two back-to-back pfet_01v8_lvt devices (W 0.42 um, L 16 um) in a well on vcm, with their gates on a control line vctl. A diode-connected replica of one device, drawing a few pA from vcm, sets vctl, so the element's resistance is about 2 Vt over that current and the coupling's time constant is tens of ms.

Cause
-----

The replica can only pull vctl between vss and vcm. At ss_cold and sf_cold, vcm is 140 and 104 mV and the PMOS threshold is high, so vctl reaches vss (0.26 and 0.012 mV) and the element carries only 36 fA and 11 fA. At tt it carries 5.2 pA, and at ff_hot 13.0 pA with vctl 18 mV under vcm. These currents are from make currents on commit 457ed38 (doc/runs/currents.txt), extracted amplifier and feedback bias, read on a copy of one element at the control line's voltages.

Near the top of the range the element's devices run with little source-to-gate voltage and conduct more for a swing of the gate than 2 Vt over the replica's current suggests. With L 4 the gate offset left by a strong pulse decayed with about 2 ms at ff_hot, and with L 16 with about 11 ms (recovery bench, doc/failure-strong-pulse-recovery.rst). The long time constants at the cold corners do not disturb start-up, because the start switches settle the gates, and junction leakage at the cold corners is below 1 fA.

Fix
---

None yet. A control loop that can drive vctl above vcm would let a wider element keep a few pA at every corner.
