OTA layout
==========

The OTA is drawn by ``layout/ota.tcl``, a Magic script that places the kit's
own generated devices (``sg13_lv_pmos``, ``sg13_lv_nmos``, ``cap_cmim``) and
paints the wires between them. ``make layout`` writes
``build/layout/ota.gds`` and ``make layout-png`` draws
``doc/ota_layout.png`` from it. Device sizes sit in variables at the top of
the script, so a new tail or input pair only needs a re-run. The cell is
148.3 x 260.8 um (38,686 um2, ``ota.area_um2`` of ``signoff run
signoff/ota.toml``, named in `Sign-off of the drawn OTA`_), with the 2 pF
output loads, 4u/2u tail fingers, 2u/1u source fingers and 12-finger
cascodes of 8u/0.8u.

Floorplan
---------

The devices stand in eight rows, PMOS at the top and the capacitors at the
bottom. The layout is mirrored about the vertical axis: side A (FN, ON, GN,
LFN) is on the left and side B (FP, OP, GP, LFP) on the right.

===== ================================================ ==========================================
Row   Devices                                          Arrangement
===== ================================================ ==========================================
R1    tail XMT                                         two halves of 22 fingers, a dummy at each end
R2    input pair, upper row                            A B B A, a dummy finger at each end
R3    input pair, lower row                            B A A B, a dummy finger at each end
R4    XMFL1, XMBL1, XMC1, XML1 and XML2, XMC2, ...     ML1/ML2 interdigitated, dummies beside it
                                                       and at both row ends
R5    XMZ1, XMD1, XMB1, XMK1 and XMK2, XMB2, ...       XMK units A B B A A B B A between two dummies
R6    XMS1, XMS6, XMS7, XMS2                           sinks, crossed with R7, a dummy at each end
R7    XMS5, XMS3, XMS4, XMS8                           as R6
R8    CMFB switches                                    PMOS in the middle on their own well, a
                                                       dummy at each outer end
caps  CMFB array 4 x 4, then XCL2 and XCL1             active pairs on the diagonals
===== ================================================ ==========================================

Every dummy is a one-finger device of its neighbour's size with gate, source
and drain on the row's supply, so LVS drops it. The unit patterns of R4 and
R5 both start and end on side A (the end columns of ML1/ML2, the end units
of XMK). With a dummy at each end those end fingers see the same
surroundings as the inner ones. The ties and wells of every row extend the
same distance (1.6 um and 0.6 um more) on both sides, and each tie joins its
supply track at both ends.

The input pair has its own n-well, tied to TS, with 2 um or more to the
VDDA wells. Each row is one 10-finger device of 6/0.5 um fingers with its
gates wired finger by finger, so side A has two fingers in each of the four
corners of the 2 x 2 pattern and the end fingers are dummies with every
terminal on TS. ML1 and ML2 share one 20-finger device. The drain columns
alternate PN, PP, PN, ... from both ends, so the centroids of the two sides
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
ring and through Metal5 to the VSSA lanes on both sides.

Wiring
------

Every source and drain column drops a Metal2 branch into the channel under
its row, and every gate contact sends a Metal2 stub up into the channel above
it. A channel holds one horizontal Metal3 track per net: the tracks of the
branches from above come first, then the tracks of the gate stubs from below,
so the two kinds of Metal2 never meet. The tracks are ordered mirror-wise
(GN ON FN, then VSSA or TS, then FP OP GP).

Each channel opens with a guard track on its supply (VDDA in the PMOS
channels ch0 to ch3, VSSA in ch4 to ch8), has another one between the two
groups and closes with a third. A net at a group boundary therefore always
has a supply track beside it. In the first layout FP was the last track of
the upper group in ch7, 0.3 um from the SA clock for 40 um, and SA coupled
5.86 fF onto FP and nothing onto FN. In ch8, VSSA tracks also stand between
OP and VCMB and between VICM and ON.

Vertical Metal4 lanes join the tracks of a net in different channels. Side A
nets run in lanes at the left edge and side B nets at the right edge,
mirrored. VDDA has a lane on both sides (index 5 from the core) and so has
VSSA (index 6), each joining every guard and supply track. LFN and LFP have
short lanes of their own beside XMD1 and XMD2. XP and XN run in lanes beside
the pair to the top edge, and their tracks lie between two TS tracks, so
each input has the same neighbours. VBP runs over a VDDA shield: Metal2
under its lane and Metal1 under its two tracks.

Ports
-----

Every port ends on the cell edge, on the end of a Metal4 lane, so the wires
of the level above never cross the core. The inputs, the PMOS biases, VBN
and VDDA leave at the top. The clocks and PD leave at the bottom, on the
side away from the inputs, in lanes down the left side beyond the supply
lanes. The CMFB nets and the references leave at the bottom on the right.

======= ====== ===== ===================  ======= ====== ===== ===================
Port    Edge   Side  Lane from the core   Port    Edge   Side  Lane from the core
======= ====== ===== ===================  ======= ====== ===== ===================
VDDA    top    left  5                    VCMB    bottom right 8
VSSA    bottom right 6                    VICM    bottom right 9
XP      top    left  beside the pair      VOCM    bottom right 10
XN      top    right beside the pair      SA      bottom left  7
OP      bottom right 2                    RA      bottom left  8
ON      bottom left  2                    SB      bottom left  9
CMC     bottom right 7                    SBB     bottom left  10
CMG     bottom right 11                   RB      bottom left  11
VBP     top    left  4                    RBB     bottom left  12
VBPC    top    right 4                    TIE     bottom left  13
VBN     top    left  15                   PD      bottom left  14
VBNC    top    left  7 (lone metal)
======= ====== ===== ===================  ======= ====== ===== ===================

VBNC has no device in the schematic, so its pin is a lone piece of Metal4.
CMG and VBN run their lanes far out (index 11 and 15) to keep them off the
output lanes, beside which the first CMG lane ran for the whole height of
the cell and put 16 fF on OP alone.

Fill blockage and density
-------------------------

A fill blockage (Magic's ``fillblock``, GDS layer 160/0) covers the rows and
capacitors from the top edge to the bottom edge and between the lanes,
124.1 x 247.8 um. The kit's fill generator for Magic
(``generate_fill.py``, cifoutput style ``patternfill``) keeps every metal
fill layer away from it, so the chip's fill lands around the OTA and in the
lane margins only, never on one side of a matched pair alone. We tried the
kit's NoFill layers (1/23, 8/23 to 134/23) as well. Magic writes them only
from its obstruction types, and on reading the GDS back for LVS it merged
them with the metal, which cut nets apart, so they are not drawn. A chip
filled by a KLayout script would need those layers added over the same
area.

The kit's density deck on the cell alone, with
``$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
--path=build/layout/ota.gds --density_only --density_thr=1
--run_dir=build/density``, gives the figures below for the cell alone
(run from the deck's folder, one thread, 2 s). They are the cell's own
drawn shapes before any fill. The chip meets the minimums with fill outside
the blockage. The OTA takes about 31,000 um2 of blockage, a twentieth of an
800 x 800 um density window.

=========  ========  ===============
Layer      Density   Rule (min, max)
=========  ========  ===============
Activ      4.18%     35%, 55%
GatPoly    3.47%     15%
Metal1     1.57%     35%, 60%
Metal2     1.82%     35%, 60%
Metal3     6.93%     35%, 60%
Metal4     3.01%     35%, 60%
Metal5     18.17%    35%, 60%
TopMetal1  15.12%    25%, 70%
TopMetal2  1.02%     25%, 70%
=========  ========  ===============

Symmetry
--------

The ``symmetry`` bench of ``signoff/ota.toml`` runs
``python3 -m chemcap.symmetry`` on the extracted netlist and prints the
wiring capacitance of each matched pair of nets, the largest coupling of a
clock (SA, RA, SB, SBB, RB, RBB, TIE) onto FN or FP, and the largest coupling
of XP or XN to OP or ON. The rows hold FN against FP within 2 fF, the clocks
under 0.1 fF on the folding nodes and the inputs under 0.1 fF to the outputs.
The figures of the symmetry bench in the ``signoff run signoff/ota.toml``
named below (extracted layout; wiring capacitance does not change with the
corner):

======================  ===========  ===========  ==========
Pair                    Side A (fF)  Side B (fF)  Difference
======================  ===========  ===========  ==========
FN, FP                  149.33       150.31       0.98
ON, OP                  107.81       104.37       3.45
GN, GP                  46.95        45.27        1.68
LFN, LFP                20.60        20.12        0.48
PN, PP                  32.10        32.06        0.04
XP, XN                  15.97        15.82        0.16
CAP, CAN                16.17        17.14        0.97
AOP, AON                14.09        17.55        3.46
CBP, CBN                19.72        24.68        4.96
BOP, BON                22.10        28.12        6.02
======================  ===========  ===========  ==========

The largest clock coupling onto a folding node is SA onto FP, 0.0051 fF, and
no capacitance is reported between XP or XN and OP or ON. The pairs of the
CMFB switch row differ most, by up to 6 fF on nodes that are switched onto
400 fF capacitors. The extraction gives 1,702 fF of wiring in all
(``ota.wiring_fF``), against 754 fF before the guard tracks and 1,632 fF
before the sources and cascodes were widened.

Sign-off of the drawn OTA
-------------------------

``signoff run signoff/ota.toml`` ends SIGNOFF PASS in the whole ``.ci/run``
named in the README: KLayout DRC with no error, LVS matched, the extraction
(capacitance only), every row below, and the planted fault
(``tests/faults/pair_finger_gate.patch``, one finger of XM1 strapped to XN),
which LVS catches. The rows of ``benches/ota_ol.sp`` on the extracted OTA,
with the bias schematic as the bench's fixture:

=========================  ========  ==========  ==========  =========
Row                        tt        slow_cold   fast_hot    Limit
=========================  ========  ==========  ==========  =========
a0 (dB)                    76.63     75.99       73.95       70 min
az_gain (dB)               77.01     77.76       72.76       70 min
cascode margin (mV)        76.8      91.6        29.5        40, 10 min
GBW (MHz)                  14.6      11.7        17.2
auto-zero crossing (MHz)   21.9      18.5        25.1
auto-zero margin (deg)     73.1      71.4        71.2
=========================  ========  ==========  ==========  =========

The OTA's own offset over 30 mismatch samples at tt is -2.24 to +2.66 mV as
mean +/- 3 sigma, against +/-3 mV. At fast_hot with VDDA at 1.08 V
(``signoff sim signoff/ota.toml ota_ol --corner fast_hot --at vdd=1.08
--samples 0``) A0 is 70.91 dB, the auto-zero gain 71.57 dB and the cascode
margin 35.9 mV. The bench also prints the output common-mode error of the
auto-zero copy against VICM, 5.7 mV at tt: the VCMB replica takes all of its
source current at the Vsd of the OTA's sources, which sit near their knee,
while two thirds of the OTA's source current comes from the tail, which has
more room (design notes, "PSRR at full scale with VDDA at 1.08 V and 85 C").

The cascode margin of the extraction is larger than the schematic's (64, 77
and 18 mV at tt, slow_cold and fast_hot, ``--schematic``), so the extracted
folding node sits lower. We have not traced the difference. One candidate is
the level-shift diode, drawn as two 4 um fingers where the schematic has one
of 8 um (LVS merges them).
