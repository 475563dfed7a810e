Coupling loss at the amplifier input
====================================

The ocvs row is judged at the pair's gates, behind the coupling capacitors Cs, so the capacitive divider of Cs against everything else on a gate comes straight off the detector's sensitivity.

Cause
-----

With Cs of 3 pF a side, the pair of W 80 um and L 2 um (0.36 pF of gate each) and the bottom plate of Cs on the gate (50 fF with the gate wire), each gate kept about 0.84 of the detector's output. The rebuilt detector gives 0.76 mV/nW at its output at ff_hot, so the gates saw 0.64 mV/nW against the limit of 0.7 (ocvs bench, -60 dBm, schematic).

Fix
---

The pair shrank to W 40 um, L 1 um for speed (doc/failure-comparator-release.rst), which takes its gate to about 0.09 pF. Cs is 3.6 pF a side (two 30 um by 30 um units), and its bottom plate now faces the detector output, which is a far lower impedance than the gate. Its estimated 55 fF there lowers the detector's own output by about 1 % (0.760 to 0.753 mV/nW at ff_hot), and only the top plate and the gate wire stay on the gate. The ocvs bench gives these figures (mV/nW, -60 dBm, schematic):

================================  ======  =======  ======  =======  =======
figure                            tt      ss_cold  ff_hot  sf_cold  fs_cold
================================  ======  =======  ======  =======  =======
at the gates                      0.968   0.937    0.722   1.395    1.094
at the detector output            0.999   0.963    0.753   1.441    1.125
================================  ======  =======  ======  =======  =======

With the smaller pair and Cs of 3 pF, the ocvs bench gave 0.711 mV/nW at ff_hot with the bottom plate on the gate and 0.723 mV/nW with it turned, but in both runs the gate difference drifted by 0.9 % over the last quarter of the run, close to the bench's settling limit of 1 %. With 3.6 pF it drifts by 0.005 %.
