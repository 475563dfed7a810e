Range of the gate bias elements
===============================

Each pair gate is held on vcm by two back-to-back pfet_01v8_lvt devices (W 0.42 um, L 4 um) in a well on vcm, with their gates on a control line vctl. A diode-connected replica of one device, drawing a few pA from vcm, sets vctl, so the element's resistance is about 2 Vt over that current and the coupling's time constant is tens of ms.

Cause
-----

The replica can only pull vctl between vss and vcm. At ss_cold and sf_cold, vcm is 140 and 104 mV and the PMOS threshold is high, so vctl reaches vss (1.0 and 0.05 mV) and the element carries only 0.11 pA and 17 fA (time constants of about 1.5 s and 10 s with Cs of 3.6 pF). At ff_hot vctl sits near vcm and the element carries 13.1 pA (16 ms), and at tt 5.3 pA (35 ms). These currents are from make currents (doc/runs/currents.txt), extracted amplifier and feedback bias, read on a copy of one element at the control line's voltages; the time constants are 2 Vt over the current times Cs. At ff_hot the measured time constant is far shorter: with vctl 4.5 mV under vcm the elements run in their linear region, and the gate offset left by a strong pulse decays with about 2 ms in the recovery bench (doc/failure-strong-pulse-recovery.rst). A wider element would serve the cold corners but conduct several nA at ff_hot with its gate at vcm. The long time constant does not disturb start-up, because the start switches settle the gates, and junction leakage at the cold corners is below 1 fA.

Fix
---

None yet. A control loop that can drive vctl above vcm would let a wider element keep a few pA at every corner.
