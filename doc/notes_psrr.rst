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
