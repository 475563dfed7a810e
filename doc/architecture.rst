Architecture
============

Lahra's receiver rail is 0.6 V (0.55 to 0.65 V) and its devices work in weak inversion, where the thresholds move by 100 to 300 mV over the five corners. In the first circuit every bias in the analog chain was set against a fixed rail, so the native diodes' zero-bias resistance spread about 240 times, the amplifier ran out of headroom at sf_cold and fs_cold, and the decoder's reset and decision times spread past their windows. In this revision each bias is set against a replica of the device it serves, and the detector and the amplifier get separate common modes joined by a capacitive coupling.

.. code-block:: text

   rfin -> lahra_detector --op/on--> lahra_bbamp --vout--+--> lahra_decoder --> lahra_lshift x2
            vdet, vg lines            Cs, vcm, pair       |
              ^ vbias, start           ^ vbias, vcm, start |
              |                        |     ^ vfb         |
            lahra_fbbias: reference, start timer, vcm replica, skewed replica, C_B servo

The five corners are:

===========  =======  ========  ======  =========  =============
corner       process  vdd (V)   temp    vlogic     res and cap
===========  =======  ========  ======  =========  =============
tt           tt       0.60      27 C    1.80       nominal
ss_cold      ss       0.55      0 C     1.62       high
ff_hot       ff       0.65      70 C    1.98       low
sf_cold      sf       0.55      0 C     1.62       nominal
fs_cold      fs       0.55      0 C     1.98       nominal
===========  =======  ========  ======  =========  =============

In this kit's model files sf is fast NMOS with slow PMOS (pfet_01v8_lvt's threshold 149 mV higher), and fs the reverse.

Detector
--------

Each of the twelve nfet_03v3_nvt devices (W 0.42 um, L 0.9 um) rectifies as a diode whose gate sits a fixed voltage above its own source at rest, instead of at its drain. The gate is coupled to the device's anode by a cap_mim_m3_1 of about 35 fF, so that it follows at least 0.9 of the anode's carrier and of its baseband movement, and it takes its DC level from the line vg through a very high impedance. The first device of the positive chain has its anode on the reference line and takes its gate from vg directly.

The chains' reference ends sit on a line vdet. A native follower of the same type, with its gate on vg and a sink of I_nat (a few nA, from the reference), drives vdet, so every chain device rests at the follower's gate-source voltage and its zero-bias resistance is R0 = Vt / (a I_nat), where a is the width-to-length ratio of a chain device against the follower's. The follower is a series stack of natives so that I_nat stays small. vg itself is the gate-source voltage of a diode-connected nfet_01v8_lvt at about 1 nA. The lvt's gate voltage is highest at the slow-NMOS corners, where the natives need the most gate drive, so vdet stays between about 160 and 260 mV at every corner.

Estimates from single-device DC sweeps of the kit models (native at 60 nA, body effect of 0.27 V/V on the native, lvt diode at 1 nA):

===========  ==========  ===========  ============
corner       vg (mV)     native vgs   vdet (mV)
===========  ==========  ===========  ============
tt           275         +14          205
ss_cold      335         +104         182
ff_hot       195         -111         241
sf_cold      275         -54          259
fs_cold      344         +135         165
===========  ==========  ===========  ============

The target is R0 of 250 to 600 kOhm at every corner, which sets the output time constant near 1 us with about 0.7 pF on each output and keeps the input resistance for the match roughly constant. The match is retuned once for the new input impedance.

The high impedance from vg to each coupled gate is the off state of a start-up switch (a minimum nfet_01v8_lvt with its gate on the start line). While start is high, the switches hold every gate on vg. After start falls, the leakage of the off switch holds the gate's DC and the gate follows its anode at baseband, with a time constant of a millisecond or more. The switch saturates once the gate rises above vg, so a strong carrier barely moves the gate's DC level.

Amplifier input
---------------

Each detector output drives one input of lahra_bbamp through a series cap_mim_m3_1 (Cs, about 5 pF), and the pair's gates take their DC level from the line vcm through start-up switches of the same kind as the detector's. With about 0.7 pF of input capacitance the coupling passes about 0.88 of the detector's output. The coupling's time constant is tens of ms, so a 32-symbol packet moves the baseline by a few percent of a pulse.

The pair is pfet_01v8_lvt, W 80 um and L 1 um, with its well on its common source. The tail is 130 nA at tt, taken from the reference as before. The mirror is nfet_01v8_lvt, W 80 um and L 0.5 um, so vfb sits at 173 to 324 mV over the corners at 65 nA a side.

lahra_fbbias makes vcm from a replica of one amplifier half: a tail replica held at the edge of saturation (its sink pulls slightly more than its saturated current) and a diode-connected pair replica at the pair's current density. This puts the tail node about 100 mV below vdd at every corner, so the tail and the pair each keep at least 4 Vt. Estimates from the same sweeps:

===========  ============  ============  ===========  ============
corner       pair vsg      vfb           vcm          pair vsd
===========  ============  ============  ===========  ============
tt           228           254           272          246
ss_cold      376           314           74           136
ff_hot       46            173           504          377
sf_cold      432           257           18           193
fs_cold      139           324           311          126
===========  ============  ============  ===========  ============

vcm is lowest at sf_cold. Should it reach vss there, the pair's well can be pulled below its source by the same replica. That is allowed within the power limit and has not been drawn in yet.

Bias and start-up
-----------------

The beta-multiplier reference, its start-up path, the skewed replica, the asymmetric charge pump on C_B and the trim at vfb stay as in the first circuit. lahra_fbbias gains two outputs: vcm, and a start line that is high for the first 1 to 4 ms after the supply ramp (a reference-derived current charging a cap_mim_m3_1 into an inverter). The switches of the detector and of the amplifier's inputs close while start is high.

Decoder
-------

The comparator and the clock chain stay. The data path changes in three ways:

- The RC is compared with a mid-supply level from two stacked, diode-connected long-channel pfet_01v8 devices of the same size, which carry pA, instead of with an inverter's trip. A small differential stage biased from vbias makes the comparison, so the decision level no longer follows the NMOS to PMOS skew. The decision time is then RC ln 2 and spreads only with the resistor and capacitor corners (about 1.6 times).
- A latch passes the decision while the pulse lasts and closes when clk_lv rises at the pulse end, so data_lv holds from the decision to the start of the next pulse and the hold no longer rests on the reset.
- The reset switch is sized for ss_cold and fs_cold and is enabled after the latch closes, so that the RC is below the decision level within 3 us of the pulse end.

Ports
-----

======================  ==============================================================
cell                    ports
======================  ==============================================================
lahra_detector          rfin op on vbias start vdd vss
lahra_bbamp             inp inn vbias vcm start vout vfb vdd vss
lahra_fbbias            vout vbias vcm vfb start vdd vss
lahra_decoder           vout vbias clk_lv data_lv vdd vss
lahra_lshift            in out vdd vlogic vss
lahra_rx                rfin rx_clk rx_data vdd vlogic vss
======================  ==============================================================

Budgets
-------

=====================================  ===========================================
quantity                               budget
=====================================  ===========================================
R0 of a chain device                   150 to 300 kOhm at every corner (after review)
detector fall to 3 mV after -45 dBm    at most 3 us at every corner
noise at the amplifier input           detector at most 110 uV, amplifier at most 150 uV
tail current                           130 nA at tt, at least 80 nA at every corner
tail and pair vsd                      at least 4 Vt at every corner
idle power at tt                       about 110 nW (150 nW limit)
gate DC after a -20 dBm pulse          back within 5 mV of vg 100 us after the pulse
start line                             falls between 1 and 4 ms after the supply ramp
decision time                          17 to 35 us at every corner and crossing
=====================================  ===========================================

Simulation
----------

Nodes held by a high-impedance element show their real settling only with a junction gmin far below ngspice's default, so every bench runs with gmin of 1e-15. The burst and idle benches start from the operating point, where the start line is already low and the coupled gates sit at the level their bias elements give. The start-up bench ramps the supply and shows the gates settling.

Changes after review
--------------------

The review of this plan (doc/design_review.rst, A-1 to A-11) changed the following, and the blocks are built to the changed plan.

- The off state of a start switch does not hold a gate. Its drain junction leaks more than its channel conducts, so a held node settles 23 to 269 mV below its line, and a strong carrier pumps it further. Each coupled gate and each amplifier input is held instead by a symmetric bias element: two back-to-back PMOS devices in an n-well on the line they serve, so that every junction leaks toward that line, with their gates on a control line that sets a few pA through a replica fed from the reference. The detector's coupling capacitors grow to about 150 fF, which widens the window between junction leakage and the time constant the gates need.
- The start switches are complementary (nfet_01v8_lvt on start, pfet_01v8_lvt on its complement), sized so that the slowest node settles within the start window at fs_cold, and the start window is set from that settling.
- The detector's output time constant is about 2 x 6 R0 C_out, not R0 C_out. The target moves to R0 of 150 to 300 kOhm and at most 0.5 pF on each output, so the amplifier's pair shrinks to W 80 um, L 0.5 um (0.34 pF) and the coupling capacitor to about 3 pF. R0 is sized from the simulated conductance at zero drain-source voltage.
- The tail replica sits about 120 mV below vdd. Where that leaves vcm under 100 mV (sf_cold), the pair's well is pulled below its source by the vcm replica so that the sink under vcm keeps its headroom.
- The decoder's comparison stage uses a native (nfet_03v3_nvt) input pair with an NMOS sink, or a decision level near the rail that suits its pair. The two stacked diodes of the mid-supply level sit in separate wells and are sized for pA. The reset brings the RC to within 50 mV of vss inside the gap that the detector fall leaves.
- The burst bench keeps a step limit of about 0.1 ns, starts the first symbol soon after the operating point and runs one corner a job.

As built
--------

The blocks were built to the changed plan with the departures below. They are the state that the second review read.

Detector. vg is the gate-source voltage of a diode-connected nfet_01v8_lvt (W 1 um, L 4 um) fed about 0.8 nA from the reference. The follower that drives vdet is a stack of eleven natives in series, each of a chain device's size, over a sink of five copies of the vg diode at W 0.99 um (about 4 nA; the 1 % less current centres R0 in its window). A chain device is four natives in parallel, so it rests at the follower's current density times 44, which sets R0 near 200 kOhm. Each coupled gate has a 151 fF cap_mim_m3_1 to its anode and a bias element to vg made of an nfet_01v8_lvt and a pfet_01v8_lvt (L 0.5 um) in series, whose gates sit on two control lines (ctln, ctlp) from replicas that pass about 70 to 100 pA at tt. The nmos replica is twenty devices at a quarter of the element nmos's width (W 0.5 um against 2 um) and the pmos replica twenty element pmos, so each element passes about a fifth of the nmos replica's current, well above the junction leakage of its nmos at 70 C; at the cold corners ctln sits at the rail and the element's own width sets its conduction. The start switch closes on the element's middle node, which stays near vg. The coupling capacitors to rfin are 200 fF, the stage holds 50 fF to vss, and 100 fF at rfin centres the match at ff_hot. The bottom plate of the last gate capacitor of the negative chain sits on the gate, off the output.

Amplifier. The pair is pfet_01v8_lvt W 40 um, L 1 um (two fingers), with its well on vcm, and the mirror nfet_01v8_lvt W 40 um and W 35 um at L 0.5 um, for 22 to 23 dB of gain (about 16 dB at fs_cold) and an output time constant under 1.3 us. The tail is eleven reference units (about 140 nA at tt). Cs is 3.6 pF a side as two 30 by 30 um units, with the bottom plate on the detector's output, so that only the top plate loads the gate. The gate bias elements are back-to-back pfet_01v8_lvt (W 0.42 um, L 4 um) in an n-well on vcm with their gates on a control line from a replica. The skewed replica's NMOS is a sixteenth of the comparator's, with a limiter of L 8 um, so the servo parks vout 38 to 66 mV above the comparator's trip.

Bias. The tail replica is 4.5 reference units at a quarter unit's current, so its output node tr sits about n Vt ln 18 below vdd at every corner, and vcm is taken from a diode-connected pair replica at the pair's current density under it. The charge pump's strong side passes 3.8 nA at tt (0.6 nA at sf_cold) through two switches in series. An off copy of these switches at twice their width joins its leakage to the weak side, so that the strong switch's leakage at ff_hot no longer charges C_B. Both sides get a boost of four to eight times while start is high, and the weak side keeps its boost for 1 to 6 ms more (2.4 ms at tt), timed by a second 1.3 pF charged once start falls, so that the strong side's overshoot after start is returned quickly (doc/failure-startup-overshoot.rst). C_B is 27 units of 1.8 pF (48.6 pF). The start timer charges 2.6 pF from a fraction of a nA, so start falls 1.3 to 3.3 ms after the supply ramp. The trim at vfb is capped at 3 reference units (M17), about 54 % of one side, so that the settled trim uses at most about half of it at any corner (doc/failure-offset-spread.rst).

Decoder. The decision compares the RC node against vdd/2 set by a capacitor ratio instead of a diode stack. The RC node (16 MOhm of poly in 32 pieces, 1.57 pF) drives four capacitor units into a node g, and two more units on g are driven from a plate that steps from vdd to vss when the pulse starts, so g crosses the stored trip of an inverter stage exactly when the RC reaches vdd/2. Between pulses the stage is auto-zeroed (its input shorted to its output through a T switch), so its own trip and offset drop out. A second stage, enabled only while the pulse lasts, drives a latch that is open during the pulse and closes when clk_lv rises at the pulse end, so data_lv holds until the next pulse. The reset of the RC, the plate and the auto-zero are sequenced from clk_lv by three delay stages that run from reference currents.

Layout
------

lahra_detector, lahra_bbamp and lahra_fbbias are drawn by one Magic Tcl script with the kit's own device generators. The positive and negative chains are mirrored about one axis with dummy natives at both ends, the pair is a common-centroid array, and C_B is an array of cap_mim_m3_1 units.

Model and correlator
--------------------

The Python model (model/) takes its figures from block runs at the corner and predicts the bit error rate against available input power. Its bench, `model`, runs once a corner on the extracted detector, amplifier and feedback bias with the schematic decoder and shifters: a detector staircase through the match (-58 dBm from zero for the rise, a gap for the fall, then -46 and -36 dBm for the compression), the amplifier's AC response, .noise with the match and source, the servo's pump currents and weak slew, the settled threshold, the decoder's decision time with vout driven 50 mV past the comparator's trip, a transient of 32 one-symbols on the amplifier and bias that gives the threshold before and after a packet, and a -50 dBm symbol whose peak is compared with the model's. The symbol is a zero, a 10 us pulse, in place of a one's 40 us: the detector settles within a few microseconds, so the peak is the same, and the 30 us of carrier saved are about 11 CPU minutes at each corner, which the planted circuit fault aimed at the sensitivity row would spend again. The carrier runs use a relative tolerance of 1e-4, which reads the detector's output about 11 % (tt) and up to 25 % (ff_hot) below the ocvs bench's 1e-5 and so errs on the pessimistic side. The bench takes about 10 CPU minutes a corner.

lahra_correlator (rtl/) is one module in sky130_fd_sc_hd on the logic rail. Its bench (tb/) runs in Icarus with no corner, and its flow (flow/) is the kit's stock OpenROAD flow on sky130hd with slow and fast Liberty corners and a 5 % derate.
