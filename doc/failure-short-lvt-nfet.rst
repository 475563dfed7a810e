Short lvt NMOS at fs_cold
=========================

Cause
-----

The clock chain used nfet_01v8_lvt devices of L = 0.15 um. At fs and 0 C such a device of W = 0.42 um has a threshold of 0.735 V, above the 0.55 V rail, and carried 5 nA, no more than the leakage of the off pfet_01v8_lvt of L = 0.35 um beside it. During a pulse clk_lv stayed at 0.505 V and the charging switch gate at 0.19 V, so no clock edge left the decoder.

Fix
---

Every nfet_01v8_lvt on the 0.55 to 0.65 V rail has L = 0.5 um or more. At fs_cold a device of L = 0.5 um carries 284 nA per um at a gate of 0.55 V against 76 nA per um at L = 0.15 um.
