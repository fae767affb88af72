Design review of the channel plan
=================================

The channel plan was reviewed before design work by reading and hand arithmetic
against the specification's rows. Each failing case found is listed below with
its fix and the bench or test that covers it. The benches are in ``benches/``
and run under ``signoff run signoff/chemcap.toml``; the tests run under
``make test``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake-up with a 25 fF step. Both CMFB capacitor pairs were precharged in
       power-down against VCMB at its rail and set A was inserted for the whole
       first auto-zero, so the auto-zero common mode landed near 0.6 to 0.8 V,
       the first sample read about 24% low and the first good one came near
       14 us.
     - Blocks the wake-up row
     - The sequencer holds PRE for the first 6 wake-up cycles. PRE keeps both
       pairs precharging from the running bias and ties the CMFB control node
       to VCMB (TIE). Set A is inserted for the last 2 cycles only.
     - ``wake`` bench at every corner (first held sample against the final
       one); the sequencer testbench checks PRE for exactly 6 cycles
   * - 2
     - PD rises and the clock stops in the same cycle. A registered power-down
       would never take effect and about 110 uA would keep flowing.
     - Blocks the power-down current row
     - PD sets PDANA and PRE asynchronously and clears the phase requests. Its
       release passes a two-flop synchronizer.
     - ``wake`` bench stops the clock in the cycle where PD rises; the
       sequencer testbench has the same case with the clock stopped
   * - 3
     - The reference electrode's 25 fF of cells was left uncancelled, so the
       summing nodes moved 24 to 35 mV at typical, the gain fell to 9.37 mV/fF
       and the reading missed 2.0 fF at full scale.
     - Blocks the typical reading row, threatens the model row
     - VBH is 0.66 V, so the 250 fF baseline capacitor cancels 275 fF. The
       remaining summing-node shift and its bow are budgeted.
     - ``steps`` bench (gain, reading error, fit error) at every corner, and the
       ``model`` bench, whose model carries the shift and its bow and is held to
       the transistor gain within 2% at every corner
   * - 4
     - Auto-zero leaves the OTA offset on the electrode charge (0.46 fF per mV).
       With an ordinary input pair (2 to 2.4 mV sigma) the 3-sigma offset is
       3.2 to 3.5 fF.
     - Blocks the offset row
     - The OTA input offset with its sinks and sources is held to 1.0 mV sigma
       by long-L current sources in strong inversion and a large input pair.
     - ``offset`` bench, 30 mismatch samples at typical; ``ota_ol`` bench
       prints the OTA's own input offset, run with mismatch samples
   * - 5
     - The OTA noise sampled by the auto-zero switch was missing from the noise
       budget. With a noise factor of 2 to 3 the total is 0.18 to 0.20 fF.
     - Removes the noise margin
     - The term is budgeted, the OTA noise factor is held to 2 and about 1 pF
       of fixed output capacitance limits the sampled noise.
     - ``noise`` bench, .noise on the auto-zero configuration as well as the
       amplify one
   * - 6
     - With HOLD high the T&H outputs are tied to VOCM or frozen, so a PSRR
       read there passes whatever the OTA does.
     - A binding row could pass falsely
     - The PSRR bench reads v(OP) - v(ON) in a held amplify phase, loaded by
       the tracking T&H, and fits a 1 MHz sine together with a straight line,
       so a leakage ramp is not read as ripple.
     - ``psrr`` bench; ``tests/test_measure.py`` fits a known sine on a ramp
       in both signs
   * - 7
     - Fast corner, 85 C, VDDA 1.32 V and VDDD 1.08 V. A sequencer output at
       1.08 V on a VDDA gate leaves its PMOS 0.24 V on and leaks tens of nA per
       gate.
     - Blocks the power-down current row at an allowed pair of supplies
     - Every sequencer output, PDANA included, enters phasegen through a level
       shifter on VDDA.
     - ``phasegen_tr`` bench run with VDDD at 1.08 V at the fast corner and at
       1.32 V at the slow corner; the ``wake`` bench at fast_hot and
       slow_cold with VDDD at 1.08 V against VDDA at 1.32 V and the reverse
       (``make crossings``, results in ``doc/crossings.rst``)
   * - 8
     - Power-down at the fast corner and 85 C. A static driver always has one
       device off, so the phase generator's 40 nA cannot come from long PMOS
       devices and is really a limit on off width.
     - Degrades margin
     - The budget is kept as about 10 um of minimum-length off width in the
       phase generator.
     - ``wake`` bench (channel power-down current at every corner);
       ``phasegen_tr`` bench prints the phase generator's own share
   * - 9
     - Noise at 85 C, found after the first cut was built. The budget took
       the summing-node capacitance as C_b + Cf + wiring, about 350 fF, and
       left out the gate of the input pair that finding 4 made large (about
       0.29 pF), so the charge that S_az freezes was underestimated and the
       total sat near 0.19 fF.
     - Removes the noise margin
     - The summing-node capacitance counts every capacitance on the node, and
       the input pair is cut to 48/0.5 um within the offset margin (case 3.2
       below).
     - ``noise`` bench, which measures the frozen charge on the whole node
       and checks the method against a lone switch and capacitor (kT/C)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - The T&H output returns to VOCM while tracking (5 of every 40 cycles)
       and nothing says when it may be read, so an ADC sampling just before
       the next sample reads zero. A registered VALID could stay high through
       power-down.
     - Wrong readings at the ADC
     - VALID rises two cycles after the sample, falls one cycle before TRK
       rises, and is cleared asynchronously by PD and reset. The ADC samples
       only while VALID is high, and every channel bench reads the held output
       only inside VALID.
     - sequencer testbench (VALID timing, asynchronous clear); ``steps``,
       ``wake`` and ``offset`` read inside VALID
   * - 2.2
     - No signal carried the 6-cycle CMFB precharge of the wake-up, and one
       PDANA could not both start the bias at once and hold the CMFB tie.
       Raw PD wired to the bias would bypass the level shifters.
     - Blocks the wake-up row
     - The sequencer has a separate PRE request. PDANA falls directly with PD
       and, level-shifted, controls only the bias. PRE, also level-shifted,
       holds the CMFB precharge and tie (TIE) and the electrode precharge.
     - sequencer testbench (PRE and PDANA order); ``wake`` bench

Review of the first cut
-----------------------

The netlists, benches and waveforms of the first whole sign-off run were read
as at a design review. Each finding below has its fix and the bench, test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - PSRR at 1 MHz was 34.1 dB at fast_hot (sample 2) against 45 dB. VBP,
       the beta multiplier's diode node at about 130 kohm with about 100 fF
       to ground, missed VDDA by 7 to 9.5%, so the tail and PMOS source
       currents rippled and the output common mode reached the summing nodes
       through Cf, where the 25 fF electrode difference read it as signal.
     - Blocks the PSRR row
     - VBP takes 20 pF of MIM to VDDA and VBPC 5 pF. While TIE is high, a
       twin of the beta multiplier at 20 times its width and a start-up kick
       charge them, so start-up stays within 2 us. The OTA tail is 88/2 um.
     - ``psrr`` bench, 10 mismatch samples at every corner, with the
       extracted OTA; every attempt is in ``doc/design_notes.rst``
   * - 3.2
     - The noise bench took the summing-node capacitance as C_b + Cf +
       40 fF and left out the input pair's gate (0.29 pF for 80/0.5 um), so
       the auto-zero term read 0.126 to 0.134 fF where the frozen charge
       gives 0.155 to 0.161 fF, and the total sat near 0.19 fF.
     - Figure wrong, row at its edge
     - The bench measures the frozen charge as the S_az current, through
       0 V meters between the OTA outputs and swnet, integrated into 1 F,
       and weights its low-frequency part by 1 - cos 2 pi f T (T = 1.75 us).
       The input pair is 48/0.5 um in place of 80/0.5 um. The aimed 10%
       margin was not reached: the trials are in ``doc/design_notes.rst``.
     - ``noise`` bench at every corner, 85 C, with its kT/C check of a lone
       switch and capacitor; ``tests/test_measure.py`` and
       ``tests/test_post.py``
   * - 3.3
     - The CMFB switches at the control node (0.3/0.13 um) passed VCMB at
       about 25 kohm at slow_cold, a pole near 23 MHz close to the
       common-mode crossover, which a 3-sigma threshold shift moves lower.
     - Risks the common-mode stability row
     - The four control-node switches and the tie are 2 um wide.
     - ``stability`` bench at every corner; one run of it with 10 mismatch
       samples at slow_cold, recorded in ``doc/design_notes.rst``
   * - 3.4
     - The stability and noise benches instantiated ota_core and ota_cmfb
       directly, so once the OTA is drawn they would have stayed on the
       schematic without a word. ota_cmfb took SAB, RAB and TIEB and used
       none of them.
     - Extracted sign-off silently schematic, LVS ports
     - The unused ports are gone. The CMFB output (CMC) and the sink gates
       (CMG) are separate pins of ota, joined in chemcap_channel, so that
       the benches open both loops at the cell's pins and instantiate ota
       only.
     - ``stability`` and ``noise`` benches under ``signoff run`` with the
       OTA's layout key; LVS of ``signoff/ota.toml``
   * - 3.5
     - The offset figure and the amplify noise term divided by the nominal
       10 mV/fF, which is 2.4% low at tt and 7% at slow_cold.
     - Figure wrong
     - The offset deck puts +25 fF in its wake-up conversion and divides the
       next conversion by the gain between the two. The amplify noise term divides by an AC charge
       gain of the same run.
     - ``offset`` bench, 30 samples at tt; ``tests/test_post.py``
   * - 3.6
     - PRE drove P1D without the P2 interlock, so at a power-down in
       phase 2, P1D closed 1 to 2 ns before P2 opened, shorting VBH to VSSA
       and VOCM to the outputs.
     - Kicks the shared references
     - PRE reaches P1D through a NOR with P2_LATE, so P1D closes only once
       P2 has opened.
     - ``phasegen_tr`` bench, PD edge in phase 2 at every corner
       (``gap_pd_p2_p1d_ns``)
   * - 3.7
     - The supply response at slow_cold was not sinusoidal in the PSRR
       waveform (sample 1, held amplify phase), unlike tt and fast_hot.
     - Margin unknown
     - Explained, not fixed. The high output at 0.72 V leaves the PMOS
       cascode on OP 36 to 56 mV of saturation margin at 1.08 V, and that
       margin moves with the ripple. The 1 MHz fit is not hurt, and
       slow_cold is the best PSRR corner. A wider cascode only moves the
       margin to the source below it.
     - ``psrr`` bench at slow_cold; ``doc/design_notes.rst``
   * - 3.8
     - ``signoff/chemcap.toml`` and ``doc/design_notes.rst`` still said that
       PSRR samples 2 and 8 at tt failed their operating point, where all
       30 solve.
     - Stale text
     - Both corrected.
     - Reading of both files

Review of the signed-off channel
--------------------------------

The channel and the drawn OTA were reviewed again once both signed off, from
the sign-off run, every netlist and bench, and the drawn OTA. Each finding is
listed with its fix and the row, bench or test that now covers it. The rows
named here are the project's own rows in ``signoff/chemcap.toml``,
``signoff/ota.toml``, ``signoff/swnet.toml`` and ``signoff/tnh.toml``, so they
run in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - stability_cm at slow_cold. In cycles 33 and 34 of every conversion SH
       is high and TRK still low, so the OTA runs with set B inserted and
       the T&H holding, about 1 pF on each output. The stability bench ran
       the amplify phase with the T&H tracking only. With the amplify copy's
       T&H held, the CM phase margin was 35.5 deg at slow_cold, 57.7 at tt
       and 70.9 at fast_hot, against 45 deg. Set B's output transmission
       gates (XSB1 to XSB4, 0.3/0.6 um) were the weak point.
     - The stability bench runs a third configuration (amplify, T&H
       holding) and both figures take the worst of all three. Set B's
       output gates are four times wider (1.2/2.4 um), and the OTA's output
       loads are 2 pF (design notes, "Noise with the working cascodes and
       the drawn switch network").
     - ``stability`` bench (``pm_dm_deg``, ``pm_cm_deg``, rows stability_dm
       and stability_cm) at every corner; ``tests/test_post.py``;
       ``steps``, ``offset`` and ``psrr`` rerun in the same CI run
   * - 2
     - Auto-zero phase at slow_cold. With the outputs tied to the inputs at
       VICM = 0.35 V the regulated NMOS cascodes sat in triode (VDS 17 mV
       against a Vdsat of 117 mV), and the auto-zero loop gain at 10 Hz was
       49.8 dB against 76.5 dB in amplify. The design notes had called this
       a phase lead of the narrower booster.
     - Each booster sees its folding node through a weak-inversion NMOS
       diode fed by one source finger, so the folding node sits at the
       difference of two NMOS gate voltages, near 0.18 V at every corner.
       The sinks are wider and longer (design notes, "Auto-zero gain of the
       OTA"), and the old note is corrected.
     - ``ota_ol`` bench in ``signoff/ota.toml``: rows az_gain (at least
       70 dB) and cascode_margin (at least 40 mV at tt and slow_cold, with
       its fast_hot row)
   * - 3
     - The block benches ota_ol, phasegen_tr and tnh_tr had no row, so they
       never ran in CI, yet this review named their figures as covers. A
       negative gap or a missing edge would have passed.
     - Project rows on those figures.
     - Rows phasegen_gap (every non-overlap gap at least 0.3 ns) and
       phasegen_pd (at most 40 nA, the phase generator's share of the
       power-down budget) in ``signoff/chemcap.toml``; the T&H gain and
       settling rows of ``tnh_tr`` in ``signoff/tnh.toml``; ota_offset (30
       mismatch samples, at most 3 mV at 3 sigma) and az_gain in
       ``signoff/ota.toml``
   * - 4
     - The model-moving circuit fault (baseline precharge wired to VICM at
       the channel level) left every block run unchanged, so the model's own
       figures did not move. It was caught only because the transistors read
       a fifth low.
     - A block-level slip that the model's block runs see: both feedback
       capacitors typed for 80 fF, in the schematic and the layout script,
       aimed at a row on the model's own gain. The VICM fault stays.
     - Row model_gain_window (the model's gain within 8.5 to 11.5 mV/fF) and
       ``tests/faults/feedback_cap_80f.patch``
   * - 5
     - The noise terms were referred to the input by the nominal 0.6 V step.
       The real signal charge is delta C times (0.6 V less the summing-node
       shift), and at fast_hot the shift is about +28 mV, so every term read
       about 5% low.
     - The noise deck measures the shift at the same corner on a copy of the
       core switched from auto-zero to amplify, and the post refers every
       term by the step less that shift, which it also prints.
     - ``noise`` bench (rows noise and summing_shift, the shift within
       +/-90 mV); the fault ``tests/faults/baseline_cap_decade.patch``,
       aimed at summing_shift; ``tests/test_post.py``
   * - 6
     - OTA layout. The folding nodes were unbalanced (85.6 fF on FN against
       105.4 fF on FP), and the SA clock coupled 5.86 fF onto FP and nothing
       onto FN. VDDA had a lane on the left only and VSSA on the right only.
     - Guard tracks at the group boundaries and supply lanes on both sides
       (``doc/ota_layout.rst``).
     - ``symmetry`` bench in ``signoff/ota.toml``: rows fold_balance (at
       most 2 fF) and fold_clock (at most 0.1 fF)
   * - 7
     - 15 of the OTA's 23 ports ended inside the cell, so the top-level
       wires, clocks included, would have crossed the core unextracted.
     - Every port at the cell edge, the clocks on the side away from the
       inputs.
     - LVS of ``signoff/ota.toml``; ``doc/ota_layout.rst`` and its picture
   * - 8
     - Only the input pair had dummies, the pair's well margins differed
       left and right, and no fill blockage was drawn, so the chip's fill
       would land in the matched areas unevenly.
     - Dummies at the ends of every matched row, equal well margins and a
       fill blockage over the matched areas.
     - DRC of ``signoff/ota.toml``; the kit's density deck, run and recorded
       in ``doc/ota_layout.rst``
   * - 9
     - Nothing checked the symmetry that the layout notes claimed. LVS merges
       parallel devices and a0 cannot see parasitic capacitance.
     - A command bench reads the capacitances of the extracted OTA.
     - ``symmetry`` bench (``chemcap/symmetry.py``) with rows fold_balance,
       fold_clock and input_output in ``signoff/ota.toml``;
       ``tests/test_symmetry.py``
   * - 10
     - Tried as a new user would: ``make`` printed nothing, ``make tests``
       and ``make doc`` answered "up to date", ``make sim`` listed ``ota`` as
       a bench, and ``make sim`` before ``make layout`` or ``make datasheet``
       before a sign-off run failed without naming the missing step. The
       README's first command was silent for minutes, and two facts had two
       figures each.
     - A default target that lists the targets, folder names refused,
       ``tests`` as a name of ``test``, hints that name the missing step, a
       README that says how long the first command runs and what it prints,
       and one figure for each fact.
     - ``tests/test_make.py``; README and datasheet

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - ff, 85 C, VDDA 1.08 V, full-scale reading: the PMOS cascode above
       the high output in triode, PSRR 28 dB.
     - Half the VBP density, cascodes 96u/0.8u, VBPC diode 2.2u/2u, VBP
       30 pF.
     - ``psrr`` bench at both ends; row psrr_low_supply
   * - 2
     - ff, 85 C, VDDA 1.08 V: the wake-up auto-zero began with CMC at VCMB,
       so the first sample read 1.15% high.
     - One amplify cycle after the CMFB tie.
     - ``wake`` bench; row wakeup_low_supply; logic bench
