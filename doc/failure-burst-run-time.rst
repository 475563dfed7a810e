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

Fix
---

The bench keeps the fixed 0.12 ns step and uses KLU, which on the 8 us probe solved the same
matrix in 90 s against 106 s with the default solver and gave the same operating point. The burst
limit stays at 100 minutes. The specification's 30-minute aim for CI is not met while the burst
runs on the extracted core.

In the CI run of commit 70073c6, on this machine in a fresh clone, the six burst runs with KLU took
75 to 84 minutes of wall time, all four symbols were decoded at every corner and at -48 dBm at tt,
and no stray clock edge was counted; the whole CI run took 5128 s.

Records outside CI
------------------

The make targets that record bursts ran into the same limit on commit a3936cc (doc/runs.rst): with eight runs at once the -48 dBm burst at tt took 98.4 to 99.3 minutes where it finished, and three mismatch samples were stopped by the 100-minute limit; the -20 dBm burst took 115.5 and 117.5 minutes and finished only because its configuration doubled the time-outs. The limit in signoff/lahra.toml is CI's and stays. `make seeds_burst` and `make strong` now run through runs/lahra_long.toml, which includes signoff/lahra.toml and sets patience = 2, so a record is stopped at 200 minutes a run instead.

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
