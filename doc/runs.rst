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
currents         currents.txt             the servo's pump currents and the gate bias elements' current at the five corners
model_plots      model.txt                the model bench at the five corners, and the datasheet's model plots from its runs
===============  =======================  ==================================================================================

The crossings are the corners of runs/lahra_crossings.toml, which adds ten corners to the five of the specification: ff at 0.55 V and 70 C, ss at 0.65 V and 0 C, ss and ff with the opposite resistor and capacitor corner, sf and fs with the high and with the low resistor and capacitor corner, and sf and fs at 0.55 V and 70 C. Every record comes from the extracted detector, amplifier and feedback bias, with the decoder and level shifters as schematics. A mismatch record gives each figure's range and sigma over its seeds. The crossings, currents and start-up seed records were run on commit a3936cc, whose circuit and layout are those of the CI run of commit 98a2d47.

The currents bench (benches/currents.sp, configured in runs/lahra_currents.toml) takes seconds a corner. It closes the receiver's bias loop with the inputs at rest, reads the gate bias elements' current on a copy of one element held at the control line's and vcm's voltages, then holds C_B of a second feedback bias at the closed loop's level and reads the charge pump's current into it with the replica input 50 mV below and 50 mV above the closed loop's vout: the weak side below, the strong side above. Its record at the five corners (extracted amplifier and feedback bias, decoder schematic) gives the strong side as 3.77 nA at tt, 1.10 at ss_cold, 5.86 at ff_hot, 0.54 at sf_cold and 4.31 at fs_cold, the weak side as 12.6, 4.2, 56.0, 6.8 and 19.7 pA, and the gate bias elements' current as 5.3 pA, 0.11 pA, 13.1 pA, 17 fA and 6.5 pA.

Start-up over the ten mismatch seeds settles in 6.40, 12.00, 4.01, 4.69, 8.29, 7.11, 5.03, 5.56, 5.35 and 9.65 ms (samples 1 to 10), against 8.22 ms without mismatch, so sample 2 misses the startup row's 10 ms and sample 10 meets it by 0.35 ms. A copy of sample 2's deck, run with the waveforms written, shows why: the strong side stops near 3 ms with vout 7 mV below the level it settles to, and vout climbs back on the weak side alone at 0.45 mV/ms, which is still 0.3 mV/ms at 20 ms. This is the overshoot of doc/failure-startup-overshoot.rst, made larger by the replica's mismatch.

The -20 dBm burst was run on commit b7c746d, with the present burst bench (truncation control with step pacers in the pulses, doc/failure-burst-run-time.rst), through runs/lahra_long.toml, which doubles every time-out outside CI. It decodes all four symbols with no stray clock edge at tt and at sf_cold. The detector's peak differential output is 1236 mV at tt and 1341 mV at sf_cold, the data decision falls 23.31 to 23.91 us after a pulse starts at tt and 25.50 to 26.36 us at sf_cold, the widest zero pulse is 10.83 and 10.36 us, and the shortest hold is 8.87 and 10.29 us. The two runs took 109 and 110 minutes of wall time. They ran at low priority beside a CI run, which held all eight cores for their first part, so these times are not CPU times.

The recovery record was made by `make recovery RECORD_JOBS=10` on the circuit of commit 5aaef20, with the ten runs at once on the eight cores (doc/runs/recovery.txt). It runs the recovery bench (benches/recovery.sp) at -20 and -30 dBm through runs/lahra_long.toml, and its exit status is 1 because rows are missed. After a -20 dBm pulse the comparator does not switch within the 20 mV ramp at any of the three reads at any corner, and C_B rises by 354 mV at tt, 146 at ss_cold, 557 at ff_hot, 215 at sf_cold and 99 at fs_cold. After a -30 dBm pulse the reads at 2, 10 and 20 ms are 5.18, 4.30 and 3.36 mV at tt, 5.57, 5.50 and 5.48 at ss_cold, 4.83, 4.72 and 4.72 at sf_cold and 16.00, 12.01 and 8.52 at fs_cold, and at ff_hot 5.26 mV at 2 ms with the comparator already high at 10 and 20 ms. The low rows are met in the -20 dBm runs because a read that never switches lies above the ramp's 20 mV.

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

The model record was run on commit 8bd3bad with `make model_plots RECORD_JOBS=5`, all five corners at once. Its figures are those of the datasheet's model tables: sensitivity -52.57, -50.16, -49.37, -53.56 and -50.26 dBm at tt, ss_cold, ff_hot, sf_cold and fs_cold, and peak errors of 2.0, 4.6, 7.7, 2.3 and 6.0 %. Each corner took 591 to 626 CPU seconds, as the bench prints for each of its runs.
