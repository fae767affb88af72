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
with an offset of -0.033 fF. Two of the ten PSRR samples at tt (samples 2 and
8) still fail the same way, so the fix is not complete; see the PSRR row
of ``signoff/pending``.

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
electrodes, so the outputs sit about 245 mV apart. At tt the eight samples that
ran gave 36.6 to 39.1 dB against the 45 dB row. An AC run of the same amplify
configuration with the OTA outputs balanced gives 52 to 66 dB over eight
mismatch seeds, so most of the rejection is lost in the full transient
channel. Two runs of sample 1's deck outside ``signoff`` split the cause. With
equal electrodes (a balanced output) the sample gives 54.8 dB, and at full
scale with no mismatch at all it gives 37.9 dB. The loss is therefore
systematic and follows the output swing: the two outputs sit at different
operating points, so they take different shares of the ripple. The device that
does this is not found yet. A 1 pF capacitor from VBP and from VBPC to VDDA,
tried on the same sample, moved it only from 36.9 to 39.0 dB, so the PMOS
current sources are not the main path, and the capacitors were not kept. The
row stays pending.
