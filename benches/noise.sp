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

* auto-zero: S_az closed, set A inserted, T&H holding
X1 vdda xp1 xn1 xp1 xn1 cmc1 cmc1 op1 on1
+ hi lo hi lo lo hi  hi lo lo hi hi lo  lo hi lo hi hi lo corebed az=1

* amplify: feedback capacitors in the loop, set B inserted, T&H tracking
X2 vdda xp2 xn2 xp2 xn2 cmc2 cmc2 op2 on2
+ lo hi lo hi hi lo  lo hi hi lo lo hi  hi lo hi lo lo hi corebed az=0

* Charge that S_az freezes on the summing nodes, over C_X: the node voltage less the
* bottom-plate voltages of C_b and Cf in proportion (250 and 60 of 350 fF). Noise on the
* bottom plates that only couples through C_b or Cf moves no charge and is left out.
Bq1 q1 0 v = v(xp1) - v(xn1) - 0.7143*(v(x1.xswnet.bp) - v(x1.xswnet.bn))
+ - 0.1714*(v(x1.xswnet.fp) - v(x1.xswnet.fn))
Rq1 q1 0 1meg

* summing-node capacitors, for the charge that S_az freezes
Vcap capdrive 0 dc 0 ac 1
XCB capdrive 0 cap_cmim w=12.86u l=12.86u
XCF capdrive 0 cap_cmim w=6.27u l=6.27u

* a lone rppd, to see that the kit's resistor makes noise, and its twin for the value
XRN rnode 0 0 rppd w=0.5u l=20u b=0
Vres resdrive 0 dc 0.6
XRM resdrive 0 0 rppd w=0.5u l=20u b=0
Crn rnode 0 1p

* simulation temperature, for the kT terms
Btemp tempnode 0 v = temper
Rtemp tempnode 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* auto-zero: differential summing-node charge over C_X
noise v(q1) Vnin dec 20 10 10g
setplot previous
let onoise = onoise_spectrum
wrdata noise_phi1.dat onoise

* amplify: differential noise across the tracking hold capacitors
noise v(x2.xtnh.topp, x2.xtnh.topn) Vnin dec 20 10 10g
setplot previous
let onoise = onoise_spectrum
wrdata noise_phi2.dat onoise

* MIM capacitance of C_b and Cf at this corner, plus 40 fF of gate and wire estimate
ac lin 1 1meg 1meg
let cx_phi1_f = imag(-i(Vcap))/(2*pi*1meg) + 40e-15
echo "cx_phi1_f = $&cx_phi1_f" > noise.txt
echo "cel_f = 275e-15" >> noise.txt
echo "gain_v_per_f = 1e13" >> noise.txt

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
