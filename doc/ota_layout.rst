OTA layout
==========

The OTA is drawn by ``layout/ota.tcl``, a Magic script that places the kit's
own generated devices (``sg13_lv_pmos``, ``sg13_lv_nmos``, ``cap_cmim``) and
paints the wires between them. ``make layout`` writes
``build/layout/ota.gds`` and ``make layout-png`` draws
``doc/ota_layout.png`` from it. Device sizes sit in variables at the top of
the script, so a new tail or input pair only needs a re-run. The cell is
122.6 x 219.7 um (26,922 um2, ``ota.area_um2`` of the sign-off run).

Floorplan
---------

The devices stand in eight rows, PMOS at the top and the capacitors at the
bottom. The layout is mirrored about the vertical axis: side A (FN, ON, GN) is
on the left and side B (FP, OP, GP) on the right.

===== ============================================== ==========================================
Row   Devices                                        Arrangement
===== ============================================== ==========================================
R1    tail XMT                                       two halves of 22 fingers
R2    input pair, upper row                          A B B A, a dummy finger at each end
R3    input pair, lower row                          B A A B, a dummy finger at each end
R4    XMBL1, XMC1, XML1 and XML2, XMC2, XMBL2         ML1/ML2 interdigitated in one device
R5    XMZ1, XMB1, XMK1 and XMK2, XMB2, XMZ2           XMK units A B B A A B B A
R6    XMS1, XMS6, XMS7, XMS2                         sinks, crossed with R7
R7    XMS5, XMS3, XMS4, XMS8
R8    CMFB switches                                  PMOS in the middle on their own well
caps  CMFB array 4 x 4, then XCL2 and XCL1           active pairs on the diagonals
===== ============================================== ==========================================

The input pair has its own n-well, tied to TS, with 2 um or more to the
VDDA wells. Each row is one 10-finger device of 6/0.5 um fingers with its
gates wired finger by finger, so side A has two fingers in each of the four
corners of the 2 x 2 pattern and the end fingers are dummies with every
terminal on TS. ML1 and ML2 share one 20-finger device. The drain columns
alternate PN, PP, PN, ... from both ends, so the two end columns, which
serve one finger each, both go to PN, and the centroids of the two sides
meet in the middle. The sinks keep their schematic instances, four per row,
with side A at the outer places of R6 and the inner places of R7, and the
VBN sinks XMS1 and XMS5 one above the other.

The CMFB capacitors form a 4 x 4 array at a 22 um pitch. CA1 and CA2 sit on
one diagonal of the middle 2 x 2, CB1 and CB2 on the other, and the twelve
dummies around them have both plates on VSSA. The top plates of the active
capacitors leave on TopMetal2, over the dummy above (CA1, CB1) or over the
active capacitor above (CA2 over CB1, CB2 over CA1). The bottom plates leave
through Metal5 tabs into the gaps and Metal4 lanes. The two 1 pF load
capacitors sit under the array, with their bottom plates joined to the dummy
ring.

Wiring
------

Every source and drain column drops a Metal2 branch into the channel under
its row, and every gate contact sends a Metal2 stub up into the channel above
it. A channel holds one horizontal Metal3 track per net: the tracks of the
branches from above come first, then the tracks of the gate stubs from below,
so the two kinds of Metal2 never meet. Vertical Metal4 lanes join the tracks
of a net in different channels. Side A nets run in lanes at the left edge and
side B nets at the right edge, mirrored. The tracks are ordered mirror-wise
too (GN ON FN, then VSSA or TS, then FP OP GP), so a supply or TS track lies
between the folding nodes. XP and XN run in lanes beside the pair to the top
edge, and their tracks lie between two TS tracks, so each input has the same
neighbours.

VBP runs over a VDDA shield: Metal2 under its lane and Metal1 under its two
tracks. The shield moved 4 fF of VBP from the substrate to VDDA, which helps
the supply rejection rather than hurting it.

Every pin is labelled in the top cell: on the Metal4 lane ends for VDDA, VSSA,
XP, XN, OP, ON, CMG, VBP and VBN, and on the left end of the Metal3 track for
the others. VBNC has no device in the schematic, so its pin is a lone piece
of Metal3.

The schematic devices were split only where the arrangement needed it, with
the same total width and length: the tail into two halves of 22 fingers, each
input device into eight fingers over two rows, ML1 and ML2 into one
interdigitated device, and XMK1 and XMK2 into four units of two fingers each.

Sign-off of the drawn OTA
-------------------------

``signoff run signoff/ota.toml`` passes in the whole ``.ci/run`` on a fresh
clone at the commit "Design review: the offset deck's gain comes from its
wake-up conversion": KLayout DRC with no error, LVS matched, and the
extraction (capacitance only). The planted fault
(``tests/faults/pair_finger_gate.patch``, one finger of XM1 strapped to XN)
is caught by LVS. The open-loop gain row of ``benches/ota_ol.sp`` on the
extracted OTA, with the bias schematic as the bench's fixture:

=========== ========
Corner      a0 (dB)
=========== ========
tt          77.6
slow_cold   76.5
fast_hot    75.5
=========== ========

These equal the schematic figures, because parasitic capacitance does not
move the DC gain. Before the boosters were narrowed (design notes, "OTA gain
at fast_hot with a low supply") fast_hot gave 70.7 dB. The GBW and phase
margin below were taken with those first boosters. At tt
the same bench gives a GBW of 18.6 MHz and a phase margin of 79.8 deg on the
extracted OTA, against 18.3 MHz and 81.8 deg on the schematic
(``signoff sim signoff/ota.toml ota_ol --corner tt`` and
``signoff sim signoff/chemcap.toml ota_ol --corner tt``).

The extraction gives 754 fF of wiring in all (``ota.wiring_fF``, 755 fF with
the first boosters). No
capacitance is reported between XP or XN and OP or ON. XP and XN carry
14.7 fF and 14.6 fF, mostly to TS, and 2.3 fF to each other. VBP carries
95 fF, 60 fF of it to VDDA and 16 fF to the substrate.
