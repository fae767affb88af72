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

The row stays pending until the bias tracks VDDA at 1 MHz (a cascoded or
supply-independent VBP generator).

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
