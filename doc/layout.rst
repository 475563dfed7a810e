Layout
======

The analog core is drawn by one Magic Tcl script, ``layout/lahra_core.tcl``, which ``make layout`` runs in batch mode. Each block is a separate top cell written to ``build/layout/`` as a .mag file with its generated device cells and as a GDS. Every device comes from Magic's own sky130 generators, and the script paints only straight wires and via stacks between them. The device sizes sit in one table at the top of the script, so that a change in a schematic is a one-line edit there.

Drawing scheme
--------------

Devices stand in rows with their gate contacts on the side away from the block's axis and their diffusion strips on the side towards it. Between rows lie routing channels of horizontal metal3 tracks at 0.8 um pitch, one net a track or several nets on one track where their spans do not overlap. Each diffusion strip, gate strap and guard-ring contact drops in metal1 straight to its track and meets it with a via1 and via2 stack. Capacitor plates reach their tracks through metal2 risers, which cross the device rows freely because the rows carry no metal2. A spine of metal2 risers at the left edge joins the channels of both halves for the shared nets (vg, vss, vdd, start, startb, ctln, ctlp, vbias, vdet).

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

Results
-------

Run by ``signoff run signoff/lahra_detector.toml`` on the extracted detector:

==========================  ==============================
check                       result
==========================  ==============================
Magic DRC, full rules       no violation
KLayout DRC (sky130A_mr)    no violation
LVS (netgen)                match
area                        168.8 x 90.8 um, 15,327 um2
extracted wiring            964 fF in all
==========================  ==============================

The row r0_chain holds the zero-bias resistance of one chain device to the plan's 150 to 300 kOhm. Its bench, ``benches/detector_block.sp``, drives the detector alone with vbias from a copy of the reference in lahra_fbbias, so that the current follows the corners as in the receiver, and start held low. Figures of the detector_block bench, extracted and schematic:

=========  ===================  ===================  ==================  ==================
corner     R0 extracted (kOhm)  R0 schematic (kOhm)  Cin extracted (fF)  Cin schematic (fF)
=========  ===================  ===================  ==================  ==================
tt         200.5                200.6                282                 136
ss_cold    294.2                294.3                300                 152
ff_hot     150.6                151.2                266                 121
sf_cold    268.9                269.0                280                 132
fs_cold    209.9                210.0                284                 139
=========  ===================  ===================  ==================  ==================

The schematic column has no wire loads. ff_hot meets the lower bound by 0.4%.

The extracted capacitance at rfin is 123 fF, against the 149 fF estimated for it. The estimate of 19 fF on each coupled node (xp1 to xn3) was high as well, because a MIM bottom plate carries far less than the assumed 12%. With the amplifier connected (detector_r0 bench of signoff/lahra.toml at tt), the input capacitance at the carrier is 284 fF extracted against 385 fF on the schematic with its estimates, so the input match, tuned to the estimates, must be retuned to the extracted detector.

The planted fault ``tests/faults/chain_length_short.patch`` draws the chain natives at L 0.5 um. It is caught by r0_chain, whose R0 falls to 5 to 6 kOhm.

Plot
----

``doc/layout.png`` is made from the GDS by ``make plot``, which runs ``klayout -zz -r layout/plot.py`` with the kit's layer colours.

.. image:: layout.png
