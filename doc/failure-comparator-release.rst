Comparator release after a pulse
================================

After a carrier pulse the comparator in lahra_decoder must fall within about 2.5 us of the end of the amplifier's input, so that the 10 us gaps of the burst at -45 dBm remain gaps. The amplifier bench measures this as comparator_release_us, from the end of a 20 mV, 40 us input step that drives vout to about 40 mV.

Cause
-----

Two slow parts add up. The amplifier approaches its rest with its output time constant, which was 2.5 to 3.4 us with the gain of 26 dB. The comparator then falls with a current that depends on how far vout stands above its trip. Where the PMOS is slow (ss_cold, sf_cold), the comparator's limiter (W 0.8 um, L 2 um) carries 0.2 nA, about a fiftieth of a reference unit against a quarter at tt, and the comparator works as a plain inverter whose trip moves only about half as far with a width ratio. The replica's skew of four then left vout only about 48 mV above the trip. In a scratch deck that steps vout from 40 mV back to its rest in 0.1 us, the comparator alone took these times (us, decoder and feedback bias, schematic):

===============  ======  =======  ======  =======  =======
vout after step  tt      ss_cold  ff_hot  sf_cold  fs_cold
===============  ======  =======  ======  =======  =======
rest             0.40    3.04     0.58    2.77     0.38
rest + 20 mV     0.21    1.50     0.30    1.37     0.19
rest + 40 mV     0.11    0.80     0.17    0.73     0.10
===============  ======  =======  ======  =======  =======

So at the slow-PMOS corners the release needs both a faster amplifier and a larger distance between rest and trip, while the threshold at the amplifier input (that distance over the gain) must stay within 1.1 to 8 mV at every corner and within 8 mV at three sigma at tt.

Attempts
--------

Amplifier and offset benches, schematic, release in us and nominal threshold in mV at tt / ss_cold / ff_hot / sf_cold / fs_cold. Sizes not named are those of the row above, and the first row is the previous design (pair W 80 um L 2 um, mirror W 80/70 um L 1 um, replica NMOS W 3.5 um, replica limiter L 2 um):

=================================================  ==============================  ============================
change                                             release                         threshold or other miss
=================================================  ==============================  ============================
previous design                                    5.9 / 11.6 / 3.8 / 10.9 / 5.3   2.9 / 2.6 / 2.5 / 2.6 / 3.5
mirror L 0.5 um                                    4.8 / 10.1 / 3.0 / 9.1 / 4.6
replica NMOS W 1.75 um (skew of eight)             4.5 / 9.0 / 2.9 / 8.8 / 3.6     gain 17.8 dB at fs_cold
replica NMOS W 0.875 um (skew of sixteen)          3.8 / 7.4 / 2.4 / 7.5 / 2.6     gain 13.7 dB at fs_cold
pair L 1 um, mirror L 0.5 um, skew of sixteen      2.1 / 4.7 / 1.5 / 5.0 / 1.3     gain 9.9 dB at fs_cold
pair and mirror W 40/40/35 um                      1.6 / 3.7 / 1.2 / 3.9 / 0.7     14.1 mV at fs_cold
replica PMOS W 8 um                                1.8 / 3.7 / 1.5 / 3.8 / 0.8     14.1 mV at fs_cold
replica limiter W 8 um L 20 um                     2.5 / 3.7 / 2.1 / 3.9 / 1.5     9.0 mV at fs_cold
replica PMOS W 1 um, limiter L 8 um (drawn)        2.8 / 3.9 / 2.1 / 4.3 / 1.9     3.7 / 5.3 / 3.0 / 4.5 / 6.6
drawn, pair L 0.75 um                              2.3 / 2.6 / 1.9 / 3.5 / 1.2     7.9 and 8.5 mV at ss_cold and fs_cold, trim at its ceiling at ss_cold
drawn, pair L 0.5 um                               1.6 / 1.2 / 1.5 / 2.0 / 0.3     15.4 and 19.6 mV
drawn, mirror W 20/17.5 um                         2.5 / 2.2 / 1.9 / 3.7 / 0.9     8.2 and 11.2 mV
=================================================  ==============================  ============================

A wider replica PMOS or limiter barely raises the rest at ss_cold and sf_cold, because there the pull-up of the replica does not limit its current as the comparator's does. A narrower replica NMOS raises the rest everywhere, and at fs_cold, where vout already rests 341 mV high on a 0.55 V rail, it pushes the pair out of saturation. The long replica limiter takes part of that skew back where the limiter sets the current (tt, ff_hot and fs_cold) and leaves it where the PMOS is slow.

Fix
---

The pair is W 40 um, L 1 um and the mirror W 40/35 um, L 0.5 um, which lowers the gain to 22 to 23 dB (15.9 dB at fs_cold) and halves the output capacitance of the amplifier itself, so the output time constant falls to 0.4 to 1.3 us. The replica NMOS is W 0.875 um and the replica limiter L 8 um, so vout rests 38 to 66 mV above the comparator's trip (the nominal threshold of the offset bench times the gain). The pair's mismatch is taken up by the servo, so the smaller pair costs no threshold spread. The release is now 2.8 / 3.9 / 2.2 / 4.3 / 1.9 us (amplifier bench, schematic).

The release still misses 2.5 us at tt, ss_cold and sf_cold. At ss_cold and sf_cold the comparator itself needs more than 1 us at the rest that the threshold limit allows. A scratch copy of the amplifier deck (schematic) with an ideal exponential clamp on vout (20 nA at 50 to 70 mV below the trip, 0.1 nA at rest) gives 2.5 to 2.8 us at ss_cold and 2.9 to 3.2 us at sf_cold, so a clamp whose level follows the comparator's trip at every corner is the next step, or a comparator limiter that keeps a fixed fraction of a reference unit at every corner.
