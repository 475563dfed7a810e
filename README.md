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

RESULTS_TABLE

## Tools

The project needs, on the PATH: xschem, ngspice, GNU make, python3 (numpy, scipy and pytest, which .ci/run installs from PyPI), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which is printed at the end of every test run.

## Use

| command | what it does |
|---|---|
| `make` | netlists every block from its schematic and runs the main job: the -48 dBm burst at tt, printing each rx_clk edge with its rx_data bit and the burst figures |
| `make test` | netlists, unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make netlists` | only the netlists, in build/netlist/ |
| `signoff sim signoff/lahra.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs what the tests import and calls `make test`.

## Files

| folder | content |
|---|---|
| xschem/ | one schematic a block, with the reason for each size beside the device, and the block symbols |
| benches/ | ngspice decks of the specification's benches, the off-chip match, and the burst measurement script |
| signoff/ | the configuration, the locked limits copied unchanged, and the pending list |
| doc/ | the design review table, the match tuning, and one note for each design failure met |
| tests/ | unit tests of the measurement code, their cases, and the planted circuit fault |

## Run times

RUN_TIMES
