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

These runs used `signoff sim` with the project's decks on a separate checkout of the project, one corner at a time. The row stands met at tt with 1.78 ms (18 %) of margin, the smallest of the five.

Over mismatch
-------------

The same overshoot still shows over mismatch. `make seeds_startup` on commit a3936cc (extracted core, ten seeds at tt, doc/runs/seeds-startup.txt) settles in 4.01 to 12.00 ms. Sample 2 misses the row at 12.00 ms: a copy of its deck run with the waveforms written shows the strong side stopping near 3 ms with vout 7 mV below the level it settles to, and the weak side alone bringing it back at 0.45 mV/ms. Sample 10 settles in 9.65 ms. The startup row is judged without mismatch and stays met; the seed record stays a listed miss in signoff/pending (startup_seeds), with no fix attempted yet. A fix would cut the strong side's overshoot further (less lag on vr, or a strong side that stops before vout reaches the trip), and must keep idle at ff_hot inside its 1.6 nW margin.
