chemcap channel model: OTA input capacitance, input-output coupling and the auto-zero common mode
.include benches/parts.inc
.include benches/model/amplify.inc

* OTA in the amplify phase, its outputs held at AC ground by 1 F fixtures whose far
* ends can be driven
VDDA vdda 0 {vdd}
Xbias vdda 0 0 0 vbp vbpc vbn vbnc vcmb bias
Xamp vdda vbp vbpc vbn vbnc vcmb drivep driven op on amplify
Vdrivep drivep 0 dc 0 ac 0
Vdriven driven 0 dc 0 ac 0
Vholdp holdp 0 dc 0 ac 0
Vholdn holdn 0 dc 0 ac 0
Choldp holdp op 1
Choldn holdn on 1

* static auto-zero core, for the common mode that the summing nodes take in phase 1
VDDZ vddz 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
Xaz vddz xpz xnz xpz xnz cmcz cmcz opz onz
+ hi lo hi lo lo hi  hi lo lo hi hi lo  lo hi lo hi hi lo corebed az=1

.control
set num_threads=1
op
let ocm = (v(op) + v(on))/2
let xcm = (v(xpz) + v(xnz))/2
echo "ocm_phi2_v = $&ocm" > loads.txt
echo "xcm_phi1_v = $&xcm" >> loads.txt

* OTA devices that set its offset, written in by the bench
* (device operating points)

* input capacitance at 100 kHz, differential then common mode, in F per input
alter vdrivep acmag=0.5
alter vdriven acmag=-0.5
ac lin 1 100k 100k
let c_in_dm = -imag(i(vdrivep) - i(vdriven))/(2*pi*1e5)
echo "c_in_dm = $&c_in_dm" >> loads.txt
alter vdrivep acmag=1
alter vdriven acmag=1
ac lin 1 100k 100k
let c_in_cm = -imag(i(vdrivep) + i(vdriven))/(2*2*pi*1e5)
echo "c_in_cm = $&c_in_cm" >> loads.txt
alter vdrivep acmag=0
alter vdriven acmag=0

* coupling from the opposite output to each input, less that from its own output
alter vholdn acmag=0.5
alter vholdp acmag=-0.5
ac lin 1 100k 100k
let c_xo = imag(i(vdrivep) - i(vdriven))/(2*pi*1e5)
echo "c_xo = $&c_xo" >> loads.txt
.endc
.end
