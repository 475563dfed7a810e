Decision level of the data buffer
=================================

Cause
-----

The decision time is the time the RC node takes to reach the trip of the first data inverter (Mp4, Mn4). That trip follows the NMOS to PMOS skew, because both devices are in weak inversion at 0.55 to 0.65 V. A DC sweep of candidate inverters gave trips of 0.29 to 0.47 of vdd at sf_cold and 0.64 to 0.90 of vdd at fs_cold, and the time to reach a fraction x of vdd is RC ln(1/(1 - x)). With a short PMOS (L = 0.35 um) the trip sat at 0.7 of vdd and the decision time rose from 22.7 us to 30.1 us at tt and to 41 us at ss_cold.

Fix
---

The inverter uses L = 1 um for both devices, which puts its trip near half of vdd at tt, and the resistor was trimmed to 3.2 Mohm. The decision time then sits at 19 us (ff_hot) to 35 us (ss_cold), with no margin at ss_cold and fs_cold. A decision element whose level depends on one device type only, for example an NMOS against a kit poly resistor, would remove the skew term.
