chemcap-readout channel datasheet
=================================

chemcap-readout reads the coupling capacitance of cells cultured over a
sensing electrode and gives it as a differential voltage at OUTP and OUTN,
10 mV per fF over a cell difference of -25 to +25 fF, at 100 kS/s. It runs on
IHP SG13G2 sg13_lv devices at 1.2 V and sleeps between scans with a wake-up of
under 5 us.

The channel works by differential charge sharing with baseline cancellation.
In the auto-zero phase both electrodes are precharged to VPRE (0.95 V, which is
VICM + 0.6 V) while the OTA sits in unity gain with its inputs at VICM
(0.35 V). In the amplify phase each electrode is switched onto its summing
node and delivers 0.6 V times its capacitance. At the same time the bottom
plate of a 250 fF baseline capacitor on each summing node falls from VBH
(0.66 V) to ground and takes back 165 fC, which is the charge of 275 fF
stepped by 0.6 V. That covers the 200 fF of electrode stray, the 50 fF wire
and the 25 fF of cells that the reference electrode carries, so the summing
nodes stay near VICM and only the cell difference reaches the 60 fF feedback
capacitors. The OTA output then moves by 0.6 V over 60 fF, which is 10 mV for each fF of
difference. A bottom-plate track-and-hold samples it at the end of the amplify
phase and holds it for the ADC until the next sample. For example, a sensing
electrode with 25 fF more cells than the reference reads about +240 mV at
OUTP - OUTN (241 mV at tt in the wake bench).

The baseline capacitors are sized for the electrode of the benches (200 fF
stray, 50 fF wire, 1 kohm of electrolyte, 25 fF of cells on the reference). A
different electrode moves the summing nodes away from VICM in the amplify
phase, which changes the gain as described in the gain budget of the
architecture.

Block diagram
-------------

::

   ELS ──┐                  ┌──────────┐          ┌─────┐
         ├─ swnet ──XP/XN──►│   ota    │──OP/ON──►│ tnh │──OUTP/OUTN──► ADC (50 fF each)
   ELR ──┘ (C_b, Cf, S_*)   │ SC CMFB  │          └─────┘
                            └────▲─────┘
              bias ──VBP..VCMB───┘
   CLK, PD, HOLD ──► sequencer (VDDD) ──AZ SH TRK PRE PDANA──► phasegen ──► switch gates (VDDA)

The analog blocks are hand-written SPICE subcircuits in ``cells/``, and the top
cell ``chemcap_channel`` only wires them together. We take them in the
order the signal passes them, with the support blocks last.

- ``swnet`` holds the electrode switches (S_pre, S_sh), the baseline
  capacitors with their bottom-plate switches (S_bh, S_bl), the feedback
  capacitors with their reset and output switches (S_fr, S_fo) and the
  auto-zero switches (S_az), one set per side.
- ``ota`` is a PMOS-input folded cascode with regulated NMOS cascodes and a
  switched-capacitor CMFB with two capacitor pairs. Set A (VICM) is inserted in
  auto-zero and set B (VOCM) in amplify, and each is refreshed from its
  reference while the other is in use. The OTA is the one drawn block
  (``doc/ota_layout.rst``).
- ``tnh`` has 3 pF per side and gives its output on the bottom plates, which
  sit at VOCM while it tracks.
- ``bias`` is a beta multiplier on rppd with a start-up circuit and power-down
  clamps. VBP and VBPC are decoupled to VDDA for supply rejection, and a
  fast-charge twin brings them up while TIE is high.
- ``phasegen`` shifts the sequencer's requests from VDDD to VDDA and makes the
  non-overlapping switch drives. Every switch that touches a summing node opens
  before the switches at its far side.
- The sequencer (``rtl/chemcap_sequencer.sv``) is synthesizable SystemVerilog on
  VDDD. A 40-cycle counter issues the requests of each conversion, and after
  power-down a 16-cycle wake-up conversion starts at cycle 24. Its auto-zero
  has one amplify cycle between the CMFB tie and the last two auto-zero
  cycles, so that set A goes in with the control node at its loop level. The
  sequencer is not part of ``chemcap_channel``. The channel benches run it
  through d_cosim, built by Verilator, and the logic benches run it in Icarus.

Ports
-----

``chemcap_channel`` has these ports. The digital inputs come from the
sequencer.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - VDDA
     - analog supply, 1.2 V (1.08 to 1.32 V)
   * - VSSA
     - ground
     - VSSA
     - analog ground
   * - VDDD
     - supply
     - VDDD
     - input side of the level shifters, 1.08 to 1.32 V, independent of VDDA
   * - ELS
     - analog in/out
     - VDDA
     - sensing electrode, precharged to VPRE in auto-zero and shared onto XP in amplify
   * - ELR
     - analog in/out
     - VDDA
     - reference electrode, the same onto XN
   * - OUTP, OUTN
     - analog out
     - VDDA
     - held output on the T&H bottom plates, common mode VOCM, OUTP - OUTN rises with the sensing electrode's cells, for an ADC load of 50 fF on each
   * - VPRE
     - reference in
     - VDDA
     - electrode precharge level, 0.95 V
   * - VICM
     - reference in
     - VDDA
     - summing-node level in auto-zero and CMFB set A, 0.35 V
   * - VOCM
     - reference in
     - VDDA
     - output common mode in amplify, feedback capacitor reset, CMFB set B and T&H bottom plates while tracking, 0.6 V
   * - VBH
     - reference in
     - VDDA
     - baseline capacitor bottom plates in auto-zero, 0.66 V
   * - AZ
     - digital in
     - VDDD
     - auto-zero request (phase 1)
   * - SH
     - digital in
     - VDDD
     - amplify request (phase 2, charge sharing)
   * - TRK
     - digital in
     - VDDD
     - T&H track request, its falling edge is the sample
   * - PRE
     - digital in
     - VDDD
     - high in power-down and in the first 6 wake-up cycles, closes S_pre, S_bh and S_fr once phase 2 is open, ties the CMFB control node to VCMB and runs the bias fast charge (TIE)
   * - PDANA
     - digital in
     - VDDD
     - analog power-down, asynchronous

The benches drive each reference from an ideal source through 1 kohm with
10 pF of decoupling to ground. The figures below hold for references of that
kind.

The sequencer has these ports, all on VDDD.

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Function
   * - CLK
     - in
     - 4 MHz clock, one conversion is 40 cycles
   * - RST_N
     - in
     - asynchronous reset, active low, acts as PD while low
   * - PD
     - in
     - power-down, asynchronous when asserted, synchronized by two flops when released
   * - HOLD
     - in
     - test input, keeps the amplify phase with TRK asserted while high (tie low in use)
   * - AZ, SH, TRK, PRE
     - out
     - phase requests to ``chemcap_channel``, registered on the rising clock edge
   * - PD_ANA
     - out
     - PD or reset, combinational, so it follows PD with the clock stopped (PDANA at the channel)
   * - VALID
     - out
     - the held sample may be read by the ADC

Operating sequence
------------------

A conversion is 40 cycles of the 4 MHz clock (10 us), counted from the sample
edge. The sequencer decodes each request from its next state, so every
request changes on a clock edge and never glitches. phasegen adds the
non-overlap gaps of a few gate delays.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Requests
     - Switches closed
     - T&H
   * - Auto-zero (phase 1)
     - 0 to 32 (8.25 us)
     - AZ
     - S_az, S_fr, S_pre, S_bh, CMFB set A
     - holds
   * - Amplify (phase 2)
     - 33 to 39 (1.75 us)
     - SH, and TRK from cycle 35
     - S_sh, S_bl, S_fo, CMFB set B
     - holds, then tracks in cycles 35 to 39
   * - Sample
     - end of cycle 39
     - TRK falls
     - the T&H bottom-plate switch opens first, then its input switch, and the hold switch shorts the top plates
     - holds

VALID is high in cycles 2 to 33, so the ADC has 8 us in every 10 us period
to read the sample. It rises 0.5 us after the sample edge and falls at the
end of the first amplify cycle, one cycle before the T&H tracks again. While
TRK is high OUTP and OUTN both sit at VOCM, which is why the wake-up figure
shows the output at zero shortly before each new sample.

The wake-up conversion is shorter. The release of PD passes the two-flop
synchronizer, and the counter then starts at cycle 24. Times below run from
the first rising clock edge that sees PD low.

.. list-table::
   :header-rows: 1

   * - Wake-up step
     - Cycles
     - Time (us)
     - What happens
   * - Synchronizer
     - none
     - 0 to 0.5
     - the bias starts as soon as PD falls, the requests stay as in power-down
   * - Auto-zero, CMFB tied
     - 24 to 29
     - 0.5 to 2.0
     - PRE and AZ high, both CMFB pairs precharge from the running bias, the control node stays on VCMB
   * - Amplify, CMFB set B
     - 30
     - 2.0 to 2.25
     - PRE low and SH high, set B brings the control node from VCMB to its loop level
   * - Auto-zero
     - 31 and 32
     - 2.25 to 2.75
     - AZ high, set A inserted
   * - Amplify
     - 33 to 39
     - 2.75 to 4.5
     - SH, and TRK from cycle 35 (3.25 us)
   * - First sample
     - end of 39
     - 4.5
     - VALID rises 0.5 us later, in cycle 2 of the first full conversion

The first held sample is therefore due 4.5 us after the first clock edge
that sees PD low, and at most 4.75 us after PD falls. The amplify cycle 30
gives the wake-up auto-zero the same start as every later one, which follows
an amplify phase with set B inserted (Design notes, section "Wake-up
auto-zero after the CMFB tie"). HOLD
stops the counter at cycle 39 while it is high, so the channel stays in the
amplify phase with the T&H tracking. The PSRR bench uses it to watch the
output over several periods of the ripple.

Power modes
-----------

In the active mode the channel converts continuously. PD (or RST_N low) sets
PD_ANA at once, without a clock, and clears the phase requests with PRE high.
The bias then pulls every gate line to its rail, the OTA's folding nodes are
clamped to VSSA, and phasegen holds phase 1 and phase 2 off and closes S_pre,
S_bh and S_fr, so the electrodes sit at VPRE. The CMFB control node is tied
to VCMB. The T&H keeps its last sample through power-down, but VALID is low
and the output must not be read. On release the sequence above runs and VALID rises with the
first good sample.

The figures come from the steps, wake and startup benches of the whole
``.ci/run`` named under `Electrical characteristics`_. They are
transistor-level runs with the OTA, the switch network and the T&H extracted
from their layouts and the bias and the phase generator from their
schematics, one run per corner and no mismatch.

.. list-table::
   :header-rows: 1

   * - Mode
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Active
     - VDDA power at 100 kS/s (uW)
     - 127.9
     - 82.4
     - 204.6
     - steps
   * - Power-down
     - VDDA current, clock stopped (nA)
     - 3.3
     - 1.2
     - 64.4
     - wake
   * - Wake-up
     - PD release to the first held sample within 1% of the final one (us)
     - 4.626
     - 4.626
     - 4.626
     - wake
   * - Wake-up
     - bias start-up to 95% of its current (us)
     - 1.42
     - 1.52
     - 1.27
     - startup

The active power is judged at tt only (at most 240 uW). The slow_cold and
fast_hot figures are printed by the steps bench but judged by no row. The
power-down row (at most 100 nA) counts VDDA alone. The channel also draws from
VDDD (the level shifters) and from the four references while it sleeps, and
neither is in the figure. The sequencer sits on VDDD, and its current is not
part of the row either. At the fast corner and 85 C its leakage in power-down
is many times the fast Liberty's -40 C figure and larger than the channel's own
power-down current, so the chip's VDDD budget must allow for it (see
`Sequencer implementation`_).

The wake-up time is the same at every corner because the clock sets it. In the
wake bench PD falls at 21.0 us and the first clock edge that sees it low comes
0.125 us later, so the first sample is held 4.625 us after the release and is
already within 1% of the final one. The bias reaches 95% of its current within
1.52 us at every corner (startup bench), while the tied auto-zero cycles last
until 2.125 us after the release.

.. figure:: wakeup.png

   Wake-up at +25 fF, drawn by ``doc/plots.py`` from the wake bench of the
   whole ``.ci/run`` named under `Electrical characteristics`_ (tt, slow_cold and fast_hot,
   one run each, transistors; OTA, swnet and tnh extracted). Time runs from the
   release of PD at 21 us. The dashed line is the 5 us limit. The output
   before the release is the sample held through power-down.

Electrical characteristics
--------------------------

The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs
passives and VDDD 1.08 V) and fast_hot (ff, 1.32 V, 85 C, bcs passives and
VDDD 1.32 V). The noise bench runs at 85 C at each corner. Every figure in
the table was printed by the whole ``.ci/run`` on a fresh clone of main at the
commit "Bias: VBPC copies of the fast-charge twin at 1.8u fingers, so VBPC
leaves TIE within 15 mV of the core's level at every corner (8 to 20 mV above
it with 2.2u), and the kick sense at eight units of the 2.2u VBPC diode; the
wake-up reading at ss with bcs passives was 1.07% off", in ``signoff run
signoff/chemcap.toml`` and
``signoff run signoff/ota.toml``. In the channel benches the OTA, the switch
network and the T&H are simulated from their extracted layouts (parallel
fingers merged) and the bias and the phase generator from their schematics.
signoff's own table calls these figures "schematic", because two blocks are
not drawn. The PSRR rows give the worse of a full-scale reading of each sign
(-25 and +25 fF) for each sample.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Bench
   * - Gain, untrimmed (mV/fF)
     - 8.5 to 11.5
     - 9.97
     - 9.53
     - 10.42
     - transistors; OTA, swnet and tnh extracted
     - steps
   * - Largest error of a step read at 10 mV/fF (fF)
     - at most 2.0, tt only
     - 0.93
     - not judged
     - not judged
     - transistors; OTA, swnet and tnh extracted
     - steps
   * - Largest residual of a step from the fitted line (fF)
     - at most 0.5
     - 0.277
     - 0.244
     - 0.293
     - transistors; OTA, swnet and tnh extracted
     - steps
   * - Input-referred noise at 85 C (fF rms)
     - at most 0.2
     - 0.189
     - 0.185
     - 0.197
     - estimate from .noise and sampled kT/C, transistors; OTA, swnet and tnh extracted
     - noise
   * - Summing-node shift, auto-zero to amplify, 85 C (mV)
     - -90 to +90
     - +4.5
     - -18.9
     - +30.4
     - transistors; OTA, swnet and tnh extracted
     - noise
   * - Offset after auto-zero, mean +/- 3 sigma of 30 samples (fF)
     - -2.5 to +2.5
     - -2.22 to +1.45
     - not run
     - not run
     - transistors; OTA, swnet and tnh extracted, mismatch
     - offset
   * - PSRR at 1 MHz in amplify, worst to best of 10 samples (dB)
     - at least 45
     - 49.2 to 53.3
     - 52.9 to 57.9
     - 46.6 to 50.1
     - transistors; OTA, swnet and tnh extracted, mismatch
     - psrr
   * - PSRR at 1 MHz, stretch, samples below the limit
     - at least 55
     - 10 of 10
     - 4 of 10
     - 10 of 10
     - transistors; OTA, swnet and tnh extracted, mismatch
     - psrr
   * - PSRR at 1 MHz in amplify, VDDA 1.08 V, worst to best of 10 samples (dB)
     - at least 45, fast_hot only
     - not judged
     - not judged
     - 47.7 to 55.2
     - transistors; OTA, swnet and tnh extracted, mismatch
     - psrr
   * - Wake-up to within 1% (us)
     - at most 5
     - 4.626
     - 4.626
     - 4.626
     - transistors; OTA, swnet and tnh extracted
     - wake
   * - Wake-up to within 1%, VDDA 1.08 V (us)
     - at most 5, fast_hot only
     - not judged
     - not judged
     - 4.626
     - transistors; OTA, swnet and tnh extracted
     - wake
   * - Power-down current of VDDA, clock stopped (nA)
     - at most 100
     - 3.3
     - 1.2
     - 64.4
     - transistors; OTA, swnet and tnh extracted
     - wake
   * - Active power (uW)
     - at most 240, tt only
     - 127.9
     - not judged
     - not judged
     - transistors; OTA, swnet and tnh extracted
     - steps
   * - Phase margin, differential loop, worst of auto-zero and amplify (deg)
     - at least 60
     - 73.8
     - 73.3
     - 71.1
     - transistors; OTA, swnet and tnh extracted
     - stability
   * - Phase margin, common-mode loop, worst of auto-zero, amplify and amplify with the T&H holding (deg)
     - at least 45
     - 78.8
     - 70.0
     - 79.7
     - transistors; OTA, swnet and tnh extracted
     - stability
   * - Bias start-up (us)
     - at most 2
     - 1.42
     - 1.52
     - 1.27
     - transistors; OTA, swnet and tnh extracted
     - startup
   * - Smallest non-overlap gap of the phase drives (ns)
     - at least 0.3
     - 1.207
     - 1.886
     - 0.933
     - phase generator schematic with its switch and T&H loads
     - phasegen_tr
   * - Power-down current of the phase generator (nA)
     - at most 40
     - 1.8
     - 0.5
     - 28.0
     - phase generator schematic with its switch and T&H loads
     - phasegen_tr
   * - OTA open-loop gain at 10 Hz (dB)
     - at least 70
     - 76.6
     - 76.0
     - 73.9
     - extracted OTA alone, bias schematic as fixture
     - ota_ol
   * - Sequencer bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - no corner
     - no corner
     - RTL in Icarus
     - logic
   * - Model gain against the transistor gain (%)
     - -2 to +2
     - -0.51
     - -0.32
     - -0.36
     - model, against two transistor conversions, transistors; OTA, swnet and tnh extracted
     - model
   * - The model's own gain (mV/fF)
     - 8.5 to 11.5
     - 9.89
     - 9.45
     - 10.35
     - model
     - model
   * - Nonlinearity over -25 to +25 fF, stretch (% of the 50 fF span)
     - at most 0.5
     - 0.67
     - 0.64
     - 0.70
     - model
     - model
   * - Worst setup and hold slack of the routed sequencer, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 8.90, 0.143
     - no corner
     - no corner
     - OpenROAD flow, routed and extracted
     - flow
   * - Routing violations of the sequencer
     - 0
     - 0
     - no corner
     - no corner
     - OpenROAD flow
     - flow

Every binding row is met. Two stretch rows are not. PSRR misses 55 dB in 24
of the 30 samples, the worst at 46.6 dB (fast_hot sample 6, -25 fF). Most of
the remaining supply error is output common mode. VBP follows VDDA at 1 MHz
only as closely as its 30 pF of decoupling allows, the tail and the sources
turn what it misses into current, and the cell difference turns the summing
nodes' share of that common mode into a differential reading (design notes,
"PSRR at full scale with VDDA at 1.08 V and 85 C"). The nonlinearity on the
model is 0.64 to 0.70% of the span against 0.5%, which is the bow described
under `Model figures`_. The noise row holds with 1.5% margin at fast_hot, its
worst corner.

Model figures
-------------

The Python model (``doc/model.rst``) takes its parameters from block runs at
the same corner and gives the records that are too long for CI. Its gain is
compared with two transistor conversions of the channel in the model bench of
the sign-off (row model_gain, within 2%), and agrees within 0.51% at every
corner in the run named above. The transfer curve, the noise budget by term
and PSRR over frequency come from ``make records``, which runs the same bench
and writes ``build/records/CORNER/`` for each corner. The figures below were
drawn by ``make datasheet`` from those records, made by ``make records`` in
the clone of that run (its model bench printed the same figures as the
sign-off's), and from the run's own waveforms.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain, two-point slope over -25 to +25 fF (mV/fF)
     - 9.89
     - 9.45
     - 10.35
   * - Transistor gain of the same bench (mV/fF)
     - 9.94
     - 9.48
     - 10.39
   * - Summing-node shift at zero difference (mV)
     - +6.2
     - -16.8
     - +31.2
   * - Nonlinearity, largest residual from the fitted line (% of 50 fF)
     - 0.67
     - 0.64
     - 0.70
   * - Offset after auto-zero, 1 sigma (fF)
     - 0.50
     - 0.52
     - 0.47
   * - Noise at 85 C: electrode, frozen, amplify, T&H (fF rms)
     - 0.088, 0.155, 0.048, 0.006
     - 0.088, 0.154, 0.050, 0.006
     - 0.088, 0.157, 0.049, 0.006
   * - Noise at 85 C, total (fF rms)
     - 0.185
     - 0.185
     - 0.187
   * - PSRR at 1 MHz (dB)
     - 53.7
     - 54.8
     - 51.8

The model's 1-sigma offset of about 0.50 fF lies below the 30 offset samples
at tt (-2.22 to +1.45 fF as mean +/- 3 sigma, about 0.61 fF a sigma). Its
noise lies 2% below the noise bench at tt and 5% below it at fast_hot. Its
PSRR at 1 MHz lies above every psrr sample at tt and fast_hot and within their
spread at slow_cold. The model gives the same PSRR for either sign of the
difference, while the bench gives the worse of -25 and +25 fF, and the
model has no mismatch (``doc/model.rst``).

.. figure:: transfer.png

   Transfer and residual from the fitted line over -25 to +25 fF. The lines
   come from the model (``make records``) at tt, slow_cold and fast_hot. The
   points are the six conversions of the steps bench at each corner
   (transistors; OTA, swnet and tnh extracted), with their residuals from
   their own fitted line.

The staircase reads -25, -12.5, 0, +12.5, +25 and -25 fF again. Its two
readings at -25 fF agree within 0.2 fF at every corner, although the second
follows a full-scale step the other way, and the first is the wake-up
conversion. The bow of the residual is what the
gain budget of the architecture expects from the part of the summing-node
shift that moves with the cell difference (0.32 to 0.35 fF at the ends of
the span on the model).

.. figure:: psrr.png

   Differential PSRR in the amplify phase. The lines come from the model
   (``make records``) at the three corners. The points at 1 MHz are the ten
   mismatch samples of the psrr bench at each corner (transistors; OTA,
   swnet and tnh extracted), the worst marked, with the 45 dB limit and the 55 dB
   stretch.

.. figure:: noise_budget.png

   Input-referred noise by term from the model (``make records``) at the
   three corners, against the 0.2 fF limit. The diamonds are the noise
   bench's totals at 85 C (an estimate from .noise and sampled kT/C,
   transistors; OTA, swnet and tnh extracted).

OTA layout
----------

.. figure:: ota_layout.png

   The OTA layout, rendered by ``make layout-png`` from
   ``build/layout/ota.gds``.

The OTA, the switch network and the T&H are drawn in Magic from the kit's
device generators (``doc/ota_layout.rst``, ``doc/swnet_layout.rst``,
``doc/tnh_layout.rst``). In ``signoff run`` of ``signoff/ota.toml``,
``signoff/swnet.toml`` and ``signoff/tnh.toml`` of the same CI run each has
no KLayout DRC error and an LVS match, and every channel bench simulates the
three capacitance-only extractions with parallel fingers merged:

=======  ===========  ==============
Block    Area (um2)   Wiring (fF)
=======  ===========  ==============
ota      38,686       1,702
swnet    5,627        372
tnh      21,910       197
=======  ===========  ==============


Sequencer implementation
------------------------

The sequencer goes through the kit's stock OpenROAD flow at the 4 MHz clock
(``make flow``, described in ``doc/flow.rst``), with the slow and fast Liberty
corners and a 5% derate. The flow bench of the run named above printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow corner (ns)
     - 8.90
     - at least 0
   * - Worst hold slack, fast corner (ns)
     - 0.143
     - at least 0
   * - Routing violations
     - 0
     - 0
   * - VDDD leakage, fast Liberty (nW)
     - 67.5 (51.2 nA at 1.32 V)
     - none

The leakage is OpenROAD's report_power of the routed block with the kit's
fast Liberty, which is characterised at 1.32 V and -40 C. At 85 C, which no
Liberty of the kit covers, the sequencer's VDDD leakage in power-down is many
times this figure and larger than the channel's own power-down current, so the
chip's VDDD budget must allow for it. The slow Liberty (1.08 V, 125 C) gives
96.6 nW in the flow run recorded in ``doc/flow.rst``. The sequencer's VDDD
current is not part of the power-down row, which counts VDDA.

Open items
----------

``signoff/pending`` holds the two missed stretch rows, which gate nothing, the
four-channel array, which is not built, and the noise row at one crossing
outside CI (0.2004 fF with fast devices at 85 C and VDDA at 1.08 V,
``doc/crossings.rst``). All four configurations ended
SIGNOFF PASS in the run named above. These figures are missed or short of
margin and are stated above:

- The PSRR stretch row (55 dB), missed by 24 of the 30 samples, 46.6 dB
  worst.
- The PSRR row holds with 1.6 dB of margin at fast_hot (sample 6, -25 fF).
- The nonlinearity stretch row (0.5% of the span), 0.70% worst on the model.
- The noise row holds with 1.5% margin at fast_hot, not the 10% that we
  aimed for.
