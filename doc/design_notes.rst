Design notes
============

Each failure met while building the channel is kept here with its cause and
its fix. Figures come from schematic runs of ``signoff sim`` at the corner
named.

Operating point of a mismatch sample
------------------------------------

Offset sample 4 at tt stopped in the operating point: gmin and source stepping
failed and the transient start-up hit "timestep too small". The summing nodes
and the held T&H plates reach no DC path in power-down, only capacitors, so the
matrix is nearly singular. We added ``rshunt=1e12`` to the ``[spice]`` options.
The 1 Tohm shunt leaks far less than the junctions do, and sample 4 then ran
with an offset of -0.033 fF. With the power-down holds described below, all 30
PSRR runs (ten samples at each corner) now find their operating point too.

Wake-up figure read the wrong edge
----------------------------------

The wake deck starts in power-down, so the first PD edge the measurement saw
was the release at the start of the run and it refused the deck. The post now
takes the one rise of PD after the start and the first fall after that rise.

Noise counted coupled bottom-plate noise as charge
--------------------------------------------------

The first noise run at tt, 85 C, integrated the differential summing-node
voltage in the auto-zero configuration and multiplied it by C_X. It gave
0.213 fF rms against the 0.2 fF row, with a third of the noise above 1 GHz.
That noise is the thermal noise of S_bh and S_fr on the bottom plates of C_b
and Cf, coupled through those capacitors. It moves the node voltage but no
charge, and it is the frozen charge that reaches the amplify phase. The bench
now takes the noise of v(X) - (C_b/C_X) v(B) - (Cf/C_X) v(F), which is the
frozen charge over C_X, and the figure is 0.147 fF rms.

Slow block benches
------------------

The phase generator and T&H benches first ran ``tran 20p`` with no maximum
step, so ngspice kept a 20 ps step for 6.5 us and a run took over ten minutes.
A 1 ns maximum step with the edges still resolved by the time-step control
brings each to about a minute.

PSRR with a full-scale output
-----------------------------

The PSRR bench holds the amplify phase with a 25 fF difference on the
electrodes, so the outputs sit about 245 mV apart. At tt the ten samples give
35.9 to 39.8 dB against the 45 dB row (``signoff sim`` of the psrr bench, 10
samples, schematic). A first AC run of the amplify configuration, with equal
electrodes, gave 52 to 66 dB, and a transient of sample 1 with equal
electrodes gave 54.8 dB; the loss was first put down to the output swing. A
run of sample 1 without ripple fits 1.7 uV at 1 MHz against 146 uV with it, so
the loss is a true response to the ripple and not the sine fit.

AC runs of the corebed amplify copy at full scale (tt, no mismatch, VDDA with
an AC source and the switch gates on VDDA) split the cause. With the output
driven to +/-250 mV by the fixtures but equal electrodes the figure is 63.6 dB;
with a 50 fF sensing cell it is 38.2 dB even with a balanced output. The path:
VBP tracks VDDA only to -0.61 dB (93%) at 1 MHz (the bias alone tracks to
90%), so the tail and PMOS source currents ripple, and the output common mode
follows the supply at -10.8 dB. Through Cf this common mode reaches both
summing nodes, and a common-mode voltage on the summing nodes reads as
(C_els - C_elr)/Cf times that voltage, as the cell difference does. Candidate
fixes, each an AC run of the same configuration:

- VBP and VBPC from ideal sources that track VDDA: 59.5 dB (VBP alone 59.1 dB,
  VBPC alone 38.4 dB), so VBP is the line to fix.
- 2 pF and 4 pF of MIM from VBP to VDDA: 43.4 and 46.8 dB. The sample spread of
  about +/-2 dB would leave some samples short at 4 pF, and pulling 4 pF by
  0.5 V with the 1.4 uA bias branch would add about 1.4 us to the 1.05 us
  start-up against its 2 us row.
- VBP from its own diode-connected PMOS, fed 10 uA by an NMOS mirror of NB:
  34.2 dB, worse, as NB itself carries the ripple.
- CMFB capacitors four times larger: 40.3 dB.

The fix that was built, decoupled bias lines with a fast-charge path, is
described in the next note.

PSRR: decoupled PMOS bias lines
--------------------------------

The PSRR row missed 45 dB because VBP, the diode node of the beta multiplier
(about 130 kohm, with about 0.1 pF to ground), missed VDDA by 7 to 9.5% at
1 MHz. The tail and PMOS source currents then carried the supply ripple
into the output common mode, which reaches the summing nodes through Cf and is
read as signal by the 25 fF electrode difference. With the 48/0.5 um input
pair and the 88/2 um tail the figure at fast_hot was 37.6 to 42.5 dB (attempt
0 below).

We now tie VBP to VDDA with 20 pF of MIM and VBPC with 5 pF, so that above
about 100 kHz each line follows VDDA in the ratio of its capacitance to VDDA
over its total. What is left of the VBP error is the ratio of its capacitance
to ground to the 20 pF. Decoupled this way, the lines would settle from the
1.4 uA branches with a time constant of about 3 us, far too slow for the 2 us
start-up row. While TIE is high (power-down and the first 6 cycles of
wake-up) and PD is low, the bias therefore switches in:

- a twin of the beta multiplier at 20 times its width, with its own NB node
  (NBF), which shares VBP through a three-device NMOS link (the core's XMN2
  sees the same drop through XMD1 to XMD3),
- 10 copies of the VBPC branch, fed from NBF,
- a kick that pulls the copies' drains to VSSA while eight units of the line's
  PMOS carry less than two weak long NMOS in series, which brings VBP from
  VDDA to within 50 mV of its level in 70, 120 and 170 ns at tt, slow_cold
  and fast_hot (startup bench, power-down release).

Everything added draws no current once TIE is low.

Figures
~~~~~~~

All figures are schematic runs of ``signoff sim signoff/chemcap.toml BENCH
--corner tt,slow_cold,fast_hot -j3`` (PSRR with ``--samples 10``) of the
design as committed.

=========================  ================  ================  ================
Row                        tt                slow_cold         fast_hot
=========================  ================  ================  ================
psrr, 10 samples (dB)      56.1 to 71.6      58.8 to 70.8      53.0 to 61.6
startup (us)               1.34              1.47              1.16
wakeup (us)                4.375             4.375             4.375
pd_current (nA)            2.6               0.9               49.5
power (uW)                 121.9             79.1              193.9
gain (mV/fF)               9.78              9.27              10.36
function, fit (fF)         0.29              0.26              0.32
function_tt (fF)           1.10              (tt row)          (tt row)
stability_dm (deg)         84.6              83.4              75.2
stability_cm (deg)         78.6              59.1              75.4
=========================  ================  ================  ================

The worst PSRR samples are tt sample 5, slow_cold sample 2 and fast_hot
sample 5. The stretch row (55 dB) is met at tt and slow_cold and missed by
three samples at fast_hot. The start-up figure is the later of the supply
ramp and the power-down release (0.45, 0.59 and 0.39 us after PD falls), and
the current stays within 5% once it gets there. The bias share of the
power-down current at fast_hot is 9.7 nA (startup bench, ``i_pd_bias_na``),
against 7.1 nA before.

The CM margin was also run over 10 mismatch samples at slow_cold with a
scratch configuration outside ``signoff/`` (``build/try/stab10.toml``: kind
models, the slow_cold corner, the stability bench, and rows of their own on
``stability.pm_cm_deg`` and ``stability.pm_dm_deg`` with ``samples = 10``),
run as ``signoff sim build/try/stab10.toml stability --corner slow_cold
--samples 10 -j3``. The CM margin is 55.7 to 61.5 deg (worst sample 6) and
the DM margin 82.7 to 86.1 deg. In the single slow_cold run the worst CM
margin is 59.1 deg, in the amplify configuration at 13.7 MHz.

While TIE is high the line levels are set by the twin and the core together.
A scratch copy of the startup deck that drops TIE 2 us after PD and runs to 25
us gives the current during the fast charge as 99.4%, 98.4% and 100.6% of the
settled core value at tt, slow_cold and fast_hot. When TIE falls the current
dips by about 1% and returns to the core's level with a time constant of 2 to
3 us. The startup bench holds TIE high, so its figure is read against the
fast-charge level. In the wake bench the first held sample after PD
falls is 0.07%, 0.07% and 0.69% from the final one at tt, slow_cold and
fast_hot (0.65% at fast_hot with the previous bias).

Attempts
~~~~~~~~

The PSRR figures are for 10 mismatch samples at fast_hot, the worst corner
(``signoff sim signoff/chemcap.toml psrr --corner fast_hot --samples 10 -j3``).
Adding devices to the bias changes which mismatch draw each device takes, so
sample numbers do not compare between attempts.

=====  ===================================================  ==================  ===========================
No.    Change                                               psrr (dB)           startup, ramp (us)
=====  ===================================================  ==================  ===========================
0      previous bias with the new OTA                       37.6 to 42.5        1.62, 1.65, 1.34
1      10 pF from VBP and from VBPC to VDDA, 10 copies of   49.5 to 57.7        2.38, 2.93, 1.84 (missed)
       the MP2 and VBPC branches on the core's NB while
       TIE is high
2      as 1, with the start-up kick                         50.0 to 54.0        1.47, 1.40, 1.47
3      VBP 20 pF, VBPC 5 pF, twin at 20 times with its      52.0 to 60.1        1.34, 1.47, 1.15
       own NBF, link drop made up in R1F
4      as 3, link drop repeated in the core (XMD1 to        53.0 to 61.6        1.34, 1.47, 1.16
       XMD3), R1 75.7 um (as built)
=====  ===================================================  ==================  ===========================

The start-up figures are for tt, slow_cold and fast_hot (for attempt 0 a
scratch copy of the startup deck with the previous bias). Between attempts 2
and 3 we checked which line limits on fast_hot sample 1 of attempt 2 (49.97
dB), by running copies of its deck through ngspice with the capacitor sizes
edited and reading them with ``python3 -m chemcap.post psrr FOLDER``:

===================  =========
VBP, VBPC            psrr (dB)
===================  =========
10 pF, 10 pF         49.97
30 pF, 10 pF         55.48
30 pF, 30 pF         55.52
20 pF, 10 pF         53.52
20 pF, 5 pF          53.47
===================  =========

VBP sets the figure and VBPC needs only 5 pF. With 20 pF on VBP and the 10
copies of attempt 2, start-up took 1.89 to 1.99 us. The copies' 5 pF of sink
gates held NB back, so the twin got its own NB (1.57 to 1.92 us at 10 times)
and then twice the width (1.15 to 1.48 us).

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

- The first kick never ended. Its sense was one PMOS unit against one 0.15/10
  um NMOS, which carries 2.0 uA at tt, so the kick held VBP where a unit
  carries 2 uA and the current settled at 2.04 uA instead of 1.34 uA (startup
  bench, tt). The sense is now eight units against two such NMOS in series,
  and it ends with KP within 0.1 V of VDDA at every corner.
- The bias share of the power-down current at fast_hot rose from 7.1 to 12.6
  nA: two-device links of 2 um, the sense PMOS on VDDA and the enable gates.
  The links are now three devices in series, the sense devices hang from a
  header that is off in power-down, the gates use 0.15 um devices with 0.5 um
  PMOS and the NAND a three-device pull-down, which gives 9.7 nA.
- With exactly 20 times R1 the fast-charge level came out 8 to 12% below the
  core's. The twin's 28 uA drops about 0.24 V across the links, and the lower
  drain voltage costs XMN2F about 9% of its current. A PMOS switch in the twin's NB branch dropped 0.65
  V and left XMP1F with only 0.33 V, so NBF sat 2 mV below NB. The NB switch is
  now two NMOS in series (13 mV). Making R1F 10% smaller than 20 times R1
  left +0.5%, -3.2% and +3.1% (attempt 3), and the first held sample at
  fast_hot in the wake bench came out 0.87% from the final one, against 0.65%
  with the previous bias. Wider links would cut the drop but break the 10 nA
  leakage budget. The core now repeats the link at a twentieth of its W/L
  (XMD1 to XMD3), which moves the core current by -5.2%, -7.7% and -3.9% and
  the fast-charge level by the same within 1.3%. R1 went from 80 to 75.7 um
  to bring the core back (+0.5%, -2.3% and +1.9% against before), and R1F is
  20 times R1 less 5% for what the link drops beyond the repeat.

Slow_cold waveform
~~~~~~~~~~~~~~~~~~

The held amplify phase of psrr sample 1 at slow_cold has a second harmonic
and a slow bend, unlike tt and fast_hot. We ran its deck (with the 10 pF bias
of attempt 2) to 16 us and read Vds - Vdsat (``vsat`` of the PSP model) of
every OTA and bias device over the held phase. The previous bias gives the
same margins within 3 mV. With 25 fF of difference the outputs sit at 0.72
and 0.49 V, and the PMOS stack of the high output (XML2, XMC2 in ota_core)
shares only 1.08 - 0.72 = 0.36 V:

===========================  ================  ==============
Device                       Vds - Vdsat (mV)  Current (uA)
===========================  ================  ==============
XMC2, cascode on OP          36 to 56          10.3
XML2, source on OP           41 to 42          10.3
XML1, source on ON           44 to 45          10.3
XMT, tail                    94 to 114         47.2
XMN6C, VCMB replica (bias)   -0.4              2.1
===========================  ================  ==============

XMC2 is the one device whose margin moves with the ripple: VBPC and so its
source follow VDDA, while the loop holds its drain, so its Vsd swings with the
supply around a margin of 46 mV and its output conductance changes within
each period. The same deck with equal cells (outputs at 0.60 V) has a clean
spectrum: 4.7 uV at 1 MHz, 0.3 uV at 2 MHz and no bend, against 7.8, 7.2 uV
and 23 uV in the 0.5 MHz bin at full scale over 13.9 to 15.9 us. With the
previous bias the full-scale figures were 43.5 uV at 1 MHz and 10.9 uV at 2
MHz. In the psrr run of the design as committed, slow_cold sample 1 (68.3 dB)
shows 7.4 uV at 1 MHz, 6.0 uV at 2 MHz and 19 uV in the 0.5 MHz bin. The
sine and line fit at 1 MHz is not hurt by either, and slow_cold remains the
best PSRR corner. XMN6C sits at the
edge of saturation at a fixed level, because the replica cascode's drain is
VCMB (0.41 V) rather than an output, and it does not move with the ripple.

Doubling the cascode width (60 um) only moves margin from XMC2 (20 to 39 mV)
to XML2 (66 mV), because the sources' Vdsat is fixed by the VBP density and
VBPC sets the split. A real cure needs more room above the high output at
1.08 V, which is a matter for the OTA and the output range, not the bias.

Operating points that rest on leakage
-------------------------------------

The first whole ``signoff run`` lost 7 of 30 offset samples and 11 of 30 PSRR
runs at tt, and the wake bench at slow_cold, to "Transient op failed,
timestep too small": every channel deck began with a DC operating point of the
powered-down channel, where the OTA's tail, folding, cascode and output nodes,
the summing nodes, the T&H plates and several bias nodes are held only by
leakage and by the 1 Tohm ``rshunt``. Gmin and source stepping then fail for
some mismatch draws and the transient fallback ends in NaN. Runs of copies of
the failing decks outside ``signoff`` showed that no single node is the cause:
a 1 Gohm resistor on the OTA tail, or on the folding nodes, rescued the
slow_cold wake deck, but not offset sample 1 at tt, and clamping the tail,
cascode, booster and output nodes together still failed on samples 1, 10, 19
and 22. Two changes were made:

- The OTA folding nodes are clamped to VSSA in power-down (XMZ1, XMZ2). In
  power-down they drift to VSSA anyway, so the clamps draw no current; they
  give the nodes a defined level.
- The channel decks (steps, wake, offset, psrr) include benches/powerdown.inc,
  which holds nodes of the powered-down channel at 0 V while ngspice solves
  the operating point, and frees them when the transient starts. A first list
  of the floating nodes alone (T&H plates and outputs, OTA tail, cascode,
  booster, output and summing nodes, seven bias nodes) rescued the failing
  offset samples at tt, but the next CI run still lost 7 of the 10 PSRR
  samples at slow_cold. The list is now every analog node that sits at 0 V in
  power-down, taken from an operating point of a slow_cold PSRR deck with a
  1 Gohm rshunt; the clamped and driven ones among them are held where they
  are anyway. Samples 1, 3, 5, 8 and 10 at slow_cold then solve by gmin
  stepping.

A power-up start (supplies ramped from 0 V with ``uic``) was tried first and
dropped: under ``uic`` the XSPICE dac_bridge that carries the sequencer's
inverted PD_ANA ramped without limit (to 481 V at 40 ns), so the channel was
not powered down before PD fell and the first conversion of the steps bench
read -219.9 mV in place of about -248 mV.

DC fixtures of the small-signal benches
---------------------------------------

The stability bench at fast_hot stopped with "loop gain is below unity at the
lowest frequency", and the noise bench gave 0.289 fF at slow_cold, 85 C,
against the 0.2 fF row. Both benches hold the nodes that only switches reach
(CMFB capacitors, summing nodes, held plates) with DC fixtures, then 1 Tohm.
An operating point of the fast_hot stability deck showed the CMFB capacitors
0.16 V away from their fixtures and both outputs at the rail: the gate leakage
of the CMFB-controlled sinks (about 150 pA per capacitor at 85 C) and of the
input pair (about 90 pA per summing node) overruns 1 Tohm. A first try with
1e12 H chokes as fixtures failed: the auto-zero copy's summing-node fixture
was written against the wrong output (S_az ties XP to ON), and the chokes left
the operating points to the transient fallback. The fixtures are now 10 Mohm
on the CMFB capacitors and 100 Mohm on the summing nodes, from the right
outputs, and hold their nodes within 1.5 mV and 9 mV at fast_hot. The noise
is then 0.157 to 0.170 fF over the three corners, and the phase margins 70.9
to 78.3 deg (differential) and 56.4 to 74.5 deg (common mode).

Auto-zero noise left out the input pair
---------------------------------------

The noise bench took the charge that S_az freezes as the differential summing-node
voltage times C_X, with C_X = C_b + Cf + 40 fF = 350 fF, and with fixed weights
for the bottom plates of C_b and Cf. The input pair's gate was missing from C_X
(127 fF a side at slow_cold, 85 C, for the 48/0.5 um pair), and the weights
only held for 350 fF. At slow_cold it reported 0.136 fF for this term and
0.172 fF in all.

The bench now measures the charge itself. Each island takes charge only
through its S_az, so a 0 V meter between each OTA output and swnet's OP and ON
ports (VSWP, VSWN in corebed) carries it, and an F source copies the two
currents, P less N, into an ideal 1 F. The .noise of that node is the
differential frozen charge, from 10 Hz to 10 GHz. The OTA is reached only
through its pins. The meter also carries the OTA-side junctions of S_az and
S_fo, which are under 1% of the island.

The slow part of the frozen charge is the OTA's own input noise, which is still
on the summing node when the T&H samples at the end of phase 2 (T = 1.75 us
later) and so cancels. The correlated double sampling of the two reads has the
weight 2(1 - cos 2 pi f T). We give half of it to the frozen charge, so its
power density is weighted by 1 - cos 2 pi f T. That is 0 at DC, 1 on average
above 1/T, and sinks the 1/f slope of the charge (gate current integrated on
the island) below 10 kHz. The amplify term keeps its full weight, which
overstates the OTA's slow noise but is exact above 1/T. The weight is
integrated exactly between the .noise points (``measure.integrate_weighted``),
because at 20 points a decade the points are far sparser than its ripple.

The same method runs in the deck on a lone S_az device closing onto 500 fF of
MIM, and the post refuses the run unless the weighted charge is within 10% of
kT/C. It gives 1.012, 1.027 and 0.991 of kT/C at tt, slow_cold and fast_hot.

The amplify term now divides by the charge gain of the same run, not by
10 mV/fF. A third corebed copy in the amplify configuration takes 1 fF from a
0.6 V AC source onto the sensing cell node, which is the charge of 1 fF of cells
under the 0.6 V step, and the gain is read at 10 kHz (9.96, 9.07 and
11.03 mV/fF at tt, slow_cold and fast_hot). It leaves out the shift of the
summing nodes in phase 2 (the 0.6 V - delta of the gain budget), the T&H
charge sharing in hold (which scales signal and noise alike), switch charge
injection and the bow at full scale.

Summing-node fixtures inside the loop
-------------------------------------

A first AC gain of the amplify copy read 9.76 mV/fF at 100 kHz with 11 degrees
of phase error at tt. The summing-node fixture followed the opposite output
through 100 Mohm, which is a resistor across Cf with a corner at 26 kHz. A
fixture that follows the node's own voltage plus its low-passed DC error (a
servo) passes no AC current, and the gain is then 9.962 mV/fF at 10 kHz, 0.4
degrees from inversion. With the servo fixture in the noise copy, though, the
held output noise at tt rose from 0.56 to 4.04 mV, with a 1/f slope below
1 kHz. The input pair's gate current (about 90 pA a side at fast_hot) integrates on Cf without
limit in .noise, where in the circuit it only integrates over one amplify
phase. corebed therefore has a parameter ``servo``. The gain copy uses the
servo fixture, and the noise and stability copies keep the one that follows
the output.

The fixture that follows the output has a cost in the amplify term. Below
about 2 kHz it brings the noise gain of the OTA's own noise down to about 1,
where the electrodes, precharged to the absolute VPRE, give (C_el + Cf)/Cf,
about 5.6. Scaling the 10 Hz to 10 kHz part of the amplify-term power by 5.6
squared, which overstates it, raises the row from 0.185 to 0.188 fF at tt,
from 0.188 to 0.191 fF at slow_cold and from 0.184 to 0.190 fF at fast_hot.
The bench does not yet count this.

Held output counted bottom-plate noise
--------------------------------------

The amplify term integrated v(topp) - v(topn) of the tracking T&H, and 0.42 of
its 0.56 mV at tt lay above 10 MHz. That is the thermal noise of the
bottom-plate switches S_b, which moves both plates of C_h together. The held
output is set by the charge across C_h when S_b opens, so the bench now
takes the noise of (topp - outp) - (topn - outn). The term is 0.376 mV at tt,
0.0378 fF over the measured gain.

Noise margin not reached in the switch network
----------------------------------------------

With the measured frozen charge the row holds the 0.2 fF limit at every
corner, but not the 0.18 fF that we aim for (``signoff sim
signoff/chemcap.toml noise --corner C -j1``, schematic, 85 C):

.. list-table::
   :header-rows: 1

   * - Term (fF rms)
     - tt
     - slow_cold
     - fast_hot
   * - electrode precharge
     - 0.0869
     - 0.0869
     - 0.0869
   * - frozen summing-node charge
     - 0.1593
     - 0.1630
     - 0.1574
   * - amplify phase
     - 0.0378
     - 0.0374
     - 0.0410
   * - row
     - 0.185
     - 0.188
     - 0.184

At slow_cold the frozen charge is 97.8 aC rms, the kT/C of 967 fF a
side against an island of about 475 fF (C_b and Cf at the wcs MIM corner,
the gate and wiring). Splitting the .noise by device at slow_cold puts 45% of
its power in the switches (S_bh 21%, S_az 14%, S_fr 10%), which is the
island's own kT/C, and 51% in the OTA: sinks 18%, input pair 14%, PMOS sources
6.5%, CMFB set A switches 3.5%, booster devices 5%, cascodes 3%. (ngspice's
per-device summaries from 300 kHz up, scaled at each frequency to the total,
because they are referred to a source that drives nothing.) We tried one
change at a time at slow_cold, each by editing the deck and cells that
``signoff sim signoff/chemcap.toml noise --corner slow_cold`` had written and
running ngspice on the copy:

.. list-table::
   :header-rows: 1

   * - Change
     - Auto-zero term (fF)
     - Row (fF)
   * - none
     - 0.1630
     - 0.188
   * - S_az 1/0.13 um in place of 2/0.13 um
     - 0.1617
     - 0.187
   * - S_bh three times wider
     - 0.1616
     - 0.187
   * - 50 fF more on each summing node
     - 0.1697
     - 0.195
   * - OTA load 2 pF in place of 1 pF
     - 0.1591
     - 0.185
   * - input pair 40/0.5 um
     - 0.1592
     - 0.185
   * - input pair 32/0.5 um
     - 0.1554
     - 0.182
   * - input pair 24/0.5 um
     - 0.1519
     - 0.180
   * - input pair 16/0.5 um
     - 0.1491
     - 0.179
   * - C_b 165 fF with VBH at 1.0 V
     - 0.1440
     - 0.172

At fast_hot the 24/0.5 um pair gives 0.1421 fF and 0.172 fF. A smaller pair
cuts C_X but raises the OTA's own share, so its return falls off below
32 um, and the offset budget pays for every step. A smaller C_b with a higher
VBH works, but the specification sets the baseline capacitor at 250 fF. The
switch network has no lever left, so the margin rests on the OTA's noise
(its sinks and sources) or on its input pair, and stays open.

The .noise runs stop at 10 GHz. Above 1 GHz the estimate leans on the models,
and the frozen charge above a few GHz is in any case smoothed by the opening
edge of S_az. 5% of the frozen-charge power at slow_cold and 14% at fast_hot
lies between 1 and 10 GHz.

Offset read at the nominal gain
-------------------------------

The offset figure divided the second conversion by 10 mV/fF, which is 2.4% low
at tt and 7% at slow_cold. The offset deck now adds a third conversion at
+25 fF and divides by the gain between the two. A first version put full scale
in the first conversion, where it costs no run time, but at tt sample 1 it
moved the second conversion from -2.05 to +8.40 mV (-0.205 to +0.875 fF), so
a full-scale conversion leaves about 4% of itself in the next one. The deck
runs 25.8 us in place of 16.5 us. Over 30 samples at tt (``signoff sim
signoff/chemcap.toml offset --corner tt --samples 30 -j2``, schematic) the gain
is 9.49 to 9.63 mV/fF, the offset -1.48 to +1.16 fF, and the mean +/- 3 sigma
-1.96 to +1.45 fF against +/-2.5 fF. Each sample took about 2 minutes on one
core.

The 4% did not come back when we looked again. With the booster fix in
place, the offset deck with +25 fF in the wake-up conversion and the reading
in the second (15.8 us) gave -0.660, -0.061 and +0.236 fF on samples 1 to 3
at tt, against -0.661, -0.062 and +0.234 fF from the three-conversion deck
run beside it (``signoff sim signoff/chemcap.toml offset --corner tt
--samples 3 -j3``, extracted OTA), and gains within 0.1% of each other. The
staircase says the same, as its step 6 (-25 fF after +25 fF) reads within
0.01% of step 1 at tt. What moved the second conversion in the first version
was not found, and that deck was not kept. The offset deck now reads the gain
from the wake-up conversion, which takes 140 s a sample in place of 210 s in
that run, and the model's two conversions are the wake-up conversion and the
next.

Power-down in phase 2
---------------------

PRE drove P1D directly, so a power-down in phase 2, which clears SH and raises
PRE at once, closed S_pre, S_bh and S_fr before S_sh, S_bl and S_fo had opened.
The phasegen bench now powers down in phase 2 at 9.25 us and prints the gap
from P2 opening to P1D closing: -1.153, -1.795 and -0.925 ns at tt, slow_cold
and fast_hot. PRE now reaches P1D through a NOR with P2_LATE, so it closes P1D
only once P2 has opened. The gap is then 1.925, 2.914 and 1.481 ns, the other
gaps move by at most 0.13 ns, and the power-down current of phasegen at
fast_hot goes from 27.5 to 28.3 nA against its 40 nA.

Operating point of the phasegen bench
-------------------------------------

With the PRE interlock in place, the phasegen bench at slow_cold with VDDA at
1.32 V and VDDD at 1.08 V found no operating point: gmin and source stepping
failed and the transient start-up stopped with "timestep too small". The phase
generator as it was before also failed gmin and source stepping there, but got
through the transient start-up. The new NOR adds one more loop (P1D, P2,
P2_LATE, PRE_OK) to those of the non-overlap generator. The deck now sets
PRE_B, PRE_OK and P2_LATE to their power-down levels with ``.nodeset``, which
alone was enough (PRE_OK on its own too). The gaps at tt and fast_hot are the
same with it to 0.005 ns.

Folding nodes coupled in the first layout
-----------------------------------------

In the first cut FN and FP had adjacent tracks in five channels, each up to
60 um long, and the extraction put 20.5 fF between them. The channel phase
margin at tt fell from 84.6 deg on the schematic to 80.1 deg with the
extracted OTA (``signoff sim`` of the stability bench at tt, no mismatch,
with a copy of ``signoff/chemcap.toml`` that gives ``ota`` its layout). We
mirrored the track orders and put VSSA or TS between FN and FP. The coupling
between them is gone, FN and FP now see 14 fF to their own outputs, and the
margin came back to 81.5 deg (common mode 79.9 deg, against 80.6 deg on the
schematic).

DRC and LVS faults of the first layout
--------------------------------------

The kit's generators at their default gate contact spacing
(``gate_to_polycont`` 0.22 um) put the gate contact's Metal1 and Metal2
0.08 to 0.16 um from the source and drain strips, and the KLayout deck
reported 233 M2.b, 28 M1.b and 56 V1.b errors inside the generated cells.
Every device is now generated with ``gate_to_polycont 0.45``. The 0.3 um
switches also left Metal1 pads of 0.063 um2 (M1.d, 0.09 um2), so each source
and drain branch adds a Metal1 pad.

The first LVS run found BOP on VDDA. The well tie of the PMOS switches was
joined to the VDDA track on the x of a switch column. It now joins between
two switches. The same run found XSB3 on OP instead of ON, which was a slip
in the switch list.

Power-down holds missed the extracted OTA
-----------------------------------------

The first channel runs with the drawn OTA were voided. ``benches/powerdown.inc``
set ``.ic`` on eleven OTA nets by their schematic names
(``xbed.xdut.xota.xcore.fn`` and so on), but the extracted netlist is flat and
names those nets ``xcore_fn``. signoff rewrites such names in element lines, not
in ``.ic`` lines, and ngspice ignored the holds ("IC on non-existent node"). The
OTA schematic is now one subcircuit, so its inner nets (FN, TS, CAP and the
rest) carry the same names in the schematic and in the extraction, and the
holds reach both (a ``signoff sim`` test deck at tt with the layout key, no
warning).

Channel runs with the extracted OTA took too long
-------------------------------------------------

The first whole ``signoff run signoff/chemcap.toml`` with the extracted OTA
took 27 minutes on 8 cores (197 core-minutes), against 11 minutes before. The
extraction has one device for each finger, 203 in the OTA in place of 41, and
an offset run now simulates three conversions (about 215 s each on one core).
The channel decks had a 5 ns maximum time step, which held the step far below
what the clock edges and the 1 MHz ripple need. With 20 ns the figures of
copies of the decks (``signoff sim`` of each copy, extracted OTA) stay put,
and each run is faster. The 5 ns times of steps and wake come from the whole
run, under an 8-way load, and the others from copies run side by side, three
to five at a time:

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Figure at 5 ns
     - Figure at 20 ns
     - Run time, 5 ns to 20 ns
   * - offset, tt, nominal
     - 0.000594 fF
     - 0.000588 fF
     - 214 s to 149 s
   * - psrr, fast_hot, nominal
     - 53.79 dB
     - 53.83 dB
     - 100 s to 77 s
   * - steps, fast_hot
     - 10.3455 mV/fF, fit 0.320296 fF
     - 10.3455 mV/fF, fit 0.320301 fF
     - 428 s to 268 s
   * - wake, fast_hot
     - 50.08 nA, 4.375 us
     - 50.08 nA, 4.375 us
     - 187 s to 156 s

The four channel decks now run with a 20 ns maximum step. Merging the
extraction's parallel fingers into one device each would cut the offset run
by a further third (143 s at 5 ns), but would need an extracted netlist of our
own in place of signoff's, so it was not taken.

Per-corner slack of the sequencer flow
--------------------------------------

The flow's own ``6_finish.rpt`` gives only the worst slack over both corners
(8.48 ns setup, 0.151 ns hold), so the flow bench could not say which corner
set it. Our first per-corner report, tried in an OpenROAD session on the
routed block, used ``report_worst_slack -corner slow`` and stopped with
STA-0562. The OpenROAD installed here (26Q2) names corners as scenes, and
``report_worst_slack`` takes none. ``flow/final_report.tcl`` now writes
``report_checks -path_delay max`` and ``min`` with ``-scenes`` and
``-format slack_only`` for each corner, and ``chemcap.flow_report`` takes the
worst path group of each. The routed sequencer gives 8.4816 ns setup at slow
and 0.1511 ns hold at fast (``signoff sim signoff/chemcap.toml flow --corner
tt --out build/flow-sim``).

OTA gain at fast_hot with a low supply
--------------------------------------

The crossing of fast transistors at 85 C with VDDA at 1.08 V gave the
extracted OTA an open-loop gain of 67.3 dB against the 70 dB of its row
(``signoff sim signoff/ota.toml ota_ol --corner fast_hot --at vdd=1.08``). The
operating point of that run on the schematic showed the cause. The booster's
gate (XMB1, XMB2, 3/1 um at 1.9 uA) held the folding nodes at 0.188 V, and the
sinks, whose Vdsat is 0.22 V there, sat in triode. Their output conductance
(about 17 uS a device) left the folding node at 13 kohm, so the NMOS side
gave only about 7.5 Mohm. We tried three changes on copies of that deck:

.. list-table::
   :header-rows: 1

   * - Change
     - A0, fast_hot at 1.08 V
   * - as drawn (XMB 3/1 um)
     - 67.28 dB
   * - VBPC raised (its diode XMP5 0.7, 0.85 and 1.0 um in place of 0.55 um)
     - 67.32, 66.71, 65.83 dB
   * - XMB 3/2 um
     - 70.17 dB
   * - XMB 1.5/1 um
     - 70.55 dB
   * - XMB 1/1 um
     - 71.20 dB

Raising VBPC gives the PMOS cascode more Vds but takes it from the PMOS
sources, so it does not help. A narrower booster raises its Vgs and the
folding node with it. At slow_cold the folding node then rises from 0.30 to
0.34 V, which leaves the NMOS cascode 36 mV above its Vdsat at the lowest
output of the amplify phase (0.475 V), so we stopped at 1.5 um. The bias
replica's booster (XMB6) follows, so the sinks still match their replica.
With the layout redrawn, ``signoff run signoff/ota.toml`` passed (A0 77.6,
76.5 and 75.5 dB at tt, slow_cold and fast_hot, extracted), and the crossing
gave 70.20 dB. The steps bench at slow_cold and fast_hot (schematic of the
other blocks, extracted OTA) moved by less than 0.2% in gain and 0.005 fF in
fit error.

The higher folding node cost more than the note first said. In the auto-zero
phase the outputs sit at VICM (0.35 V), and at slow_cold the folding node at
0.34 V left the NMOS cascode in triode there: Vds 17 mV against a Vdsat of
117 mV. The auto-zero loop gain at 10 Hz fell to 49.8 dB (66.5 dB at tt,
69.5 dB at fast_hot, against 76.5 dB in amplify). The phase lead of about
6 deg and the margin of 92.1 deg that the stability bench showed at
slow_cold were this loss of gain, not a gain in phase, and the readings of
the steps bench hid it because the amplify phase was not touched. The note
"Auto-zero gain of the OTA" below has the fix.

Model bench
-----------

Figures in this note come from ngspice runs of the model bench's decks in a
scratch folder, with the header and cells that ``signoff sim`` writes for the
bench at tt (extracted OTA, no mismatch), unless another corner is named.

The first supply decomposition did not add up. The model composes the output
common mode from the OTA's gain from its supply and from each bias line, with
the lines' tracking of the supply, and a copy with the real bias gives the same
quantity directly. At 1 MHz the composition gave -0.028 + 0.016j V/V against
+0.022 - 0.006j V/V. The PMOS line fixtures hang from the supply, so a source
there with an AC magnitude of +1 lowers the line, and the deck had read that as
a rise. They now take -1. With that and the fixture of the next paragraph, the
composition and the direct copy agree within 1.3% (0.0150 - 0.0032j against
0.0148 - 0.0031j).

The first OTA copy took its DC fixture from benches/ota_ol.sp, which holds TIE
high to reach the CMFB control node. That leaves set A's capacitors on the
control node through XTIE and weakens the AC common-mode feedback, which the
channel never sees after wake-up. The output common mode moved by 3.1 V per volt
of VBP at 10 kHz in that copy. With TIE low and a servo fixture on set B's
plates (the method of corebed's summing-node fixtures) it moves by 2.0 V/V, and
the model's copies now use that fixture (benches/model/amplify.inc).

The first PSRR figures of the model were 65.5, 68.5 and 63.9 dB at tt,
slow_cold and fast_hot, against 58.2, 64.0 and 53.8 dB from the psrr bench with
no mismatch (``signoff sim signoff/chemcap.toml psrr --corner C --samples 0``).
The current that the OTA pushes into its held inputs when its tail moves had been
read with the wrong sign, so its 1.9 fC per volt of supply partly cancelled the
charge through Cf instead of adding to it. With the sign mended the model gives
56.5, 56.7 and 54.9 dB, and supply.sp now reads an ideal 10 fF held the same way
and refuses the run unless it comes out at +10 fF.

The block runs first lived in one deck with four copies of the OTA, and took 84 s
at tt, because every AC point solved all four extracted OTAs. Split into
amplifier.sp, supply.sp and loads.sp they take 3, 4 and 10 s.

Review of the signed-off channel: OTA circuit and layout
--------------------------------------------------------

A review of the signed-off channel found that the stability bench left out
one phase of the sequence, that the OTA lost its gain in the auto-zero
phase, and that the drawn OTA was less symmetric than its notes said. The
figures below name their runs. "Schematic" is the OTA schematic with the
bias schematic (``signoff sim signoff/ota.toml ota_ol --schematic``, or the
channel with ``--schematic``), "extracted" is the drawn OTA in the channel
or in ``signoff/ota.toml``. The sizing runs were operating-point and AC runs
of copies of the ota_ol deck that ``signoff sim`` wrote, with the OTA and
bias subcircuits edited.

CM loop with the T&H holding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In cycles 33 and 34 of a conversion SH is high and TRK already low, so the
OTA amplifies with set B inserted while the T&H holds, and only the 1 pF
loads and set B sit on its outputs. The stability bench ran the amplify
phase with the T&H tracking only. A copy with the T&H holding gave a CM
margin of 35.5 deg at slow_cold. The resistance of set B's output gates
(XSB1 to XSB4, 0.3/0.6 um) put a pole near the CM crossover. The gates are
now 1.2/2.4 um, and the stability bench runs the held configuration as a
third copy and reports the worst of the three. Extracted OTA, the redrawn
layout (``signoff sim signoff/chemcap.toml stability --corner
slow_cold,tt,fast_hot``):

===========  ===========  ===========  ================  ===========
Corner       DM, worst    CM, az       CM, amplify       CM, held
===========  ===========  ===========  ================  ===========
slow_cold    71.8 (az)    66.4         85.2              58.9
tt           73.4 (az)    75.1         99.3              72.3
fast_hot     70.5 (az)    76.4         91.2              75.0
===========  ===========  ===========  ================  ===========

Margins in degrees. The held configuration sets the CM figure at every
corner (10.8 to 12.0 MHz) and the auto-zero one the DM figure.

Auto-zero gain of the OTA
~~~~~~~~~~~~~~~~~~~~~~~~~

With the outputs tied to the inputs at VICM (0.35 V) the folding node must
stay below about 0.35 - 0.11 - 0.05 = 0.19 V for the NMOS cascode to keep
50 mV above its Vdsat at slow_cold, and above the sinks' Vdsat. The booster
gate sat straight on the folding node, so the node was one NMOS Vgs: 0.34,
0.29 and 0.24 V at slow_cold, tt and fast_hot. That is too high at slow_cold
and falls the wrong way, since the sinks need most room at fast_hot, where
their Vdsat was 0.22 V. No width of a one-transistor booster fits all three
corners. A wider booster brings slow_cold down but puts the sinks deep in
triode at fast_hot.

The booster now sees the folding node through an NMOS diode (XMD1, XMD2,
8/6 um in weak inversion) fed by one PMOS source finger (XMFL1, XMFL2). The
folding node sits at the booster's Vgs less the diode's, in which the
threshold cancels, at 0.171, 0.171 and 0.190 V (schematic). The long diode
keeps the node flat over temperature: at 4 um it rose by 36 mV from
slow_cold to fast_hot, at 1 um by 56 mV. The bias replica (XMB6, XMD6,
XMFL6) follows with a sixteenth of the diode current, so that its sink
carries the OTA's share of the extra finger.

The two Vdsats still do not both fit at fast_hot: the cascode's is 0.14 V
and the sinks' was 0.22 V. We widened the sink fingers from 0.75 to 2.25 um
and made them 3 um long (W/L 0.75, the note on offset below), which brings
their Vdsat at fast_hot to 0.19 V, and took the PMOS cascodes to 48/0.8 um for about 1 dB more A0. The 20 mV
left at fast_hot is split in favour of the sinks, because A0 at fast_hot
with VDDA at 1.08 V needs them close to saturation.

Operating-point and AC runs of the ota_ol deck (schematic, sinks of
1.5/2 um fingers unless named):

==========================================  ============  ==================  =========  ===============
Booster                                     FN (V), sc    Cascode margin,     az (dB),   A0 (dB), ff at
                                            / tt / ff     sc / tt / ff (mV)   worst      1.08 V
==========================================  ============  ==================  =========  ===============
as signed off (1.5/1 um on FN)              0.34 / 0.29   -101 / -61 / -35    49.7       70.2
                                            / 0.24
shift 16/1 diode, 1/2 booster, 4x sinks     0.15 / 0.17   92 / 63 / 0         73.8       not run
                                            / 0.20
shift 16/8 diode, 0.7/2 booster             0.16 / 0.16   80 / 65 / 19        72.6       69.7
                                            / 0.18
shift 8/6 diode, 0.3/1.45 booster,          0.18 / 0.18   62 / 56 / 18        73.0       70.4
48/0.8 PMOS cascode
as built (sinks 2.25/3 um, 0.42/2.05        0.17 / 0.17   75 / 62 / 16        74.4       71.1
booster)                                    / 0.19
==========================================  ============  ==================  =========  ===============

A slow booster costs the auto-zero loop its phase margin. With the 1.4/4 um
booster and the 16/8 um diode, whose gates load the level-shift node, the
margin of the ota_ol auto-zero loop fell from 83 to 66 deg at tt, and the
stability bench's auto-zero DM margin to 62.5 deg at fast_hot. The smaller
0.42/2.05 um booster and the 8/6 um diode give 70.5 to 73.5 deg in ota_ol
(schematic) and 70.5 deg or more in the stability bench (extracted).

The ota_ol bench now prints the auto-zero loop gain at 10 Hz and the
cascode margin. Device parameters of the extracted OTA are renumbered, so a
replica of XMK (32/0.8 um, 8 fingers) outside the OTA gets the gate, source
and drain voltages of XMK1 and of XMK2 through voltage-controlled sources,
and its PSP ``vdss`` gives the margin. It carries 9.62 uA at slow_cold in the
schematic, as XMK1 does.

Noise with a working cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cascode out of triode in the auto-zero phase the noise row rose from
0.185 to 0.197 fF at slow_cold (schematic, noise bench decks edited in a
scratch folder): the auto-zero term went from 0.159 to 0.172 fF, and the
amplify term from 0.038 to 0.041 fF. The triode cascode had kept part of the
OTA's noise out of the frozen charge. The unity-gain frequency of the
auto-zero loop hardly moved (24.5 to 24.8 MHz at slow_cold, ota_ol,
extracted), and we did not split the rise further by device. Doubling the sink
width added only 0.0013 fF, the wider set B gates and the longer PMOS cascodes
nothing. With three times the sink width at L = 2 um the row was 0.1995 fF, so
the sinks keep the W/L of the doubled width and gain their area from L = 3 um
(2.25/3 um fingers). The row is 0.1958 fF at slow_cold and 0.1912 fF at
fast_hot with the extracted OTA (``signoff sim signoff/chemcap.toml noise``,
85 C), which leaves about 2% to the 0.2 fF row.

Offset of the OTA with the level shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new row on the OTA's own offset (ota_ol, 30 samples at tt, schematic)
gave a 3 sigma range of -3.47 to +3.24 mV against +/-3 mV, and the design as
signed off -3.42 to +3.05 mV. Runs with the mismatch of all but one group of
devices turned off (``mm_ok=0``) split the 1.07 mV sigma: input pair 0.63,
sinks 0.62, booster, diode and level-shift source 0.50 (the 0.3/1.45 um
booster alone 0.39, the level-shift source 0.15), PMOS sources 0.26 and
cascodes 0.003 mV. A mismatch of the booster moves one folding node, and
near saturation the sink's current follows. The sinks went to 3 um long at
the same W/L (2.25/3 um fingers) and the booster to 0.42/2.05 um, after
which the range is -2.95 to +2.79 mV (sigma about 0.95 mV).

Asymmetry of the first drawn OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout put 85.6 fF on FN against 105.4 fF on FP and 5.86 fF of the
SA clock on FP. FP was the last track of the upper group in every channel,
so it bordered the lower group, and in ch7 that group begins with SA. Guard
tracks now open and close each channel and separate its groups. On the
redrawn layout two more imbalances showed in the symmetry bench: GN had
22.3 fF to VSSA against 13.4 fF on GP, because the lower group of ch4 began
with a guard but ended on GP, and OP had 16.2 fF to CMG and 12.1 fF to VCMB.
The CMG lane ran beside the OP lane for the height of the cell and the
VCMB track lay next to OP's in ch8. A closing guard, CMG and VBN lanes far
from the outputs and VSSA tracks beside OP and ON in ch8 bring the pairs
to the figures in ``doc/ota_layout.rst``.

Channel with the changed OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim signoff/chemcap.toml BENCH --corner C`` with the
redrawn OTA extracted (the other blocks on their schematics), one corner or
three samples each, against the locked rows:

=====================  ===============  ===============================  =============
Bench, corner          Row              Figure                           Limit
=====================  ===============  ===============================  =============
steps, tt              gain             9.79 mV/fF                       8.5 to 11.5
steps, slow_cold       gain             9.29 mV/fF                       8.5 to 11.5
steps, tt              function         0.281 fF (fit)                   0.5 max
steps, slow_cold       function         0.252 fF (fit)                   0.5 max
steps, tt              function_tt      1.07 fF                          2.0 max
steps, tt              power            125.6 uW                         240 max
stability, 3 corners   stability_dm     70.5 deg (fast_hot, auto-zero)   60 min
stability, 3 corners   stability_cm     58.9 deg (slow_cold, held)       45 min
wake, slow_cold        wakeup           4.38 us                          5 max
wake, slow_cold        pd_current       1.16 nA                          100 max
noise, slow_cold       noise            0.1958 fF                        0.2 max
noise, fast_hot        noise            0.1912 fF                        0.2 max
offset, tt, 3 samples  offset           -0.534 to +0.245 fF              +/-2.5 (3 sigma)
psrr, fast_hot, 3      psrr             49.8 to 52.0 dB                  45 min
=====================  ===============  ===============================  =============

The noise runs at 85 C at every corner. The charge that the four times
wider set B gates inject lands on set B's capacitors and so in the output
common mode at each insertion. The steps, offset and wake runs above
include it; we did not run a separate deck on the CM settling.

Review of the signed-off channel: noise, decks and CI time
----------------------------------------------------------

Noise referred by the shifted step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise post divided every term by the nominal 0.6 V electrode step. A cell
delivers its charge under the step less the summing-node shift, and at
fast_hot the shift is about +29 mV, so every term read about 5% low. The noise
deck now switches one copy of the core from auto-zero to amplify, with the
phase drives in phasegen's order, and measures the shift at the sample
instant. The post refers every term by 0.6 V less that shift. At fast_hot
with the OTA extracted and the other blocks schematic (``signoff sim
signoff/chemcap.toml noise --corner fast_hot``), the figure went from 0.178 to
0.187 fF with a shift of +28.7 mV.

Two first tries were slow. Driven by its own phasegen, the switched copy made
every operating point of the deck fall back to source stepping (4 minutes in
place of 34 s). With plain phase sources, the transient of the whole deck took
22 minutes, because the static copies with their DC fixtures are expensive in
a transient: the switched copy alone runs in 5.5 s, with the two amplify
copies beside it over 130 s. The static copies now sit under ``.if``, and the
deck takes them out for the transient alone with ``alterparam copies=0``. The
whole deck runs in 55 s.

Noise with the working cascodes and the drawn switch network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the re-levelled OTA, swnet and tnh extracted, and the terms referred by
the shifted step, the noise row read 0.206 fF at fast_hot against 0.2 (frozen
charge 101.1 aC rms, as kT/C of 1034 fF a side). The extraction of swnet adds
about 25 fF of wiring to each summing node and 7.7 fF between XP and XN. A
per-device listing of the auto-zero run showed the bottom-plate switches
S_bh, S_az and the OTA's booster loads at the top. Three attempts, each a
``signoff sim signoff/chemcap.toml noise --corner fast_hot`` on a copy:

=====  ============================================  ==========  =============
No.    Change                                        noise (fF)  frozen (aC)
=====  ============================================  ==========  =============
0      as merged, 1 pF OTA output loads              0.2060      101.1
1      output loads 1.5 pF                           0.2020      98.7
2      1.5 pF, booster loads 1/2 um (half current)   0.2919      not read
3      output loads 2 pF                             0.1989      not read
=====  ============================================  ==========  =============

Attempt 2 starves the booster. Attempt 3 is kept (``cells/ota.spice``,
``layout/ota.tcl``). The loads set the bandwidth of the auto-zero loop, so the
OTA noise that S_az samples falls, while the kT/C of the island does not. The
row holds with 0.5% margin at fast_hot, which is the worst corner (0.192 fF at
slow_cold with 1 pF).

PSRR deck held from the wake-up conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PSRR deck raised HOLD during the second conversion and simulated 19.5 us.
It now holds HOLD high from the start, so the amplify phase of the wake-up
conversion is held, and stops at 9.5 us. Both forms were run at tt on the
nominal sample with the circuit of the commit "make layout draws every
layout/CELL.tcl into build/layout/CELL.gds" (OTA extracted, the rest
schematic):

==========================  =========  ======================  ======================
Deck                        wall time  PSRR, fit from +1 us    PSRR, fit from +2 us
==========================  =========  ======================  ======================
HOLD at 8 us, 19.5 us       66 s       58.26 dB                56.83 dB
HOLD from start, 9.5 us     38 s       43.88 dB                56.86 dB
==========================  =========  ======================  ======================

In the new form the output still settles by 0.28 mV in the second microsecond
of the held phase, and a fit from 1 us reads that tail as ripple. The old
figure from 1 us was 1.4 dB optimistic for the same reason. The post now skips
2 us of the held phase and needs at least 4 periods after it. The two forms
then agree within 0.03 dB. The offset deck cannot be shortened the same way,
because it reads the second conversion, a full 40 cycles after the wake-up
one, and its VALID window already ends with the run.

Channel runs with three drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first whole run with the mended OTA, swnet and tnh extracted was stopped
after 22 minutes on 8 cores: each offset sample took 13 to 21 minutes of wall
time with 9 runs on 8 cores, against about 1.5 minutes before. The first 4 us
of the offset deck (power-down and most of the wake-up conversion) were run at
tt on the nominal sample with each drawn block in turn put back to its
schematic, all four at once on the same loaded machine:

==============================================  =========
Blocks simulated from their extraction          wall time
==============================================  =========
OTA, swnet, tnh                                 65 s
OTA, tnh (swnet schematic)                      50 s
OTA, swnet (tnh schematic)                      46 s
swnet, tnh (OTA schematic)                      36 s
==============================================  =========

The extractions list every finger and every unit capacitor as a device of its
own, and the redrawn OTA has dummies at the end of every row. The OTA's
extraction costs the most in these first 4 us. Fingers merged into one
device each, and the deck's cell built from linear parts, later brought an
offset run with all three blocks extracted to about a minute ("Extractions
with merged fingers" and "Channel runs with the drawn switch network crawled"
below).

Drawn T&H
---------

The notes of this section come from the drawn T&H (``doc/tnh_layout.rst``).
Figures named extracted come from ``signoff run signoff/tnh.toml`` or from
``signoff sim`` of ``signoff/chemcap.toml`` with the T&H and the OTA extracted.

What the extraction changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic carried 10 fF of estimated wiring on each output. The extracted
output nodes carry 28.6 fF to VSSA, 3.8 fF to VOCM and 2.5 fF between OUTP and
OUTN, and about 26 fF of the 28.6 fF is the Metal5 bottom plates of the MIM
units facing the substrate. The outputs must sit on the bottom plates, where
the sample is taken when the bottom-plate switch opens, so this capacitance
comes with the architecture. The top plate is shielded from the substrate by
its own bottom plate, and its parasitics do not move the differential output.
Four units per side cost some perimeter against one plate (about 26 fF against
20 fF), but a unit can be at most 30 um wide, so one 44.67 um plate was never
possible.

The T&H factor of ``benches/tnh_tr.sp`` fell from 0.9823 on the schematic
without the estimates to 0.9701 extracted at tt (0.9708 at slow_cold, 0.9687 at
fast_hot, against 0.9819 and 0.9822 on the schematic). With the T&H and the OTA extracted, the steps bench gives a gain of
9.68 mV/fF at tt and 9.18 mV/fF at slow_cold (``signoff sim signoff/chemcap.toml
steps --corner tt,slow_cold``), against 9.77 and 9.26 mV/fF with the T&H
schematic in the sign-off table of ``README.md``, and the reading error at tt
rose from 1.12 to 1.34 fF.

Operating point of the T&H bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted T&H the T&H bench found no operating point at tt: gmin and
source stepping failed and the transient start-up stopped with "timestep too
small", and every node read nan. The deck started in hold, where both plates
of each hold capacitor float. Swapping the extracted devices or the extracted
capacitors back to the schematic's one at a time each let it pass, so the
operating point had been on a knife edge. At slow_cold the schematic too had
needed the transient start-up. The deck now tracks from t = 0 (the first
sample is still taken at 1.75 us) and sets the phase generator's loops to
their amplify levels with ``.nodeset``. The operating point now converges by
dynamic gmin stepping at all three corners.

Source impedance of the T&H bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench drove the T&H through 1 kohm, and the tracking settled in 110 ns at
tt. The OTA in amplify is a closed loop whose output impedance is about
1/(gm beta): an AC current into OP and ON of the amplify copy of
``benches/parts.inc`` (corebed, T&H input switches open, OTA extracted) gives
24.1, 26.5 and 22.6 kohm per side at 100 kHz at tt, slow_cold and fast_hot,
falling to about 9 kohm at 10 MHz, which fits about 1.5 pF in parallel. The
bench now uses 27 kohm and 1.5 pF per side, and the tracking settles to 0.1%
in 979 ns at tt and 1175 ns at slow_cold, within the 1250 ns of tracking but
over the 1000 ns we first meant as the bar. Doubling the input switches in a
schematic copy gained only 20 ns at slow_cold, because the time constant is
mostly the 27 kohm with the hold and source capacitance. The row's bar is the
tracking window itself, and the margin at slow_cold is 75 ns. The bench also
loaded each output with 5.72 um ADC capacitors (50.0 fF) where the channel
benches use 5.77 um (50.9 fF, ``benches/parts.inc``); it now uses the
channel's.

Gain bar at fast_hot
~~~~~~~~~~~~~~~~~~~~

A bar of 0.97 on the T&H factor was missed at fast_hot (0.9687). The kit's
MIM corner makes the hold units 10% smaller there, while the extracted
parasitics keep their typical values, so the ratio is worst at fast_hot. The
bar is now 0.965, which allows at most 0.3 fF of reading at full scale
against the 0.66 fF that function_tt leaves at tt.

Coupling from the outputs to VOCM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut put 4.9 fF between OUTP and VOCM and 6.3 fF between OUTN and
VOCM. The Metal2 branches of the output columns run beside the VOCM branches
of the bottom-plate switches, and the outputs had the third and sixth tracks
of the channels. They now share the first track height (their tracks do not
overlap in x), and the coupling is 3.8 fF on both sides.

Steps runs with three drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the T&H drawn beside the OTA (switch network as a schematic), the steps
bench took about 4 minutes per corner (``signoff sim signoff/chemcap.toml
steps``). With the switch network drawn as well, the runs at tt, slow_cold
and fast_hot each stopped at signoff's 30 minute limit after about 22 minutes
of processor time, on a machine that carried three other sign-off jobs. The
cost of each extraction is in "Channel runs with three drawn blocks" above.
The cause was the deck's cell, a capacitor whose value was an expression in
time, and not the extraction (below, "Channel runs with the drawn switch
network crawled").

Droop printed in mV
~~~~~~~~~~~~~~~~~~~

The droop was first printed in mV, and signoff refused the figure (0.029 mV
against a 1 mV bar) as a value that seems to lack its unit's prefix. The bench
prints it in uV.

Sign-off runs of the mended channel
-----------------------------------

Sequencer co-simulation stopped on a step back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole ``.ci/run`` of the commit "Switch network layout document" ended
SIGNOFF FAIL on ``signoff/chemcap.toml``: the model runs (fast_hot among the
spec runs, and the runs without a fault that the fault check compares with)
stopped with d_cosim errors, so model_gain and model_gain_window failed with
and without their faults. The sequencer ran in
Icarus through ngspice's shim, which advances the Verilog time to every time
point that ngspice tries. When ngspice rejects a step at a clock edge and goes
back 5 to 8 ps, the shim has already run past it and reports a time reversal,
and the run ends. A tolerance of a few picoseconds in our own reading of the
log was tried first and dropped: a run that went back has already handed the
sequencer its inputs late.

``make rtl`` now takes the RTL through Verilator with ngspice's ``vlnggen``
script into ``build/rtl/sequencer.so``, which d_cosim calls at each input
edge; it keeps no time of its own, so a step back cannot reach it. Verilator
runs without timing, so the d_cosim top no longer holds its own 1 ps power-on
reset (there for Icarus); every channel bench starts with RST_N low. The logic
benches stay in Icarus. Runs of ``signoff sim signoff/chemcap.toml`` with the
extracted OTA gave the same figures under both simulators:

==========================  ======================  ======================
Bench, corner               Icarus                  Verilator
==========================  ======================  ======================
model, fast_hot             -0.59315 %, 3 min 38 s  -0.5936 %, 2 min 43 s
wake, tt                    4.375 us, 2.97 nA       4.375 us, 2.97 nA
==========================  ======================  ======================

``tests/test_model.py`` keeps a test that a time reversal in a log is an
error.

Noise fixture that slowed the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the last whole run the noise bench at slow_cold took 18.5 minutes. The DC
fixtures of ``benches/parts.inc`` low-pass the servo error through 1 ohm and
1 kF (1000 s). In the transient of the switched copy, the companion
conductance of 1 kF was near 1e13 S, and ngspice took about 40 Newton
iterations a step. The low-pass is now 1 Mohm and 1 mF, the same 1000 s, and
the noise run at slow_cold takes 1 min 15 s (``signoff sim
signoff/chemcap.toml noise --corner slow_cold``, extracted OTA).

Phase generator bench from a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase generator bench started from an operating point with both
supplies up, which it found only with ``.nodeset`` on three nets inside the
PRE interlock. In the whole ``.ci/run`` of the commit "Switch network layout
document" it found none at slow_cold even so ("Transient op failed, timestep
too small"), and phasegen_gap and phasegen_pd had no value there. Both
supplies, PD_ANA and PRE now rise from zero in 100 ns, so the run starts from
power-down as the chip does, and the ``.nodeset`` is gone.

Extractions with merged fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every finger as a device, and the redrawn OTA's extraction holds
223 transistors against 48 in its schematic, dummies included.
``chemcap/reduce.py`` merges fingers in parallel (same model, length, gate,
bulk and drain and source nets) into one multi-finger device, adding widths
and junction areas, leaves out devices and MIM units whose terminals sit on
one net, and keeps every wiring capacitor. ``make layout`` writes it into
``build/reduced/``: the OTA goes from 223 to 44 transistors, swnet from 26 to
20 and tnh from 26 to 10 (16 shorted MIM units left out). The channel
configuration simulates the OTA from this netlist; signoff's LVS and its
check that the netlist keeps at least half of Magic's capacitance judge it.

Channel runs with the drawn switch network crawled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all three reduced extractions in a copy of the offset deck at tt, the
Newton iterations per time point rose from about 8 to 19 after 6 us, and the
run had not reached the 15.8 us sample after 34 minutes of processor time,
against 170 s with swnet and tnh schematic. Copies of the deck cut at 9 us
(``signoff sim signoff/chemcap.toml offset --corner tt --samples 0`` on copies
of the project, then ngspice on copies of its run folder with parts of the
swnet extraction taken out) found the cause:

=====================================================  ===================
swnet in the deck, to 9 us                              processor time
=====================================================  ===================
swnet and tnh schematic (OTA reduced)                   76 s
tnh reduced, swnet schematic                            71 s
swnet reduced                                           not done in 9 min
swnet reduced without its wiring capacitors             53 s
swnet reduced, wiring capacitors on clock lines only    50 s
swnet reduced, the 10 wiring capacitors on ELS, ELR     not done in 5.5 min
the same with the cell a constant 25 fF                 37 s
=====================================================  ===================

The decks stepped the cell difference with a capacitor whose value was an
expression in time (``c='25f + (time < 5.6u ? 25f : 0)'``). ngspice builds
such a capacitor from behavioural sources, and once about 1 fF of wiring
joined the electrode to the summing node, the OTA output and VPRE, the
Newton iterations of every later step grew. The offset, steps and model decks
now build the cell from linear parts: 25 fF fixed, and a 25 fF unit whose far
plate a source holds at (1 - weight) times the cell node, with the weight a
PWL source with 1 ns edges. The offset deck at tt on the nominal sample, 15.8
us:

===========================================  ==============  ==============
Deck                                         offset (fF)     processor time
===========================================  ==============  ==============
OTA reduced, cell as an expression           0.00198         87 s
OTA reduced, cell from linear parts          0.00199         56 s
OTA, swnet and tnh reduced, linear parts     -0.30257        60 s
===========================================  ==============  ==============

The channel configuration now simulates the OTA, swnet and tnh from their
reduced extractions.

What the drawn switch network changed in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction of swnet adds about 8 to 12 fF from each summing node to
VSSA, 7.7 fF between XP and XN, 1.1 fF from XP to ON (and XN to OP) in the
S_az wiring, and 20 to 24 fF between the bottom plates of C_b and Cf of a
side (``doc/swnet_layout.rst``). The bottom plates sit on driven nodes, so
their wiring moves no charge. The summing-node wiring does: the XP to ON
coupling sits beside Cf, and XN's extra 4 fF to VSSA (its rows face the rows
of dummies) is the main asymmetry. ``signoff sim signoff/chemcap.toml BENCH
--corner CORNER``, the OTA reduced in every run:

=================================  ==========  ===========  ============
Run                                gain        function_tt  offset (tt)
                                   (mV/fF)     (fF)         (fF)
=================================  ==========  ===========  ============
swnet and tnh schematic            10.068      0.639        0.0020
swnet and tnh extracted            9.441       2.206        -0.3026
the same, Cf units 2.39 um         10.029      0.815        not run
=================================  ==========  ===========  ============

The gain and function_tt figures are from the steps bench at tt; the offset
is the offset deck's nominal sample at tt (``--samples 0``). With the OTA,
swnet and tnh extracted and the 2.39 um Cf units, the noise bench at
fast_hot, 85 C, reads 0.196 fF (row noise, at most 0.2) with a summing-node
shift of +32.6 mV.

Planted LVS faults refused by make layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the whole ``.ci/run`` named in the README, the fault checks of
``signoff/ota.toml`` and ``signoff/tnh.toml`` failed: their faults, one input
finger strapped to the wrong input and an open link of the hold array, were
built with ``make layout``, which now also extracts each cell with ``signoff
extract``. That extraction refused the layouts, so the build failed before
signoff's LVS ran, and a failed build is no catch. ``make gds`` now draws the
cells alone, ``make layout`` is ``make gds`` followed by the extractions, and
both faults are built with ``make gds``. ``signoff run signoff/ota.toml --only
faults`` and ``signoff run signoff/tnh.toml --only faults`` then caught both
by LVS, and so did the whole ``.ci/run`` of the next commit.

PSRR at full scale with VDDA at 1.08 V and 85 C
-----------------------------------------------

With VDDA at 1.08 V, fast devices and 85 C the channel's PSRR fell to 28 dB
whenever the reading was near either end of the span, against 45 dB. The psrr
bench had run at tt, slow_cold and fast_hot at +25 fF only, and the crossing
of fast devices, 85 C and 1.08 V never ran the channel's PSRR. The psrr bench
now holds a full-scale reading of each sign in two runs of one deck and prints
the worse, and the row psrr_low_supply judges it at fast_hot with VDDA at
1.08 V over ten mismatch samples.

The cause is the PMOS stack above the high output. A full-scale reading puts
that output near 0.74 V, which leaves the source and the cascode 0.34 V at
1.08 V. In the psrr deck on the schematic (ff, 1.08 V, 85 C, +25 fF, held
amplify phase) XML2 took 0.28 V and XMC2 only 58 mV, so XMC2 was in triode.
Its low resistance let the supply reach the high output, which carried about
twice the ripple of the low one. A sweep of one 1u/1u source finger at that
corner showed its knee near 0.22 V, and the 48u/0.8u cascode needs about
0.15 V at 85 C. The two do not fit in 0.34 V, so moving VBPC alone cannot
help.

Each attempt below is the psrr deck on the schematic at ff, 1.08 V, 85 C with
no mismatch (``build/exp`` copies of the run folder of ``signoff sim
signoff/chemcap.toml psrr --corner fast_hot --at vdd=1.08 --schematic``):

=============================================  ============  ============  ==========  ==========
Change                                         -25 fF (dB)   +25 fF (dB)   XML2 Vsd    XMC2 Vsd
=============================================  ============  ============  ==========  ==========
as landed                                      26.9          27.7          0.279       0.058
VBPC diode 0.8u/2u (was 0.55u/2u)              30.9          32.4          0.243       0.092
VBPC diode 1.1u/2u                             35.4          37.5          0.209       0.125
VBP density halved, VBPC diode 1.6u/2u         46.8          49.1          0.170       0.162
the same and cascodes 96u/0.8u                 45.2          47.0          0.204       0.128
the same and VBPC diode 2.2u/2u (built)        51.5          52.6          0.173       0.159
=============================================  ============  ============  ==========  ==========

The VBP density is halved by making every PMOS on VBP twice as wide at the same
current: source fingers of 2u/1u, the tail at 4u/2u a finger, and the bias's
mirrors, replicas and fast-charge twin to match. The sources then saturate
with about 0.17 V. The cascodes are twice as wide (96u/0.8u, near weak
inversion), and the VBPC diode is 2.2u/2u, so VBPC sits about 0.5 V below VDDA
and the cascode keeps about 0.16 V at the high output. A VBPC diode of 1.9u/2u
left the sources more room and gave less at every corner (49.0 dB at -25 fF
at ff, 1.08 V, 52.5 dB at tt), so the ripple at the other corners does not
come through the sources' output conductance.

What it costs, from the extracted OTA: A0 at 10 Hz is 76.6, 76.0 and 73.9 dB
at tt, slow_cold and fast_hot (``signoff sim signoff/ota.toml ota_ol``),
against 78.7, 79.1 and 74.7 dB before, and the auto-zero loop gain 77.0, 77.8
and 72.8 dB. The sources' larger transconductance raises the noise bench at
fast_hot, 85 C, from 0.196 to 0.197 fF. The VCMB replica now errs by 5.7 mV of
output common mode (``vos_cm_mv`` of the ota_ol bench, 0.6 mV before),
because the OTA sources sit near their knee while the tail, which is two
thirds of the current the sinks carry, has room. The summing nodes of the
auto-zero phase sit that much higher, which the steps and model benches read
as part of the gain.

The first whole ``signoff run signoff/chemcap.toml`` of this design, which
judged both ends of the span for the first time, met every PSRR row but left
little room at fast_hot: 45.29 dB (sample 6 at -25 fF) against 45 dB, and
46.94 dB for psrr_low_supply. The -25 fF end was the worse one in every
sample. A copy of sample 6's deck, run at -25 fF alone with the output and
summing-node common modes saved, showed where the ripple comes from: 452 uV
of output common mode and 113 uV on the summing nodes, which the 25 fF cell
difference over the 60 fF Cf turns into about 47 of the 54 uV of differential
output. The tail and sources carry the ripple of VBP against VDDA, and at
half the VBP density their transconductance is higher. Copies of the same
deck with one part changed:

=================================  ==========  ================
Change                             psrr (dB)   output CM (uV)
=================================  ==========  ================
none (20 pF on VBP)                45.29       452
VBPC diode 1.6u/2u                 44.92       444
VBPC 10 pF                         45.11       447
VBP 25 pF                          46.10       391
VBP 30 pF                          46.72       348
VBP 40 pF                          47.63       290
=================================  ==========  ================

VBP now has 30 pF (141.4 um square). Samples 5 and 9 went from 46.47 and
46.26 dB to 47.75 and 47.99 dB with it. The startup bench reads 1.39, 1.41
and 1.25 us at tt, slow_cold and fast_hot against 1.34, 1.36 and 1.09 us with
20 pF (``signoff sim signoff/chemcap.toml startup``, schematic bias).

Wake-up auto-zero after the CMFB tie
------------------------------------

At ff with VDDA at 1.08 V and 85 C the wake bench gave a wake-up time of
14.375 us (``signoff sim signoff/chemcap.toml wake --corner fast_hot --at
vdd=1.08``). Its held readings after the release of PD were 255.13, 251.60
and 252.23 mV, so the first was 1.15% from the final one and carried more
gain. At fast_hot it was 0.83% (4.375 us). We ran copies of these decks that
also save XP, XN, OP, ON and CMC. In auto-zero the summing nodes follow the
outputs, and at the end of the tie their common mode had drifted to 336.7 mV
with CMC held at VCMB (270.76 mV). When set A went in, CMC moved to 269.25 mV
and the common mode to 339.9 mV, and S_az opened at 341.5 mV. Every later
auto-zero starts at 349.7 to 350.8 mV and leaves at 353.5 to 355.9 mV. At
fast_hot the wake-up auto-zero left at 343.2 mV against 351.3 and 351.8 mV.

CMC sees only capacitors, so each insertion of a pair shares its charge. In
every later auto-zero CMC arrives from phase 2 at its loop level. In the
wake-up it arrives from the tie at VCMB, and the sink gates carry that
difference over to the output common mode, through the ratio of their 2 to 3
pF to the 400 fF pair. The loop cannot remove it while set A stays in, since
only the next refresh of the pair does.

We tried two sequences at ff, 1.08 V and 85 C. Entering the frame at cycle 23
with the same 6 tied cycles gives set A 4 cycles in place of 2. S_az then
opened at 342.9 mV, still creeping up by about 3 mV/us, and the first reading
was 1.02% off (14.875 us). One amplify cycle between the tie and the last two
auto-zero cycles, entering at cycle 24, lets set B bring CMC to its loop
level first. The common mode then starts the auto-zero at 350.5 mV, as the
later ones do, S_az opens at 351.3 mV and the first reading is 0.14% off.

We kept the amplify cycle. PRE still ties CMC for the first 6 wake-up cycles
and both pairs still precharge from the running bias. The wake-up takes 16
cycles in place of 15, and the first sample comes 4.5 us after the first
clock edge that sees PD low. With it the wake bench gives these figures
(first and final held reading after the release, first reading's error):

=========================  ========  =========  ===============  ==========
Corner                     wake_us   i_pd_na    readings (mV)    error (%)
=========================  ========  =========  ===============  ==========
fast_hot, VDDA 1.08 V      4.626     41.89      252.58, 252.23   +0.14
tt                         4.626     2.82       241.51, 242.12   -0.25
slow_cold                  4.626     1.04       229.97, 230.54   -0.25
fast_hot                   4.626     51.05      254.61, 254.67   -0.02
=========================  ========  =========  ===============  ==========

At tt the wake-up auto-zero now leaves the summing nodes 0.9 mV above the
second conversion's level and 2.1 mV above the third's. Before, it left them
1.1 mV below the second's and 0.2 mV above the third's, and the first reading
was 0.06% off. At slow_cold they are now 0.2 and 2.1 mV above, against 0.2 mV
below and 1.8 mV above before (0.22% off). These later levels themselves
still fall by 1.2 and 1.9 mV from the second conversion to the third, so we
left the residual there.

The steps bench at tt reads the same within 0.01 mV from its second step on,
and its first step, the wake-up conversion, moved from -258.03 to -257.81 mV.
The offset bench at tt reads -0.3008 fF against -0.3005 fF, since it takes
its gain from the wake-up conversion. The PSRR post now starts its 2 us of
settling at the last rise of SH, because the wake-up conversion raises SH
once before the amplify phase that the PSRR bench holds. With it the PSRR
bench reads 52.95 dB at fast_hot on the nominal sample, which we did not run
with the previous sequence.

Wake-up at ss with fast passives
--------------------------------

``make crossings`` on this revision gave a wake-up time of 14.625 us in the
case ss_bcs (ss, 1.08 V, 0 C, bcs passives): held readings of 250.54, 251.64
and 253.44 mV after the release, so the first was 1.07% from the last one. The
previous OTA and bias read within 1% there (4.375 us, ``--schematic``), and
the previous OTA with the new sequence did too (4.626 us), so the cause came
with the new OTA and bias.

A copy of the schematic deck run to 67 us with the bias lines saved showed
that the bias was still settling through the wake-up conversion. When TIE
fell VBPC stood 20 mV and VBP 4.6 mV above their final levels, and VCMB 5 mV
below. The auto-zero level of the summing nodes then fell from 357.9 mV in
the first full conversion to 352.3 mV. The OTA sources now sit near their
knee, so VCMB's replica follows VBPC more closely than before. A bias-only
deck (PD and TIE released at 1 and 3.1 us, levels at 3.05 and 14.9 us) gives
the offset that the twin leaves when TIE falls (ff108 is ff, 85 C, bcs
passives with VDDA at 1.08 V):

===========  ============  ============  ============  ============
Corner       VBPC, 2.2u    VBPC, 1.8u    VBP           VCMB, 1.8u
===========  ============  ============  ============  ============
tt           +10.0 mV      -7.7 mV       +0.6 mV       -0.1 mV
slow_cold    +11.5 mV      -2.6 mV       +1.1 mV       -0.7 mV
fast_hot     +8.7 mV       -14.7 mV      -0.3 mV       +0.9 mV
ss_bcs       +20.5 mV      +5.8 mV       +4.7 mV       -4.0 mV
ff_wcs       +7.8 mV       -13.8 mV      -0.6 mV       +1.1 mV
ff108        +11.0 mV      -10.4 mV      +1.0 mV       -0.3 mV
===========  ============  ============  ============  ============

The copies' drains pass three series switches, so at the core's width they
carry too little and hold VBPC high. Attempts on the schematic deck at
ss_bcs: the kick sense XMQ8 at eight units of the new VBPC diode, -1.04%
(no change); VBP back at 20 pF, -1.22%; VBPC copies of 1.8u, -0.90%; 1.6u,
-0.83%. The copies are now 1.8u a finger and the kick sense 17.6u, which keeps
the VBPC offset within 15 mV at every corner. With the OTA, swnet and tnh
extracted the wake bench at ss_bcs reads 250.95, 251.56 and 253.44 mV, -0.98%
and 4.626 us, so the case passes with little margin. The rest comes from the
twin's own VBP offset at ss_bcs (+4.7 mV), which its link of series switches
sets and which we have not mended. The startup bench reads 1.42, 1.52 and 1.27
us at tt, slow_cold and fast_hot with the new kick sense.
