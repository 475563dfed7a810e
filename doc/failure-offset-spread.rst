Offset spread at the slow corners
=================================

The specification bounds the untrimmed offset, referred to the amplifier input with the bias settled, to 8 mV as mean plus three sigma. It names no corner, so it binds at all five. signoff draws a row's mismatch seeds at the typical corner unless the row names its corners, and the locked offset row names none, so its verdict covers tt alone. The project row offset_spread draws the same 30 seeds at each corner.

What the runs show
------------------

signoff run of a configuration holding offset_spread alone, on the present circuit (extracted amplifier and feedback bias, decoder as schematic), mean plus three sigma in mV: 7.37 at tt, 12.76 at ss_cold, 7.16 at ff_hot, 10.22 at sf_cold and 13.99 at fs_cold. The row misses at ss_cold, sf_cold and fs_cold and meets at tt by 0.63 mV. It stands in signoff/pending.

Cause
-----

The threshold is vout's rest level above the comparator's trip, divided by the gain. Three things spread it. They were found on copies of the schematic netlists with `signoff sim ... offset --schematic --samples 30`, on operating points of single seeds, and with a 1 mV gate shift on each device in turn.

- The servo runs out of trim. The servo adds current at vfb through M18, and M17 (W 12, L 2) caps that current. At the settled point without mismatch the trim uses 12.9 of 20.4 nA at tt, 12.9 of 19.3 nA at fs_cold and 14.6 of 15.4 nA at ss_cold. The pair and mirror mismatch then needs more than the cap in many seeds. In the operating point C_B sits within 10 mV of the rail in 17 of the 30 seeds at ss_cold, 7 at fs_cold and 4 at tt, and vout then rests above the replica's trip. The worst ss_cold seeds (9.9 to 12.3 mV) are all of this kind.
- The replica's nmos is small. M10 is W 0.875, L 0.5, about 8 mV of threshold sigma, and a 1 mV shift of its gate moves the threshold by 0.065 mV at tt and 0.152 mV at fs_cold. It is the largest single term where the trim holds. The comparator's limiter (W 0.8, L 2) comes next.
- Gain at fs_cold. vout rests at 341 mV there and the tail at 433 mV, so the pair has 92 mV of drain-source voltage. The gain is about 16 dB against 23 dB at tt, so the threshold without mismatch is 6.15 mV and every term above is divided by less. At fs_cold the reference's devices also move the threshold by 0.11 to 0.19 mV per mV, through the gain.

Variants tried
--------------

None of these is in the circuit. Each row gives mean plus three sigma over 30 seeds in mV on the schematic (tt, ss_cold, ff_hot, sf_cold, fs_cold), and the amplifier bench's recovery and comparator release at sf_cold, also on the schematic (5.53 and 4.13 us for the present circuit).

======================================================================  ===================================  ===========================
variant                                                                 offset spread                        sf_cold recovery, release
======================================================================  ===================================  ===========================
present circuit                                                         6.90, 13.45, 6.58, 10.68, 13.34      5.53, 4.13
M17 W 36 (trim cap three times higher)                                  5.95, 7.39, 5.54, 6.23, 12.03        5.91, 4.16
as above, replica M8, M9, M10 as two copies each                        5.57, 7.05, 5.15, 6.00, 11.05        6.02, 4.26
mirror M4 W 37 and replica as two copies, M17 unchanged                 5.57, 9.27, 5.04, 7.25, 10.94        5.73, 4.27
M17 W 36, M4 W 37, replica nmos W 3.5 and limiter W 3.2 (L 8),          4.12, 4.68, 4.12, 4.45, 5.59         3.89, 6.39
comparator limiter W 1.6 L 4
======================================================================  ===================================  ===========================

The last variant meets the limit at every corner and raises the gain at fs_cold to 19.3 dB, but vout then rests nearer the comparator's trip, and the comparator's release grows from 4.13 to 6.39 us at sf_cold and from 3.78 to 6.82 us at ss_cold. A higher trim cap alone slows the amplifier's recovery by 0.4 us at sf_cold and 0.8 us at ss_cold, because the old cap also clipped the trim during a pulse. The -45 dBm burst at sf_cold already failed when attempt 3 of the strong-pulse fix lengthened its narrowest one by 0.56 us (doc/failure-strong-pulse-recovery.rst), so no variant was carried to a burst run.

While these ran, the idle bench showed a weakness of its own: its operating point leaves rx_data high or low as the solver finds it. On the variant with M17 at L 1 it put data_lv and rx_data high, and the receiver rail drew 215.1 nA against 205.8 nA at tt.

State
-----

The row stays listed at ss_cold, sf_cold and fs_cold. A fix needs a trim range that does not act within a pulse, more replica area at the present skew, and more headroom for the pair at fs_cold. Each must be checked by the burst at sf_cold, not only by the offset bench.
