Noise, offset gain and phase interlock notes
============================================

These notes join the design notes. Figures come from schematic runs of
``signoff sim`` with one ngspice thread, at the corner named and at 85 C for
noise.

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
