Offset spread at the slow corners
=================================

The specification bounds the untrimmed offset, referred to the amplifier input with the bias settled, to 8 mV as mean plus three sigma. It names no corner, so it binds at all five, and the locked offset row draws its 30 fixed seeds at each of them.

What the runs show
------------------

Before the fix, signoff run of the same figure over 30 seeds at each corner (extracted amplifier and feedback bias, decoder as schematic), mean plus three sigma in mV: 7.37 at tt, 12.76 at ss_cold, 7.16 at ff_hot, 10.22 at sf_cold and 13.99 at fs_cold.

Cause
-----

The threshold is vout's rest level above the comparator's trip, divided by the gain. Three things spread it. They were found, on the circuit before the fix (M17 at W 12), on copies of the schematic netlists with `signoff sim ... offset --schematic --samples 30`, on operating points of single seeds, and with a 1 mV gate shift on each device in turn.

- The servo runs out of trim. The servo adds current at vfb through M18, and M17 (W 12, L 2) caps that current. At the settled point without mismatch the trim uses 12.9 of 20.4 nA at tt, 12.9 of 19.3 nA at fs_cold and 14.6 of 15.4 nA at ss_cold. The pair and mirror mismatch then needs more than the cap in many seeds. In the operating point C_B sits within 10 mV of the rail in 17 of the 30 seeds at ss_cold, 7 at fs_cold and 4 at tt, and vout then rests above the replica's trip. The worst ss_cold seeds (9.9 to 12.3 mV) are all of this kind.
- The replica's nmos is small. M10 is W 0.875, L 0.5, about 8 mV of threshold sigma, and a 1 mV shift of its gate moves the threshold by 0.065 mV at tt and 0.152 mV at fs_cold. It is the largest single term where the trim holds. The comparator's limiter (W 0.8, L 2) comes next.
- Gain at fs_cold. vout rests at 341 mV there and the tail at 433 mV, so the pair has 92 mV of drain-source voltage. The gain is about 16 dB against 23 dB at tt, so the threshold without mismatch is 6.15 mV and every term above is divided by less. At fs_cold the reference's devices also move the threshold by 0.11 to 0.19 mV per mV, through the gain.

Variants tried
--------------

Only M17 at W 24 is in the circuit. Each row gives mean plus three sigma over 30 seeds in mV on the schematic (tt, ss_cold, ff_hot, sf_cold, fs_cold), and the amplifier bench's recovery and comparator release at sf_cold, also on the schematic (5.53 and 4.13 us for the circuit before the fix).

.. list-table::
   :header-rows: 1
   :widths: 50 28 22

   * - variant
     - offset spread
     - sf_cold recovery, release
   * - circuit before the fix (M17 W 12)
     - 6.90, 13.45, 6.58, 10.68, 13.34
     - 5.53, 4.13
   * - M17 W 24 (trim cap twice as high), the circuit now (below)
     - 5.95, 7.38, 5.54, 6.22, 12.03
     - 5.89, 4.16
   * - M17 W 36 (trim cap three times higher)
     - 5.95, 7.39, 5.54, 6.23, 12.03
     - 5.91, 4.16
   * - as above, with the replica's M8, M9 and M10 as two copies each
     - 5.57, 7.05, 5.15, 6.00, 11.05
     - 6.02, 4.26
   * - M17 W 36, the replica as two copies and the tail replica's M30 at W 24, for more headroom at fs_cold
     - 5.46, 6.74, 5.11, 5.92, 9.20
     - not run
   * - mirror M4 W 37 and the replica as two copies, M17 unchanged
     - 5.57, 9.27, 5.04, 7.25, 10.94
     - 5.73, 4.27
   * - M17 W 36, M4 W 37, replica nmos W 3.5 with its limiter W 3.2 (L 8), comparator limiter W 1.6 L 4
     - 4.12, 4.68, 4.12, 4.45, 5.59
     - 3.89, 6.39
   * - trim as a mirrored current: M18 (nfet_01v8_lvt W 2 L 1) sinks from a pfet diode (W 4 L 1) mirrored 1 to 4 into vfb, all under a W 24 L 2 cap, M4 W 37
     - not read: at fs_cold the threshold without mismatch is 39.8 mV with C_B at the rail, and one of the 30 seeds fails to run
     - 5.07, 4.12

The mirrored trim shows where the recovery goes: with the trim current fed from a saturated device, so that vfb sees no follower, the recovery at sf_cold is 0.46 us shorter than with M17 at W 12. But that mirror does not work on a 0.55 to 0.65 V rail. At ff_hot its lvt pfets pass 13 nA with 19 mV across the diode, so the servo loses control, and at fs_cold the operating point settles with C_B at the rail, the cap saturated and vfb above the mirror's source, a latched state of the loop.

The -45 dBm burst at sf_cold has little room for a longer release. A burst run of the circuit before the fix at sf_cold (`signoff sim ... burst --corner sf_cold`, extracted core) decodes four symbols with the same figures as CI, but the first one's rx_clk edge comes at 69.67 us, 0.33 us before its window closes at the next pulse, and the other ones' edges 0.58 and 0.65 us before theirs. Attempt 3 of the strong-pulse fix, which lengthened the narrowest one by 0.56 us, failed there (doc/failure-strong-pulse-recovery.rst).

While these ran, the idle bench showed a weakness of its own: its operating point leaves rx_data high or low as the solver finds it. On the variant with M17 at L 1 it put data_lv and rx_data high, and the receiver rail drew 215.1 nA against 205.8 nA at tt.

The circuit now: M17 at W 24
----------------------------

M17 is drawn at 3 units (W 24, L 2, two fingers), twice the old cap, and nothing else in the servo changed. The settled trim then uses 32 to 47 % of the cap over the corners (schematic operating points). signoff sim of the offset bench on the drawn circuit (extracted), mean plus three sigma over the 30 seeds in mV: 6.55 at tt, 7.97 at ss_cold, 6.13 at ff_hot, 6.92 at sf_cold and 14.38 at fs_cold. The row is met at four corners, at ss_cold by only 0.03 mV, and missed at fs_cold.

The seeds are fixed, but each device draws its mismatch in the order of the extracted netlist, so adding devices to the feedback bias moves every sample. The same M17 before the start-up timer of doc/failure-startup-overshoot.rst was added read 5.38, 7.58, 5.11, 6.61 and 11.04 mV. The ss_cold figure has sat 0.03 to 0.42 mV inside the limit over the two draws, and is not closed with any margin.

The cost is in the recovery: M17 now sits in its linear region, so vfb sees M18 as a follower that works against the recovery, and the comparator's release (amplifier bench, extracted) grew from 6.95 to 7.03 us at sf_cold and from 6.55 to 6.78 us at ss_cold. The -45 dBm bursts at sf_cold and ss_cold were run on the drawn M17 variant before the start-up timer was added, which changes nothing after start (`signoff sim` through runs/lahra_long.toml, extracted core, beside other runs on the eight cores). Both decode four symbols with no stray clock edge. At sf_cold the first one's rx_clk edge comes at 69.66 us, 0.35 us before its window closes (0.33 us before the fix), the narrowest one lasts 45.18 us at the comparator and the shortest hold is 4.44 us. At ss_cold the decisions fall 30.44 to 30.81 us after a pulse starts, 4.19 us inside the window's end, and the shortest hold is 7.16 us. They took about 95 and 101 CPU-minutes, against the 100 minutes that CI gives a burst run.

State
-----

The row is missed at fs_cold, after four recorded attempts (the trim cap at W 36, the replica at four times its area with a longer comparator limiter, the mirrored trim and the trim cap at W 24). The best figure there is 5.59 mV, on the schematic of the variant with the larger replica, which lengthens the comparator's release at sf_cold by 2.3 us where the -45 dBm burst has about 0.35 us to spare. fs_cold needs more headroom for the pair, or a trim range that does not act within a pulse; each must be checked by the burst at sf_cold, not only by the offset bench.
