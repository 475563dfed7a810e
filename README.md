# Lahra

Lahra is an always-on 433.92 MHz on-off-keyed wake-up receiver macro for SKY130 (sky130A). It is meant to be dropped into a sub-GHz ISM transceiver chip, where it listens at a few tens of nanowatts and hands a recovered clock and data stream to a 32-bit correlator on the 1.8 V logic rail.

A passive pseudo-balun Dickson detector of native diodes turns the matched carrier into a differential baseband pulse. A subthreshold amplifier raises it, and an inverter comparator slices the amplifier output against its own trip point. A slow servo holds that output just above the trip by sensing it with a skewed replica of the comparator, so the amplifier's offset sits inside the loop. An RC decoder splits each pulse-width-modulated symbol into a clock edge and a data bit, and two level shifters hand both to the 1.8 V rail. The design ports the receiver of *Design of a 433 MHz Ultra-Low Power Wake-Up Receiver Using Dickson Rectifier* (section II) to SKY130, with a 0.6 V receiver rail and 20 kbps symbols.

```
               off-chip L-match (Q 40)
50 ohm source --[shunt L]--[series L]-- rfin
                                          |
                                  lahra_detector --op/on--> lahra_bbamp --vout--+--> lahra_decoder --clk_lv--> lahra_lshift --> rx_clk
                                                             ^ vbias  ^ vfb    |        (comparator,   --data_lv-> lahra_lshift --> rx_data
                                                             |        |        |         RC timer)
                                                          lahra_fbbias <-------+
                                            (nA reference, skewed replica, servo on C_B, trim at vfb)
```

## Ports of lahra_rx

| port | rail | direction | function |
|---|---|---|---|
| rfin | | in | carrier from the off-chip match |
| rx_clk | vlogic | out | idles high, falls when a carrier pulse starts, rises when it ends |
| rx_data | vlogic | out | high for a one, valid at the rising edge of rx_clk |
| vdd | | supply | receiver rail, 0.55 to 0.65 V |
| vlogic | | supply | logic rail, 1.62 to 1.98 V |
| vss | | ground | |

A symbol lasts 50 us. A one is a 40 us carrier pulse followed by a 10 us gap, a zero a 10 us pulse followed by a 40 us gap.

## Results

The detector, amplifier and feedback bias are simulated as extracted from their layouts by Magic (capacitance only), and the decoder and level shifters as schematics (xschem netlists with estimated wire loads). The circuit now has the trim cap M17 at W 24 (doc/failure-offset-spread.rst), the weak side's start-up boost held by a second timer, and the detector's element replica at a quarter of the element's width (doc/failure-startup-overshoot.rst). Every figure of the table below comes from the spec check of a `.ci/run` of commit 8050dee in a fresh clone on this machine (empty HOME, exit 0 after 5893 s), except the recovery rows, from `make recovery` on the same circuit (doc/runs/recovery.txt, outside CI), and the logic and flow rows, which come from `signoff sim` of the logic and flow benches on commit 8290ded and equal that run's. The burst bench sends the pattern 0110 (doc/failure-burst-run-time.rst). Rows marked pending stand in signoff/pending with their reason. doc/datasheet.rst gives every figure with its mark.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | state |
|---|---|---|---|---|---|---|---|
| burst_tt, symbols at -48 dBm | 4 | 4 | | | | | met |
| burst, symbols at -45 dBm | 4 | 4 | 4 | 4 | 4 | 4 | met; at sf_cold the rx_clk edge of the one after the zero comes at 119.60 us, only 0.41 us before its window closes |
| burst_clean, stray clock edges at -45 dBm | 0 | 0 | 0 | 0 | 0 | 0 | met |
| recovery after one -20 dBm pulse, threshold read at 2, 10 and 20 ms, mV (project, outside CI) | 1.1 to 8 | over 20 | over 20 | over 20 | over 20 | over 20 | pending after three attempts: deaf for longer than 20 ms, the last read (`make recovery` on the present circuit, doc/failure-strong-pulse-recovery.rst) |
| recovery after one -30 dBm pulse, mV (project, outside CI) | 1.1 to 8 | 3.2 to 2.7, falling | 5.5 | held high | 4.8 | 6.2 to 0.8 | pending: ff_hot deaf, fs_cold under the window at 20 ms |
| ocvs, mV/nW at -60 dBm | >= 0.7 | 0.830 | 0.652 | 0.678 | 1.227 | 0.902 | pending after three attempts (doc/failure-ocvs-detuning.rst) |
| noise, uV rms | <= 200 | 144.3 | 160.8 | 139.9 | 165.5 | 138.9 | met, 34.5 uV margin at sf_cold |
| offset, mean + 3 sigma over 30 seeds at each corner, mV | within 8 | 6.55 | 7.97 | 6.13 | 6.92 | 14.38 | pending at fs_cold after four attempts, whose best, 5.59 mV, slowed the comparator's release at sf_cold by 2.3 us; met at ss_cold by only 0.03 mV (doc/failure-offset-spread.rst) |
| offset_minimum (project), mV | >= 1.1 | 2.16 | | | | | met |
| offset_corners (project), no mismatch, mV | 1.1 to 8 | 3.70 | 5.45 | 3.11 | 4.71 | 6.36 | met |
| startup, ms | <= 10 | 3.18 | 5.38 | 4.15 | 4.65 | 7.08 | met, 2.92 ms margin at fs_cold; 2.88 to 3.93 ms over ten mismatch seeds at tt and 2.28 to 5.38 ms at the twelve start-up crossings (doc/runs.rst) |
| startup_tt_hot (project), ms, tt at 0.65 V and 70 C | <= 10 | 4.47 | | | | | met; the detector gates rest 0.31 mV under vg at 20 ms (doc/failure-startup-overshoot.rst) |
| servo_stability, degrees | >= 45 | 78.9 | 85.3 | 90.2 | 80.7 | 90.4 | met |
| idle_power, nW | <= 150 | 123.7 | | | | | met |
| idle_power_stretch, nW | <= 80 | 123.7 | | | | | missed (stretch) |
| idle_power_corners (project), nW | <= 200 | 123.7 | 87.3 | 198.4 | 75.3 | 112.8 | met, 1.6 nW (0.8 %) margin at ff_hot with the decoder's data latch low; 203.4 nW with it high (idle_data_high, pending) |
| sensitivity, dBm at BER 1e-3 (model) | <= -48 | -52.60 | -50.11 | -50.31 | -53.54 | -50.34 | met, 2.11 dB margin at ss_cold, for the threshold without mismatch; the locked row asks for the threshold at mean + 3 sigma, which the model bench does not take yet (pending) |
| sensitivity_stretch, dBm (model) | <= -52 | -52.60 | -50.11 | -50.31 | -53.54 | -50.34 | met at tt and sf_cold only (stretch) |
| model_agreement, peak error for a -50 dBm symbol, % | <= 15 | 2.23 | 4.34 | 10.38 | 2.03 | 5.97 | met, 4.6 % margin at ff_hot |
| logic_bench, failures (RTL, Icarus) | 0 | 0 | | | | | met |
| flow_setup, worst of slow and fast, ns | >= 0 | 7.31 | | | | | met |
| flow_hold, worst of slow and fast, ns | >= 0 | 0.219 | | | | | met |
| flow_violations (routing DRC, antenna, unrouted) | 0 | 0 | | | | | met |

Each drawn block also has its own configuration of kind analog, with zero DRC errors in Magic and in the kit's KLayout deck, an LVS match, and one short row on the block alone (extracted; all three from the `.ci/run` of commit 8050dee):

| configuration | row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | verdict |
|---|---|---|---|---|---|---|---|---|
| lahra_detector | r0_chain, kOhm | 150 to 300 | 202.7 | 297.6 | 151.0 | 271.7 | 212.3 | PASS, 1.02 kOhm (0.7 %) margin at ff_hot and 2.42 kOhm (0.8 %) at ss_cold |
| lahra_fbbias | start_window, ms | 1 to 4 | 2.39 | 3.86 | 1.40 | 3.16 | 2.19 | PASS, 0.14 ms (3.5 %) margin at ss_cold |
| lahra_bbamp | amp_noise, uV rms | <= 150 | 107.1 | 116.5 | 104.4 | 122.2 | 107.9 | PASS |

The burst runs of that CI run give these further figures at -45 dBm (and at tt at -48 dBm):

| figure | tt | ss_cold | ff_hot | sf_cold | fs_cold | tt, -48 dBm |
|---|---|---|---|---|---|---|
| detector peak in the first one, mV | 24.6 | 19.2 | 20.3 | 35.0 | 25.3 | 12.6 |
| data decision after a pulse starts, us | 23.59 to 23.72 | 30.47 to 30.76 | 18.56 to 18.65 | 25.73 to 26.29 | 23.12 to 23.21 | 23.64 to 23.78 |
| shortest comparator pulse of a one, us | 44.0 | 44.0 | 41.9 | 45.5 | 42.4 | 42.6 |
| longest comparator pulse of a zero, us | 14.3 | 14.3 | 13.0 | 15.9 | 12.8 | 12.8 |
| shortest hold at the flop, us | 5.80 | 7.31 | 6.93 | 4.56 | 8.19 | 7.24 |

The decision window is 17 to 35 us, so ss_cold decides 4.24 us inside its end and ff_hot 1.56 us inside its start. The burst's peaks read about 2 mV under those of a 0.03 ns step at tt and ss_cold (doc/failure-burst-run-time.rst). At ff_hot the measurement script found no rx_data crossing after one falling data_lv crossing, at 171.9 us, and so printed no shifter delay there; at the bench's step in the gaps (up to 10 ns) a 20 ns shifter delay is not resolved reliably. The planted faults are caught (faults check of that CI run, 35 s): tests/faults/replica_skew_reversed.patch by offset_minimum, tests/faults/comparator_pulldown_wide.patch (the comparator's pull-down entered three times too wide, which nearly doubles the threshold at tt) by offset_corners, whose threshold without mismatch then reads 6.89 to 10.02 mV against 3.11 to 6.36 mV, over the limit of 8 mV at fs_cold (`signoff sim` of the offset bench on a patched copy of the present circuit), tests/faults/correlator_error_compare.patch (an off-by-one in the correlator's error compare) by logic_bench, and one layout fault a drawn block by that block's own row (doc/layout.rst). Runs outside CI (seeds, -20 dBm, crossings, currents) are recorded under doc/runs/ and described in doc/runs.rst.

## Tools

The project needs, on the PATH: xschem, Magic, ngspice, Icarus Verilog (iverilog and vvp), Yosys and OpenROAD, GNU make, python3 (numpy, scipy and pytest, which .ci/run installs from PyPI), the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts with its sky130hd platform under `$FLOW_HOME`, and `signoff`, the sign-off command that judges every row of the specification. `make plot` also needs KLayout, and `make model_plots` and `make burst_plot` need matplotlib. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is printed at the end of every test run.

## Use

| command | what it does |
|---|---|
| `make` | netlists every block from its schematic and runs the main job: the -48 dBm burst at tt, printing each rx_clk edge with its rx_data bit and the burst figures |
| `make test` | netlists, unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | only the netlists, in build/netlist/ |
| `make layout` | the drawn blocks from layout/lahra_core.tcl, in build/layout/ |
| `make plot` | doc/layout.png from the drawn blocks' GDS |
| `make model_plots` | the model bench at the five corners, recorded in doc/runs/model.txt, and doc/ber.png, doc/ocvs.png and doc/envelope.png from its runs |
| `make burst_plot BURST_RECORD=... BURST_TITLE=...` | doc/burst.png from a burst run's burst.dat |
| `make seeds`, `make strong`, `make recovery`, `make recovery_burst`, `make crossings` (`make crossings_startup` for the start-up part alone), `make currents` | runs outside CI, recorded under doc/runs/ (doc/runs.rst): start-up and the -48 dBm burst over 10 seeds, the -20 dBm burst, the recovery rows after a -20 and a -30 dBm pulse at the five corners, a -45 dBm burst 2 ms after a -20 dBm burst at tt, each block's shortest bench at the crossings of the specification's ranges and the start-up bench at typical, slow and fast process with the supply and temperature ends, which are too long for CI, and the servo's pump currents and the gate bias elements' current at the five corners |
| `signoff sim signoff/lahra.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs what the tests import and calls `make test`.

## Files

| folder | content |
|---|---|
| xschem/ | one schematic a block, with the reason for each size beside the device, and the block symbols |
| benches/ | ngspice decks of the specification's benches, the off-chip match, and the burst measurement script |
| layout/ | the Magic script that draws the analog core, and its plot script |
| runs/ | configurations used only by runs outside CI: the crossing corners (`make crossings`), the currents bench (`make currents`), and the long records with doubled time-outs (`make seeds_burst`, `make strong`, `make recovery`, `make recovery_burst`) |
| signoff/ | the configurations, the locked limits copied unchanged, and the pending list |
| doc/ | the datasheet and its plots, the architecture, the design review table, the layout, the match tuning, the recorded runs, and one note for each design failure met |
| model/ | the Python model of errors and noise (model/receiver.py), its fitting code, and the model bench's block runs and carrier runs |
| rtl/ | lahra_correlator in SystemVerilog |
| tb/ | the correlator's self-checking Icarus testbench and the logic bench's driver |
| flow/ | the OpenROAD flow's configuration, constraints and final timing script, and the flow bench's script |
| tests/ | unit tests of the measurement, model and report code, their cases, and the planted faults |

## Run times

Wall time of one run in the `.ci/run` of commit 8050dee in a fresh clone on this machine, in which up to eight single-threaded ngspice runs share the machine's eight cores, read from the run folders' file times and from ps. A burst run's CPU time stayed within about 6 % of its wall time (ps read 82.5 CPU-minutes at 87.5 minutes of wall time).

| bench | time of one run |
|---|---|
| burst (235 us, pattern 0110 with 100 us of carrier, truncation control with step pacers, KLU) on the extracted core | 87.9 minutes at ff_hot, 88.6 at sf_cold, 91.2 at fs_cold, 92.1 at ss_cold, 95.1 at tt at -48 dBm and 95.8 at tt at -45 dBm, against the bench's 100-minute limit (one run at sf_cold with fewer runs beside it: 77.9 CPU-minutes) |
| ocvs (12 us at 0.1 ns steps) | 805 to 933 s, as ngspice logs it |
| recovery (10 us of carrier, then 20.6 ms of baseband at steps of at most 1 us), outside CI | about 12 CPU-minutes a run: 125 CPU-minutes for ten runs at -20 and -30 dBm (`time` of `make recovery`, six at once beside other runs) |
| startup (20 ms) | 9 to 12 s; six runs in CI (the five corners and startup_tt_hot) |
| noise, idle, servo, offset (one seed) | 1 to 4 s each |
| offset (30 seeds at each of the five corners) | 298 CPU-s and 45 s wall on eight cores for the 150 seeds and five nominal runs (`time` of a signoff run of this row alone); 6 minutes 38 s of CPU time for it together with the servo, idle, noise and amplifier benches at the five corners (`time` of `signoff sim`) |
| model (block runs, detector staircase, -50 dBm symbol, packet transient) | 739 to 795 CPU-s a corner, as the bench prints for its runs beside the burst runs; the bench runs the staircase, the symbol and the block runs at once, each in a folder of its own |
| logic (Icarus) | about 2 s |
| flow (RTL to routed correlator, two cores) | 85 s wall; one trial run outside CI, timed with /usr/bin/time, took 105 s wall and 140 CPU-s |
| each analog configuration (DRC, LVS, extraction, its row at five corners, its fault) | 18 to 41 s, the sum of its checks' times |

`make` runs one burst, at tt and -48 dBm, which took 95.1 minutes in that CI run with the machine shared (it was not timed alone), and then prints each rx_clk edge with its rx_data bit and the burst figures. That `.ci/run` ended with exit 0 after 5893 s (98 minutes): its spec check took 5756 s, almost all of it the six burst runs, its faults check 35 s and the three analog configurations passed. The burst runs ended 4 to 12 minutes inside the bench's 100-minute limit, so a machine slightly slower than this one would stop them, as the .ci/run of commit 387d51c with the pattern 1101 did (all six stopped at 100 minutes after about 94 CPU-minutes each). The specification aims at 30 minutes, and CI takes more than three times that (ci_time in signoff/pending, doc/failure-burst-run-time.rst).

Outside CI, `make seeds_burst RECORD_JOBS=11` runs the -48 dBm burst without mismatch and over ten seeds, eleven runs at once; on commit b90e643 they took 112 to 117 minutes of wall time on the eight cores (doc/runs.rst). With the default RECORD_JOBS of 4 it runs in three waves (not timed).
