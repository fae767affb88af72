Corner crossings
================

The CI corners pair slow transistors with low supply, cold and slow passives
(slow_cold), and fast transistors with high supply, hot and fast passives
(fast_hot). The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI. The switch
network has no bench of its own and is run with the OTA in the stability and
noise benches. Where VDDD and VDDA differ, the channel's wake bench runs too,
because its power-down current row rests on the level shifters.

Every figure here comes from one run per bench with no mismatch, with the OTA
extracted from its layout and the other blocks from their schematics. They come
from ``make crossings CROSSING_JOBS=3`` on the design as committed with the
narrower OTA boosters (see the design notes), which calls ``signoff sim`` once for each case:

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors, supply, temperature, passives
     - signoff sim arguments
   * - slow_cold
     - ss, 1.08 V, 0 C, wcs
     - ``signoff/chemcap.toml startup ota_ol stability noise phasegen_tr tnh_tr --corner slow_cold``
   * - fast_hot_1v08
     - ff, VDDA 1.08 V, 85 C, bcs
     - ``signoff/chemcap.toml startup ota_ol stability noise --corner fast_hot --at vdd=1.08``
   * - fast_hot_1v08_vddd_1v08
     - ff, VDDA and VDDD 1.08 V, 85 C, bcs
     - ``signoff/chemcap.toml phasegen_tr tnh_tr --corner fast_hot --at vdd=1.08 --at vddd=1.08``
   * - ss_bcs
     - ss, 1.08 V, 0 C, bcs
     - ``crossings/chemcap_crossed.toml startup ota_ol stability noise phasegen_tr tnh_tr --corner ss_bcs``
   * - ff_wcs
     - ff, 1.32 V, 85 C, wcs
     - ``crossings/chemcap_crossed.toml startup ota_ol stability noise phasegen_tr tnh_tr --corner ff_wcs``
   * - fast_hot_vdda_1v08_vddd_1v32
     - ff, 85 C, bcs, VDDA 1.08 V, VDDD 1.32 V
     - ``signoff/chemcap.toml phasegen_tr wake --corner fast_hot --at vdd=1.08 --at vddd=1.32``
   * - fast_hot_vdda_1v32_vddd_1v08
     - ff, 85 C, bcs, VDDA 1.32 V, VDDD 1.08 V
     - ``signoff/chemcap.toml phasegen_tr wake --corner fast_hot --at vdd=1.32 --at vddd=1.08``
   * - slow_cold_vdda_1v08_vddd_1v32
     - ss, 0 C, wcs, VDDA 1.08 V, VDDD 1.32 V
     - ``signoff/chemcap.toml phasegen_tr wake --corner slow_cold --at vdd=1.08 --at vddd=1.32``
   * - slow_cold_vdda_1v32_vddd_1v08
     - ss, 0 C, wcs, VDDA 1.32 V, VDDD 1.08 V
     - ``signoff/chemcap.toml phasegen_tr wake --corner slow_cold --at vdd=1.32 --at vddd=1.08``

The crossed passive corners live in crossings/chemcap_crossed.toml, which
includes signoff/chemcap.toml and adds the corners ss_bcs and ff_wcs. It stays
out of signoff/ because CI runs every configuration there. The noise bench runs
at 85 C in every case, as its row asks.

Results
-------

Rows of the specification, judged by ``signoff sim`` (all met):

.. list-table::
   :header-rows: 1

   * - Case
     - startup (us, max 2)
     - stability_dm (deg, min 60)
     - stability_cm (deg, min 45)
     - noise (fF, max 0.2)
     - wakeup (us, max 5)
     - pd_current (nA, max 100)
   * - slow_cold
     - 1.474
     - 92.1
     - 60.4
     - 0.184
     -
     -
   * - fast_hot_1v08
     - 1.292
     - 77.3
     - 75.3
     - 0.182
     -
     -
   * - ss_bcs
     - 1.350
     - 92.0
     - 58.7
     - 0.174
     -
     -
   * - ff_wcs
     - 1.292
     - 80.3
     - 79.3
     - 0.186
     -
     -
   * - fast_hot_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 4.375
     - 41.1
   * - fast_hot_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 4.375
     - 50.1
   * - slow_cold_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 4.375
     - 1.04
   * - slow_cold_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 4.375
     - 1.56

Block figures that no row of ``signoff/chemcap.toml`` judges:

.. list-table::
   :header-rows: 1

   * - Case
     - OTA A0 (dB)
     - OTA GBW (MHz)
     - OTA current (uA)
     - smallest phasegen gap (ns)
     - P2 open to P1D close at power-down (ns)
     - phasegen power-down current (nA)
     - T&H gain
     - T&H settling (ns)
   * - slow_cold
     - 76.5
     - 14.7
     - 65.9
     - 2.04
     - 2.93
     - 0.40
     - 0.980
     - 522
   * - fast_hot_1v08
     - 70.2
     - 20.5
     - 119.6
     - 1.44
     - 2.05
     - 21.7
     - 0.979
     - 76
   * - ss_bcs
     - 75.5
     - 20.5
     - 80.8
     - 1.88
     - 2.72
     - 0.40
     - 0.979
     - 428
   * - ff_wcs
     - 76.1
     - 15.5
     - 106.4
     - 1.14
     - 1.59
     - 28.3
     - 0.980
     - 62
   * - fast_hot_vdda_1v08_vddd_1v32
     -
     -
     -
     - 1.44
     - 2.04
     - 22.0
     -
     -
   * - fast_hot_vdda_1v32_vddd_1v08
     -
     -
     -
     - 1.02
     - 1.48
     - 28.3
     -
     -
   * - slow_cold_vdda_1v08_vddd_1v32
     -
     -
     -
     - 2.09
     - 2.93
     - 0.69
     -
     -
   * - slow_cold_vdda_1v32_vddd_1v08
     -
     -
     -
     - 1.22
     - 1.81
     - 0.77
     -
     -

In fast_hot_1v08 the T&H and phasegen benches ran with VDDD at 1.08 V as well,
in a case of their own, because ``--at vddd`` only applies to benches that use
VDDD.

What to watch
-------------

Every row of ``signoff/chemcap.toml`` holds at every crossing, and so does the
70 dB of the OTA's own a0 row, which ``signoff/ota.toml`` judges at the three
sign-off corners only. Its least margin is at fast_hot with VDDA at 1.08 V
(70.2 dB). With the boosters as first drawn it was 67.3 dB there, because the
sinks left saturation. The design notes give the cause and the fix. The
narrower booster raises the folding node, which shows at slow_cold and ss_bcs
as a phase lead of the auto-zero loop (92 deg in place of 81 deg). The gain
and PSRR rows of the channel at the crossings were not run, since the channel
benches are not among the shortest benches.

The start-up margin is wider than in the first crossing run (1.971 us at
slow_cold), because the decoupled bias charges its lines through a fast-charge
twin while TIE is high. Noise is highest at ff_wcs (0.186 fF)
against 0.2 fF.

One case failed at first, in the run before the bias was decoupled. The
phasegen bench at slow_cold with VDDA at 1.32 V and VDDD at 1.08 V did not find
its operating point ("Transient op failed, timestep too small", gmin and source
stepping failed as well). The deck now sets the power-down levels of the PRE
interlock nodes with ``.nodeset``, and every case above ran with it.

Not run at the crossings: the channel benches steps, offset and psrr, the
mismatch samples, and the crossing of VDDD against VDDA at tt.
