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

Each figure is marked extracted (the drawn core as extracted by Magic, capacitance only, with the decoder and shifters as schematics), schematic, model (the Python model with parameters from extracted block runs at the same corner) or RTL. The figures of the table below come from the spec check of a `.ci/run` of commit 8050dee in a fresh clone (exit 0), on the present circuit: the trim cap M17 at W 24, the weak side's start-up boost held by a second timer, and the detector's element replica at a quarter of the element's width. The burst bench sends the pattern 0110. The model's block figures further down come from `make model_plots` on the same circuit (doc/runs/model.txt), which gave the same sensitivity and peak errors. Noise is an estimate from .noise, because ngspice's devices are silent in transient.

===============================================  ============  ======  =======  ======  =======  =======  =========
figure                                           limit         tt      ss_cold  ff_hot  sf_cold  fs_cold  mark
===============================================  ============  ======  =======  ======  =======  =======  =========
sensitivity at BER 1e-3, 20 kbps, dBm            <= -48        -52.60  -50.11   -50.31  -53.54   -50.34   model
four-symbol burst at -45 dBm, symbols            4             4       4        4       4        4        extracted
stray clock edges in the -45 dBm burst           0             0       0        0       0        0        extracted
four-symbol burst at -48 dBm, symbols            4             4                                          extracted
OCVS at -60 dBm through the match, mV/nW         >= 0.7        0.830   0.652    0.678   1.227    0.902    extracted
noise at the amplifier input, uV rms             <= 200        144.3   160.8    139.9   165.5    138.9    extracted
threshold at the amplifier input, mV             1.1 to 8      3.70    5.45     3.11    4.71     6.36     extracted
offset, mean + 3 sigma over 30 seeds, mV         within 8      6.55    7.97     6.13    6.92     14.38    extracted
smallest threshold over the 30 seeds, mV         >= 1.1        2.16                                       extracted
start-up after a supply ramp, ms                 <= 10         3.18    5.38     4.15    4.65     7.08     extracted
servo phase margin, degrees                      >= 45         78.9    85.3     90.2    80.7     90.4     extracted
idle receiver-rail power, nW                     <= 150 at tt  123.7   87.3     198.4   75.3     112.8    extracted
peak output for a -50 dBm symbol, model error %  <= 15         2.2     4.3      10.4    2.0      6.0      model
correlator bench failures                        0             0                                          RTL
===============================================  ============  ======  =======  ======  =======  =======  =========

OCVS misses its limit at ss_cold and ff_hot after three recorded attempts (doc/failure-ocvs-detuning.rst). The -45 dBm burst at sf_cold decodes with little room: the rx_clk edge of the one after the zero comes at 119.60 us, 0.41 us before its symbol window closes. The offset over 30 seeds misses its limit at fs_cold after four recorded attempts and meets it at ss_cold by only 0.03 mV (doc/failure-offset-spread.rst). The worst sensitivity, -50.11 dBm at ss_cold, meets its limit by 2.11 dB, and the stretch goal of -52 dBm is met at tt and sf_cold only. Idle power at ff_hot meets the project's 200 nW bound by 1.6 nW with the decoder's data latch low, and exceeds it with the latch high (203.4 nW), as after a received one. Start-up is timed from the start of the supply ramp until vout stays within 3 mV of its mean over 19 to 20 ms with the comparator output low. The start-up bench also waits until every coupled detector gate is within 1 mV of vg and the pair's gates are within 0.5 mV of each other, and reads 20 ms if vout's means over 18 to 19 ms and over 19 to 20 ms differ by more than 1 mV, or at 20 ms C_B lies within 50 mV of a rail or the comparator or the start line is high. Start-up meets its limit with 2.92 ms to spare at fs_cold, takes 2.88 to 3.93 ms over ten mismatch seeds at tt (doc/runs/seeds-startup.txt), 4.47 ms at tt with 0.65 V and 70 C, and 2.28 to 5.38 ms at typical, slow and fast process with each end of the supply and temperature ranges, where the coupled detector gates rest at most 0.59 mV under vg at 20 ms (doc/runs/crossings-startup.txt).

The routed correlator (`signoff sim signoff/lahra.toml flow` on commit 8290ded) has a worst setup slack of 7.31 ns and a worst hold slack of 0.219 ns at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, with a 5 % derate and rx_clk timed at 500 ns, 100 times faster than the symbol clock. It has no routing DRC, antenna or unrouted-net violation.

Timing at the decoder (extracted), from the burst runs of the same CI run:

========================================  ==============  ==============  ==============  ==============  ==============
figure                                    tt              ss_cold         ff_hot          sf_cold         fs_cold
========================================  ==============  ==============  ==============  ==============  ==============
data decision after a pulse starts, us    23.59 to 23.72  30.47 to 30.76  18.56 to 18.65  25.73 to 26.29  23.12 to 23.21
shortest comparator pulse of a one, us    44.0            44.0            41.9            45.5            42.4
longest comparator pulse of a zero, us    14.3            14.3            13.0            15.9            12.8
shortest hold at the correlator pins, us  5.80            7.31            6.93            4.56            8.19
========================================  ==============  ==============  ==============  ==============  ==============

The decision window is 17 to 35 us after a pulse starts.

.. image:: burst.png

Strong signals
--------------

A strong carrier desensitises the receiver. After one 10 us carrier pulse at -20 dBm the comparator does not switch within a 20 mV ramp at the amplifier input read 2, 10 or 20 ms after the pulse began, at any corner, so the receiver is deaf for longer than 20 ms, the last read, and C_B, wound toward the rail, comes back only on the servo's weak side; a -45 dBm burst in that time is lost. After one 10 us pulse at -30 dBm the reads at 2, 10 and 20 ms lie within the threshold window at tt, ss_cold and sf_cold, but the tt threshold falls over them (3.2, 2.9 and 2.7 mV) and no bench reads later; at ff_hot the comparator is held high at all three reads, and at fs_cold the threshold falls from 6.2 mV at 2 ms to 0.8 mV at 20 ms, under the window's 1.1 mV. A -30 dBm pulse can therefore not be taken as harmless: it holds ff_hot deaf, leaves fs_cold's threshold under its window, and at tt the falling threshold has not been read past 20 ms. A burst after a strong burst (`make recovery_burst`) has not been run on the present circuit. The recovery bench gives, from `make recovery` on the extracted core of the present circuit (doc/runs/recovery.txt):

=================================================  ============  =============  =============  =============  =============  =============  =========
figure                                             limit         tt             ss_cold        ff_hot         sf_cold        fs_cold        mark
=================================================  ============  =============  =============  =============  =============  =============  =========
threshold 2 / 10 / 20 ms after -20 dBm, mV         1.1 to 8      over 20        over 20        over 20        over 20        over 20        extracted
threshold 2 / 10 / 20 ms after -30 dBm, mV         1.1 to 8      3.2 / 2.9 /    5.5 / 5.5 /    high / high /  4.8 / 4.8 /    6.2 / 3.0 /    extracted
                                                                 2.7            5.5            high           4.8            0.8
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
square-law sensitivity S, mV/nW                  0.774        0.586        0.592        1.139          0.797
compression power Pc, nW                         1642         2659         5.5e6 (1)    909            2425
detector rise time constant, us                  0.478        0.659        0.359        0.630          0.448
detector fall time constant, us                  0.591        0.813        0.428        0.735          0.619
amplifier gain, dB                               23.3         21.7         23.0         23.0           15.6
amplifier bandwidth, kHz                         85.8         80.3         111.5        63.4           204.5
servo-settled threshold, mV                      3.70         5.45         3.11         4.71           6.36
threshold at rest, after rectified noise, mV     3.42         5.16         2.85         4.48           6.05
noise at the comparator, input-referred, uV rms  100.6        109.5        107.4        101.7          121.1
Rice's zero-crossing rate, kHz                   84.3         83.0         85.9         78.9           101.9
strong-to-weak pump ratio                        298          260          105          80             221
threshold drift over 32 ones, mV                 0.50         0.17         2.32         0.13           0.94
decoder decision time, us                        23.8         31.2         18.6         26.8           23.3
peak for -50 dBm, model / transistors, mV        7.72 / 7.89  5.84 / 6.11  5.92 / 6.60  11.33 / 11.56  7.95 / 8.46
===============================================  ===========  ===========  ===========  =============  ===========

The noise is shaped by the amplifier's response over 100 Hz to 200 kHz, so it reads below the noise row's unshaped figure. (1) No compression up to -36 dBm, so the fit runs to its bound.

.. image:: ber.png

.. image:: ocvs.png

.. image:: envelope.png

The model's carrier runs use a relative tolerance of 1e-4 to keep the model bench near 10 CPU minutes a corner. Against the ocvs bench's 1e-5 this reads the detector's output low: 0.774 against 0.877 mV/nW at tt, and 0.535 mV/nW at -58 dBm against 0.725 at -60 dBm at ff_hot, so the model's sensitivity errs on the pessimistic side. The transistor symbol is a zero (a 10 us pulse) to keep the bench short. Its peak stands for a one's: in a trial run at tt outside the records, on the circuit of commit 8bd3bad, a 40 us one-symbol peaked at 7.800 mV against the zero's 7.801 mV. In the model record of that commit the staircase's weak step still moved 0.6 % (tt) to 2.0 % (ss_cold, at the bench's 2 % settling limit) between its last two half-microsecond windows (not read again on the present circuit), so the fitted S at ss_cold reads up to about 2 % low. At ff_hot the detector's output per power rises from -58 to -46 dBm before it falls, which the square-root law cannot follow, so the model reads that corner's peak 10.4 % low. The model does not count chatter of the comparator as the envelope crosses the threshold. Its detector fall is first order, so for strong pulses it is only as good as that law, and the -20 dBm burst record (doc/runs.rst) is the transistor reference there.

At ff_hot the weak side of the servo raises the threshold by 2.32 mV over a packet of 32 ones, far past the plan's budget of 0.3 mV. The same budget is missed by 0.20 mV at tt and 0.64 mV at fs_cold. It is listed in signoff/pending.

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

The model bench took 689 to 782 CPU seconds a corner in the record of doc/runs/model.txt, as it prints them, with two corners at once beside other runs: 344 to 389 s for the detector staircase, 246 to 304 s for the -50 dBm symbol, 48 to 79 s for the packet transient and under 36 s for the other block runs together. The logic bench takes about 2 s and the flow about 2 minutes on two cores. The README lists every bench's run time in CI.
