Switch network layout
=====================

The switch network (``cells/swnet.spice``) is drawn by ``layout/swnet.tcl``,
a Magic script that places the kit's generated devices and paints the wires
between them, in the manner of the OTA's script (``doc/ota_layout.rst``).
``make layout`` writes ``build/layout/swnet.gds``. The cell is 78.3 x 71.8 um
(5,626 um2, ``swnet.area_um2`` of the sign-off run).

Floorplan
---------

The cell is mirrored about its vertical axis: the P side (ELS, XP, ON, BP, FP)
is on the left and the N side on the right. From top to bottom it holds:

=============================  ===========================================================
Band                           Contents
=============================  ===========================================================
top channel                    Metal3 tracks ON/OP, ELS/ELR, VPRE, XP/XN, pins on the top edge
top switch row                 XPRE, XSH and XAZ of each side, outside the array's corners
top phase channel              VDDA, VSSA, P1DB, P2 and P1 for the top row
capacitor array                10 x 10 units, the summing-node spines over its side columns
bottom-plate channel           BP/BN, FP/FN, ON/OP, VSSA, VOCM, VBH
bottom switch row              S_fo, S_fr, S_bl, S_bh of each side, the PMOS in a shared well
bottom phase channel           VDDA, VSSA, P1D, P1DB, P2, P2B, P1, pins on the bottom edge
=============================  ===========================================================

Every device has its gate contact at the bottom, so the source and drain
branches go up into the channel above the row and the gate stubs go down into
the phase channel below it. The switches that touch the summing nodes (S_sh,
S_az) therefore see only source and drain wiring on their summing-node side,
and the phase lines stay in the lower part of each row. The tracks, lanes and
stubs are those of the OTA: Metal2 branches, Metal3 tracks, Metal4 lanes.

Unit capacitor
--------------

C_b and Cf are built from one unit, a 2.47 um square cap_cmim of 9.55 fF
(area and perimeter terms of the kit's model). The generator's smallest MIM is
2 um, which is 6.3 fF, so the choice lay between a unit near 10 fF and one of
5 fF or less that cannot be drawn. A 10 fF unit divides Cf (6 units) and C_b
(25 units), and 25 units also match the electrode's 250 fF of stray and wire,
so Cf : C_b : electrode is 6 : 25 : 25 in units and the gain and the baseline
cancellation rest on counts, not on the sizes of two different squares.

The unit was drawn at 10 fF first (2.53 um). Its extraction showed about
0.35 fF per unit of fringe from the top-plate strip to the unit's own bottom
plate, which the MIM model does not hold, and 1.1 fF from XP to ON in the
S_az wiring. Cf then acted as 63.3 fF and the charge gain fell by 5%
(``swnet_tr`` at tt: 9.26 mV/fF extracted against 9.75 mV/fF with the
schematic). We shrank the unit to 9.55 fF, so that drawn unit plus fringe is
near 9.9 fF and Cf with the ON wiring extracts near 60.6 fF, and C_b near
246 fF. The counts, and so the ratios, did not change. Each unit has its own
instance in the schematic (``XCB_P1`` to ``XCB_P25``, ``XCF_P1`` to
``XCF_P6`` and the N-side ones), so that LVS, the simulations and the kit's
mismatch model, which draws each instance apart, see the array as drawn.

With the OTA, swnet and tnh all simulated from their extractions, the channel
read 9.44 mV/fF at tt (``signoff sim signoff/chemcap.toml steps --corner tt``),
5.6% under the nominal 10 mV/fF, and its largest reading error at the nominal
gain was 2.21 fF against the 2.0 fF of function_tt. The T&H's bottom-plate
loss (its factor is 0.970 extracted) and the XP to ON wiring beside Cf account
for most of it. Cf's units are now 2.39 um squares (8.96 fF drawn) in the same
array cells, centred where the 2.47 um units were, and the same run reads
10.03 mV/fF with a largest error of 0.82 fF. C_b keeps its 2.47 um unit. The
gain rests on the absolute Cf in any case, since the cell and the electrode
are off the chip; Cf and C_b units now differ only in their share of
perimeter, which the kit's MIM corners move alike.

Common centroid
---------------

The array is 8 x 8 active positions inside a ring of dummies. Each core row
lies under one summing node, in the order N P P N N P P N from the top, so
both nodes have rows at the same mean height. Each side has 32 positions for
25 C_b units, 6 Cf units and one dummy. The core map from the script, with B
for C_b, F for Cf and D for a dummy:

===== ===== ==========
Row   Node  Units
===== ===== ==========
1     XN    BBFBBBBB
2     XP    BBFBBBBB
3     XP    BBBFFBBB
4     XN    BBBFFBBB
5     XN    BBBFFBBB
6     XP    BBBFFBBB
7     XP    DBBBBFBB
8     XN    DBBBBFBB
===== ===== ==========

The six Cf units of each side sum exactly to the array centre. 31 units cannot
fill four rows of eight, so each side keeps one dummy, and it must sit at the
end from which its row leaves for the spine. The two dummies are in the same
column and in neighbouring rows, so the centroids of C_b P and C_b N differ by
1/25 of the row pitch, 0.17 um. A gradient of 1% per mm would make that a
ratio error of 1.7 ppm, far below the kit's random mismatch of the 25 units
(0.08%). All 38 dummies have both plates on VSSA.

Summing nodes and shield
------------------------

The top plates of each row are joined by a TopMetal1 strip, 1.64 um wide,
through the unit's own TopVia1. The P rows end at their first unit on the left
and the N rows on the right, each with a TopVia2 up to a TopMetal2 stub. The
stubs meet a TopMetal2 spine, one per side, which runs over the left or right
column of dummies. That column's TopMetal1 and Metal5 straps are on VSSA, so
they shield the spine from the bottom-plate wiring and the lanes beside the
array. The spines rise past the top row to the top edge, where XP and XN are
pinned, and drop through a via stack onto the XP and XN tracks, which run
only to S_sh and S_az. Both summing nodes have four strips, one spine and the
same stack, mirrored.

Bottom plates
-------------

The bottom plates are on the driven side. Under each core row run two Metal4
lines, one under the lower margin of the units' Metal5 plates (B) and one
under the upper margin (F), and each unit drops a Via4 from its plate margin
to its line. The lines leave on the row's exit side to Metal3 lanes beside
the dummy ring, which turn into Metal4 lanes below the array and reach the
BP/BN and FP/FN tracks of the bottom-plate channel.

Ports
-----

Every port is labelled in the top cell at the cell edge, in the order of the
subcircuit.

========================  ==============  ====================================================
Port                      Edge, layer     Note
========================  ==============  ====================================================
XP, XN                    top, TM2        on the spines
ELS, ELR, VPRE, ON, OP    top, Metal4     stubs from the top channel, ON and OP on their lanes
P1, P1D, P1DB, P2, P2B    bottom, Metal4  stubs from the bottom phase channel
P1B                       bottom, Metal4  no device uses it, a lone piece of metal
VDDA, VSSA, VOCM, VBH     left, Metal3    tracks run out to the edge
VICM                      left, Metal3    no device uses it, a lone piece of metal
========================  ==============  ====================================================

Extraction
----------

These figures come from ``signoff extract signoff/swnet.toml`` on the
committed layout (capacitance only, ``build/extracted/swnet.spice``). The
wiring holds 373.5 fF in all (``swnet.wiring_fF`` of ``signoff run
signoff/swnet.toml``).

=================  ===========  ==================================================
Net                Wiring (fF)  Largest parts (fF)
=================  ===========  ==================================================
XP                 29.6         VSSA 8.0, BP 7.9, XN 7.7, FP 2.2, ON 1.1, VPRE 0.9
XN                 33.2         VSSA 12.1, BN 7.6, XP 7.7, FN 2.2, OP 1.1, VPRE 0.9
BP                 58.9         FP 23.7, VSSA 13.6, BN 8.0, XP 7.9
BN                 60.1         FN 20.0, VSSA 18.7, BP 8.0, XN 7.6
FP                 47.6         BP 23.7, VSSA 8.0, ON 6.0, BN 3.6, XP 2.2
FN                 45.6         BN 20.0, VSSA 10.1, OP 6.0, BP 3.3, XN 2.2
ON, OP             19.9 each    VSSA 11.2, FP or FN 6.0, XP or XN 1.1
P1DB, P2           58.0, 56.3   each other 28.3, VSSA 15.3 and 5.5
=================  ===========  ==================================================

The parts from XP to BP and to FP are the fringe of the units described above.
They add to C_b and Cf, which is why the unit was shrunk. The MIM bottom plates
carry 13.6 to 18.7 fF to VSSA on BP and BN and 8 to 10 fF on FP and FN, and
the two bottom-plate nets of a side couple by 20 to 24 fF through their
neighbouring Metal4 lines. All of this sits on driven nodes and moves no
charge onto the summing nodes. XN has 4 fF more to VSSA than XP, because its
rows 1 and 8 face the top and bottom rows of dummies, and this is the main
asymmetry of the drawn block.

Sign-off
--------

``signoff run signoff/swnet.toml`` ends with SIGNOFF PASS: KLayout DRC with no
error, LVS matched, the extraction, and the charge-gain row of
``benches/swnet_tr.sp`` on the extracted switch network with the bias, OTA,
phase generator and T&H schematics as the deck's fixtures. The deck shares a
+25 fF and a -25 fF cell difference in two copies of the channel, through one
wake-up conversion, and reads the OTA outputs 50 ns before the sample edge.
With Cf's 2.39 um units, in the whole ``.ci/run`` named in the README:

===========  =============  ============  ============
Corner       Gain (mV/fF)   +25 fF (mV)   -25 fF (mV)
===========  =============  ============  ============
tt           10.11          250.7         -255.0
slow_cold    9.63           237.3         -244.2
fast_hot     10.70          267.3         -267.6
===========  =============  ============  ============

The -25 fF readings are 0.3 to 6.9 mV larger than the +25 fF ones, an offset
of -0.01 to -0.36 fF (half their sum over the gain, largest at slow_cold)
from the XP/XN asymmetry above. The channel benches of the same
run simulate swnet extracted beside the extracted OTA and T&H; their figures
are in the README, and the offset row over 30 mismatch samples at tt reads
-1.87 to +1.22 fF as mean +/- 3 sigma.
