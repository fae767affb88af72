chemcap channel: differential and common-mode loop gain in auto-zero, amplify, and amplify with the T&H holding
.include cells/bias.spice
.include cells/ota.spice
.include cells/swnet.spice
.include cells/tnh.spice
.include benches/parts.inc

* Tian's probes: a series voltage and a shunt current at each break, one run each
.param dmv=0 dmi=0 cmv=0 cmi=0

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* auto-zero: S_az closed, set A inserted, T&H holding
X1 vdda xp1 xn1 xpo1 xno1 cmco1 cmcr1 op1 on1
+ hi lo hi lo lo hi  hi lo lo hi hi lo  lo hi lo hi hi lo corebed az=1

* amplify: feedback capacitors in the loop, set B inserted, T&H tracking
X2 vdda xp2 xn2 xpo2 xno2 cmco2 cmcr2 op2 on2
+ lo hi lo hi hi lo  lo hi hi lo lo hi  hi lo hi lo lo hi corebed az=0

* amplify with the T&H holding, as in the last cycles of phase 2 after TRK falls:
* only the OTA's own 1 pF and set B load the outputs
X3 vdda xp3 xn3 xpo3 xno3 cmco3 cmcr3 op3 on3
+ lo hi lo hi hi lo  lo hi hi lo lo hi  lo hi lo hi hi lo corebed az=0

Vdp1 xpo1 xp1 dc 0 ac {dmv}
Idp1 0 xpo1 dc 0 ac {dmi}
Vdn1 xno1 xn1 dc 0 ac {-dmv}
Idn1 0 xno1 dc 0 ac {-dmi}
Vc1 cmco1 cmcr1 dc 0 ac {cmv}
Ic1 0 cmco1 dc 0 ac {cmi}

Vdp2 xpo2 xp2 dc 0 ac {dmv}
Idp2 0 xpo2 dc 0 ac {dmi}
Vdn2 xno2 xn2 dc 0 ac {-dmv}
Idn2 0 xno2 dc 0 ac {-dmi}
Vc2 cmco2 cmcr2 dc 0 ac {cmv}
Ic2 0 cmco2 dc 0 ac {cmi}

Vdp3 xpo3 xp3 dc 0 ac {dmv}
Idp3 0 xpo3 dc 0 ac {dmi}
Vdn3 xno3 xn3 dc 0 ac {-dmv}
Idn3 0 xno3 dc 0 ac {-dmi}
Vc3 cmco3 cmcr3 dc 0 ac {cmv}
Ic3 0 cmco3 dc 0 ac {cmi}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential: half-circuit quantities of each probe pair
alterparam dmv=1
reset
ac dec 20 10 10g
let a1 = (i(Vdp1) - i(Vdn1))/2
let b1 = (v(xpo1) - v(xno1))/2
let a2 = (i(Vdp2) - i(Vdn2))/2
let b2 = (v(xpo2) - v(xno2))/2
let a3 = (i(Vdp3) - i(Vdn3))/2
let b3 = (v(xpo3) - v(xno3))/2
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 10 10g
let c1 = (i(Vdp1) - i(Vdn1))/2
let d1 = (v(xpo1) - v(xno1))/2
let c2 = (i(Vdp2) - i(Vdn2))/2
let d2 = (v(xpo2) - v(xno2))/2
let c3 = (i(Vdp3) - i(Vdn3))/2
let d3 = (v(xpo3) - v(xno3))/2
let t1 = -1/(1 - 1/(2*(ac1.a1*d1 - ac1.b1*c1) + ac1.b1 + c1))
let t2 = -1/(1 - 1/(2*(ac1.a2*d2 - ac1.b2*c2) + ac1.b2 + c2))
let t3 = -1/(1 - 1/(2*(ac1.a3*d3 - ac1.b3*c3) + ac1.b3 + c3))
let frequency = real(frequency)
let loop_re = real(t1)
let loop_im = imag(t1)
wrdata loop_phi1.dat frequency loop_re loop_im
let loop_re = real(t2)
let loop_im = imag(t2)
wrdata loop_phi2.dat frequency loop_re loop_im
let loop_re = real(t3)
let loop_im = imag(t3)
wrdata loop_phi2_hold.dat frequency loop_re loop_im

* common mode
alterparam dmi=0
alterparam cmv=1
reset
ac dec 20 10 10g
let a1 = i(Vc1)
let b1 = v(cmco1)
let a2 = i(Vc2)
let b2 = v(cmco2)
let a3 = i(Vc3)
let b3 = v(cmco3)
alterparam cmv=0
alterparam cmi=1
reset
ac dec 20 10 10g
let t1 = -1/(1 - 1/(2*(ac3.a1*v(cmco1) - ac3.b1*i(Vc1)) + ac3.b1 + i(Vc1)))
let t2 = -1/(1 - 1/(2*(ac3.a2*v(cmco2) - ac3.b2*i(Vc2)) + ac3.b2 + i(Vc2)))
let t3 = -1/(1 - 1/(2*(ac3.a3*v(cmco3) - ac3.b3*i(Vc3)) + ac3.b3 + i(Vc3)))
let frequency = real(frequency)
let loop_re = real(t1)
let loop_im = imag(t1)
wrdata loop_cm_phi1.dat frequency loop_re loop_im
let loop_re = real(t2)
let loop_im = imag(t2)
wrdata loop_cm_phi2.dat frequency loop_re loop_im
let loop_re = real(t3)
let loop_im = imag(t3)
wrdata loop_cm_phi2_hold.dat frequency loop_re loop_im
.endc
.end
