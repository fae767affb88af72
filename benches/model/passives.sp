chemcap channel model: capacitances of the switch network and the T&H by AC
.include benches/parts.inc

* Ideal sources hold every port at its level in the phase, and the capacitance of a
* node is the imaginary part of a source current at 100 kHz. They are fixtures.
VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* auto-zero: S_pre, S_bh, S_fr and S_az closed
X1 vdda 0 els1 elr1 xp1 xn1 op1 on1 vpre1 vicm1 vocm1 vbh1 hi lo hi lo lo hi swnet
Xsense1 els1 cells1 electrode
Csense1 cells1 0 25f
Xreference1 elr1 cellr1 electrode
Creference1 cellr1 0 25f
Vxp1 xp1 0 dc 0.35 ac 0
Vxn1 xn1 0 dc 0.35 ac 0
Vop1 op1 0 dc 0.35 ac 0
Von1 on1 0 dc 0.35 ac 0
Vpre1 vpre1 0 dc 0.95 ac 0
Vicm1 vicm1 0 dc 0.35
Vocm1 vocm1 0 dc 0.6
Vbh1 vbh1 0 dc 0.66 ac 0

* amplify: S_sh, S_bl and S_fo closed
X2 vdda 0 els2 elr2 xp2 xn2 op2 on2 vpre2 vicm2 vocm2 vbh2 lo hi lo hi hi lo swnet
Xsense2 els2 cells2 electrode
Csense2 cells2 0 25f
Xreference2 elr2 cellr2 electrode
Creference2 cellr2 0 25f
Vxp2 xp2 0 dc 0.35 ac 0
Vxn2 xn2 0 dc 0.35 ac 0
Vop2 op2 0 dc 0.6 ac 0
Von2 on2 0 dc 0.6 ac 0
Vpre2 vpre2 0 dc 0.95
Vicm2 vicm2 0 dc 0.35
Vocm2 vocm2 0 dc 0.6
Vbh2 vbh2 0 dc 0.66

* T&H just after the bottom plates open: inputs still tracking, no short
X3 vdda 0 op3 on3 outp3 outn3 vocm3 lo hi hi lo lo hi tnh
Xadcp3 outp3 adcload
Xadcn3 outn3 adcload
Vop3 op3 0 dc 0.6 ac 0
Von3 on3 0 dc 0.6 ac 0
Voutp3 outp3 0 dc 0.6 ac 0
Voutn3 outn3 0 dc 0.6 ac 0
Vocm3 vocm3 0 dc 0.6

.control
set num_threads=1
let omega = 2*pi*100k
echo "* capacitances in F" > passives.txt

* gate capacitance of the closed switches on the summing nodes and electrodes
op
* (device operating points)

* electrodes, both, from VPRE
alter vpre1 acmag=1
ac lin 1 100k 100k
let c_el_pair = -imag(i(vpre1))/omega
echo "c_el_pair = $&c_el_pair" >> passives.txt
alter vpre1 acmag=0

* baseline capacitors from VBH onto each held summing node
alter vbh1 acmag=1
ac lin 1 100k 100k
let c_b_p = imag(i(vxp1))/omega
let c_b_n = imag(i(vxn1))/omega
echo "c_b_p = $&c_b_p" >> passives.txt
echo "c_b_n = $&c_b_n" >> passives.txt
alter vbh1 acmag=0

* auto-zero island, switch network part (S_az to the held output is in the real part)
alter vxp1 acmag=1
alter vxn1 acmag=-1
ac lin 1 100k 100k
let c_az_p = -imag(i(vxp1))/omega
let c_az_n = imag(i(vxn1))/omega
echo "c_az_p = $&c_az_p" >> passives.txt
echo "c_az_n = $&c_az_n" >> passives.txt
alter vxp1 acmag=0
alter vxn1 acmag=0

* amplify island and its feedback path to the opposite output
alter vxp2 acmag=1
alter vxn2 acmag=-1
ac lin 1 100k 100k
let c_amp_p = -imag(i(vxp2))/omega
let c_amp_n = imag(i(vxn2))/omega
let c_fb_p = imag(i(von2))/omega
let c_fb_n = -imag(i(vop2))/omega
echo "c_amp_p = $&c_amp_p" >> passives.txt
echo "c_amp_n = $&c_amp_n" >> passives.txt
echo "c_fb_p = $&c_fb_p" >> passives.txt
echo "c_fb_n = $&c_fb_n" >> passives.txt
alter vxp2 acmag=0
alter vxn2 acmag=0

* T&H: hold capacitor from the tracked input, and all of the output node
alter von3 acmag=1
alter vop3 acmag=-1
ac lin 1 100k 100k
let c_h_p = imag(i(voutp3))/omega
let c_h_n = -imag(i(voutn3))/omega
echo "c_h_p = $&c_h_p" >> passives.txt
echo "c_h_n = $&c_h_n" >> passives.txt
alter von3 acmag=0
alter vop3 acmag=0
alter voutp3 acmag=1
alter voutn3 acmag=-1
ac lin 1 100k 100k
let c_out_p = -imag(i(voutp3))/omega
let c_out_n = imag(i(voutn3))/omega
echo "c_out_p = $&c_out_p" >> passives.txt
echo "c_out_n = $&c_out_n" >> passives.txt
.endc
.end
