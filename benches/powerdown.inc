* Initial levels for the operating point of the channel decks
* Every channel deck starts with PD high. In power-down the T&H plates and outputs, the
* OTA tail, cascode, booster, output and summing nodes and several bias nodes are reached
* only by off devices, so their level rests on leakage alone, and the operating point
* failed for some mismatch samples and corners. ngspice holds the nodes below at 0 V while
* it solves the operating point and frees them when the run starts. The list is every
* analog node that sits at 0 V in power-down (an operating point of the psrr deck at
* slow_cold with a 1 Gohm rshunt): the floating ones, which leakage leaves near 0 V, and
* the ones that clamps and drivers hold there, which the hold does not move.
* T&H plates and outputs
.ic v(xbed.xdut.xtnh.topn)=0 v(xbed.xdut.xtnh.topp)=0 v(outp)=0 v(outn)=0
* OTA tail, folding, cascode, booster, output and summing nodes
.ic v(xbed.xdut.on)=0 v(xbed.xdut.op)=0 v(xbed.xdut.xn)=0 v(xbed.xdut.xota.fn)=0
.ic v(xbed.xdut.xota.fp)=0 v(xbed.xdut.xota.gn)=0 v(xbed.xdut.xota.gp)=0 v(xbed.xdut.xota.pn)=0
.ic v(xbed.xdut.xota.pp)=0 v(xbed.xdut.xota.ts)=0 v(xbed.xdut.xp)=0
* CMFB control node and inserted capacitor plates, tied to VCMB
.ic v(xbed.xdut.cmc)=0 v(xbed.xdut.xota.can)=0 v(xbed.xdut.xota.cap)=0 v(xbed.xdut.xota.cbn)=0
.ic v(xbed.xdut.xota.cbp)=0
* bias lines clamped to VSSA and bias inner nodes
.ic v(xbed.xdut.vbn)=0 v(xbed.xdut.vbnc)=0 v(xbed.xdut.vcmb)=0 v(xbed.xdut.xbias.core)=0
.ic v(xbed.xdut.xbias.nb)=0 v(xbed.xdut.xbias.pc)=0 v(xbed.xdut.xbias.pdb)=0 v(xbed.xdut.xbias.r4n)=0
.ic v(xbed.xdut.xbias.r4p)=0 v(xbed.xdut.xbias.r6n)=0 v(xbed.xdut.xbias.r6p)=0 v(xbed.xdut.xbias.rs)=0
.ic v(xbed.xdut.xbias.st)=0 v(xbed.xdut.xbias.su)=0
* phase lines that phasegen holds low
.ic v(xbed.xdut.p1)=0 v(xbed.xdut.p1db)=0 v(xbed.xdut.p2)=0 v(xbed.xdut.rab)=0
.ic v(xbed.xdut.rbb)=0 v(xbed.xdut.sa)=0 v(xbed.xdut.sb)=0 v(xbed.xdut.tb)=0
.ic v(xbed.xdut.thb)=0 v(xbed.xdut.ti)=0 v(xbed.xdut.tieb)=0
