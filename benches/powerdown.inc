* Initial levels of the channel's floating nodes, for the channel decks
* Every channel deck starts with PD high. In power-down the T&H plates and outputs,
* the OTA tail, cascode, booster, output and summing nodes and seven bias nodes
* are reached only by off devices, so their level rests on leakage alone, and the
* operating point failed for some mismatch samples and corners. ngspice holds these
* nodes at 0 V while it solves the operating point and frees them when the run starts;
* they stay near 0 V in power-down, where leakage leaves them, until PD falls.
.ic v(xbed.xdut.xtnh.topp)=0 v(xbed.xdut.xtnh.topn)=0 v(outp)=0 v(outn)=0
.ic v(xbed.xdut.xota.xcore.ts)=0 v(xbed.xdut.xota.xcore.pn)=0 v(xbed.xdut.xota.xcore.pp)=0
.ic v(xbed.xdut.xota.xcore.gn)=0 v(xbed.xdut.xota.xcore.gp)=0
.ic v(xbed.xdut.op)=0 v(xbed.xdut.on)=0 v(xbed.xdut.xp)=0 v(xbed.xdut.xn)=0
.ic v(xbed.xdut.xbias.core)=0 v(xbed.xdut.xbias.pc)=0 v(xbed.xdut.xbias.su)=0
.ic v(xbed.xdut.xbias.r4p)=0 v(xbed.xdut.xbias.r6p)=0 v(xbed.xdut.xbias.r4n)=0 v(xbed.xdut.xbias.r6n)=0
