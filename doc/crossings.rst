Corner crossings
================

The CI corners pair slow transistors with low supply, cold and slow passives
(slow_cold), and fast transistors with high supply, hot and fast passives
(fast_hot). The specification's ranges also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI. The switch
network has no bench of its own and is run with the OTA in the stability and
noise benches. Where VDDD and VDDA differ, the channel's wake bench runs too,
because its power-down current row rests on the level shifters.

Every figure here comes from one run per bench with no mismatch, with the OTA,
the switch network and the T&H extracted from their layouts and the bias and
the phase generator from their schematics. They come from ``make crossings
CROSSING_JOBS=6`` on the commit named in the README's results (the OTA with
half the VBP density, the wake-up with one amplify cycle after the CMFB tie),
which calls ``signoff sim`` once for each case. The case fast_hot_1v08 also
runs the channel's psrr, steps and wake benches (``--samples 0``), and every
case with VDDA at 1.08 V or a crossed passive corner runs the wake bench:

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
     - ``signoff/chemcap.toml startup ota_ol stability noise psrr steps wake --corner fast_hot --at vdd=1.08 --samples 0``
   * - fast_hot_1v08_vddd_1v08
     - ff, VDDA and VDDD 1.08 V, 85 C, bcs
     - ``signoff/chemcap.toml phasegen_tr tnh_tr wake --corner fast_hot --at vdd=1.08 --at vddd=1.08``
   * - ss_bcs
     - ss, 1.08 V, 0 C, bcs
     - ``crossings/chemcap_crossed.toml startup ota_ol stability noise phasegen_tr tnh_tr wake --corner ss_bcs``
   * - ff_wcs
     - ff, 1.32 V, 85 C, wcs
     - ``crossings/chemcap_crossed.toml startup ota_ol stability noise phasegen_tr tnh_tr wake --corner ff_wcs``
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

Rows of the specification, judged by ``signoff sim``. The wake-up column
also gives the first held reading after the release against the last one,
which the 1% of the row bounds:

=============================  ========  =======  =======  ========  ===============  ========
Case                           startup   stab.    stab.    noise     wakeup (us),     pd (nA)
                               (us)      dm       cm       (fF)      first reading
=============================  ========  =======  =======  ========  ===============  ========
limit                          2 max     60 min   45 min   0.2 max   5 max, 1%        100 max
slow_cold                      1.519     73.3     70.0     0.185     (CI corner)
fast_hot_1v08                  1.420     70.3     78.7     0.2004    4.626, -0.33%    54.6
fast_hot_1v08_vddd_1v08                                              4.626, -0.33%    54.6
ss_bcs                         1.297     69.9     69.7     0.194     4.626, -0.98%    1.2
ff_wcs                         1.430     72.4     79.5     0.188     4.626, -0.32%    64.2
fast_hot_vdda_1v08_vddd_1v32                                         4.626, -0.33%    54.6
fast_hot_vdda_1v32_vddd_1v08                                         4.626, -0.36%    64.4
slow_cold_vdda_1v08_vddd_1v32                                        4.626, -0.32%    1.2
slow_cold_vdda_1v32_vddd_1v08                                        4.626, -0.29%    1.7
=============================  ========  =======  =======  ========  ===============  ========

The channel with fast devices at 85 C and VDDA at 1.08 V (fast_hot_1v08), one
run each with no mismatch: PSRR 54.2 dB (the worse of -25 and +25 fF), and
from the steps bench a gain of 10.39 mV/fF, a largest reading error of 1.63 fF
at the nominal 10 mV/fF and a largest residual of 0.294 fF from the fitted
line. The sign-off's own rows at that crossing, psrr_low_supply (ten samples)
and wakeup_low_supply, are in the README's results.

Block figures that no row of ``signoff/chemcap.toml`` judges:

.. list-table::
   :header-rows: 1

   * - Case
     - OTA A0 (dB)
     - OTA GBW (MHz)
     - OTA (uA)
     - CM error (mV)
     - phasegen gap (ns)
     - phasegen pd (nA)
     - T&H gain
     - T&H settling (ns)
   * - slow_cold
     - 76.0
     - 11.8
     - 68.8
     - 5.3
     - 1.886
     - 0.52
     - 0.971
     - 1175
   * - fast_hot_1v08
     - 70.9
     - 16.4
     - 126.8
     - 5.3
     -
     -
     -
     -
   * - fast_hot_1v08_vddd_1v08
     -
     -
     -
     -
     - 1.286
     - 21.7
     - 0.969
     - 903
   * - ss_bcs
     - 74.9
     - 16.3
     - 84.4
     - 5.3
     - 1.686
     - 0.52
     - 0.969
     - 1093
   * - ff_wcs
     - 74.2
     - 12.7
     - 112.4
     - 5.7
     - 1.033
     - 28.0
     - 0.972
     - 998
   * - fast_hot_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 1.303
     - 21.7
     -
     -
   * - fast_hot_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 0.914
     - 28.0
     -
     -
   * - slow_cold_vdda_1v08_vddd_1v32
     -
     -
     -
     -
     - 1.921
     - 0.52
     -
     -
   * - slow_cold_vdda_1v32_vddd_1v08
     -
     -
     -
     -
     - 1.089
     - 0.91
     -
     -

The CM error is the auto-zero copy's output common mode against VICM in the
ota_ol bench, which the VCMB replica sets.

In fast_hot_1v08 the T&H and phasegen benches ran with VDDD at 1.08 V as well,
in a case of their own, because ``--at vddd`` only applies to benches that use
VDDD.

What to watch
-------------

One row is missed at a crossing. The noise row reads 0.2004 fF with fast
devices at 85 C and VDDA at 1.08 V, against 0.2 fF. It is not new: the
schematic of the previous revision reads 0.2010 fF there and this one 0.2019
fF (``signoff sim signoff/chemcap.toml noise --corner fast_hot --at vdd=1.08
--schematic``). It stands in ``signoff/pending``. Every other row holds at
every crossing, and so does the 70 dB of the OTA's own a0 row, whose least
margin is again at fast_hot with VDDA at 1.08 V (70.9 dB).

The wake-up at ss_bcs holds with little margin (-0.98% against 1%). The
bias is still settling through the wake-up conversion there, because the
fast-charge twin leaves VBP 4.7 mV off the core's level when TIE falls
(design notes, "Wake-up at ss with fast passives"). Before the VBPC copies
were narrowed this case missed the row (14.625 us, -1.07%).

Not run at the crossings: the offset bench, the mismatch samples, the model
bench, and the crossing of VDDD against VDDA at tt.
