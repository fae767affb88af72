Switch network charge gain: +25 and -25 fF cell differences shared onto the OTA
.include cells/chemcap_channel.spice
.include cells/bias.spice
.include cells/ota.spice
.include cells/phasegen.spice
.include cells/tnh.spice
.include cells/swnet.spice
.include benches/parts.inc

* Two channels, one conversion each, as in the wake-up: tied auto-zero, auto-zero,
* then amplify with the T&H tracking from 3 us. Copy A senses +25 fF of cell
* difference, copy B -25 fF. The bias, OTA, phase generator and T&H are schematic
* fixtures around swnet.

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* Sequencer requests, 1 ns edges behind 1 kohm
VPDANA pdana_src 0 pwl(0 {vddd} 0.2u {vddd} 0.201u 0)
VPRE pre_src 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
VAZ az_src 0 pwl(0 {vddd} 2.5u {vddd} 2.501u 0)
VSH sh_src 0 pwl(0 0 2.5u 0 2.501u {vddd})
VTRK trk_src 0 pwl(0 0 3u 0 3.001u {vddd})
RPDANA pdana_src pdana 1k
RPRE pre_src pre 1k
RAZ az_src az 1k
RSH sh_src sh 1k
RTRK trk_src trk 1k

* copy A: 50 fF of cells on the sensing electrode, 25 fF on the reference
Xrefa vprea vicma vocma vbha references
Xsensea elsa cellsa electrode
Xreferencea elra cellra electrode
Csensea cellsa 0 50f
Creferencea cellra 0 25f
Xa vdda 0 vddd elsa elra outpa outna vprea vicma vocma vbha az sh trk pre pdana chemcap_channel
Xadcpa outpa adcload
Xadcna outna adcload

* copy B: the electrodes' cells swapped
Xrefb vpreb vicmb vocmb vbhb references
Xsenseb elsb cellsb electrode
Xreferenceb elrb cellrb electrode
Csenseb cellsb 0 25f
Creferenceb cellrb 0 50f
Xb vdda 0 vddd elsb elrb outpb outnb vpreb vicmb vocmb vbhb az sh trk pre pdana chemcap_channel
Xadcpb outpb adcload
Xadcnb outnb adcload

* Operating point in power-down: the nodes of benches/powerdown.inc, held at 0 V for
* each copy while ngspice solves it (without them slow_cold found no operating point)
.ic v(xa.xtnh.topn)=0 v(xa.xtnh.topp)=0 v(outpa)=0 v(outna)=0
.ic v(xa.on)=0 v(xa.op)=0 v(xa.xn)=0 v(xa.xota.fn)=0
.ic v(xa.xota.fp)=0 v(xa.xota.gn)=0 v(xa.xota.gp)=0 v(xa.xota.pn)=0
.ic v(xa.xota.pp)=0 v(xa.xota.ts)=0 v(xa.xp)=0 v(xa.cmc)=0
.ic v(xa.xota.can)=0 v(xa.xota.cap)=0 v(xa.xota.cbn)=0 v(xa.xota.cbp)=0
.ic v(xa.vbn)=0 v(xa.vbnc)=0 v(xa.vcmb)=0 v(xa.xbias.core)=0
.ic v(xa.xbias.nb)=0 v(xa.xbias.pc)=0 v(xa.xbias.pdb)=0 v(xa.xbias.r4n)=0
.ic v(xa.xbias.r4p)=0 v(xa.xbias.r6n)=0 v(xa.xbias.r6p)=0 v(xa.xbias.rs)=0
.ic v(xa.xbias.st)=0 v(xa.xbias.su)=0 v(xa.p1)=0 v(xa.p1db)=0
.ic v(xa.p2)=0 v(xa.rab)=0 v(xa.rbb)=0 v(xa.sa)=0
.ic v(xa.sb)=0 v(xa.tb)=0 v(xa.thb)=0 v(xa.ti)=0
.ic v(xa.tieb)=0
.ic v(xb.xtnh.topn)=0 v(xb.xtnh.topp)=0 v(outpb)=0 v(outnb)=0
.ic v(xb.on)=0 v(xb.op)=0 v(xb.xn)=0 v(xb.xota.fn)=0
.ic v(xb.xota.fp)=0 v(xb.xota.gn)=0 v(xb.xota.gp)=0 v(xb.xota.pn)=0
.ic v(xb.xota.pp)=0 v(xb.xota.ts)=0 v(xb.xp)=0 v(xb.cmc)=0
.ic v(xb.xota.can)=0 v(xb.xota.cap)=0 v(xb.xota.cbn)=0 v(xb.xota.cbp)=0
.ic v(xb.vbn)=0 v(xb.vbnc)=0 v(xb.vcmb)=0 v(xb.xbias.core)=0
.ic v(xb.xbias.nb)=0 v(xb.xbias.pc)=0 v(xb.xbias.pdb)=0 v(xb.xbias.r4n)=0
.ic v(xb.xbias.r4p)=0 v(xb.xbias.r6n)=0 v(xb.xbias.r6p)=0 v(xb.xbias.rs)=0
.ic v(xb.xbias.st)=0 v(xb.xbias.su)=0 v(xb.p1)=0 v(xb.p1db)=0
.ic v(xb.p2)=0 v(xb.rab)=0 v(xb.rbb)=0 v(xb.sa)=0
.ic v(xb.sb)=0 v(xb.tb)=0 v(xb.thb)=0 v(xb.ti)=0
.ic v(xb.tieb)=0

.control
set num_threads=1
save v(xa.op) v(xa.on) v(xb.op) v(xb.on)
tran 1n 4.3u 0 10n
let out_plus = v(xa.op) - v(xa.on)
let out_minus = v(xb.op) - v(xb.on)

* OTA outputs at the end of amplify, 50 ns before the sample edge would fall
let plus = 1
let minus = 1
let swing_plus = 1
let swing_minus = 1
meas tran plus find out_plus at=4.2u
meas tran minus find out_minus at=4.2u
meas tran swing_plus find out_plus at=4.1u
meas tran swing_minus find out_minus at=4.1u
let bad = 0
if abs(plus) > 0.9 | abs(minus) > 0.9
  let bad = 1
end
* still moving 100 ns before the reading by more than 0.1 fF of signal
if abs(plus - swing_plus) > 1m | abs(minus - swing_minus) > 1m
  echo "error: the OTA outputs have not settled"
  let bad = 1
end
let gain_mv_per_ff = (plus - minus) / 50 * 1e3
let plus_mv = plus * 1e3
let minus_mv = minus * 1e3
if bad > 0
  echo "error: a measurement failed"
  let gain_mv_per_ff = -1
end
echo "gain_mv_per_ff = $&gain_mv_per_ff"
echo "plus_mv = $&plus_mv"
echo "minus_mv = $&minus_mv"
.endc

.end
