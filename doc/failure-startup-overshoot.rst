Start-up overshoot of the servo's strong side
=============================================

The startup bench on the extracted core gives 14.0 ms at tt and 11.4 ms at ff_hot against the 10 ms limit (CI run of commit 70073c6; `signoff sim signoff/lahra.toml startup --corner tt` on commit 1bca92f gives the same 14.0 ms at tt).

What the run shows
------------------

Read from the tt run's waveform (the bench's deck rerun with vr, vfb and the boost nodes saved, 2 us steps): start falls 2.39 ms after the supply ramp begins. vout is then 305 mV, 43 mV above the replica's trip of about 262 mV, and the pump's strong side lifts C_B at about 75 mV/ms. vout crosses the trip at 2.66 ms, but the replica's output vr reaches half the rail only at 2.78 ms, so the strong side pumps for another 115 us: vcb rises to 251.4 mV against its settled 246.9 mV, and vout falls to 248.2 mV, 11.5 mV under its settled 259.7 mV. From there only the weak side acts. vcb falls at about 0.23 mV/ms and vout rises at about 0.58 mV/ms, and vout last crosses 3 mV under the bench's final level 14.0 ms after the ramp begins. That final level, the mean over 19 to 20 ms, is 258.2 mV, still 1.5 mV under the operating point and drifting 0.51 mV/ms, so the 14.0 ms is itself early.

Cause
-----

vr rises slowly because the replica inverter is current-starved by M8, which carries a quarter of the comparator's limit, and vr carries 86 fF of wiring in the extracted bias (it runs in three routing channels) besides the gates of M12, M39, M41, M13 and M44. The time after start is roughly the strong-to-weak ratio (298 at tt, doc/runs/currents.txt) times that lag. The row is met at ss_cold, sf_cold and fs_cold (6.2, 4.9 and 7.9 ms in the same CI run); at ss_cold and sf_cold the strong side is only 1.10 and 0.54 nA, so the same lag lifts vcb far less.

Attempts
--------

Each attempt ran the startup bench's deck, as `signoff sim` writes it, on a copy of the extracted netlist with the change applied by hand, unless it says drawn. Settling times in ms at tt, ss_cold, ff_hot, sf_cold and fs_cold, against 10 ms.

======  ==================================================================  =======================================
number  change                                                              result
======  ==================================================================  =======================================
1       strong side lowered: M11 W 0.42, L 2 (about 0.53 of its current)    tt 10.38 (tt only)
        M11 W 0.42, L 3                                                     7.35, 15.40, 5.63, 5.68, 16.88
        M11 W 0.42, L 4                                                     5.79, not settled, 2.23, 6.25, not
                                                                            settled (vout drifts 6.7 and 1.2
                                                                            mV/ms at 20 ms)
2       replica inverter (M8, M9, M10) doubled as two parallel copies,      8.15, 5.97, 6.89, 4.91, 6.77; idle
        so its trip stays (vout settles at 259.73 mV at tt as before)       bench at ff_hot 199.12 nW
        the same, drawn as two fingers for M8 and M9 and two devices for    tt 9.05, ff_hot 7.59 (drawn, other
        M10, DRC clean, on its own extraction                               corners not run); idle bench at
                                                                            ff_hot 204.07 nW against 200
        three parallel copies                                               4.63, 5.84, 3.52, 4.92, 4.99; idle
                                                                            bench at ff_hot 204.91 nW
        two copies with M11 W 0.42, L 2                                     3.92, 10.53, 4.92, 4.92, 9.96
3       weak side doubled: M14 L 10 instead of 20                           10.25, 6.37, 8.51, 4.94, 11.54
======  ==================================================================  =======================================

A weaker strong side leaves the cold corners too slow to pull C_B up after start. A faster replica meets the row at every corner, but its current at ff_hot breaks the idle-power limit there, which is met by 1.6 nW (198.39 nW, idle bench, extracted core); its drawn version was reverted. A stronger weak side shortens the return at tt but lengthens it at fs_cold.

Fix
---

The lag is the replica's current over vr's capacitance, and most of that capacitance was wiring: vr ran from the spine at the far left through three channels to devices in the middle of both rows and to M45 at the right end. The layout script now gives vr the first spine and the tracks nearest the rows in all three channels, and places vr's devices (M10, M44, M13 in the nmos row; M45, M9, M8 and the pump switches M41, M39, M12 in the pmos row) at the left of both rows, after the start-up kick devices M6, M7 and M5. The schematic and the replica's current are unchanged.

Steps, each on its own extraction (startup bench unless named; ms at tt, ss_cold, ff_hot, sf_cold and fs_cold):

- vr's devices at the very front of both rows and vr's spine first: vr wiring 36.8 fF, startup 8.85, 6.13, 7.19, 5.11, 7.13 ms, but the feedback bias's own start_window row at ss_cold became 4.002 ms against its 4 ms limit, because su's devices had moved right and su's wiring took part of the kick.
- su's devices back at the front and vr's after them: start_window passes, vr wiring 48.7 fF, startup 11.40 ms at tt.
- as the last, with vr also on the track nearest each row: vr wiring 35.3 fF, startup 8.22, 5.79, 6.76, 5.00, 7.09 ms, start_window at most 3.85 ms (ss_cold, 0.15 ms or 3.8 % inside its limit), idle at ff_hot 198.39 nW as before, servo phase margin at tt 80.2 degrees, offset over 30 seeds 7.37 mV against 8 (0.63 mV margin) and offset at tt without mismatch 3.69 mV. This is the layout kept.

These runs used `signoff sim` with the project's decks on a separate checkout of the project, one corner at a time. That layout met the row at tt with 1.78 ms (18 %) of margin. The overshoot itself stayed, and the second fix below removes it.

Over mismatch, before the second fix
------------------------------------

`make seeds_startup` on commit a3936cc (extracted core, ten seeds at tt) settled in 4.01 to 12.00 ms. Sample 2 missed the row at 12.00 ms: a copy of its deck run with the waveforms written showed the strong side stopping near 3 ms with vout 7 mV below the level it settles to, and the weak side alone bringing it back at 0.45 mV/ms.

At the ends of the supply and temperature ranges
------------------------------------------------

Every corner of the startup row takes in typical, slow and fast process at 0.55 and 0.65 V and at 0 and 70 C. The project row startup_tt_hot runs the startup bench at tt, 0.65 V and 70 C in CI, and `make crossings_startup` (doc/runs/crossings-startup.txt) runs it at the twelve crossings of typical, slow (high resistor and capacitor) and fast (low resistor and capacitor) process with the supply and temperature ends.

On the circuit of commit 648b51c (extracted core, `signoff sim` of the startup bench at those crossings) vout settled within its 3 mV band in 2.99 to 8.88 ms at eleven crossings and in 11.19 ms at tt, 0.65 V, 70 C. Read from that run's waveform: start falls at 2.35 ms with vout at 255 mV, 53 mV above where it settles, because the replica is parked high while start is high. The strong side lifts C_B from 120.9 to 145.2 mV within 0.35 ms, 3.6 mV past its settled 141.6 mV, while vr takes about 0.1 ms to rise. vout falls to 193.2 mV, 8.5 mV under its final level, and the weak side alone brings it back at 0.6 mV/ms, 0.3 mV/ms by 15 ms.

Second fix: the weak side's boost held after start
--------------------------------------------------

The start-up boost of the weak side (M33 through M34, about 8 times the weak side) now stays on after start falls, for 2.4 ms at tt, 1.0 ms at ff_hot with 0.65 V and 5.7 ms at ss_cold with 0.55 V (read from waveforms of the startup bench on the drawn circuit, where stw crosses half the rail), so the overshoot is returned at the boosted rate. Its enable, stw, comes from a second timer: M48 holds td low while start is high, M47 (W 0.42, L 16, from vbias) charges C37 (one 1.3 pF timer unit) once start falls, and the inverter M49 and M50 drops stw when td passes its trip. M48, M49 and M50 are standard-threshold devices. Once td is at the rail the timer draws no current.

Attempts, each on a copy of the extracted netlist with the startup bench at the five corners and the twelve crossings (vout's settling; the deck's other conditions as below) and the idle bench at tt and ff_hot:

- stw from a second inverter on tc, skewed late (nfet W 0.42 L 8, pfet W 0.42 L 1): stw fell 0.3 ms after start, before the overshoot, and tt, 0.65 V, 70 C still took 10.99 ms.
- the same with nfet L 20 and an lvt pfet W 4 L 0.5: 3.27 ms there, but tc never rises past the rail, so that pfet held stw at 36 mV at ff_hot, which left part of the boost on after start. Two more inverters restored stw to 0 V, but the pfet's leakage put idle at ff_hot at 214.5 nW against 198.4.
- a pfet on tc against a sink mirrored from nb (W 0.42, L 4 to 20): stw fell 0.5 ms after start at tt (5.50 ms at tt, 7.94 at tt, 0.65 V, 0 C).
- the separate timer with lvt devices and M47 at L 8: 2.26 to 7.09 ms, idle at ff_hot 198.9 nW with the decoder's data latch held low (the first reading, 203.9 nW, had the latch high, see below); with M48 standard-threshold and M49 an lvt pfet at L 4, 198.5 nW (first read as 203.5 nW, latch high); with M48, M49 and M50 standard-threshold and M47 at L 8: 198.4 nW, but the inverter's lower trip ended the boost early (7.06 ms at tt, 0.65 V, 70 C); C37 at 0.66 and 0.96 pF: 8.51 and 5.20 ms there.
- kept: M48, M49 and M50 standard-threshold, M47 at L 16, C37 1.3 pF: 1.59 to 7.10 ms over the seventeen cases, idle 123.7 nW at tt and 198.4 nW at ff_hot, unchanged. The standard-threshold devices were chosen on the idle readings with the latch high; held low, the lvt timer costs only 0.5 nW at ff_hot, against 1.6 nW of margin there.

The idle figures of these copies depend on the state in which the operating point leaves the decoder's data latch: with data_lv high the receiver rail draws about 5 nW more at ff_hot. The idle readings above with the latch low come from copies of the idle deck with an initial condition on the latch (xdut.xdec.x low). The idle bench does not set that latch (idle_data_high in signoff/pending).

Drawn, with C37 in the free place of the timer's column and td on the track nearest the pmos row's gates (DRC and LVS clean in its own configuration; start_window 2.39, 3.86, 1.40, 3.16 and 2.19 ms, as before), on the extracted core: start-up 3.18 ms at tt, 5.32 at ss_cold, 4.15 at ff_hot, 5.03 at sf_cold and 7.08 at fs_cold (8.22, 5.79, 6.76, 5.00 and 7.09 before), and over ten mismatch seeds at tt 2.88 to 3.94 ms (`make seeds_startup`, doc/runs/seeds-startup.txt). At the twelve crossings vout settles in 2.28 to 5.23 ms, 4.47 ms at tt, 0.65 V, 70 C.

Detector gates at 70 C
----------------------

With the overshoot returned, the bench still read 20 ms at tt, 0.65 V and 70 C, because it also waits until every coupled detector gate is within 1 mV of vg, and there the gates rested 1.10 mV under vg at 20 ms, a level that no longer moved. With typical and slow process at 70 C they rested 1.04 to 2.03 mV under vg, with fast process 0.53 and 0.59 mV (startup bench at the twelve crossings, commit ada1819).

Cause: junction leakage at 70 C against the few pA of the gate bias elements. Each element is an nfet_01v8_lvt (W 2, L 0.5) and a pfet_01v8_lvt in series, and the nfet's diffusions on the gate and the middle node (positive chain) or on the middle node (negative chain), with the start switch's nfet on the middle node of both, leak to the substrate; the pfet's diffusions sit in a well on vg and leak almost nothing. On a copy of the extracted netlist of commit 648b51c with the junctions of the element nfets and of their control replica taken out, the offset at tt, 0.65 V, 70 C was 0.29 mV instead of 1.10 mV. Where the replica sets ctln, each element passes a fixed share of the replica's current, whatever its width. At the cold corners ctln sits at the rail instead (549.9 mV at fs_cold with a 550 mV rail), and there the element's own width sets how fast the gates settle after start.

Attempts (gate offset at 20 ms in mV at tt, 0.65 V, 70 C and at ss, 0.65 V, 70 C, and start-up in ms where run; the startup bench's deck on copies of the extracted netlist unless drawn):

- Element nfets and their replica at W 0.42 instead of W 2, same ratio: 0.64 and 1.17 mV, the second still over 1 mV (commit ada1819, not drawn).
- The same, with ten replica devices a side instead of twenty, so that each element passes twice the current, and the follower sink M15 at W 0.99: drawn, DRC and LVS clean, 0.33 and 0.60 mV, but start-up at ss_cold took 11.40 ms and fs_cold read 20 ms, with the gates 3.66 mV off vg at 20 ms there: with ctln at the rail the narrow elements settle the gates about five times more slowly. Reverted.
- Element and replica at W 1 and at W 0.84 with ten replica devices: fs_cold 12.36 and 14.83 ms. Element and replica at W 2 with ten replica devices: 0.63 and 1.15 mV.
- Kept: elements unchanged at W 2, the twenty replica nfets at W 0.5, a quarter of the element's width, so that where the replica sets ctln each element passes four times the share it passed before. With ctln at the rail the elements conduct as before.

The gates now rest closer to vg at 70 C, so the chain devices conduct more there: with the narrower replica alone R0 fell from 150.57 to 149.75 kOhm at ff_hot, under its lower limit of 150 (the detector's r0 bench on a copy of the extracted detector; 294.26 kOhm at ss_cold, 200.64 at tt). The follower sink M15 is now five devices of W 0.99 instead of W 1, 1 % less current, which raises R0 by about 1 % at every corner.

Drawn, DRC and LVS clean, on the extracted core (`signoff sim` of the startup bench): the gates rest 0.31 mV under vg at tt, 0.65 V, 70 C and at most 0.59 mV (slow process, 0.65 V, 70 C) at the twelve crossings, and start-up takes 4.47 ms at tt, 0.65 V, 70 C, 3.18, 5.38, 4.15, 4.65 and 7.08 ms at the five corners and 2.28 to 5.38 ms at the twelve crossings. r0_chain reads 151.02 kOhm at ff_hot and 297.58 kOhm at ss_cold (the detector's own configuration), 0.7 % and 0.8 % inside its window.
