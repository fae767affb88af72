Channel model
=============

The channel model (``chemcap/model.py``) predicts the gain, offset, noise and
supply rejection of the channel from a handful of block figures: capacitances,
the OTA's gain, input noise and common-mode errors, and the tracking of the bias
lines. Every figure comes from small block runs at the corner being judged, which
the ``model`` bench (``chemcap/model_bench.py``) makes itself through the header
and cells that signoff hands it. The same bench also runs the channel at
transistor level for two conversions, and the model's gain must agree with that
reading within 2% (the specification's model row). Nothing in the model is fitted
to the transistor reading.

Records that would take too long at transistor level (a 201-point transfer curve,
a PSRR sweep, the noise budget) come from the model.

Gain
----

In phase 1 each electrode is precharged to VPRE while the summing node sits at
VICM, and each baseline capacitor holds VBH on its bottom plate. In phase 2 the
electrode delivers C_el times its step, the baseline takes C_b VBH back, and the
CMFB pins the output common mode at VOCM. What the baseline does not cancel
moves both summing nodes together by::

    delta = (C_el s - C_b VBH + Cf e2) / C_tot

    s     = VPRE - V_X1 = 0.6 V - e1
    C_el  = electrode of 25 fF of cells + dC/2   (the mean of both sides)
    C_tot = summing node in phase 2 + dC/2       (C_el, C_b, Cf, switches, wiring, OTA input)

Here e1 is the error of the summing-node level in phase 1 against VICM, and e2
that of the output common mode in phase 2 against VOCM. Only the cell
difference lands on Cf, so the held output is::

    out(dC) = dC (s - delta) / (Cf + C_xo) * 1 / (1 + 1/(A0 beta)) * C_h / C_node

    beta    = (Cf + C_xo) / (summing node in phase 2 + differential OTA input)
    C_node  = C_h + bottom-plate switch junctions + wiring + 50 fF ADC load

C_xo is the OTA's own coupling from the opposite output to an input, which acts as
a little more feedback capacitance (0.03 fF, so it hardly counts). The T&H term is
the charge sharing of the bottom-plate T&H in hold.

At tt the baseline nearly cancels the electrodes (delta is 0.4 mV at zero
difference). At slow_cold the MIM capacitors sit 10% high, so C_b VBH wins and
delta is -25 mV, which raises the gain by about 4% and makes up part of the 9%
that Cf loses. The dC/2 in C_el makes delta grow with the cell difference, about
12 mV at +25 fF, and that is the bow of the transfer. At tt the +25 fF reading
is 4.0% smaller than the -25 fF one in the model and 3.9% smaller in the
transistor run. The bow cancels in a two-point slope, so the gain row compares
the slope between -25 and +25 fF on both sides, and the bow shows up only in the
nonlinearity figure.

Offset
------

The model gives the 1-sigma input-referred offset from three terms:

- The OTA offset. Auto-zero does not cancel it on the electrode charge, because
  each electrode is precharged to the absolute VPRE, so it gives C_el Vos / 0.6 V
  (0.46 fF per mV). The OTA's sigma is taken from the operating point of the
  input pair, the sinks on the folding nodes and the PMOS sources: each device's
  threshold and current-factor draws, with the kit's Pelgrom coefficients and the
  device area, become a current at its drain, which is referred to the input
  through the transconductance of one side of the pair. Cascodes and boosters
  are left out.
- Baseline capacitor mismatch, sqrt(2) sigma(C_b)/C_b times C_b VBH / 0.6 V, with
  the kit's MIM mismatch over the area of one baseline capacitor.
- Switch charge mismatch. The threshold mismatch of S_az, S_pre (half of their
  channel charge lands on the island as they open) and S_sh (all of its channel
  charge stays in the island) times the gate capacitance of each, from the
  operating point of the switch network.

The offset is printed as ``model_offset_sigma_ff`` and gates nothing.

Noise
-----

The noise terms follow the noise bench (the noise row is an estimate from .noise
and sampled kT/C) and are computed at 85 C, the row's temperature. The noise runs
of the model set ``.temp 85``, and the rest of the bench runs at the corner's
temperature. Every term is differential and input-referred, in fF rms:

- ``electrode_ktc``, the precharge kT/C of both electrodes, sqrt(2 kT C_el) / 0.6 V.
- ``az_frozen``, the charge that S_az freezes on the summing node C_X (C_b, Cf,
  switches, wiring and the differential input of the OTA). It is the island's own
  kT/C, 2 kT C_X, plus C_X squared times the OTA's input noise density as the
  unity-gain phase 1 loop passes it to the island, ``|T1 / (1 + T1)|^2``. The slow
  part of that noise is read again at the end of phase 2, so its power is
  weighted by 1 - cos(2 pi f T) with T = 1.75 us, as in the noise bench.
- ``amplify``, the OTA's input noise in phase 2 times the noise gain C_tot / Cf
  within the loop band, ``|A beta / (1 + A beta)|^2``, over the charge gain 0.6 V / Cf.
  It is integrated from 10 Hz with its full weight, as in the noise bench, which
  overstates the slow part.
- ``tnh_ktc``, the kT/C that both T&H output nodes keep when S_b opens, over the
  channel gain.

Supply rejection
----------------

The model follows the path found while the PSRR row was closed (design notes,
"PSRR with a full-scale output"). The supply ripple reaches the bias lines only
partly (VBP tracks VDDA to 99.1% at 1 MHz at tt), the OTA turns each line's
error into output common mode, and the output common mode reaches both summing
nodes through Cf. The OTA also pushes charge into its inputs when its tail
moves. The electrode difference turns the summing-node common mode into
differential charge, which the loop puts on Cf::

    v_ocm = G_dd + sum over PMOS lines of G_k (T_k - 1) + sum over NMOS lines of G_k T_k
    v_x   = (Cf v_ocm + q_in) / C_tot
    v_od  = dC v_x / (Cf + C_xo) * A beta / (1 + A beta)
    PSRR  = -20 log10 |v_od|        at dC = 25 fF, per volt of ripple

T_k is each bias line's response to the supply with the OTA as its load. G_dd is
the OTA's output common mode from its supply with ideal bias lines, and G_k is
that from each line. q_in is composed in the same way from the current that the
OTA pushes into its held inputs. The condition is that of each of the PSRR
bench's two runs (amplify phase held, T&H tracking, 25 fF of difference),
without mismatch. The model gives the same figure for either sign of the
difference, while the bench judges the worse of -25 and +25 fF.

Block runs
----------

The bench writes its decks from ``benches/model/`` into the run folder, each
with signoff's header and cells after the title line, and runs them in turn with
one ngspice thread. The OTA is the one that signoff supplies (extracted from its
layout), and the other blocks are schematics. Fixtures in the decks (sources that
hold a node, 1 F and 1 GH parts that close a loop at DC only, the servo on the
CMFB plates) are ideal and say so.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and analysis
     - Parameters
   * - passives.sp
     - switch network in both phases and the T&H, every port held by a source,
       AC at 100 kHz, plus the operating point of the closed switches
     - C_el, C_b, Cf, both summing-node islands, C_h, C_node, switch gate
       capacitances
   * - amplifier.sp
     - bias and OTA on one supply, amplify phase, T&H tracking as the load
     - A(f) and A0, the bias lines' tracking of the supply, 10 kHz to 10 MHz
   * - supply.sp
     - OTA with its bias lines from fixtures at the bias's levels
     - G_dd, G_k and the current into the held inputs, 10 kHz to 10 MHz
   * - loads.sp
     - OTA with its outputs held at AC ground, and the static auto-zero core
       (``corebed``)
     - OTA input capacitance (differential and common mode), C_xo, e1, e2,
       gm and ids of the devices that set the offset
   * - noise.sp
     - at 85 C: the OTA's input-referred noise (.noise), its gain, and the
       phase 1 loop gain of ``corebed`` broken at the OTA inputs
     - S_in(f), A(f), T1(f)
   * - conversions.sp
     - the whole channel with its sequencer, two conversions at -25 and
       +25 fF, the first being the wake-up conversion
     - the transistor gain, from conversions 1 and 2

A conversion leaves almost nothing in the next one, so the deck reads the
wake-up conversion as the first of its two. A copy of an earlier form of the deck
with the order reversed (0, +25, -25 fF, tt, run once outside signoff) gave a
slope 0.04% below that of the bench, and the +25 fF reading moved by 0.17 mV.
The wake-up conversion itself is within 1% of the next ones (the wake row), and
at fast_hot it reads 0.6% more than a later conversion of the same cells
(steps bench, steps 1 and 6), which makes the transistor gain there 0.27% higher
than the three-conversion form that skipped it gave.

The deck ``supply.sp`` also reads an ideal 10 fF from the supply onto a node
held like the OTA inputs, and the bench refuses the run unless it reads +10 fF.
Every parameter goes into ``parameters.csv`` with the run it came from.

Results
-------

The figures below were printed by the model bench in the whole ``.ci/run`` on
a fresh clone at the commit "Design review: the offset deck's gain comes from
its wake-up conversion", one run for each corner with no mismatch, on the
extracted OTA and the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - model gain, two-point slope (mV/fF)
     - 9.721
     - 9.222
     - 10.294
   * - transistor gain, conversions 1 and 2 (mV/fF)
     - 9.747
     - 9.229
     - 10.350
   * - gain_match_pct, row model_gain, -2 to +2 (%)
     - -0.26
     - -0.07
     - -0.54
   * - nl_pct_fs, stretch row, at most 0.5 (%FS)
     - 0.68
     - 0.65
     - 0.72
   * - delta at zero difference (mV)
     - +0.4
     - -25.2
     - +29.3
   * - offset, 1 sigma (fF)
     - 0.57
     - 0.59
     - 0.54
   * - noise at 85 C (fF rms)
     - 0.192
     - 0.192
     - 0.193
   * - PSRR at 1 MHz, 25 fF (dB)
     - 56.5
     - 56.7
     - 54.9

The nonlinearity stretch row (0.5% of full scale) is missed at every corner. The
bow of delta leaves 0.33 to 0.36 fF from the fitted line at the ends of the span,
which is 0.65 to 0.72% of the 50 fF span. The model's figure agrees with the
steps bench, which fits six conversions with 0.26 to 0.32 fF of residual (README).

The transistor figures to compare with come from the noise and psrr benches
of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - model noise terms: electrode, frozen, amplify, T&H (fF)
     - 0.087, 0.164, 0.050, 0.006
     - 0.087, 0.162, 0.054, 0.006
     - 0.087, 0.166, 0.047, 0.006
   * - model noise (fF rms)
     - 0.192
     - 0.192
     - 0.193
   * - noise bench terms: electrode, frozen, amplify (fF)
     - 0.087, 0.155, 0.037
     - 0.087, 0.158, 0.038
     - 0.087, 0.150, 0.039
   * - noise bench (fF rms)
     - 0.181
     - 0.184
     - 0.178
   * - model PSRR at 1 MHz (dB)
     - 56.5
     - 56.7
     - 54.9
   * - psrr bench, worst to best of 10 samples (dB)
     - 54.8 to 61.3
     - 59.2 to 68.7
     - 52.5 to 56.6

The model's noise is 4 to 9% above the noise bench. Its frozen charge is 2 to
11% higher and its amplify term 21 to 42% higher. The amplify term takes the
loop from the OTA's open-loop gain and the computed beta, and leaves out the
filtering of the tracking T&H.

The model's PSRR lies within the spread of the ten transistor samples at tt and
fast_hot, and 2.5 dB below the worst of them at slow_cold. While the model was
built, with the first boosters, a nominal psrr run at slow_cold gave 64.0 dB,
7 dB above the model. We have not found which path makes the difference there. At slow_cold the PMOS cascode on the high output works 36
to 56 mV from saturation at full scale (design notes, "Slow_cold waveform"),
while every block run of the model sits at a balanced output, and the model has
no path from the supply to the differential output at an unbalanced operating
point. That is the first place to look. The 10 mismatch samples of the PSRR row
are not modelled. At 10 kHz the model gives 44 dB, because VBP tracks the supply
to only 96% there. That holds for a held amplify phase, and the row is judged at
1 MHz only.

The offset bench's 30 samples at tt gave a mean +/- 3 sigma of -1.66 to +1.52 fF
in the same run, about 0.53 fF per sigma, against the model's 0.57 fF.

Records
-------

``make records`` runs the bench at tt, slow_cold and fast_hot in one ``signoff
sim`` (three at a time), and copies each corner's records to
``build/records/CORNER/``. It fails
if any file is missing. Each file starts with a ``#`` line that names the model
and the corner.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
     - Contents
   * - transfer.csv
     - delta_c_ff, out_mv, residual_ff
     - 201 points from -25 to +25 fF, residual from the best-fit line, input-referred
   * - psrr.csv
     - freq_hz, psrr_db
     - 61 points from 10 kHz to 10 MHz, 20 a decade, at 25 fF of difference
   * - noise_budget.csv
     - term, noise_ff_rms
     - electrode_ktc, az_frozen, amplify, tnh_ktc and total, at 85 C
   * - parameters.csv
     - name, value, unit, source
     - every block figure the model used, with the deck and analysis it came from

The bench took 160 to 171 s for each corner with the three corners side by
side (``signoff sim signoff/chemcap.toml model --corner tt,slow_cold,fast_hot
-j3``), of which the two transistor conversions took 118 to 138 s.
