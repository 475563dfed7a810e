Deafness after a strong pulse
=============================

A carrier pulse at -20 dBm leaves the receiver unable to detect a -45 dBm burst for longer than 20 ms, with rx_clk held low, and a pulse at -30 dBm does the same at ff_hot. The burst benches start from the settled operating point and the start-up benches from a discharged C_B, so no bench ran a weak burst after a strong one. The fault is not mended yet, and the recovery rows stand in signoff/pending.

What the runs show
------------------

The recovery bench (benches/recovery.sp) runs the whole receiver on the extracted core through one 10 us carrier pulse (a zero symbol) and then reads the comparator's trip at the amplifier input with a differential ramp in series between the detector and the amplifier, 2, 10 and 20 ms after the pulse began. A comparator held high, or one that does not switch within the ramp, reads as the ramp's full scale. On the present circuit, with an earlier ramp of 40 mV in 0.5 ms (`signoff sim signoff/lahra.toml recovery` at the five corners), every corner read full scale at -20 dBm at all three times. At -30 dBm ff_hot read full scale at 10 and 20 ms and fs_cold 15.9 mV at 2 ms, while tt, ss_cold and sf_cold read 4.5 to 5.4 mV, so a single 10 us pulse at -30 dBm is milder than the 0110 bursts that first showed the fault.

A copy of the tt run with the waveforms written shows the mechanism. During the -20 dBm pulse op rises to 830 mV and on falls to -345 mV, and the coupling capacitors carry those swings to the pair's gates: gp reaches 790 mV, forward-biasing the junctions of the devices in the vcm well and pulling vcm itself from 273 to 690 mV, and gn reaches -257 mV, where the start switch's drain junction and channel conduct. After the pulse gp sits 92 mV and gn 8 mV off their levels, so vout stays near 508 mV against 260 mV at rest. The servo's strong side then lifts C_B at about 75 mV/ms toward the rail, and once the gates come back on the bias elements' few pA, vout is pulled below the comparator's trip and only the weak side, at about 0.26 mV/ms, can bring C_B down again.

Cause
-----

Charge leaves the coupling capacitors whenever a gate is driven past a junction or a device that conducts, and the gate bias elements return it only at a few pA. The servo integrates the resulting offset at its strong rate and unwinds it at its weak rate, so a few mV of lasting gate offset become tens of ms of deafness. At ff_hot the bias elements' control line sits 4.5 mV under vcm, so the elements run in their linear region and the coupling's time constant, read from the gate offset's decay, is about 2 ms. There a residual gate offset of a few mV decays faster than the weak side can follow, and the comparator sticks high even after a -30 dBm pulse.

Attempts
--------

Each attempt ran the recovery bench at -20 and -30 dBm at the five corners on its own extraction, unless it says a copy. Thresholds are in mV at the amplifier input.

======  ===============================================================  ===============================================
number  change                                                           result
======  ===============================================================  ===============================================
1       two diode-connected nfet_01v8_lvt (W 4, L 0.5) across inp and    one read at 2 ms with a ramp of 80 mV in 1 ms,
        inn, one each way                                                at -20 dBm: 3.35, 5.30, 1.38, 4.68 and 6.41 at
                                                                         tt, ss_cold, ff_hot, sf_cold and fs_cold; at
                                                                         ff_hot C_B rose 158 mV and the gates were
                                                                         2.6 mV apart
2       clamp W 16 (two fingers), start switches W 0.42, L 4             reads (40 mV in 0.5 ms) of 3.5 to 6.3 at every
                                                                         corner but ff_hot, which sticks high at 10 and
                                                                         20 ms; a waveform copy shows each 0.5 ms ramp
                                                                         of the bench itself leaving a 3.8 mV gate
                                                                         offset there
3       as 2, with the bias elements and their replica at L 16; the      every read within 0.2 of the corner's settled
        bench's ramp cut to 20 mV in 0.2 ms, the offset bench's slope    threshold at both levels (largest 6.58 at
                                                                         fs_cold, smallest 2.95 at ff_hot), C_B rising
                                                                         at most 5 mV; but the -45 dBm burst fails at
                                                                         sf_cold and the model bench stops at ss_cold
======  ===============================================================  ===============================================

Attempt 2 on copies of the ff_hot run (300 us after the pulse) separated the leaks: the wider clamp took the gate offset from 11.7 to 7.3 mV, long pfet start switches took it to 3.1 mV, and removing those switches altogether gave the same 3.0 mV, while long nfet start switches changed nothing at ff_hot or fs_cold. With the control line near vcm the elements of L 4 run in their linear region at ff_hot, and the gate offset decays with about 2 ms there against about 11 ms with L 16.

Attempt 3 was drawn (DRC and LVS clean, lahra_bbamp 280.7 by 141.0 um) and run through `.ci/run` in a fresh clone of commit ab7f68d, which was stopped in its faults check once the spec check's results below were read. Its recovery rows were met at every corner, and noise (139.8 to 173.4 uV), start-up (4.41 to 8.10 ms), servo phase margin, idle power and OCVS at tt and fs_cold (0.819 and 0.880 mV/nW) held. Two rows met on the present circuit broke:

- the -45 dBm burst at sf_cold decoded 1 of 4 symbols with one stray clock edge: the narrowest one at the comparator lasted 45.76 us (45.2 before), the first one's rx_clk edge came at 70.47 us, 0.47 us past its symbol window, and the edges of the later ones also fell past their windows;
- the model bench stopped at ss_cold, because the detector's -58 dBm step did not settle to its 2 % limit (0.8532 then 0.8791 mV), so sensitivity was not measured.

Both point to the added load. The clamp puts an estimated 30 fF on each detector output, which slows the detector's fall where it is already slowest, and the longer elements load the pair's gates, which cut the amplifier bench's bandwidth at tt from 85 to 79 kHz and lengthened the comparator's release at sf_cold from 6.95 to 7.27 us.

The amplifier was returned to the circuit of commit 5aaef20. A fix must clamp with far less capacitance on the detector outputs (for example narrower devices behind a small series resistor), keep the elements' time constant long at ff_hot without loading the gates (a narrower element, or a control line that can rise above vcm), and leave the sf_cold burst its margin.

State
-----

`make recovery` on the present circuit, with the trim cap M17 at W 24 and the narrower detector element replica of doc/failure-startup-overshoot.rst (doc/runs/recovery.txt, extracted core), reads full scale, over 20 mV, at every corner 2, 10 and 20 ms after a -20 dBm pulse, with C_B 101 to 558 mV above its settled level, so the receiver is deaf for longer than 20 ms, the last read, and C_B, wound toward the rail, comes back only on the servo's weak side. After a -30 dBm pulse the reads at 2, 10 and 20 ms are 3.23, 2.94 and 2.72 mV at tt, falling, with C_B 26.8 mV above its settled level at its peak; 5.54, 5.53 and 5.53 mV at ss_cold; 4.79, 4.80 and 4.81 mV at sf_cold; 6.21, 3.02 and 0.77 mV at fs_cold, where the last read is below the 1.1 mV floor of the threshold window; and at ff_hot the comparator is held high at all three reads. No bench reads later than 20 ms, so whether the falling tt threshold leaves its window later was not run; on the circuit before the trim cap was doubled a -30 dBm pulse wound C_B to the rail at tt (599.7 mV in the recovery record run on the circuit of commit 5aaef20). The recovery rows live in runs/lahra_long.toml and stand in signoff/pending, and `make recovery_burst`, the 0110 check against the real case, has not been run to its end: a start on attempt 3's circuit was stopped when that attempt was dropped. The rows run outside CI until a fix lands, because ten runs of about 9 CPU minutes would take CI past the hour it is already over.
