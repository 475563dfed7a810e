Lahra datasheet
===============

Lahra is an always-on 433.92 MHz on-off-keyed wake-up receiver macro for SKY130 (sky130A). A passive pseudo-balun Dickson detector of native diodes turns the matched carrier into a differential baseband pulse, a subthreshold amplifier raises it, and an inverter comparator slices it. A slow servo holds the amplifier output just above the comparator's trip by sensing it with a skewed replica of the comparator, so the amplifier's offset is cancelled inside the loop. An RC decoder turns each pulse-width-modulated symbol into a clock edge and a data bit, and two level shifters hand both to lahra_correlator on the 1.8 V logic rail, which raises wake when the last 32 bits match the host's identification code.

The receiver ports the design of *Design of a 433 MHz Ultra-Low Power Wake-Up Receiver Using Dickson Rectifier* (section II) from 0.18 um CMOS. The analog core (detector, amplifier and feedback bias) is drawn in Magic and simulated as extracted. The decoder and level shifters are simulated as schematics with estimated wire loads, and the correlator is synthesised and routed in sky130_fd_sc_hd by the kit's stock OpenROAD flow.

.. image:: layout.png

Ports
-----

======================  ======  =========  ==========================================================
port                    rail    direction  function
======================  ======  =========  ==========================================================
rfin                            in         carrier from the off-chip match
rx_clk                  vlogic  out        idles high, falls when a carrier pulse starts, rises when it ends
rx_data                 vlogic  out        high for a one, valid from 2 us before to 0.2 us after the rising edge of rx_clk
vdd                                        receiver rail
vlogic                                     logic rail
vss                                        ground
rst_n                   vlogic  in         correlator reset, asynchronous, active low
id_code[31:0]           vlogic  in         identification code, static; id_code[31] is the first bit sent
max_errors[4:0]         vlogic  in         largest number of bits of the last 32 that may differ from id_code, static
wake                    vlogic  out        high once the last 32 bits match id_code within max_errors, held until rst_n
======================  ======  =========  ==========================================================

rx_clk and rx_data leave the receiver macro and enter lahra_correlator on the same rail. A host that correlates by itself leaves the correlator out and reads rx_clk and rx_data directly.

Operating conditions
--------------------

=========================  ===================================================
quantity                   range
=========================  ===================================================
receiver rail vdd          0.55 to 0.65 V
logic rail vlogic          1.62 to 1.98 V
temperature                0 to 70 C
source                     50 Ohm, through an L-match of lumped inductors with a Q of 40 (doc/match.rst)
symbol rate                20 kbps
=========================  ===================================================

A symbol lasts 50 us. A one is a 40 us carrier pulse followed by a 10 us gap, and a zero is a 10 us pulse followed by a 40 us gap. Input power is the available power of the 50 Ohm source.

The five corners are tt (0.60 V, 27 C, vlogic 1.80 V), ss_cold (0.55 V, 0 C, 1.62 V, high resistor and capacitor corner), ff_hot (0.65 V, 70 C, 1.98 V, low resistor and capacitor corner), sf_cold (0.55 V, 0 C, 1.62 V) and fs_cold (0.55 V, 0 C, 1.98 V). In the kit's model files sf is fast NMOS with slow PMOS.

Host integration
----------------

The host must hold rst_n low until 15 ms after the later of the two rails has come up. While the servo settles after a supply ramp (up to 10 ms, see the startup row) the comparator makes stray clock edges, and with the logic rail up first the correlator's flops would otherwise start in an unknown state and could shift in stray bits. rst_n is asynchronous, so it may fall at any time and clears wake and the count of bits received. rst_n has no synchroniser, so it must not rise close to a rising edge of rx_clk. Releasing it between packets, while rx_clk idles high, meets this. id_code and max_errors are static settings and may change only while rst_n is low.

The correlator shifts rx_data into bit 0 at each rising edge of rx_clk. wake rises at the edge that completes a word of 32 bits received since reset with at most max_errors bits differing from id_code, and stays high until rst_n falls. The logic bench's reset test holds rst_n low from time 0 with inputs unknown until the logic rail is up and stray clock edges until the receiver rail has settled, and fails on any unknown output.

Performance
-----------

Each figure is marked extracted (the drawn core as extracted by Magic, capacitance only, with the decoder and shifters as schematics), schematic, model (the Python model with parameters from extracted block runs at the same corner) or RTL. The transistor figures come from the CI run of commit e032140 (`.ci/run` in a fresh clone); the CI runs of commits d5b92dc and d972e67 gave the same figures. The model figures come from `make model_plots` on commit 8bd3bad (doc/runs/model.txt), and the CI run of commit d972e67 gave them again. Noise is an estimate from .noise, because ngspice's devices are silent in transient.

===============================================  ============  ======  =======  ======  =======  =======  =========
figure                                           limit         tt      ss_cold  ff_hot  sf_cold  fs_cold  mark
===============================================  ============  ======  =======  ======  =======  =======  =========
sensitivity at BER 1e-3, 20 kbps, dBm            <= -48        -52.57  -50.16   -49.37  -53.56   -50.26   model
four-symbol burst at -45 dBm, symbols            4             4       4        4       4        4        extracted
stray clock edges in the -45 dBm burst           0             0       0        0       0        0        extracted
four-symbol burst at -48 dBm, symbols            4             4                                          extracted
OCVS at -60 dBm through the match, mV/nW         >= 0.7        0.821   0.646    0.645   1.221    0.878    extracted
noise at the amplifier input, uV rms             <= 200        143.4   154.6    138.9   162.6    137.7    extracted
threshold at the amplifier input, mV             1.1 to 8      3.69    5.40     3.10    4.67     6.36     extracted
offset, mean + 3 sigma over 30 seeds, mV         within 8      7.37    12.76    7.16    10.22    13.99    extracted
smallest threshold over the 30 seeds, mV         >= 1.1        2.62                                       extracted
start-up after a supply ramp, ms                 <= 10         8.22    5.79     6.76    5.00     7.09     extracted
servo phase margin, degrees                      >= 45         80.2    88.4     90.3    83.8     90.5     extracted
idle receiver-rail power, nW                     <= 150 at tt  123.7   87.3     198.4   75.3     112.8    extracted
peak output for a -50 dBm symbol, model error %  <= 15         2.0     4.6      7.7     2.3      6.0      model
correlator bench failures                        0             0                                          RTL
===============================================  ============  ======  =======  ======  =======  =======  =========

OCVS misses its limit at ss_cold and ff_hot after three recorded attempts (doc/failure-ocvs-detuning.rst). The -45 dBm burst at sf_cold decodes with little room: the first one's rx_clk edge comes at 69.67 us, about 0.33 us before its symbol window closes (a burst run at sf_cold on the extracted core of the present circuit). The offset over 30 seeds misses its limit at ss_cold, sf_cold and fs_cold and meets it at tt by 0.63 mV (signoff run of the project row offset_spread on the present circuit, doc/failure-offset-spread.rst). The worst sensitivity, -49.37 dBm at ff_hot, meets its limit by 1.37 dB, and the stretch goal of -52 dBm is met at tt and sf_cold only. Idle power at ff_hot meets the project's 200 nW bound by 1.6 nW. Start-up meets its limit at tt by 1.78 ms, and one of ten mismatch seeds at tt takes 12.0 ms (doc/runs/seeds-startup.txt).

The routed correlator (`signoff sim signoff/lahra.toml flow` on commit 8290ded) has a worst setup slack of 7.31 ns and a worst hold slack of 0.219 ns at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, with a 5 % derate and rx_clk timed at 500 ns, 100 times faster than the symbol clock. It has no routing DRC, antenna or unrouted-net violation.

Timing at the decoder, from the same CI run (extracted):

========================================  ==============  ==============  ==============  ==============  ==============
figure                                    tt              ss_cold         ff_hot          sf_cold         fs_cold
========================================  ==============  ==============  ==============  ==============  ==============
data decision after a pulse starts, us    23.60 to 23.73  30.43 to 30.75  18.56 to 18.64  25.71 to 26.31  23.11 to 23.22
shortest comparator pulse of a one, us    43.6            43.7            40.9            45.2            41.9
longest comparator pulse of a zero, us    13.7            13.8            11.1            15.9            12.0
shortest hold at the correlator pins, us  6.23            7.35            7.40            4.41            8.18
========================================  ==============  ==============  ==============  ==============  ==============

The decision window is 17 to 35 us after a pulse starts.

.. image:: burst.png

Strong signals
--------------

A strong carrier desensitises the receiver. After one 10 us carrier pulse at -20 dBm the comparator does not switch within a 20 mV ramp at the amplifier input read 2, 10 or 20 ms after the pulse began, at any corner, so the receiver is deaf for at least 20 ms, the longest any bench has read, and a -45 dBm burst in that time is lost. A pulse of -30 dBm leaves tt, ss_cold and sf_cold within their threshold window, but at ff_hot the comparator is held high from 10 ms on, and at fs_cold the threshold is 16.0 mV at 2 ms and still 8.5 mV at 20 ms. The recovery bench gives, from `make recovery` on the extracted core (doc/runs/recovery.txt):

=================================================  ============  =============  =============  =============  =============  =============  =========
figure                                             limit         tt             ss_cold        ff_hot         sf_cold        fs_cold        mark
=================================================  ============  =============  =============  =============  =============  =============  =========
threshold 2 / 10 / 20 ms after -20 dBm, mV         1.1 to 8      over 20        over 20        over 20        over 20        over 20        extracted
threshold 2 / 10 / 20 ms after -30 dBm, mV         1.1 to 8      5.2 / 4.3 /    5.6 / 5.5 /    5.3 / high /   4.8 / 4.7 /    16.0 / 12.0 /  extracted
                                                                 3.4            5.5            high           4.7            8.5
=================================================  ============  =============  =============  =============  =============  =============  =========

"over 20" means that the comparator did not switch within the ramp, and "high" that its output was already high when the ramp began. The strong pulse drives the pair's gates past devices that conduct, the coupling capacitors lose charge, and the servo winds C_B toward the rail while vout is held off (doc/failure-strong-pulse-recovery.rst). These rows stand in signoff/pending.

Error model
-----------

The model predicts the bit error rate from figures that its bench takes from block runs at each corner. The envelope at the amplifier input follows V = S P / sqrt(1 + P / Pc), square law at low power and linear law far above the compression power Pc, with S and Pc fitted to the detector's settled output at -58, -46 and -36 dBm through the match. It rises and falls with the detector's first-order time constants and reaches the comparator through the amplifier's pole. The threshold at the amplifier input is the servo-settled offset, lowered by the servo's rectified noise: with a strong-to-weak pump ratio r the servo parks vout so that noise reaches the replica's trip a fraction 1/(1 + r) of the time, z = Q^-1(1/(1 + r)) noise sigma nearer the comparator (2.75 sigma at r = 330). Over a packet of ones the weak side raises the threshold, and the model takes that drift from a transient of 32 one-symbols.

A pulse is missed when its peak does not clear the threshold at the end of a packet, with Gaussian noise of the amplifier's shaped input-referred density. A pulse is decided wrongly when its width at the comparator, with the crossing jitter of noise over the envelope's slope, lies on the wrong side of the decoder's decision time, which the decoder run measures with vout driven 50 mV past the comparator's trip. A gap holds a false pulse at Rice's rate of crossings of the rest threshold. A false pulse is short, so it adds a zero, and a missed pulse drops a bit. The three are combined for equiprobable ones and zeros.

The core is `model.receiver`, a set of functions of a `Receiver` of figures, so that figures typed in by hand (any published receiver's, for example) can be put through it:

.. code-block:: python

   from model.receiver import Receiver, bit_error_rate, sensitivity_dbm
   published = Receiver(ocvs_mv_per_nw=2.0, compression_nw=1000.0, rise_us=1.0, fall_us=2.0,
                        gain_db=30.0, bandwidth_hz=50e3, offset_mv=2.0, noise_uv=100.0,
                        crossing_rate_hz=30e3, strong_weak_ratio=100.0, drift_mv_per_ms=0.0,
                        decision_us=25.0)
   print(sensitivity_dbm(published), bit_error_rate(published, -55.0))

Figures that the model bench took (doc/runs/model.txt):

===============================================  ===========  ===========  ===========  =============  ===========
figure                                           tt           ss_cold      ff_hot       sf_cold        fs_cold
===============================================  ===========  ===========  ===========  =============  ===========
square-law sensitivity S, mV/nW                  0.767        0.578        0.567        1.127          0.781
compression power Pc, nW                         1492         3667         5.5e6 (1)    897            2804
detector rise time constant, us                  0.479        0.659        0.300        0.629          0.449
detector fall time constant, us                  0.585        0.808        0.425        0.729          0.613
amplifier gain, dB                               23.3         21.9         23.0         23.1           15.7
amplifier bandwidth, kHz                         85.7         82.4         111.4        64.1           205.2
servo-settled threshold, mV                      3.69         5.40         3.10         4.67           6.36
threshold at rest, after rectified noise, mV     3.42         5.13         2.85         4.45           6.04
noise at the comparator, input-referred, uV rms  99.8         103.0        106.4        99.0           120.0
Rice's zero-crossing rate, kHz                   84.5         86.9         86.3         80.1           102.3
strong-to-weak pump ratio                        298          259          105          80             219
threshold drift over 32 ones, mV                 0.49         0.08         3.38         0.10           0.93
decoder decision time, us                        23.8         31.2         18.6         26.8           23.3
peak for -50 dBm, model / transistors, mV        7.65 / 7.80  5.77 / 6.05  5.67 / 6.15  11.21 / 11.47  7.80 / 8.30
===============================================  ===========  ===========  ===========  =============  ===========

The noise is shaped by the amplifier's response over 100 Hz to 200 kHz, so it reads below the noise row's unshaped figure. (1) No compression up to -36 dBm, so the fit runs to its bound.

.. image:: ber.png

.. image:: ocvs.png

.. image:: envelope.png

The model's carrier runs use a relative tolerance of 1e-4 to keep the model bench near 10 CPU minutes a corner. Against the ocvs bench's 1e-5 this reads the detector's output low: 0.767 against 0.867 mV/nW at tt, and 0.518 mV/nW at -58 dBm against 0.689 at -60 dBm at ff_hot, so the model's sensitivity errs on the pessimistic side. The transistor symbol is a zero (a 10 us pulse) to keep the bench short. Its peak stands for a one's: in a trial run at tt outside the records, a 40 us one-symbol peaked at 7.800 mV against the zero's 7.801 mV. The staircase's weak step still moves 0.6 % (tt) to 2.0 % (ss_cold, at the bench's 2 % settling limit) between its last two half-microsecond windows, so the fitted S at ss_cold reads up to about 2 % low. At ff_hot the detector's output per power rises from -58 to -46 dBm before it falls, which the square-root law cannot follow, so the model reads that corner's peak 7.7 % low. The model does not count chatter of the comparator as the envelope crosses the threshold. Its detector fall is first order, so for strong pulses it is only as good as that law, and the -20 dBm burst record (doc/runs.rst) is the transistor reference there.

At ff_hot the weak side of the servo raises the threshold by 3.38 mV over a packet of 32 ones, far past the plan's budget of 0.3 mV, and this drift sets that corner's sensitivity. The same budget is missed by 0.19 mV at tt and 0.63 mV at fs_cold. It is listed in signoff/pending.

Changes from the ported design
------------------------------

==========================================  ================================================================================
change                                      reason
==========================================  ================================================================================
receiver rail 0.6 V in place of 0.5 V       holds the slow corner, where the subthreshold inverters and the amplifier's headroom run out at 0.5 V
PWM at 20 kbps with the RC on chip          the decision RC fits on chip in res_high_po and cap_mim_m3_1, in place of 400 pF off chip
C_B in cap_mim_m3_1 in place of 47 uF       the servo's weak side runs at pA from a nA reference, so 48.6 pF of MIM give its time constant on chip
correlator on 1.8 V behind level shifters   sky130_fd_sc_hd is characterised down to 1.28 V only, far above 0.6 V
native diodes kept                          their near-zero threshold sets both the detector's input resistance and its microsecond output time constant
native diodes biased by a replica follower  their zero-bias resistance spreads about 240 times over the corners at a fixed bias; a follower on the chains' reference line (vdet) sets it from the reference current (doc/architecture.rst)
tail current from a self-biased reference   taken from the servo, the tail would follow the inverter crowbar law, about ten times down at ss_cold and up at ff_hot
servo senses vout through a skewed replica  the amplifier's offset is then inside the loop and only the mismatch between the two inverters, over the gain, remains
==========================================  ================================================================================

Run times
---------

The model bench takes 591 to 626 CPU seconds a corner (doc/runs/model.txt): 295 to 327 s for the detector staircase, 226 to 238 s for the -50 dBm symbol, 39 to 52 s for the packet transient and under 31 s for the other block runs together. The logic bench takes about 2 s and the flow about 2 minutes on two cores. The README lists every bench's run time in CI.
