Sequencer through OpenROAD
==========================

The sequencer (``rtl/chemcap_sequencer.sv``) is taken from RTL to a routed
block by the kit's stock OpenROAD flow, the ``ihp-sg13g2`` platform under
``$FLOW_HOME``. We add nothing to the flow itself. Our settings live in
``flow/config.mk`` and ``flow/constraint.sdc``, and two Tcl hooks replace the
platform's track and layer files. ``make flow`` runs ``flow/run``, which empties
``build/flow`` and calls::

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow NUM_CORES=2 finish

The script stops with an error if the flow fails or logs any ``[ERROR`` line.
The flow's steps depend on the RTL and the SDC but not on ``config.mk`` or the
hooks, which is why every run starts from an empty folder. The routed block is
not used by the channel benches, which run the RTL through d_cosim. The flow
is there to show that the RTL closes on the kit's cells at both corners, and
to give the sequencer's leakage for the datasheet.

=============================  ===================================================
File                           Contents
=============================  ===================================================
``flow/run``                   runs the flow into ``build/flow`` and writes ``leakage.txt``
``flow/config.mk``             design, corners, floorplan, clock tree, routing and fill
``flow/constraint.sdc``        clock, derates, port delays, asynchronous inputs
``flow/make_tracks.tcl``       routing tracks on the cell grid
``flow/fastroute.tcl``         global-routing layer adjustment of 0.3
``flow/final_report.tcl``      per-corner slack and fast-corner power, after extraction
``chemcap/flow_report.py``     reads those reports and prints the figures
=============================  ===================================================

Settings
--------

=============================  ======================  ==========================================
Setting                        Value                   Why
=============================  ======================  ==========================================
``CORNERS``                    slow fast               repair and report at both Liberty corners
``SLOW_LIB_FILES``             slow, 1.08 V, 125 C     the platform's slow Liberty
``FAST_LIB_FILES``             fast, 1.32 V, -40 C     the platform's fast Liberty
``HOLD_SLACK_MARGIN``          0.1 ns                  hold repair aims above zero at the fast corner
``CORE_UTILIZATION``           30%                     a small block, with room for the hold buffers
``PLACE_DENSITY``              0.60
``CTS_CLUSTER_SIZE``           8                       the Liberty's fanout limit of 8 binds clock nets too
``CTS_BUF_DISTANCE``           100 um                  root buffering within the 50 to 200 um that serves on IHP
``MAKE_TRACKS``                0.48 um x, 0.42 um y    Metal1 to Metal5 at the LEF pitches
``FASTROUTE_TCL``              adjustment 0.3          against 0.05 in the platform's file
``FILL_CELLS``                 fill_1, fill_2          no decap cells
=============================  ======================  ==========================================

The platform's own track file puts the horizontal tracks of Metal1, Metal3 and
Metal5 at a 0.48 um pitch, which does not divide the 3.78 um row height. Our
file puts every layer at 0.48 um across and 0.42 um up, the pitches of the
tech LEF. Decap cells are left out of the fill because they leak. With
``sg13g2_decap_4`` and ``sg13g2_decap_8`` in the fill list the fast-corner
leakage rose from 63.7 to 108.7 nW (run ``decap_fill`` below).

The SDC sets a 250 ns clock (4 MHz) on ``clk`` with 0.2 ns of setup and 0.05
ns of hold uncertainty, and derates of 0.95 early and 1.05 late on every cell
and net. Inputs are driven by ``sg13g2_buf_4`` and outputs load 10 fF, more
than the gate of a phasegen level shifter. HOLD and the registered outputs
(AZ, SH, TRK, PRE, VALID) get 50 ns (20% of the period) as their external
maximum and 0 ns as their minimum. HOLD enters through a two-flop
synchronizer, so it is also safe from logic that is not on this clock.

PD and RST_N are asynchronous. They clear every register at once and drive
PD_ANA through gates alone. At their release, every register except the two
synchronizers' first stages is fed its own reset value, so a release close to
a clock edge can only upset a synchronizer. The SDC therefore keeps a 10 ns
``set_max_delay -ignore_clock_latency`` from both ports, which bounds the
clear and PD_ANA, and cuts their hold and removal checks with ``set_false_path
-hold``. Both ports and PD_ANA carry a 0 ns external delay only so that
``check_setup`` finds no unconstrained port.

Figures
-------

Every figure below comes from one run of the flow bench on the design as
committed::

    signoff sim signoff/chemcap.toml flow --corner tt --out build/flow-sim

The bench has ``no_corners``, so the corner on the command line plays no part.
The figures are those of the routed layout, with parasitics extracted by
OpenRCX in the flow's final step, timed in one OpenROAD session with both
Liberty corners loaded. The slack of each corner is read from
``6_corner_slack.rpt``, which ``flow/final_report.tcl`` writes into the flow's
reports with ``report_checks -format slack_only``. The route figure is the
count of ``5_route_drc.rpt``, which must agree with the detailed router's own
count in its metrics file.

=====================  ===========  ===========  ===========  =========
Figure                 slow         fast         Worst        Row
=====================  ===========  ===========  ===========  =========
setup, PD/RST_N bound  8.4816 ns    9.4118 ns
setup, clk             198.6024 ns  199.3061 ns
``setup_slack_ns``                               8.4816 ns    min 0 ns
hold, clk              0.4460 ns    0.1511 ns
``hold_slack_ns``                                0.1511 ns    min 0 ns
``route_violations``                             0            max 0
leakage                96.6 nW      63.66 nW
=====================  ===========  ===========  ===========  =========

The worst setup slack is that of the 10 ns bound on PD and RST_N. The register
paths have almost the whole period. Hold is tightest at the fast corner, on
the path from ``pd_sync`` to ``waking``. The flow put four
``sg13g2_dlygate4sd3_1`` cells into hold paths, two of them on the HOLD input,
because its 0 ns minimum delay meets the clock tree's latency. The detailed
router left 99, 27, 19, 1, 1 and 0 violations after its six iterations, and
the antenna check found no violation.

The block has 107 cells besides fill, 17 of them registers
(``sg13g2_dfrbpq_1``), with 1,705.5 um2 of cells in a core of 4,833.6 um2 and
a die of 11,303.9 um2 (106 um square, most of it the power ring's margin). The
bench run took 75 s on 2 threads (74 s of it in ``flow/run``, of which 24 s
in detailed routing), and earlier runs of ``flow/run`` alone took 70 to 84 s.
The bench runs once in CI.

Leakage
~~~~~~~

``flow/run`` writes ``build/flow/leakage.txt`` from OpenROAD's
``report_power -scene fast`` on the routed block (6_final), the fast Liberty
``sg13g2_stdcell_fast_1p32V_m40C.lib``. The sequencer's leakage on VDDD is
63.66 nW, or 48.23 nA at the Liberty's 1.32 V (the flow bench prints
``leakage_fast_nw`` and ``leakage_fast_na``). It sums the Liberty leakage of
every cell, weighted by the state probabilities of OpenROAD's default
activity. The fill cells have none.

Note that the kit's fast Liberty is characterized at -40 C. No Liberty of the
kit is at the specification's fast_hot corner (1.32 V, 85 C), where the
leakage will be higher. The slow Liberty (1.08 V, 125 C) gives 96.6 nW in the
same run (``6_finish.rpt``). Neither figure is a transistor-level simulation
of the sequencer.

Variants
~~~~~~~~

Four of the settings were also tried against the platform's default, once
each, in a run of its own::

    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow-exp \
        NUM_CORES=2 FLOW_VARIANT=NAME SETTING=... finish

==============  ===============================================  =====  =====  =======  ========
Variant         Change                                           Setup  Hold   Route    Leakage
==============  ===============================================  =====  =====  =======  ========
(committed)                                                      8.482  0.151  0, 24 s  63.7 nW
stock_tracks    the platform's track and FastRoute files         8.481  0.143  0, 29 s  63.7 nW
decap_fill      decap_4 and decap_8 in ``FILL_CELLS``            8.482  0.151  0, 27 s  108.7 nW
cts_default     no ``CTS_CLUSTER_SIZE`` or ``CTS_BUF_DISTANCE``  8.482  0.151  0, 29 s  63.7 nW
one_corner      no ``CORNERS``, repair at the typical corner     8.812  0.067  0
==============  ===============================================  =====  =====  =======  ========

Slacks are in ns, worst of both corners. The route column gives the violations
left and the detailed-routing time. On a block this small, the track and
clock-tree settings change nothing that matters. Detailed routing took 24 to
31 s in every run, the committed settings included, and with 17 sinks the tree
came out the same without the two clock-tree settings. We keep both, because
they cost nothing here and the fanout limit binds on a larger tree. The
one-corner run repaired hold at the typical corner only. It stopped in
``flow/final_report.tcl``, which needs the fast corner, after the extraction.
Timed afterwards at both corners (its 6_final with its own SPEF), it kept
0.067 ns of hold at the fast corner against 0.151 ns, short of the 0.1 ns
margin.

Not run
~~~~~~~

The flow's own KLayout DRC and LVS of the routed block were not run, and no
metal density fill was added (``USE_FILL`` is off). Signoff does not time the
sequencer itself, because the channel's configuration is of kind models. The
slack and route figures are the flow's own.