Corner crossings
================

The CI corners pair slow transistors with low supply, cold and slow passives
(slow_cold), and fast transistors with high supply, hot and fast passives
(fast_hot). The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI. The switch
network has no bench of its own and is run with the OTA in the stability and
noise benches. Where VDDD and VDDA differ, the channel's wake bench runs too,
because its power-down current row rests on the level shifters.

Every figure here is from the schematic (no layout is drawn), one run per bench
with no mismatch, and comes from ``make crossings`` (``CROSSING_JOBS=2``), which
calls ``signoff sim`` once for each case:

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
     - 1.971
     - 83.4
     - 59.2
     - 0.188
     -
     -
   * - fast_hot_1v08
     - 1.487
     - 74.6
     - 74.9
     - 0.188
     -
     -
   * - ss_bcs
     - 1.908
     - 82.6
     - 57.1
     - 0.180
     -
     -
   * - ff_wcs
     - 1.382
     - 78.5
     - 79.0
     - 0.191
     -
     -
   * - fast_hot_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 4.375
     - 38.6
   * - fast_hot_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 4.375
     - 47.3
   * - slow_cold_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 4.375
     - 0.97
   * - slow_cold_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 4.375
     - 1.47

Block figures that no row judges:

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
     - 76.7
     - 15.2
     - 67.5
     - 2.04
     - 2.91
     - 0.67
     - 0.980
     - 522
   * - fast_hot_1v08
     - 67.3
     - 20.7
     - 118.9
     - 1.43
     - 2.05
     - 22.0
     - 0.979
     - 76
   * - ss_bcs
     - 75.6
     - 21.3
     - 83.0
     - 1.84
     - 2.72
     - 0.68
     - 0.979
     - 428
   * - ff_wcs
     - 71.3
     - 15.5
     - 104.6
     - 1.14
     - 1.59
     - 28.3
     - 0.980
     - 62
   * - fast_hot_vdda_1v08_vddd_1v32
     -
     -
     -
     - 1.45
     - 2.05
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
     - 0.68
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

Every row holds at every crossing. Three figures sit close to their limits or
targets:

- Start-up takes 1.971 us at slow_cold and 1.908 us at ss_bcs against the 2 us
  row.
- The OTA's open-loop gain falls to 67.3 dB at fast_hot with VDDA at 1.08 V,
  below the 70 dB that the OTA was sized for (no row judges it). The gain and
  PSRR rows at that case were not run, since the channel benches are not among
  the shortest benches.
- Noise reaches 0.191 fF at ff_wcs, the highest of all cases, against 0.2 fF.

One case failed at first. The phasegen bench at slow_cold with VDDA at 1.32 V
and VDDD at 1.08 V did not find its operating point ("Transient op failed,
timestep too small", gmin and source stepping failed as well). The same deck
with the phase generator as it was before the PRE interlock needed the
transient start-up there too, and got through. The deck now sets the
power-down levels of the interlock nodes with ``.nodeset``, and that case was
rerun alone with the command in the table. The other cases ran before the
``.nodeset`` was added.

Not run at the crossings: the channel benches steps, offset and psrr, the
mismatch samples, and the crossing of VDDD against VDDA at tt.
