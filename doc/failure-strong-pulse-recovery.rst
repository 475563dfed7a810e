Deafness after a strong pulse
=============================

A carrier pulse at -20 dBm left the receiver unable to detect a -45 dBm burst for longer than 20 ms, with rx_clk held low, and a pulse at -30 dBm did the same at ff_hot. The burst benches start from the settled operating point and the start-up benches from a discharged C_B, so no bench ran a weak burst after a strong one.

What the runs show
------------------

The recovery bench (benches/recovery.sp) runs the whole receiver on the extracted core through one 10 us carrier pulse (a zero symbol) and then reads the comparator's trip at the amplifier input with a differential ramp in series between the detector and the amplifier, 2, 10 and 20 ms after the pulse began. A comparator held high, or one that does not switch within the ramp, reads as the ramp's full scale. On the circuit of commit a34fa93, with the bench's first ramp of 40 mV in 0.5 ms (`signoff sim signoff/lahra.toml recovery` at the five corners), every corner read full scale at -20 dBm at all three times. At -30 dBm ff_hot read full scale at 10 and 20 ms and fs_cold 15.9 mV at 2 ms, while tt, ss_cold and sf_cold read 4.5 to 5.4 mV, so a single 10 us pulse at -30 dBm is milder than the 0110 bursts that first showed the fault.

A copy of the tt run with the waveforms written shows the mechanism. During the -20 dBm pulse op rises to 830 mV and on falls to -345 mV, and the coupling capacitors carry those swings to the pair's gates: gp reaches 790 mV, forward-biasing the junctions of the devices in the vcm well and pulling vcm itself from 273 to 690 mV, and gn reaches -257 mV, where the start switch's drain junction and channel conduct. After the pulse gp sits 92 mV and gn 8 mV off their levels, so vout stays near 508 mV against 260 mV at rest. The servo's strong side then lifts C_B at about 75 mV/ms toward the rail, and once the gates come back on the bias elements' few pA, vout is pulled below the comparator's trip and only the weak side, at about 0.26 mV/ms, can bring C_B down again.

Cause
-----

Charge leaves the coupling capacitors whenever a gate is driven past a junction or a device that conducts, and the gate bias elements return it only at a few pA. The servo integrates the resulting offset at its strong rate and unwinds it at its weak rate, so a few mV of lasting gate offset become tens of ms of deafness. At ff_hot the bias elements' control line sits at vcm, so the elements carry their own leakage, about 13 pA, and the coupling's time constant falls to about 2 ms. There a residual gate offset of a few mV decays faster than the weak side can follow, and the comparator sticks high even after a -30 dBm pulse.

Attempts
--------

Each attempt ran the recovery bench at -20 and -30 dBm at the five corners on its own extraction, unless it says a copy.

======  ===============================================================  ===============================================
number  change                                                           result
======  ===============================================================  ===============================================
1       two diode-connected nfet_01v8_lvt (W 4, L 0.5) across inp and     2 ms read at -20 dBm: 3.35, 5.30, 1.38, 4.68 and
        inn, one each way                                                6.41 mV at tt, ss_cold, ff_hot, sf_cold and
                                                                         fs_cold; at ff_hot C_B rose 158 mV and the
                                                                         gates were 2.6 mV apart
2       clamp W 16 (two fingers), start switches W 0.42, L 4              reads within 3.5 to 6.3 mV at every corner but
                                                                         ff_hot, which sticks high at 10 and 20 ms; a
                                                                         waveform copy shows each 0.5 ms ramp of the
                                                                         bench itself leaving a 3.8 mV gate offset there
3       as 2, with the bias elements and their replica at L 16; the       every read within 0.2 mV of the corner's
        bench's ramp cut to 20 mV in 0.2 ms, the offset bench's slope     settled threshold, see below
======  ===============================================================  ===============================================

Attempt 2 on copies of the ff_hot run (300 us after the pulse) separated the leaks: the wider clamp took the gate offset from 11.7 to 7.3 mV, long pfet start switches took it to 3.1 mV, and removing those switches altogether gave the same 3.0 mV, while long nfet start switches changed nothing at ff_hot or fs_cold. With the control line at vcm the elements of L 4 ran in their linear region at ff_hot, so L 16 is what lengthens the coupling's time constant there. After attempt 3 the noise at the amplifier input is 1 to 11 uV higher than before (149.8 uV at tt against 143.4, 173.4 at sf_cold against 162.6), most of it from attempt 2, and the amplifier bench's bandwidth falls from 85 to 79 kHz at tt, because the longer elements load the pair's gates.

Fix
---

The amplifier (xschem/lahra_bbamp.sch) now has:

- two diode-connected nfet_01v8_lvt (M20 and M21, W 16 in two fingers, L 0.5) across inp and inn, one each way, which carry 38 nA to 1.2 uA at 0.4 V over the corners and at most 0.6 nA at 0.1 V, so a -45 dBm pulse is not touched and a -20 dBm pulse leaves the detector's outputs 0.37 to 0.46 V apart;
- start switches M10 to M13 at W 0.42, L 4, which still settle the gates within the start window;
- the gate bias elements M6 to M9 and their replica M19 at L 16.

The layout script draws them, DRC and LVS are clean (lahra_bbamp 280.73 by 141.0 um), and the recovery bench on that extraction (`signoff sim signoff/lahra.toml recovery` at the five corners, commit ab7f68d) reads:

===========  =========  ===============================  ===============================  =================
corner       settled    -20 dBm, 2 / 10 / 20 ms          -30 dBm, 2 / 10 / 20 ms          C_B rise, -20 dBm
===========  =========  ===============================  ===============================  =================
tt           3.71       3.75 / 3.78 / 3.78               3.74 / 3.78 / 3.78               2.7 mV
ss_cold      5.43       5.50 / 5.51 / 5.52               5.54 / 5.53 / 5.53               0.0 mV
ff_hot       3.09       3.27 / 2.95 / 3.03               3.29 / 2.97 / 3.03               4.0 mV
sf_cold      4.70       4.81 / 4.79 / 4.79               4.80 / 4.79 / 4.79               0.5 mV
fs_cold      6.38       6.58 / 6.42 / 6.40               6.54 / 6.39 / 6.37               3.3 mV
===========  =========  ===============================  ===============================  =================

Thresholds are in mV at the amplifier input, and the settled column is the offset bench without mismatch on the same extraction. C_B now moves a few mV where it reached the rail, so the windup is gone with the offset that drove it. The pump itself is unchanged, and an offset that held vout off its level for milliseconds would still wind C_B at the strong side's rate.

The rows recovery_strong and recovery_strong_low judge the -20 dBm reads in CI at every corner. The -30 dBm rows live in runs/lahra_long.toml and are recorded by `make recovery_medium`, because CI's time does not hold five more runs of about 9 CPU minutes. `make recovery_burst` checks the short deck once against the real case, a 0110 burst at -20 dBm followed 2 ms later by a 0110 burst at -45 dBm at tt (doc/runs.rst).
