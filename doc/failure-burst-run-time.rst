Burst bench run time on the extracted core
==========================================

What was seen
-------------

On the extracted detector, amplifier and feedback bias the burst deck (235 us of a 433.92 MHz
carrier at a fixed 0.12 ns maximum step) needs more CPU time than CI can give six runs at once:

- CI run of commit 89e31b9, 60-minute limit: all six burst runs were stopped unfinished.
- CI run of commit 677b8c8 in this machine's fresh clone, 120-minute limit: five runs finished in
  107 to 118 minutes of wall time with all four symbols and no stray clock edge; fs_cold was stopped
  unfinished at 120 minutes.
- CI run of commit dce8611 (100-minute limit) on the CI machine: all three burst rows met, with the
  whole spec check at 5981 s, so the burst runs ended close to the limit.

Cause
-----

The extracted netlist has 441 device instances against about 230 in the schematics (dummies, the
fingers of the gate bias elements as separate devices, and 835 wiring capacitors), and each of the
two million 0.12 ns steps evaluates them all. A probe of the first 8 us at tt took 105 s, 68 s of it
in device evaluation.

Attempts
--------

- The step left to ngspice's truncation control (``tran 10n 235u``): on a 12 us pulse at tt it took
  290 thousand Newton iterations against 355 thousand at the fixed step, and the detector output
  read 22.9 mV against 23.6 mV (25.2 mV at 0.06 ns). Over the whole burst at tt and -48 dBm the run
  was still unfinished after 72 CPU-min and was stopped, so it is slower than the fixed step there.
- reltol 1e-3 in place of the project's 1e-4: the detector output read 16.4 mV at 0.12 ns and
  8.4 mV with the truncation control, against 23.6 mV; rejected.

First fix
---------

The bench kept the fixed 0.12 ns step and uses KLU, which on the 8 us probe solved the same
matrix in 90 s against 106 s with the default solver and gave the same operating point. The burst
limit stayed at 100 minutes.

In the CI run of commit 70073c6, on this machine in a fresh clone, the six burst runs with KLU took
75 to 84 minutes of wall time, all four symbols were decoded at every corner and at -48 dBm at tt,
and no stray clock edge was counted; the whole CI run took 5128 s.


Step control, pacers and instance count
---------------------------------------

Each probe below is a copy of the burst deck that `signoff sim` writes for the extracted core, with
the pattern cut down and `rusage all` at the end. Eight probes ran at once on the eight cores, as
CI runs its benches, so their CPU times include that contention and compare only among themselves.
The first set covers 2 us without the carrier and then 10 us of carrier at tt and -45 dBm, and
gives the detector's peak differential output at the end of the 10 us.

==================================================  ======  ========  ========  =======
step control                                        CPU, s  accepted  rejected  peak, mV
==================================================  ======  ========  ========  =======
fixed 0.03 ns                                       992     400,014   3         26.10
fixed 0.06 ns                                       520     200,020   8         25.57
fixed 0.07 ns                                       463     171,450   9         25.28
fixed 0.08 ns                                       401     150,022   8         24.95
fixed 0.09 ns                                       363     134,736   8         24.62
fixed 0.10 ns                                       396     126,496   20,207    24.57
fixed 0.12 ns (the bench before this revision)      390     116,479   29,963    24.08
fixed 0.12 ns, reltol 2e-4                          254     100,080   5         22.69
fixed 0.12 ns, reltol 3e-4                          282     100,017   7         22.21
fixed 0.10 ns, reltol 2e-4                          299     120,018   4         23.59
fixed 0.12 ns, gear of order 2                      510     159,521   56,294    20.03
truncation control                                  351     96,924    36,705    23.53
truncation control, trtol 20                        211     60,962    17,444    19.61
truncation control, trtol 5                         479     113,035   51,979    23.97
truncation control, trtol 4                         495     122,683   48,168    24.46
truncation control, reltol 3e-4                     200     58,508    16,493    18.67
truncation control, reltol 7e-5                     501     113,037   51,855    24.02
fixed 0.09 ns, each x20 replica as one instance     326     134,737   9         24.66
fixed 0.09 ns, every parallel group as one instance 281     134,738   8         24.42
==================================================  ======  ========  ========  =======

The peak falls with the step roughly as its square (about 200 mV per ns squared), so the
bench before this revision read about 2 mV low at tt. A looser reltol or trtol, or gear, cuts the
points but moves the peak by 1.5 to 6 mV, and no setting of reltol or trtol alone gives fewer
points at the same peak. Every step control needs about 2.7 Newton iterations a point with the
carrier on. A fixed step below the truncation control's own (0.09 ns and less) removes the
rejected points, but a fixed maximum step holds in the gaps as well, where the carrier is off.

The last two rows are netlist edits for timing only, with the parallel copies merged by m=. Merging
the two x20 control-line replicas saves 10 % of the CPU time and merging every parallel group 23 %.
Neither was drawn. The replicas set the gate bias elements' current as a ratio of finger widths
in subthreshold, where the kit's width bins move the threshold, so wider fingers would change that
current (already listed at the cold corners) and R0, whose row has 0.57 kOhm (0.4 %) of margin at
ff_hot. The other groups are the detector's diode fingers and the amplifier's matched pairs, which
are the circuit itself.

ngspice has no maximum step that varies in time. The bench therefore leaves the step to the
truncation control and adds pacers: isolated capacitors whose voltage follows a waveform times the
envelope, so their truncation error limits the step only while the carrier is on. The second set
covers 2 us without the carrier, 10 us of carrier and 10 us without it (22 us at tt, -45 dBm).

===========================================================  ======  ========  ========  =======
pacer                                                        CPU, s  accepted  rejected  peak, mV
===========================================================  ======  ========  ========  =======
one sine at the carrier, 1 pF, 1 V                           380     104,231   35,877    23.61
two sines in quadrature at the carrier                       417     109,830   38,989    24.16
two sines in quadrature at 1.5 times the carrier             576     150,650   52,738    25.19
one 1 GHz cubic, 1 pF, 1 V                                   449     129,661   28,778    24.95
one 2 GHz cubic, 1 pF, 0.063 V                               438     110,254   50,281    24.33
three 1 GHz cubics a sixth of a period apart, 0.35 V         384     103,835   27,766    24.10
three 1 GHz cubics a sixth of a period apart, 0.5 V          432     108,713   24,560    24.36
===========================================================  ======  ========  ========  =======

The cubic's third derivative has a constant size and changes sign twice a period, so its error
estimate is nearly even over the period, and its amplitude sets the step (about 0.08 ns at 1 V and
1 pF). The pacers did not remove the rejected points (18 to 31 %), so they save only the gaps: the
carrier still costs about as much a microsecond as at the fixed 0.12 ns step.

Reference comparison
--------------------

The reference is the same deck at a fixed 0.03 ns step. Its window starts at 0 with the carrier
from 1 us: a 26 us pulse and 7 us after it at tt (34 us), and a 33 us pulse and 8 us after it at
ss_cold (42 us), so that each window holds the detector peak (over the pulse's first 20 us), the
comparator's pulse width and the data decision after the comparator rises. The windows are
longer than 30 us because the decision falls 30.4 us after the pulse starts at ss_cold.

=========================================  ======  =======  ============  ===========
tt, -45 dBm, 34 us                         CPU, s  peak mV  width, us     decision, us
=========================================  ======  =======  ============  ===========
fixed 0.03 ns (reference)                  3077    26.24    30.078        23.7154
fixed 0.12 ns (the bench before)           1060    24.07    30.043        23.7200
truncation control                         960     23.50    29.941        23.7209
pacers at 0.35 V                           1051    24.23    30.010        23.7195
pacers at 0.45 V (the bench now)           1005    24.47    29.927        23.7195
pacers at 0.45 V, maximum step 1 ns        910     24.40    29.751        23.7201
pacers at 0.45 V, maximum step 3 ns        934     24.45    30.002        23.7194
=========================================  ======  =======  ============  ===========

=========================================  ======  =======  ============  ===========
ss_cold, -45 dBm, 42 us                    CPU, s  peak mV  width, us     decision, us
=========================================  ======  =======  ============  ===========
fixed 0.03 ns (reference)                  3910    21.10    36.947        30.3898
fixed 0.12 ns (the bench before)           1224    18.44    36.677        30.4357
truncation control                         1217    17.95    36.621        30.4485
pacers at 0.35 V                           1164    18.77    36.712        30.4313
pacers at 0.45 V (the bench now)           1251    19.10    36.744        30.4255
=========================================  ======  =======  ============  ===========

With the pacers at 0.45 V the peak is 1.77 mV from the reference at tt and 2.00 mV at ss_cold,
against 2.18 and 2.66 mV for the bench before, and the decision 4.1 and 35.7 ns from it, against
4.6 and 45.9 ns. The comparator's width is 0.203 us short at ss_cold, against 0.270 us, but
0.150 us short at tt, against 0.035 us, so at tt this figure is further from the reference than
before. The width does not follow the step in order (1 ns, 3 ns and 10 ns maximum steps give
0.327, 0.076 and 0.150 us short) because the comparator falls slowly after the pulse ends and a
small difference in vout moves its crossing. The plain truncation control is further from the
reference than the bench before in every figure at both corners.

Records outside CI
------------------

The make targets that record bursts ran into the same limit on commit a3936cc (doc/runs.rst): with eight runs at once the -48 dBm burst at tt took 98.4 to 99.3 minutes where it finished, and three mismatch samples were stopped by the 100-minute limit; the -20 dBm burst took 115.5 and 117.5 minutes and finished only because its configuration doubled the time-outs. The limit in signoff/lahra.toml is CI's and stays. `make seeds_burst` and `make strong` now run through runs/lahra_long.toml, which includes signoff/lahra.toml and sets patience = 2, so a record is stopped at 200 minutes a run instead. On the present bench `make seeds_burst RECORD_JOBS=11` on commit b90e643 ran the run without mismatch and the ten samples at once on the eight cores and finished all eleven in 112 to 117 minutes of wall time, with four symbols and no stray clock edge in every run (doc/runs.rst).

CI run of commit daecfbb
------------------------

`.ci/run` in a fresh clone of commit daecfbb on this machine, with an empty HOME, failed. The burst runs took longer than in the CI run of commit 98a2d47 (82 to 91 minutes): ss_cold finished in 91.0 minutes, ff_hot in 98.3, tt at -48 dBm in 98.6 and tt at -45 dBm in 99.5, and sf_cold and fs_cold were stopped unfinished by the 100-minute limit. The spec check took 6006 s and ended in SIGNOFF FAIL for signoff/lahra.toml, whose only failures outside signoff/pending were burst and burst_clean at those two corners; `make test` stopped there, so the three analog configurations were not run, and `.ci/run` exited 2 after about 101 minutes. Every figure that was measured equals that of the CI run of commit 98a2d47 (the four finished burst runs decode four symbols with no stray edge; ocvs, noise, offset, startup, servo and idle are unchanged), so the circuit did not move. Only the machine's speed did: the same deck ran about 10 % slower than before, and the burst had about 9 minutes of margin.

The burst rows stay open until the deck is cut well inside the limit. The limit itself stays, as it keeps CI inside its 120 minutes. The carrier is off for 105 of the burst's 235 us (the 20 us lead-in, the gaps and the tail), where the fixed 0.12 ns step is not needed.

Where the time goes: a copy of the tt deck at -48 dBm from that CI run, cut to 20 us (carrier off throughout) and to 40 us (the first 20 us of carrier added), run alone on the machine afterwards, took 279 and 814 s of CPU time. So 20 us without the carrier costs about 14 s a microsecond and 20 us with it about 27 s, close to twice as much per step, with more Newton iterations. Over the whole burst that puts about 1500 s in the 105 us without the carrier and about 3500 s in the 130 us with it, some 83 minutes alone on the machine against 91 to 100 minutes with six burst runs at once. A larger step where the carrier is off would save at most about a third of the run; the carrier's part needs fewer or cheaper steps as well.

Three copies of the same deck cut to 40 us (20 us without the carrier, then the first 20 us of a one), run three at once after that CI run, with the detector's peak differential output over the carrier's first 20 us:

============================================  ============  =================
step                                          CPU time, s   detector peak, mV
============================================  ============  =================
fixed 0.12 ns (the bench)                     817           12.38
fixed 0.15 ns                                 759           12.18
left to the truncation control (tran 10n 40u) 563           12.01
============================================  ============  =================

A coarser fixed step gains only 7 %, as the Newton iterations per step dominate. The truncation control gains 31 % over this window, most of it where the carrier is off, and reads the peak 3 % low, at 24.9 us instead of 30.1 us. None of these was run over a whole burst or at another corner, and the bench is unchanged.

Present bench
-------------

The bench now leaves the step to the truncation control (`tran 10n 235u`, so at most 10 ns) and
holds it near 0.095 ns while the carrier is on with three 1 GHz cubic pacers at 0.45 V on 1 pF.
The pattern (1101, 235 us) and every measurement are unchanged.

In the CI run of commit b7c746d (fresh clone on this machine, empty HOME) the six burst runs took
74.5 to 79.5 minutes of wall time with eight runs at once (ff_hot 74.5, fs_cold 74.7, tt at -45 dBm
75.2, tt at -48 dBm 75.3, ss_cold 75.5, sf_cold 79.5), against 91 to more than 100 in the CI run of
commit daecfbb. Every burst row is met, and the whole CI run took 4885 s. The target of at most
50 CPU-minutes a burst run is missed by 25 to 30 minutes, and CI stays over 60 minutes.

The gain is the gaps only. With the carrier on, every step control measured here costs about the
same per microsecond at the same detector peak, and the 130 us of carrier in 1101 cost about
70 minutes a run on eight shared cores. What would cut more, and was not done:

- A pattern with less carrier. 0110 keeps a one after a one and a zero after a one with 100 us of
  carrier, about 23 % less, but the locked burst rows name the pattern 1101, so the bench keeps it.
- Fewer device instances. Merging every parallel group saved 23 % in the netlist probe, but most of
  those groups are the detector's diode fingers and the amplifier's pairs, which set the circuit's
  rows. The x20 replicas alone would save about 10 % and would change a subthreshold current ratio.

The printed shifter figures lose resolution in the gaps, where the step may reach 10 ns. At ff_hot
in that CI run the measurement script found no rx_data crossing after the falling data_lv
crossing at 72.1 us and printed no shifter delay, and shifter_edge_max_ns reads 0.63 ns at fs_cold
and 0.13 ns at tt at -48 dBm, against 0.087 ns at tt at -48 dBm in the runs with the fixed step.
These figures are printed, not judged by a row.

In the CI run of commit e032140, whose circuit, layout and benches are those of commit b7c746d,
the six burst runs took 72.5 to 75.0 minutes of wall time (ff_hot 72.5, fs_cold 73.5, ss_cold
74.2, tt at -48 dBm 74.4, sf_cold 75.0, tt at -45 dBm 75.0), every figure of the spec table equals
that of the CI run of commit b7c746d, and the whole run took 4626 s. The 50-minute target stays
missed, by 22.5 to 25 minutes, after the attempts above (truncation control alone, KLU, step
pacers with the truncation control, and the probes of trtol, gear, reltol and pacer shapes), and
is listed as ci_time in signoff/pending.

The CI run of commit d972e67, which adds the model, logic and flow benches and two planted faults,
took 6255 s. Its spec check took 4478 s, with the burst runs at 69.9 to 74.5 minutes, and the
model bench's five runs (551 to 589 CPU seconds each) fitted beside them. Its faults check took
1666 s, because the comparator fault reruns the sensitivity row, one model run of about ten
minutes at each corner, and signoff ran those two at a time. Catching that fault with a short
row instead (its threshold of 10.0 mV at fs_cold misses offset_corners, in a copy of the model
bench run outside CI) would save most of those 28 minutes, but the fault would then no longer be
judged by a figure of the model; this was not tried in CI.


Pattern 0110
------------

The .ci/run of commit 387d51c on this machine stopped all six burst runs at the bench's 100 minutes, after about 94 CPU-minutes each, and the CI run of commit fbdf379 failed after 6088 s with its spec check failed (the part of its output on record shows only its listed rows, not the burst runs). The locked burst rows ask for a one after a one, a zero after a one and a one after a zero, which 0110 holds as well as 1101 (the plan names both). 0110 has 100 us of carrier against 130 us, with the same gaps after each symbol, so the bench now sends 0110, and its detector peak is read over the first one (70 to 110 us). The zero now comes first, after the 20 us lead-in, and the symbol after the zero is the one that 1101 sent last.

One run at sf_cold and -45 dBm (`signoff sim signoff/lahra.toml burst --corner sf_cold --at pin_dbm=-45 -j 1` on the circuit of commit fbdf379) decoded all four symbols with no stray clock edge and took 77.9 CPU-minutes and 83.4 minutes of wall time, with up to eight other ngspice runs on the machine for most of it (the ocvs, model and recovery records), against about 94 to 101 CPU-minutes for 1101 in the runs above. Its rx_clk edges came at 39.93, 119.55, 169.39 and 189.33 us: the one after the zero has its edge 0.45 us before its window closes at 120 us, and the one after the one 0.62 us before 170 us. The saving is about a fifth, less than the carrier's share, and CI stays over an hour (ci_time in signoff/pending).

In the `.ci/run` of commit 8050dee in a fresh clone on this machine, which also carries the detector's narrower element replica, the six burst runs took 87.9 (ff_hot), 88.6 (sf_cold), 91.2 (fs_cold), 92.1 (ss_cold), 95.1 (tt at -48 dBm) and 95.8 minutes (tt at -45 dBm) of wall time with six at once on eight cores, read from the run folders' file times; every burst row was met, and the run ended with exit 0 after 5893 s. That is 4 to 12 minutes inside the bench's limit. Merging the extracted netlist's parallel fingers into one instance each (mult = m = N), which saved 23 % in the probe above, would take the detector from 186 to 105 instances, the amplifier from 30 to 23 and the feedback bias from 86 to 84 (a script run on their extracted netlists, not committed), but it was not used: it redraws every mismatch sample of the offset row, which is met at ss_cold by 0.03 mV, and no CI run could follow it here.
