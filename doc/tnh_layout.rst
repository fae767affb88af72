T&H layout
==========

The track-and-hold is drawn by ``layout/tnh.tcl``, a Magic script that places
the kit's generated devices (``sg13_lv_pmos``, ``sg13_lv_nmos``, ``cap_cmim``)
and paints the wires between them, in the same way as the OTA
(``doc/ota_layout.rst``). ``make layout`` writes ``build/layout/tnh.gds``. The
cell is 163.5 x 134.0 um (21,910 um2, ``tnh.area_um2`` of the sign-off run),
and almost all of it is the hold capacitor array.

Floorplan
---------

The switches stand in two short rows at the top, PMOS above NMOS, and the
capacitor array fills the rest. The layout is mirrored about the vertical
axis: the P side (ON, TOPP, OUTP) is on the left and the N side (OP, TOPN,
OUTN) on the right, with the hold short in the middle.

=====  ============================================  =================================
Row    Devices, left to right                        Fingers
=====  ============================================  =================================
R1     XTIP_P, XTBP_P, XTHP, XTBP_N, XTIP_N          4 x 1.5 um, 4 x 1 um, 1 x 1 um
R2     XTIN_P, XTBN_P, XTHN, XTBN_N, XTIN_N          2 x 1.5 um, 2 x 1 um, 1 x 0.5 um
array  2 x 4 hold units inside a ring of 16 dummies  22.31 um units at a 28 um pitch
=====  ============================================  =================================

Each 3 pF hold capacitor is split into four 22.31 um units (750 fF each, so
the four give the 3.00 pF of the single 44.67 um plate they replace, perimeter
included). ``cells/tnh.spice`` has the same units (XCH_P1 to XCH_P4, XCH_N1 to
XCH_N4), so the schematic, LVS and the simulations see one circuit. The active
units form a 2 x 4 block::

    D  D  D  D  D  D
    D  P  P  N  N  D
    D  N  N  P  P  D
    D  D  D  D  D  D

Each side has one pair on each diagonal, so both sides have their centroid in
the middle of the block, and a linear gradient in either direction moves them
alike. The pattern maps onto itself when it is mirrored and P and N are
swapped, which lets the wiring of the two sides be mirror images. The 16
dummies have both plates on VSSA, joined by Metal5 and TopMetal1 straps and a
TopVia1 in each gap, and they give every active unit the same neighbours. The
28 um pitch leaves a TopMetal1 gap of 6.1 um between top plates, enough for a
1.64 um TopMetal1 strip with the minimum spacing on both sides.

Wiring
------

Within each pair the bottom plates (Metal5) are joined by a bridge across the
gap and the top plates (TopMetal1) by another bridge higher up. The two pairs
of a side meet diagonally through the middle of the block:

- P bottom plates: a Metal5 strip in the vertical centre gap.
- N bottom plates: a Metal5 strip in the horizontal centre gap, which dips to
  Metal4 where it crosses the P strip.
- P top plates: a TopMetal2 L from one pair to the other, over the N plates.
- N top plates: a TopMetal1 strip in the horizontal centre gap.

These middle links are the only place where the two sides are not mirror
images. On the bottom plates, which set the gain, they differ by a few square
micrometres of Metal4, and the extraction gives both outputs 46.7 fF.

The upper pair of each side sends two Metal4 lanes up through the gap between
the top dummies to the switch channels: the bottom plate on the inner lane
and the top plate, through a Metal5 pad and TopVia1 under its TopMetal1
bridge, on the outer lane. The lower pair sends its output down the outer lane
through the bottom dummies to the bottom edge, so OUTP leaves at x = +28.9 um
and OUTN at x = -28.9 um, mirrored. The switch rows are wired as in the OTA:
every source and drain column drops a Metal2 branch to a Metal3 track in the
channel below its row, every gate sends a Metal2 stub up to the channel above,
and Metal4 lanes join tracks of one net. The bottom-plate switches have their
outputs on the middle columns (one of three, two of five), and OUTP and OUTN
share the first track height under each row, so their branches beside the
VOCM branches are as short as possible and equal on both sides.

Ports
-----

Every port is labelled on a Metal4 lane end at the cell edge. The drives come
in at the top edge and the outputs leave at the bottom edge, towards the ADC.

======== ====== =============== ===========================================
Port     Edge   x (um)          Use
======== ====== =============== ===========================================
VDDA     top    -8              n-well tie of the PMOS row
VSSA     top    0               substrate tie of the NMOS row, dummy ring
OP       top    +36             OTA output, tracked onto TOPN
ON       top    -36             OTA output, tracked onto TOPP
OUTP     bottom +28.9           held output, bottom plates of XCH_P
OUTN     bottom -28.9           held output, bottom plates of XCH_N
VOCM     top    +2              output common mode, bottom plates while tracking
TB, TBB  top    +4, -2          bottom-plate switches
TI, TIB  top    -4, -6          input switches
TH, THB  top    +8, +6          hold short
======== ====== =============== ===========================================

The inner nets keep their schematic names, so the benches that probe
``Xtnh.topp`` and ``Xtnh.topn`` (``benches/parts.inc``, ``benches/noise.sp``,
``benches/powerdown.inc``) and ``xdut.topp`` (``benches/tnh_tr.sp``) find
them in the flat extraction as ``topp`` and ``topn``.

Sign-off of the drawn T&H
-------------------------

``signoff run signoff/tnh.toml`` ends SIGNOFF PASS: KLayout DRC with no error,
LVS matched, and the extraction (capacitance only). The rows come from
``benches/tnh_tr.sp`` on the extracted T&H, with the phase generator's
schematic as the bench's fixture. The bench drives each side through 27 kohm
and 1.5 pF, which is what the channel's OTA presents in amplify (23 to
26.5 kohm per side up to 1 MHz over the three corners, from an AC current into
OP and ON of the amplify corebed with the T&H input switches open), and loads
each output with the channel's ADC capacitor.

================ =============== ======== ========= ========
Row              Bar             tt       slow_cold fast_hot
================ =============== ======== ========= ========
gain             at least 0.965  0.9701   0.9708    0.9687
settling (ns)    at most 1250    979      1175      887
pedestal (mV)    -1 to +1        -0.0015  +0.0005   -0.0034
droop (uV)       at most 1000    2.7      1.4       27.6
================ =============== ======== ========= ========

The gain bar follows from the gain budget. The T&H factor enters the channel
gain directly, and at tt each 1% of it costs 0.25 fF of reading at +/-25 fF
against the 0.66 fF that function_tt leaves (1.34 fF of 2.0 fF, below). The
budget took 0.977 with 10 fF of estimated wiring; 0.965 allows 1.2% less, at
most 0.3 fF. The drawn block cannot reach 0.970 at fast_hot, because the
kit's MIM corner makes the hold units 10% smaller there while the extracted
parasitics keep their typical values. Settling is measured to 0.1% (0.025 fF
at 10 mV/fF) from the TRK edge, and the sample is taken 1250 ns after that
edge. The droop is the change of the -250 mV held output over 8 us of the
8.75 us hold that follows the last tracking window.

On the schematic, which no longer carries wire estimates (``signoff sim
signoff/tnh.toml tnh_tr --corner tt,slow_cold,fast_hot --schematic``, same
bench), the gain is 0.9823, 0.9819 and 0.9822 at tt, slow_cold and fast_hot,
and the settling 972, 1173 and 880 ns. The settling is set by the OTA side:
doubling the input switches in a schematic copy gained only 20 ns.

Channel with the drawn T&H
--------------------------

``signoff/chemcap.toml`` gives the T&H its layout, so every channel bench
simulates it extracted, beside the extracted OTA (bias, swnet and phasegen are
schematics). One bench at one corner each:

=========================== ============================= =========== ========= ========
Row                         Bar                           tt          slow_cold fast_hot
=========================== ============================= =========== ========= ========
gain (mV/fF)                8.5 to 11.5                   9.68        9.18      10.26
function (fF)               at most 0.5                   0.283       0.255     0.316
function_tt (fF)            at most 2.0, tt only          1.34        -         -
psrr, 3 samples (dB)        at least 45                   -           -         54.1 to 56.7
stability_dm (deg)          at least 60                   -           92.1      -
stability_cm (deg)          at least 45                   -           60.4      -
=========================== ============================= =========== ========= ========

The runs were ``signoff sim signoff/chemcap.toml steps --corner
tt,slow_cold``, ``steps --corner fast_hot``, ``psrr --corner fast_hot
--samples 3`` and ``stability --corner slow_cold``, at the commit "T&H drawn:
common-centroid hold capacitors, its own sign-off, and the channel simulates
its extraction", with the OTA of that time extracted and the switch network
as a schematic. With the T&H schematic the gain had been 9.77, 9.26 and
10.36 mV/fF and function_tt 1.12 fF (the sign-off table of ``README.md``). The
phase margins are those of the schematic T&H to 0.1 deg.

After the redrawn OTA and the drawn switch network came in (the merge of main
into this branch), the same stability run gives 70.7 deg (differential) and
59.9 deg (common mode), now the worst of three configurations, and the psrr
run 50.9, 53.1 and 54.1 dB for the three samples. The steps runs at tt,
slow_cold and fast_hot did not finish within signoff's 30 minutes on a machine
shared with three other sign-off jobs, so there is no gain figure with all
three blocks drawn yet (design notes, "Steps runs with three drawn blocks").

Extraction
----------

The extraction gives 197 fF of wiring in all (``tnh.wiring_fF``). The figures
per net, in fF, from ``build/extracted/tnh.spice``:

====== ======= ============ ====== ====== ==================
Net    to VSSA to own plate VOCM   other  total
====== ======= ============ ====== ====== ==================
OUTP   28.6    10.8 (TOPP)  3.8    3.6    46.7
OUTN   28.8    10.9 (TOPN)  3.8    3.2    46.7
TOPP   14.0    10.8 (OUTP)  1.4    13.1   39.3
TOPN   13.7    10.9 (OUTN)  2.5    14.2   41.2
====== ======= ============ ====== ====== ==================

Most of the 28.6 fF from OUTP to VSSA is the Metal5 bottom plates themselves:
by the extraction's coefficients (7.1 aF/um2 and 27.5 aF/um of fringe) the
four 23.5 um plates of one side give about 26 fF. The rest is the Metal4 lanes.
The coupling from a bottom plate to its own top plate only adds to C_h. OUTP
and OUTN couple by 2.5 fF, mostly along the edges where P and N units face
each other, and OUTP couples to TOPN by 0.6 fF. The top plates' parasitics
do not move the differential gain, because in hold TOPP and TOPN are one node
and the charge on each bottom plate is fixed when its switch opens.
