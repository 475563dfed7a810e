Layout
======

The analog core is drawn by one Magic Tcl script, ``layout/lahra_core.tcl``, which ``make layout`` runs in batch mode. Each block is a separate top cell written to ``build/layout/`` as a .mag file with its generated device cells and as a GDS. Every device comes from Magic's own sky130 generators, and the script paints only straight wires and via stacks between them. The device sizes sit in one table at the top of the script, so that a change in a schematic is a one-line edit there.

Drawing scheme
--------------

Devices stand in rows with their gate contacts on one side and their diffusion strips on the other, which in the detector faces its axis. Between rows lie routing channels of horizontal metal3 tracks at 0.8 um pitch, one net a track or several nets on one track where their spans do not overlap. Each diffusion strip, gate strap and guard-ring contact drops in metal1 straight to its track and meets it with a via1 and via2 stack. Capacitor plates reach their tracks through metal2 risers, which cross the device rows freely because the rows carry no metal2. A spine of metal2 risers at each block's left edge joins the channels for the nets that several channels carry.

Before DRC the script compares every wire it painted on metal1 to metal4 with the wires of other nets and prints the number of shorts or spacing errors as "net conflicts", which must be zero.

Both plates of a cap_mim_m3_1 are reached through metal4 tabs on the cell's left side (the generated cell is mirrored so that its bottom-plate via column lies there). Only metal4 approaches the capacitor, because capm.11 keeps unrelated metal3 1.34 um away from the MIM layer. Every well and the substrate are tied by the generators' guard rings, whose left side carries metal1, and vss is the only substrate net.

Detector
--------

The detector is mirrored about the horizontal axis y = 0. From the axis outwards each half holds these rows:

=============================  ========================================================
row                            content
=============================  ========================================================
centre channel                 chain diffusion nets, vss, vdet, rfin, follower nodes
chain row                      six chain natives (four fingers each), a dummy at each end
gate channel                   vg, g2 to g12, e2 to e12, vss, bias-device diffusions
element row                    the gate bias elements, reference and control devices
control channel                ctln, start, startb, ctlp, vbias and vg gates
pump row                       the 150 fF pump capacitors
coupling row                   the coupling and hold capacitors
=============================  ========================================================

Column i (at x = 14 (i - 1) um) holds stage i of both chains. The reference follower, the vg and ctln/ctlp generators, and the 0.8 pF vdet and 0.2 pF vg capacitors sit in the same rows to the left of the chains.

The matched structures are drawn as follows.

- The positive and negative chains are mirror images about the axis, each device with its negative partner at the same x, and their diffusions meet the centre channel from opposite sides. Each chain row ends in a dummy native at both ends with its diffusions and gate strapped in metal1 to its own guard ring (vss), so LVS drops it.
- Every pump, coupling and hold capacitor of the positive chain has its negative partner at the mirrored position in the same column, with its plates reached from the same side. C11 has no positive partner, because the first positive device takes its gate from vg, and the input tuning capacitor C22 stands alone at the end of the negative coupling row. C16 keeps the reversed plates of the schematic.
- The gate bias elements repeat the same four devices in the same order in every column, the pmos pair sharing one n-well on vg.

Feedback bias
-------------

lahra_fbbias is drawn on one side of its channels. From the bottom up it holds the four folded reference resistors (res_high_po_0p35, 24 folds each) with a channel of their own, the nmos row, the pmos row and the capacitor field. The pmos with wells on vdd share one n-well, and those with wells on other nets stand in wells of their own: M45 (ps) near the left, beside the replica inverter, and the three on tr, vcm and bs at the end of the row. The standard-threshold devices of the second timer (M49 in the pmos row, M50 and M48 in the nmos row) stand 1.5 um from their lvt neighbours. A spine at the left joins the channels. The replica's output vr, which switches the charge pump, has the first spine and the tracks nearest the rows, and its devices stand at the left of both rows just after the start-up kick devices on su, so that its wiring is 35 fF instead of 86 fF; that wiring sets how far the pump's strong side overshoots after start (doc/failure-startup-overshoot.rst).

C_B is an array of 27 cap_mim_m3_1 units of 30 x 30 um in six columns, every unit with its top plate on vcb and its bottom plate on vss, so the risers of a column share one net each. The start timer's two 30 x 22 um units, the 4 x 4 um kick capacitor and the second timer's 30 x 22 um unit (td) stand in a column of their own at the left, over the devices they load. The second timer's unit is shifted 1 um to the right of the others, so that its risers on td and vss pass beside the first timer's risers on tc, and td has the track of its channel nearest the pmos row's gates.

Every device keeps the finger count and finger width of its schematic, because the kit's models are binned by finger width (doc/failure-bias-layout.rst).

Amplifier
---------

lahra_bbamp has an nmos row with the mirror and a pmos row with the tail, the gate bias elements and the pair, and the four input capacitors above. The matched structures are drawn as follows.

- The input pair is a common-centroid row of four 40 um fingers in the order M1, M2, M2, M1, in one n-well on vcm, with the tail on one track below it. gp and gn rise to the capacitor channel beside the pair, so that neither runs to the spine at the left edge.
- The mirror is drawn in the same order, M3, M4, M4, M3.
- The input capacitors alternate C1, C3, C4, C2, so that each input has one capacitor on each side of the centre of the row.

Results
-------

Run by ``signoff run signoff/lahra_CELL.toml`` on each extracted block:

==========================  ==================  ==================  ==================
check                       lahra_detector      lahra_fbbias        lahra_bbamp
==========================  ==================  ==================  ==================
Magic DRC, full rules       no violation        no violation        no violation
KLayout DRC (sky130A_mr)    no violation        no violation        no violation
LVS (netgen)                match               match               match
size                        168.8 x 90.8 um     253.4 x 288.4 um    212.1 x 134.4 um
area                        15,327 um2          73,069 um2          28,510 um2
extracted wiring            962 fF              3,459 fF            906 fF
==========================  ==================  ==================  ==================

Each block has one row on a bench that holds it alone. The benches take vbias (and for the amplifier vcm) from copies of the reference and of the vcm replica in lahra_fbbias, made of kit devices in the deck, so that the bias follows the corners as in the receiver.

=============  =====================  ======================================================
row            bench                  limit
=============  =====================  ======================================================
r0_chain       detector_block         R0 of one chain device, 150 to 300 kOhm
start_window   bias_start             start line falls 1 to 4 ms after the supply ramp
amp_noise      amplifier_block        input-referred noise, 100 Hz to 200 kHz, at most 150 uV
=============  =====================  ======================================================

Figures of these benches at the five corners, extracted and on the schematic without wire loads (the extracted start line from a signoff run of lahra_fbbias on the present circuit, with the trim cap M17 at W 24 and the second timer):

==========================  =======  =======  =======  =======  =======
figure                      tt       ss_cold  ff_hot   sf_cold  fs_cold
==========================  =======  =======  =======  =======  =======
R0, extracted (kOhm)        200.5    294.2    150.6    268.9    209.9
R0, schematic (kOhm)        200.6    294.3    151.2    269.0    210.0
start, extracted (ms)       2.39     3.86     1.40     3.16     2.19
start, schematic (ms)       2.22     3.26     1.33     2.66     2.03
noise, extracted (uV)       120.0    127.9    119.6    138.5    115.6
noise, schematic (uV)       115.1    122.7    115.7    132.6    111.3
gain at 1 kHz, extr. (dB)   25.9     25.6     25.6     25.6     24.8
Cin at rfin, extr. (fF)     282      300      266      280      284
Cin at rfin, sch. (fF)      136      152      121      132      139
==========================  =======  =======  =======  =======  =======

R0 at ff_hot meets the lower bound by 0.4%, and the start line at ss_cold (3.86 ms) meets its upper bound by 3.5%. Magic extracts 218 fF on gp and 213 fF on gn, against the 50 fF estimated. Of the 218 fF on gp, 135 fF lies between the plates of the input capacitors, in parallel with them, and 41 fF goes to vss. Against the schematic without wire loads the amplifier loses 0.5 dB of gain and its noise rises by 4%.

The planted layout faults and the rows that catch them:

=====================================  ===============  =============================================
patch                                  caught by        figure under the fault
=====================================  ===============  =============================================
tests/faults/chain_length_short.patch  r0_chain         R0 of 5.2 to 6.2 kOhm
tests/faults/kick_cap_far.patch        start_window     4.70 ms at ss_cold
tests/faults/input_cap_short.patch     amp_noise        240 to 463 uV
=====================================  ===============  =============================================

Detector input capacitance
--------------------------

The extracted capacitance at rfin is 123 fF, against the 149 fF estimated for it. The estimate of 19 fF on each coupled node (xp1 to xn3) was high as well, because a MIM bottom plate carries far less than the assumed 12%. With the amplifier connected (detector_r0 bench of signoff/lahra.toml at tt), the input capacitance at the carrier is 284 fF extracted against 385 fF on the schematic with its estimates, so the input match, tuned to the estimates, must be retuned to the extracted detector. The ocvs bench gives 0.21 mV/nW at tt on the extracted core (doc/failure-ocvs-detuning.rst).

Plot
----

``doc/layout.png`` is made from the GDS by ``make plot``, which runs ``klayout -zz -r layout/plot.py`` with the kit's layer colours.

.. image:: layout.png
