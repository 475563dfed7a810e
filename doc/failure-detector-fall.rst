Detector output too slow at the cold corners
============================================

Cause
-----

The sensitivity limit at ff_hot sets the diodes to the longest model
bin (L 0.9 um, W 0.42 um). At that length the zero-bias resistance R0
of one diode spreads far more than at the shortest bin: from 188 kOhm
at ff_hot to 15 MOhm at ss_cold and 48 MOhm at fs_cold (L 0.908 um),
against 18 kOhm to 133 kOhm at L 0.5 um. Each chain is six diodes in
series at DC, and its output carries the amplifier's 0.2 pF, so the
outputs settle with a time constant of about 50 us at ss_cold and
120 us at fs_cold (fitted to the ocvs runs). The fall after a -45 dBm
pulse is far beyond the 3 us budget at both cold corners:

=========  ==================  =====================
corner     peak after 40 us    fall to 3 mV
=========  ==================  =====================
ss_cold    18.0 mV             81 us
fs_cold    28.7 mV             over 100 us
=========  ==================  =====================

These come from a transient with a 40 us carrier pulse at -45 dBm
through the match, 0.2 pF on each output in place of the amplifier, and
100 us of observation after the pulse. At fs_cold the difference was
still above 3 mV when the run ended.

Fix
---

None yet. Every remedy that stays inside the present structure trades
one row for another:

- A shorter diode lowers R0 at the cold corners, but R0 at ff_hot
  falls with it and the sensitivity there drops below 0.7 mV/nW
  (0.28 mV/nW at L 0.7 um).
- A 4 MOhm res_high_po from each output to vss was simulated at ff_hot
  and cut the sensitivity there to 0.53 mV/nW. It would also divide the
  cold corners' output by the ratio of the bleed to the chain's output
  resistance, more than 50 at fs_cold.
- Smaller hold and coupling capacitors shorten the time constant only
  in proportion, because the amplifier's input capacitance remains, and
  the coupling capacitors are large to keep the match centred over the
  capacitor corners.

A 3 us fall needs an output time constant near 1 us, roughly a hundred
times below the present one at fs_cold. No diode length in the model's
bins gives that while ff_hot keeps 0.7 mV/nW, so the budget or the
detector's structure must change. Fewer stages lower the output
resistance in proportion and leave the sensitivity as it is, and two
diodes in series at a shorter length keep R0 at ff_hot with a smaller
spread, but neither alone closes a factor of a hundred.
