Tail replica at the slow-PMOS corners
=====================================

lahra_fbbias places vcm so that the amplifier's tail node sits a fixed drop below vdd. The drop must give the tail at least 4 Vt (94 mV at 0 C) and leave the pair at least 4 Vt above vout, which the servo holds at the comparator's trip.

Cause
-----

A first replica took the drop across res_high_po carrying one unit current (8.8 Mohm, 117 mV at tt). The beta-multiplier reference runs out of headroom where the pfet_01v8_lvt threshold is high: its diode needs 490 mV at sf_cold, so the current falls to 8.8 nA instead of the 12 nA that its resistor would set, and the drop fell with it to 77 mV at sf_cold and 96 mV at ss_cold. A larger resistor cannot help, because fs_cold, with vout at 336 mV on a 0.55 V rail, allows at most about 117 mV. A pair replica narrower than 10 um per finger to add n Vt ln 4 also fell short, since its narrow-width threshold shift took back half of the 49 mV.

Fix
---

The drop is now the difference of two gate-source voltages at a fixed current-density ratio: M30 (4.5 units at a quarter unit, its well on its own source) follows the reference diode's gate, so tr sits n Vt ln 18 below vdd whatever the reference current. The currents come from unit devices only (M29 at 0.75 unit, two unit NMOS in series under vcm), so their ratios hold at every corner. The idle bench gives a tail of 99 to 143 mV and a pair of at least 108 mV at every corner (schematic), and vcm of 104 mV at sf_cold, where the pair's well on vcm lowers its threshold.
