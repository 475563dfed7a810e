Decision by a native pair
=========================

Cause
-----

The revised plan compared the RC node with a mid-supply level from two stacked, diode-connected pfet_01v8 devices, using an nfet_03v3_nvt pair with an NMOS sink and a pfet_01v8_lvt mirror load. At half of vdd a native of W 0.42 um and L 0.9 um at 0.5 nA sits with its source above its gate (370 mV at tt, 393 mV at sf_cold, 492 mV at ff_hot, from single-device operating points of the kit models), so the pair's output can never fall below about a third of vdd. In the decoder bench (schematic) the output fell only to 328 mV at tt and to 449 mV at ff_hot, within 1 mV of the pair's source, and the following inverter still read both as high. No decision was made at tt or ff_hot, and only one symbol in four decoded there. At sf_cold the same stage decided, because a fast NMOS inverter trips below 0.33 V.

Two more limits, from the same single-device runs, stood in the way of any mirror-loaded pair. A diode-connected pfet_01v8_lvt of W 0.42 um and L 1 um needs 433 mV at 0.5 nA at sf_cold, which puts the mirror node at 117 mV, far below the native pair's source. A wide, short mirror that fits at sf_cold leaks more at ff_hot with no gate drive (over 0.5 nA for W 10 um, L 0.35 um) than the pair's tail delivers, so it loses its gain there. The pfet_01v8 diodes of the level carry 0.3 to 1.5 fA at half of vdd at ss_cold and sf_cold for every size from W 0.42 um, L 20 um to W 4 um, L 0.5 um, which is the gmin floor of the simulation, and at most 12 fA at fs_cold, against 0.2 to 13 pA at ff_hot.

Fix
---

The level is a capacitor ratio instead of a diode stack, and a single-ended stage compares against it with its own offset stored:

- The node g is coupled to rc by four cap_mim_m3_1 units and to a plate node by two. Between pulses an auto-zero switch connects g to the output d of the stage Ma1/Ma2 (a current source from vbias and an nfet_01v8_lvt input), so g settles at the stage's trip with rc at vss and the plate at vdd.
- At the pulse start the switch opens and the plate falls to vss. The charge on g then returns it to the trip exactly when rc reaches vdd times two units over four, so the decision level is vdd/2 whatever the trip, the NMOS to PMOS skew or the parasitic capacitance of g.
- A second stage (Mb1 to Mb4), enabled only during the pulse, turns d into the decision for the latch and draws no current between pulses.
- The switch is a T-switch whose middle node is held at vss while it is open, because d swings to the rails during a pulse and a pfet_01v8_lvt across it would leak up to 0.4 nA into g at ff_hot.

The sequence is set by delays that take their current from vbias: the reset starts about 0.3 us after clk_lv rises, the plate returns and rc is cleared, and the switch closes about 1 us later, after rc is below 1 mV. At the pulse start the switch opens first, the plate falls one stage later, and rc is released well after the plate, so that the step on g does not push rc below vss.
