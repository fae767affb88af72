chemcap channel: noise of the auto-zero and amplify configurations
.include cells/bias.spice
.include cells/ota.spice
.include cells/swnet.spice
.include cells/tnh.spice
.include benches/parts.inc

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* reference source for the noise runs, no part of any circuit
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

* The static copies stay out of the transient of the switched copy, which with them took
* minutes in place of seconds, so the parameter copies takes them out for that run alone.
.param copies=1
.if (copies == 1)

* auto-zero: S_az closed, set A inserted, T&H holding
X1 vdda xp1 xn1 xp1 xn1 cmc1 cmc1 op1 on1
+ hi lo hi lo lo hi  hi lo lo hi hi lo  lo hi lo hi hi lo corebed az=1

* amplify: feedback capacitors in the loop, set B inserted, T&H tracking
X2 vdda xp2 xn2 xp2 xn2 cmc2 cmc2 op2 on2
+ lo hi lo hi hi lo  lo hi hi lo lo hi  hi lo hi lo lo hi corebed az=0

* amplify again, for the charge gain, with fixtures that pass no AC current
X3 vdda xp3 xn3 xp3 xn3 cmc3 cmc3 op3 on3
+ lo hi lo hi hi lo  lo hi hi lo lo hi  hi lo hi lo lo hi corebed az=0 servo=1

* Held differential output: the charge across the hold capacitors when S_b opens. Noise
* of the bottom-plate switches that moves both plates together is not held.
Bheld2 held2 0 v = v(x2.xtnh.topp) - v(x2.outp) - v(x2.xtnh.topn) + v(x2.outn)
Rheld2 held2 0 1meg
Bheld3 held3 0 v = v(x3.xtnh.topp) - v(x3.outp) - v(x3.xtnh.topn) + v(x3.outn)
Rheld3 held3 0 1meg

* Frozen charge of the summing nodes
* Each island takes charge only through its S_az, so the integral of the S_az current is
* the charge it keeps when S_az opens. The meters sit in corebed between the OTA outputs
* and swnet. Ideal integrator, 1 F, no part of the circuit: v(qaz) is XP's charge less XN's.
Fqp 0 qaz v.x1.vswn 1
Fqn qaz 0 v.x1.vswp 1
Cqaz qaz 0 1
Rqaz qaz 0 1meg noisy=0

* Charge gain of the amplify copy
* An ideal 1 fF from a 0.6 V AC source onto the sensing cell node delivers the charge of
* 1 fF of cells under the 0.6 V electrode step, so v(held3) reads the gain in V per fF.
Vinject inject 0 dc 0 ac 0.6
Cinject inject x3.cells 1f
.endif

* Summing-node shift of one auto-zero to amplify change
* The electrodes deliver C_el (0.6 V - shift), so the shift refers every term to the input.
* The phase drives of the switched copy follow phasegen's order: S_az first, then the far
* side, set A out before set B in, and the T&H tracks 0.5 us later.
.subckt phasedrive OUT from=0 to=0 at=1u
Vdrive source 0 pwl(0 {from} {at} {from} {at + 1n} {to})
Rdrive source OUT 1k
.ends phasedrive
XP1 p14 phasedrive from={vdd} to=0 at=1u
XP1B p1b4 phasedrive from=0 to={vdd} at=1u
XP1D p1d4 phasedrive from={vdd} to=0 at=1.002u
XP1DB p1db4 phasedrive from=0 to={vdd} at=1.002u
XSA sa4 phasedrive from={vdd} to=0 at=1.002u
XRA ra4 phasedrive from=0 to={vdd} at=1.004u
XRB rb4 phasedrive from={vdd} to=0 at=1.004u
XRBB rbb4 phasedrive from=0 to={vdd} at=1.004u
XSB sb4 phasedrive from=0 to={vdd} at=1.006u
XSBB sbb4 phasedrive from={vdd} to=0 at=1.006u
XP2 p24 phasedrive from=0 to={vdd} at=1.006u
XP2B p2b4 phasedrive from={vdd} to=0 at=1.006u
XTH th4 phasedrive from={vdd} to=0 at=1.5u
XTHB thb4 phasedrive from=0 to={vdd} at=1.5u
XTB tb4 phasedrive from=0 to={vdd} at=1.502u
XTBB tbb4 phasedrive from={vdd} to=0 at=1.502u
XTI ti4 phasedrive from=0 to={vdd} at=1.502u
XTIB tib4 phasedrive from={vdd} to=0 at=1.502u
X4 vdda xp4 xn4 xp4 xn4 cmc4 cmc4 op4 on4
+ p14 p1b4 p1d4 p1db4 p24 p2b4 sa4 ra4 sb4 sbb4 rb4 rbb4 tb4 tbb4 ti4 tib4 th4 thb4 corebed az=1 servo=1

* Known answer for the method: one S_az device on its own closes onto 500 fF and must
* freeze kT/C. The meter sits on the capacitor side, so the drain junction is left out.
Vktc ktcsource 0 0.35
XKSW ktcdrain hi ktcsource 0 sg13_lv_nmos w=2u l=0.13u ng=2
VKM ktcdrain ktcnode 0
XKC ktcnode 0 cap_cmim w=18.26u l=18.26u
Fktc 0 qktc VKM 1
Cqktc qktc 0 1
Rqktc qktc 0 1meg noisy=0

* a copy of the known-answer capacitor, for its value at this corner
Vkcap kcapdrive 0 dc 0 ac 1
XKCC kcapdrive 0 cap_cmim w=18.26u l=18.26u

* a lone rppd, to see that the kit's resistor makes noise, and its twin for the value
XRN rnode 0 0 rppd w=0.5u l=20u b=0
Vres resdrive 0 dc 0.6
XRM resdrive 0 0 rppd w=0.5u l=20u b=0
Crn rnode 0 1p

* mean of the summing nodes of the switched copy
Bxcommon xcommon 0 v = (v(xp4) + v(xn4))/2
Rxcommon xcommon 0 1meg

* simulation temperature, for the kT terms
Btemp tempnode 0 v = temper
Rtemp tempnode 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* summing-node shift of the switched copy alone, at the sample instant
alterparam copies=0
reset
tran 2n 2.75u 0 20n
meas tran x_autozero avg v(xcommon) from=0.9u to=1u
meas tran x_amplify avg v(xcommon) from=2.7u to=2.75u
let shift_v = x_amplify - x_autozero
echo "shift_v = $&shift_v" > noise.txt
alterparam copies=1
reset

* auto-zero: differential charge that S_az freezes on the summing nodes
noise v(qaz) Vnin dec 20 10 10g
setplot previous
let onoise = onoise_spectrum
wrdata noise_phi1.dat onoise

* the same method on the lone switch
noise v(qktc) Vnin dec 20 10 10g
setplot previous
let onoise = onoise_spectrum
wrdata noise_ktc.dat onoise

* amplify: differential noise across the tracking hold capacitors
noise v(held2) Vnin dec 20 10 10g
setplot previous
let onoise = onoise_spectrum
wrdata noise_phi2.dat onoise

* charge gain of the amplify copy, above the OTA's first pole and far below the loop's
ac lin 1 10k 10k
let charge_gain_re = real(v(held3))
let charge_gain_im = imag(v(held3))
echo "charge_gain_re = $&charge_gain_re" >> noise.txt
echo "charge_gain_im = $&charge_gain_im" >> noise.txt

* known-answer capacitance
ac lin 1 1meg 1meg
let cktc_f = imag(-i(Vkcap))/(2*pi*1meg)
echo "cktc_f = $&cktc_f" >> noise.txt
echo "cel_f = 275e-15" >> noise.txt

* temperature and the lone rppd
op
let temp_c = v(tempnode)
let r_ohm = 0.6/abs(i(Vres))
echo "temp_c = $&temp_c" >> noise.txt
echo "rppd_ohm = $&r_ohm" >> noise.txt
noise v(rnode) Vnin lin 10 1k 10k
setplot previous
let rppd_density = mean(onoise_spectrum)
echo "rppd_density = $&rppd_density" >> noise.txt
.endc
.end
