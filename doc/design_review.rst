Design review
=============

The findings below come from a review of the receiver plan by reading, before any circuit existed. Each names the failing case, its severity, the fix taken into the plan, and the bench or run that now covers it, with its state after the first transistor-level landing. A second set of cases (S-1 to S-4) was found later by reading the plan and the specification, with no simulation, and was then checked against the first circuit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 28

   * - id
     - severity
     - failing case
     - fix
     - covered by, state
   * - DR-1
     - serious
     - The servo sensed vfb, so the amplifier offset times its gain reached vout and about 30 % of dies idled with the comparator high.
     - The servo senses vout through a skewed replica of the comparator and trims the mirror at vfb, so the amplifier offset sits inside the loop.
     - offset bench over 30 seeds at tt (row offset and the project row offset_minimum). Start-up and a -48 dBm burst over 10 seeds are not built yet and are listed in signoff/pending.
   * - DR-2
     - serious
     - A tail current set by an inverter trip follows the crossover law and moves about 10x over corners.
     - A self-biased reference with a res_high_po resistor sets the tail. The servo only trims, at most 30 % of one side.
     - idle bench prints the tail current at every corner. noise row at every corner. startup row covers the reference start-up.
   * - DR-3
     - serious
     - sf is fast NMOS with slow PMOS in the kit's model files, so the shifter's contention corner was never simulated.
     - Five corners, with fs_cold at 1.98 V logic.
     - burst rows at fs_cold and sf_cold.
   * - DR-4
     - serious
     - The native diodes' zero-bias resistance moves about 40x over corners, so a match tuned at tt loses OCVS at ff_hot.
     - Match tuned once at ff_hot for the best worst-corner OCVS.
     - ocvs row at every corner. The tuning is recorded in doc/match.rst.
   * - DR-5
     - serious
     - res_xhigh_po and MIM spread the RC about 2x, wider than the decision window.
     - res_high_po in the RC, window 17 to 35 us.
     - burst prints decision_min_us and decision_max_us at every corner.
   * - DR-6
     - serious
     - Pulse stretch from the detector fall and amplifier recovery ate the 10 us gap.
     - Budgets on fall, recovery and comparator pulse widths.
     - burst prints one_width_min_us and zero_width_max_us at every corner. The -20 dBm burst is not built yet and is listed.
   * - DR-7
     - serious
     - Noise crossing a threshold under 1 mV makes stray clock edges that a noiseless transient never shows.
     - Threshold of at least 1.1 mV in every seed. The model counts false pulses.
     - project row offset_minimum. The model and its false-pulse test are not built yet and are listed.
   * - DR-8
     - moderate
     - An inverting data path turned 1101 into 0010.
     - rx_data is high for a one and both shifter channels are non-inverting.
     - burst symbols_ok (the pattern holds both values).
   * - DR-9
     - moderate
     - With the resistor in both legs the RC reset was slower than the gap, so 1101 read as 1111.
     - Resistor in the charging leg only and a separate reset switch.
     - burst (a one is followed by a zero in the pattern), decision and hold figures.
   * - DR-10
     - moderate
     - The 433.92 MHz burst costs tens of minutes a run.
     - Burst starts from a settled operating point and saves only measured nodes, faults aim at short benches, every bench sets its minutes.
     - CPU time of each bench and the CI wall time are reported in the README.
   * - DR-11
     - moderate
     - rst_n keyed to the receiver rail alone lets the correlator start unreset.
     - rst_n held 15 ms after the later of the two rails.
     - logic bench reset test, with the correlator. Not built yet and listed.
   * - DR-12
     - serious
     - The tail and pair run out of headroom at the slow corners, since the pfet_01v8_lvt threshold rises at sf and at 0 C.
     - Headroom budget of 4 Vt for tail and pair at tt, ss_cold and sf_cold, a low vout, well bias allowed.
     - idle bench prints tail_vsd_mv, pair_vsd_out_mv and pair_vsd_fb_mv at every corner. burst and noise at sf_cold. Held at tt (tail 205 mV, pair 130 mV), missed at sf_cold (tail 37 mV) and ss_cold (tail 67 mV), listed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - run that shows it
     - state
   * - S-1
     - With the inputs at 0 V the pair's source node sits one Vsg up, which is low at the fast-PMOS corners, while the NMOS mirror holds vfb one Vgs up, which is high at the slow-NMOS corners. At fs_cold and ff_hot the pair runs out of drain headroom and the 5-transistor amplifier cannot place vout at the replica's trip.
     - Operating point of amplifier and bias at each corner (the idle bench prints tail_vsd_mv, pair_vsd_out_mv and pair_vsd_fb_mv). At fs_cold the pair has 18 mV of drain headroom on the vout side and 16 mV on the vfb side, the charge pump sits at its lower rail and vout stays at its untrimmed level (schematic, full signoff run).
     - Held. Still open and listed in signoff/pending. A folded pair or an adaptive well bias is the candidate fix. The idle bench prints the headroom at all five corners, fs_cold and ff_hot included.
   * - S-2
     - The data buffer's inverter trip moves with the NMOS to PMOS skew, and with low passives at sf_cold or high passives at fs_cold the decision time leaves the 17 to 35 us window.
     - burst prints decision_min_us and decision_max_us at the five corners with nominal passives. The crossing of skewed transistors with shifted passives has not been run.
     - Still open and listed. A decision against a fixed fraction of vdd is the candidate fix.
   * - S-3
     - The native diodes' resistance spread does not allow OCVS at ff_hot, a 3 us output fall at the cold corners and the noise limit together.
     - ocvs at the five corners, a scratch transient of the detector fall after a -45 dBm pulse (81 us at ss_cold, over 100 us at fs_cold, doc/failure-detector-fall.rst), and the noise bench (210 uV at tt, 539 uV at fs_cold).
     - Held. Still open and listed. The diode spread at L 0.9 um is about 250x, wider than the 40x assumed.
   * - S-4
     - The asymmetric servo rectifies noise, so vout settles below the replica's trip and the threshold falls, which neither a noiseless transient nor a model of missed pulses sees.
     - None yet. The first circuit's strong side is about 4 nA and its weak side about 12 pA at tt, a ratio near 300.
     - Not built yet (the model). The cap on the ratio is still open. Both are listed.

Changes after review
--------------------

The decoder gained a vbias input so that the comparator's current limit comes from the reference, as the replica's does (doc/failure-comparator-limiter.rst). This change has not had an independent review, and it is listed as open.
