Recorded runs
=============

Runs that are too long for CI are make targets. Each writes the output of its `signoff sim` command under doc/runs/, failures too, with the command on its first line and the command's exit status on its last, and the target fails at the end when any of its runs failed. The records are generated files and are committed as written.

===============  =======================  ==================================================================================
target           record                   runs
===============  =======================  ==================================================================================
seeds            seeds-startup.txt        start-up over 10 mismatch seeds at tt
seeds            seeds-burst.txt          the -48 dBm burst over 10 mismatch seeds at tt
strong           strong-burst.txt         the -20 dBm burst at tt and at sf_cold, whose detector falls slowest
recovery         recovery.txt             the recovery rows after a -20 and a -30 dBm pulse at the five corners
recovery_burst   recovery-burst.txt       a -45 dBm 0110 burst 2 ms after a -20 dBm 0110 burst began, at tt (not run yet)
crossings        crossings-detector.txt   the detector's zero-bias resistance bench at the crossings
crossings        crossings-amplifier.txt  the amplifier bench at the crossings
crossings        crossings-servo.txt      the servo bench at the crossings
crossings        crossings-decoder.txt    the decoder bench at the crossings
crossings        crossings-startup.txt    the start-up bench at typical, slow and fast process with 0.55 and 0.65 V and 0 and 70 C (also make crossings_startup)
currents         currents.txt             the servo's pump currents and the gate bias elements' current at the five corners
model_plots      model.txt                the model bench at the five corners, and the datasheet's model plots from its runs
===============  =======================  ==================================================================================

The crossings are the corners of runs/lahra_crossings.toml, which adds ten corners to the five of the specification: ff at 0.55 V and 70 C, ss at 0.65 V and 0 C, ss and ff with the opposite resistor and capacitor corner, sf and fs with the high and with the low resistor and capacitor corner, and sf and fs at 0.55 V and 70 C. The start-up crossings are not corners of that file: the record runs the five corners' tt, ss_cold (high resistor and capacitor) and ff_hot (low resistor and capacitor) with the supply set to 0.55 and 0.65 V and the temperature to 0 and 70 C, twelve runs. Every record comes from the extracted detector, amplifier and feedback bias, with the decoder and level shifters as schematics. A mismatch record gives each figure's range and sigma over its seeds. The crossings, start-up seed, model and recovery records were run on the present circuit, with the trim cap M17 at W 24, the start-up timer and the narrower detector element replica of doc/failure-startup-overshoot.rst; the currents record on the circuit of commit ada1819, whose amplifier and feedback bias are those of the present circuit. The start-up seed record also runs the project row startup_tt_hot, at tt, 0.65 V and 70 C without mismatch (4.47 ms). Every record exits 0 but the recovery record, whose rows are listed misses (exit 1).

The currents bench (benches/currents.sp, configured in runs/lahra_currents.toml) takes seconds a corner. It closes the receiver's bias loop with the inputs at rest, reads the gate bias elements' current on a copy of one element held at the control line's and vcm's voltages, then holds C_B of a second feedback bias at the closed loop's level and reads the charge pump's current into it with the replica input 50 mV below and 50 mV above the closed loop's vout: the weak side below, the strong side above. Its record at the five corners (extracted amplifier and feedback bias, decoder schematic) gives the strong side as 3.77 nA at tt, 1.10 at ss_cold, 5.86 at ff_hot, 0.54 at sf_cold and 4.33 at fs_cold, the weak side as 12.6, 4.2, 55.7, 6.7 and 19.6 pA, and the gate bias elements' current as 5.3 pA, 0.11 pA, 13.1 pA, 17 fA and 6.5 pA.

Start-up over the ten mismatch seeds settles in 2.88 to 3.93 ms (sigma 0.33 ms), against 3.18 ms without mismatch, and the detector gates end within 0.013 mV of vg. The servo crossings give phase margins of 79.1 to 92.4 degrees, and the weak-direction slew is -0.44 mV/ms at fs with 0.55 V and 70 C.

The -20 dBm burst was run on commit b7c746d, with the present burst bench (truncation control with step pacers in the pulses, doc/failure-burst-run-time.rst), through runs/lahra_long.toml, which doubles every time-out outside CI. It decodes all four symbols with no stray clock edge at tt and at sf_cold. The detector's peak differential output is 1236 mV at tt and 1341 mV at sf_cold, the data decision falls 23.31 to 23.91 us after a pulse starts at tt and 25.50 to 26.36 us at sf_cold, the widest zero pulse is 10.83 and 10.36 us, and the shortest hold is 8.87 and 10.29 us. The two runs took 109 and 110 minutes of wall time. They ran at low priority beside a CI run, which held all eight cores for their first part, so these times are not CPU times.

The recovery record was made by `make recovery RECORD_JOBS=6` on the present circuit (trim cap M17 at W 24, start-up timer, narrower detector element replica), six runs at once on the eight cores beside one burst run (doc/runs/recovery.txt; 30 minutes of wall time and 125 CPU-minutes for the ten runs, `time` of make). It runs the recovery bench (benches/recovery.sp) at -20 and -30 dBm through runs/lahra_long.toml, and its exit status is 1 because rows are missed. After a -20 dBm pulse the comparator does not switch within the 20 mV ramp at any of the three reads at any corner, and C_B rises by 355 mV at tt, 153 at ss_cold, 558 at ff_hot, 215 at sf_cold and 101 at fs_cold. After a -30 dBm pulse the reads at 2, 10 and 20 ms are 3.23, 2.94 and 2.72 mV at tt (C_B 26.8 mV above its settled level at its peak), 5.54, 5.53 and 5.53 at ss_cold, 4.79, 4.80 and 4.81 at sf_cold and 6.21, 3.02 and 0.77 at fs_cold, and at ff_hot the comparator is already high at all three. The low rows are met in the -20 dBm runs because a read that never switches lies above the ramp's 20 mV; recovery_medium_low is missed at fs_cold (0.77 mV).

The -48 dBm seeds were run on commit b90e643, whose circuit, layout and burst bench are those of the CI run of commit b7c746d (truncation control with step pacers in the pulses), through runs/lahra_long.toml, with `make seeds_burst RECORD_JOBS=11` so that the run without mismatch and the ten samples ran at once on the eight cores. Every one of the eleven runs decodes all four symbols with no stray clock edge, and `signoff sim` exits 0. Over the ten samples, with the run without mismatch in its own column, from doc/runs/seeds-burst.txt:

==========================================  ================  =====  ==============
figure                                      range             sigma  no mismatch
==========================================  ================  =====  ==============
detector peak differential output, mV       7.67 to 14.67     2.02   12.56
earliest data decision after a pulse, us    23.26 to 23.97    0.23   23.63
latest data decision after a pulse, us      23.49 to 24.07    0.18   23.78
narrowest one at the comparator, us         39.61 to 42.97    1.09   42.39
widest zero at the comparator, us           9.59 to 13.06     1.11   12.43
shortest setup, us                          9.62 to 13.26     1.16   12.51
shortest hold, us                           6.68 to 10.18     1.12   7.29
detector bias line vg at time 0, mV         276.3 to 288.6    4.2    282.7
==========================================  ================  =====  ==============

All decisions fall inside the 17 to 35 us window, the earliest 6.3 us inside its start and the latest 10.9 us inside its end. The lowest detector peak, 7.67 mV in sample 9, still decodes four symbols; the shortest hold, 6.68 us, is in sample 2. The shifter figures, which no row judges, read 0.085 to 0.253 ns for the widest shifter edge and 21.2 to 24.4 ns for the longest shifter delay. Samples 1 and 5, the two that also finished in the earlier record on commit a3936cc with the fixed 0.12 ns step, read 10.68 and 9.74 mV, decisions 23.96 to 24.07 and 23.97 to 24.05 us, and holds 9.52 and 10.18 us, against 10.65 and 9.64 mV, 23.97 to 24.06 us for both, and 9.45 and 10.15 us there. The eleven runs took 112 to 117 minutes of wall time with eleven at once on eight cores; ps read 78 to 82 minutes of CPU time a run some 0.5 to 6 minutes before each finished, and ngspice does not log its own CPU time in this bench.

On the layout before the vr rerouting (commit 1bca92f) samples 1 to 9 of the same record had each decoded four symbols with no stray edge, decisions 23.39 to 24.11 us, shortest hold 6.41 us, in 88 to 92 minutes each.

The model record was run with `make model_plots RECORD_JOBS=2`, two corners at once. Its figures are those of the datasheet's model tables: sensitivity -52.60, -50.11, -50.31, -53.54 and -50.34 dBm at tt, ss_cold, ff_hot, sf_cold and fs_cold, and peak errors of 2.23, 4.34, 10.38, 2.03 and 5.97 % (18.5 minutes of wall time and 62 CPU-minutes, `time` of make).
