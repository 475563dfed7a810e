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
     - offset bench over 30 seeds at every corner (row offset, listed at fs_cold) and at tt (project row offset_minimum). Start-up over 10 seeds and the -48 dBm burst over mismatch seeds at tt are make targets recorded under doc/runs/ (doc/runs.rst), the burst on commit b90e643. Start-up settles in 2.88 to 3.94 ms over the ten samples. The burst decodes four symbols with no stray clock edge in all ten samples, with detector peaks of 7.67 to 14.67 mV and decisions of 23.26 to 24.07 us after a pulse starts.
   * - DR-2
     - serious
     - A tail current set by an inverter trip follows the crossover law and moves about 10x over corners.
     - A self-biased reference with a res_high_po resistor sets the tail. The servo only trims, at most about 54 % of one side (M17 at 3 units).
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
     - project row offset_minimum. The model counts false pulses in gaps at Rice's rate, and its unit test (tests/test_model.py) checks the rate against a known answer. At the rest thresholds of the model bench (2.85 mV at ff_hot to 6.04 mV at fs_cold, doc/runs/model.txt) false pulses add nothing measurable to the bit error rate.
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
     - CPU time of each bench and the CI wall time are reported in the README, from the .ci/run of commit 8050dee: 87.9 to 95.8 minutes a burst run with six at once and 5893 s for the whole run. The burst sends 0110 and leaves the step to the truncation control with pacers in the pulses (doc/failure-burst-run-time.rst). CI misses its 30-minute aim, which is listed (ci_time in signoff/pending).
   * - DR-11
     - moderate
     - rst_n keyed to the receiver rail alone lets the correlator start unreset.
     - rst_n held 15 ms after the later of the two rails.
     - logic bench reset test (tb/correlator_tb.sv): rst_n held low from time 0 through the rails' ramps and stray clock edges, failing on any unknown output; 0 failures (signoff sim on commit 8290ded). The datasheet states the host's reset.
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
     - The model lowers the settled threshold by the noise quantile of the pump ratio: 3.69 to 3.42 mV at tt and 3.10 to 2.85 mV at ff_hot (doc/runs/model.txt), which leaves false pulses negligible, so no cap on the ratio is needed.

Review of the first circuit
---------------------------

The first transistor-level receiver was read together with its full run at the five corners, and its candidate repairs were probed with single-device DC and AC sweeps of the kit's models. These cases led to the revised plan in doc/architecture.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R-1
     - serious
     - A diode-connected native (W 0.42, L 0.9) has a zero-bias resistance of 183 kOhm at ff_hot, 257 k at sf_cold, 1.0 M at tt, 14 M at ss_cold and 44 M at fs_cold. OCVS at ff_hot needs about 190 k, and the burst at the cold corners needs a few us of output time constant.
     - Each native's gate is coupled to its anode and biased from a line, and the chains sit on a reference line vdet driven by a native follower, so R0 is set by a reference current.
     - ocvs and burst at every corner, the -20 dBm burst (make target), and the start-up bench with the gates' settling.
   * - R-2
     - serious
     - With the inputs at 0 V the pair's source sits one Vsg up and vfb one Vgs up, which leaves no room at fs_cold and a 37 mV tail at sf_cold.
     - The amplifier's inputs are AC-coupled and biased on vcm, which a replica of one amplifier half places about 120 mV below vdd at the tail.
     - idle prints tail and pair vsd at every corner; servo_stability and startup at every corner.
   * - R-3
     - serious
     - The reset switch's current spreads 25 to 42 times over the corners against 15 allowed, and an inverter's trip spreads the decision time 3.9 times against a 2.06 window.
     - Decision against a mid-supply level by a differential stage, a latch that closes at the pulse end, a reset sized for the cold corners.
     - burst decision, setup and hold figures at every corner; the decoder bench at the crossings.
   * - R-4
     - serious
     - Of 210 uV at tt, about 174 uV is the amplifier's and 124 uV the detector's.
     - Tail raised to 130 nA, detector output capacitance set for its kT/C share.
     - noise at every corner, idle_power at tt.
   * - R-5
     - moderate
     - A strong-to-weak ratio near 330 settles vout about 2.75 noise sigma below the replica's trip.
     - Carried in the model's threshold budget; the ratio stays.
     - model bench at every corner (rest_threshold_mv, doc/runs/model.txt): ratios of 298, 259, 105, 80 and 219 lower the threshold by 2.25 (sf_cold) to 2.71 (tt) sigma of the shaped noise, 0.22 to 0.31 mV.

Review of the revised plan
--------------------------

One reviewer, given only the specification and doc/architecture.rst, worked cases through the plan with small ngspice probes of the kit's devices at the five corners. The plan was changed as its section "Changes after review" says. The decoder's vbias input, added after the first review, was part of the reviewed port table and drew no finding.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - A-1
     - serious
     - An off start switch holds no node. Its drain junction leaks more than its channel conducts, so at the operating point (gmin 1e-15) the detector's gates sit 23 mV (ff_hot) to 269 mV (fs_cold) below vg, which makes R0 8 M at tt and 1.09 G at fs_cold, and the amplifier's inputs sit up to 293 mV below vcm (pair vsd 8 mV at fs_cold).
     - Symmetric bias elements (back-to-back PMOS in a well on the line) with a reference-set current of a few pA; larger coupling capacitors.
     - idle and burst start from the operating point with gmin 1e-15, so a held node's real level is in every row; the start-up bench shows it settling.
   * - A-2
     - serious
     - A strong carrier drives a coupled gate below 0 V, the switch conducts one way only, and the gate's DC rises by 121 mV at ff_hot after a 10 us pulse with 0.5 V on the anode, still 75 mV up after 10 ms.
     - The symmetric element conducts alike in both directions, so it does not rectify the carrier.
     - -20 dBm burst at tt and at the slowest-detector corner (make target, results in doc/).
   * - A-3
     - serious
     - A minimum lvt switch with 0.15 to 0.24 V of drive settles an amplifier input in 1.5 s and a detector gate in 24 ms at fs_cold, far beyond the start window.
     - Complementary start switches sized for fs_cold, and the start window set from the slowest settling.
     - startup at every corner.
   * - A-4
     - serious
     - Each output reaches vdet through six diodes, so the time constant is about 2 x 6 R0 C_out. With the plan's R0 the fall from a -45 dBm peak to 3 mV takes 8.7 us at tt and 10.5 us at ff_hot, against 3 us.
     - R0 of 150 to 300 kOhm and at most 0.5 pF on each output (smaller pair and coupling capacitor); OCVS rechecked after the match is retuned.
     - burst pulse widths at every corner; ocvs at every corner; the detector's fall bench.
   * - A-5
     - moderate
     - R0 = Vt / I_sat underestimates R0 by 2.0 to 2.3 times (626 kOhm at tt where 277 k was planned).
     - Sizing from the simulated conductance at zero drain-source voltage.
     - The detector's R0 bench at every corner.
   * - A-6
     - serious
     - A pfet_01v8_lvt or nfet_01v8_lvt comparison stage has no headroom at a 275 mV decision level at 0.55 V (its input would need 42 mV or 448 mV).
     - A native input pair with an NMOS sink, or a decision level near the rail that suits the pair.
     - burst decision times at every corner; the decoder bench at the crossings.
   * - A-7
     - moderate
     - A reset that only brings the RC below the decision level leaves up to 0.45 of vdd, after which a 20 % pulse decodes as a one in 2 to 3 us.
     - Reset to within 50 mV of vss inside the gap left by the detector fall.
     - burst symbols_ok (a one is followed by a zero); the decoder bench prints the residual.
   * - A-8
     - moderate
     - At sf_cold (vcm 18 mV) an amplifier input goes below 0 V in a strong burst and its switch clamps it, leaving 44.6 mV of differential offset 100 ms after a burst with 0.3 V on each output.
     - The symmetric element and a vcm floor of about 100 mV.
     - -20 dBm burst (make target).
   * - A-9
     - moderate
     - A 101-device receiver probe takes 25 CPU-min per corner for 235 us at a 100 ps step limit, so five corners alone cost 105 to 125 CPU-min.
     - Step limit about 0.1 ns, a short lead-in, one corner a job, nodes saved sparingly.
     - CPU time of each bench and the CI wall time in the README.
   * - A-10
     - minor
     - A tail replica 100 mV below vdd gives 3.4 Vt at 70 C, and at sf_cold the sink under vcm cannot hold 18 mV (vcm settles at 40 mV with the tail at 86 mV).
     - Replica offset about 120 mV and forward well bias of the pair where vcm would fall under 100 mV.
     - idle prints tail and pair vsd at every corner.
   * - A-11
     - minor
     - Two stacked pfet_01v8 in one well on vdd make 0.60 to 0.73 of vdd, not 0.5, and carry 1 fA to 0.45 pA at W 0.42, L 20.
     - Separate wells, sized for pA.
     - burst decision times at every corner; the decoder bench at the crossings.

The reviewer also listed faults it suspected but could not show: idle power at tt (the replicas' scale was unstated), the start timer's spread, offsets from the holding elements' mismatch, the detector's kT/C share of the noise, kickback on the mid-supply node, the comparator's headroom at fs_cold, and the 10 ms start-up with a long start window. Each is covered by the row named beside it above (idle_power, startup, offset, noise, burst).

Review of the blocks as built
-----------------------------

After the blocks were built, a second reviewer, given only the specification and doc/architecture.rst with its section "As built", worked cases through the circuits with small ngspice probes of the kit's devices. It had no schematic, so where a result rests on a size the plan does not give, the finding says so and the covering run settles it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 24 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B-1
     - moderate
     - Taking the RC as xhigh_po pieces and 30 by 25 um units, the decision would come at 13.1 us at ff_hot with low R and C, close to a zero pulse stretched by the detector's fall.
     - None needed. The RC is 32 pieces of res_high_po with four and two capacitor units in the ratio, and the decoder bench puts the decision at 17.61 us (fs_cold with low R and C) to 33.75 us (sf_cold with high R and C) over the ten crossings, on the extracted feedback bias (make crossings, run of commit a3936cc). The lower end is 0.61 us inside the 17 to 35 us window and the upper end 1.25 us.
     - decoder bench at the crossings (doc/runs/crossings-decoder.txt); burst one and zero widths at every corner.
   * - B-2
     - moderate
     - The xhigh_po resistor's body ignores the model card's temperature coefficient in ngspice, so benches at 0 and 70 C would be off by up to 10 %.
     - None needed. The design uses res_high_po, whose model applies its coefficient (a 500 um piece reads 492, 498 and 510 kOhm at 0, 27 and 70 C in a single-device probe at tt).
     - every bench at 0 C and 70 C corners.
   * - B-3
     - moderate
     - A replica at a current-density ratio of 18 gives the tail 2.7 to 3.8 Vt in the reviewer's model of the replica.
     - None taken on this estimate. The amplifier bench prints the tail's vsd at every corner, and the figures there are the ones that count.
     - amplifier bench (tail vsd) at every corner and crossing.
   * - B-4
     - moderate
     - A pulse that starts while the auto-zero switch is still closed would let the stage absorb the plate step, so a zero decodes as a one.
     - Already in the circuit. The auto-zero switch opens first at the pulse start, and the plate driver falls one stage after it, so the order is fixed by logic, not by a delay. A gap cut to 7 us has not been run.
     - decoder bench and burst symbols_ok at every corner and crossing.
   * - B-5
     - moderate
     - With 0.6 nA of strong current at sf_cold, C_B could travel only 172 to 409 mV in 10 ms if it started from vss.
     - None needed where the start-up bench settles. It ramps the supply with C_B at 0 V and measures the settling at every corner.
     - startup at every corner.
   * - B-6
     - minor
     - A leakage copy at twice the strong switch's width overcompensates, so C_B drifts the other way at about 0.3 mV/ms at ff_hot.
     - Open. The servo bench's weak-direction slew is 1.07 mV/ms at ff with 0.55 V and 70 C (the right direction), but -0.43 mV/ms at fs with 0.55 V and 70 C, where the pump's leakage outruns its weak side (extracted feedback bias). It is listed under crossings in signoff/pending.
     - servo bench at the crossings (doc/runs/crossings-servo.txt).
   * - B-7
     - minor
     - A minimum inverter trips at 0.48 to 0.54 V at fs_cold, leaving its PMOS 14 to 70 mV.
     - None needed. The stage's devices are sized and biased from the reference, and the decision holds at fs_cold and its crossings.
     - decoder bench at every corner and crossing.

The reviewer found no fault in the detector's follower stack (R0 192 to 218 kOhm at a fixed 0.8 nA at every corner), the detector's bias elements (gate offset at most 0.3 mV from junction leakage at 70 C, under 1 mV of gate shift after a -20 dBm pulse), the pair's well on vcm, the amplifier's input coupling, the auto-zero node's kT/C and injection, and the auto-zeroed stage's idle current. It did not check the decoder at power-up, a 2 us pulse, or the benches' CPU time.

Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 28

   * - id
     - severity
     - failing case
     - fix
     - covered by, state
   * - L-1
     - serious
     - A -20 dBm pulse pushed the pair's gates past conducting devices, the servo wound C_B to the rail: deaf over 20 ms.
     - Open: an input clamp met the rows but slowed the sf_cold burst.
     - recovery rows, listed misses.
   * - L-2
     - serious
     - Offset spread reached 12.76, 10.22 and 13.99 mV at ss_cold, sf_cold, fs_cold: the trim cap ran out, the replica's nmos is small, fs_cold has little gain.
     - Trim cap M17 doubled. fs_cold still misses (14.38 mV); fixes that met it slowed the sf_cold release.
     - offset, listed at fs_cold.
   * - L-3
     - serious
     - Start-up took 11.19 ms at tt, 0.65 V, 70 C: strong-side overshoot, then the weak side alone.
     - Weak side's boost held after start by a second timer; a narrower element replica holds detector gates near vg at 70 C.
     - startup_tt_hot, make crossings_startup.

Changes after review
--------------------

The decoder gained a vbias input so that the comparator's current limit comes from the reference, as the replica's does (doc/failure-comparator-limiter.rst). The revised plan's review covered it, with no finding.
