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

All figures below are from the schematic (xschem netlists with estimated wire loads), made by `signoff run signoff/lahra.toml` before the analog core was drawn. The detector, amplifier and feedback bias are now drawn and every row runs on their extracted layouts; doc/layout.rst gives their own rows and figures. Nothing is extracted and nothing comes from a model yet. Rows marked pending stand in signoff/pending with their reason.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | state |
|---|---|---|---|---|---|---|---|
| burst_tt, symbols at -48 dBm | 4 | 4 | | | | | met |
| burst, symbols at -45 dBm | 4 | 0 | 0 | 4 | 0 | 0 | pending |
| burst_clean, stray clock edges at -45 dBm | 0 | 1 | 0 | 0 | 1 | 0 | pending |
| ocvs, mV/nW at -60 dBm | >= 0.7 | 1.44 | 0.90 | 0.73 | 0.80 | not settled | pending |
| noise, uV rms | <= 200 | 210 | 310 | 152 | 206 | 539 | pending |
| offset, mean + 3 sigma over 30 seeds, mV | within 8 | 6.78 | | | | | met |
| offset_minimum (project), mV | >= 1.1 | 2.55 | | | | | met |
| offset_corners (project), no mismatch, mV | 1.1 to 8 | 3.87 | 2.85 | 1.93 | 3.04 | comparator high | pending |
| startup, ms | <= 10 | 1.3 | 7.6 | 9.3 | 5.2 | not settled | pending |
| servo_stability, degrees | >= 45 | 89.5 | 88.3 | no crossing | 86.9 | no crossing | pending |
| idle_power, nW | <= 150 | 74.6 | | | | | met |
| idle_power_stretch, nW | <= 80 | 74.6 | | | | | met (stretch) |
| idle_power_corners (project), nW | <= 200 | 74.6 | 46.4 | 121.2 | 34.4 | 69.9 | met |
| sensitivity, model_agreement | | | | | | | pending, no model yet |
| logic_bench, flow_setup, flow_hold, flow_violations | | | | | | | pending, no correlator yet |

Further figures of the same run at tt: tail current 80 nA, tail Vsd 205 mV, pair Vsd 133 mV (vout side) and 130 mV (vfb side). The -48 dBm burst at tt gives comparator pulses of at least 46.1 us for a one and at most 16.8 us for a zero, a decision time of 21.0 to 21.6 us, setup 18.8 us and hold 1.12 us at the flop, shifter delay 0.094 us and shifter edges of 0.16 ns. The servo crosses over at 184 Hz with a weak-direction slew of 0.56 mV/ms on C_B. The planted fault tests/faults/replica_skew_reversed.patch is caught by offset_minimum.

## Tools

The project needs, on the PATH: xschem, Magic, ngspice, GNU make, python3 (numpy, scipy and pytest, which .ci/run installs from PyPI), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. `make plot` also needs KLayout. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is printed at the end of every test run.

## Use

| command | what it does |
|---|---|
| `make` | netlists every block from its schematic and runs the main job: the -48 dBm burst at tt, printing each rx_clk edge with its rx_data bit and the burst figures |
| `make test` | netlists, unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | only the netlists, in build/netlist/ |
| `make layout` | the drawn blocks from layout/lahra_core.tcl, in build/layout/ |
| `make plot` | doc/layout.png from the drawn blocks' GDS |
| `signoff sim signoff/lahra.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs what the tests import and calls `make test`.

## Files

| folder | content |
|---|---|
| xschem/ | one schematic a block, with the reason for each size beside the device, and the block symbols |
| benches/ | ngspice decks of the specification's benches, the off-chip match, and the burst measurement script |
| layout/ | the Magic script that draws the analog core, and its plot script |
| signoff/ | the configurations, the locked limits copied unchanged, and the pending list |
| doc/ | the design review table, the match tuning, and one note for each design failure met |
| tests/ | unit tests of the measurement code, their cases, and the planted circuit fault |

## Run times

Measured in the same run, each a single-threaded ngspice run at tt with eight runs sharing eight cores, so the wall time of one run is close to its CPU time:

| bench | time of one run at tt |
|---|---|
| burst (235 us at 0.12 ns steps, about 2.1 million points) | 1224 s |
| ocvs (400 us) | 924 s |
| startup (20 ms) | 2 s |
| noise, idle, servo | 1 s each |
| offset (one of 30 seeds) | under 1 s |

The whole `signoff run` took 34 minutes on eight cores, bounded by the burst and the slowest ocvs corners. `.ci/run` prints its own wall time as its last line. Its run in a fresh clone with an empty HOME took 2038 s (34 minutes) and ended with SIGNOFF OPEN.
