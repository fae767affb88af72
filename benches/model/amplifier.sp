chemcap channel model: OTA gain and the bias lines against the supply
.include benches/parts.inc
.include benches/model/amplify.inc

* bias and OTA on one supply
VDDA vdda 0 dc {vdd} ac 0
Xbias vdda 0 0 0 vbp vbpc vbn vbnc vcmb bias
Xamp vdda vbp vbpc vbn vbnc vcmb drivep driven op on amplify
Vdrivep drivep 0 dc 0 ac 0
Vdriven driven 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ocm = (v(op) + v(on))/2
echo "ocm_phi2_v = $&ocm" > amplifier.txt
echo "vbp_v = $&v(vbp)" >> amplifier.txt
echo "vbpc_v = $&v(vbpc)" >> amplifier.txt
echo "vbn_v = $&v(vbn)" >> amplifier.txt
echo "vbnc_v = $&v(vbnc)" >> amplifier.txt
echo "vcmb_v = $&v(vcmb)" >> amplifier.txt

* open-loop differential gain
alter vdrivep acmag=0.5
alter vdriven acmag=-0.5
ac dec 20 10 1g
let frequency = real(frequency)
let gain = (v(op) - v(on))/(v(xamp.xp) - v(xamp.xn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata amplifier_gain.dat frequency gain_re gain_im
alter vdrivep acmag=0
alter vdriven acmag=0

* bias lines and output common mode against the supply
alter vdda acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let vbp_re = real(v(vbp))
let vbp_im = imag(v(vbp))
let vbpc_re = real(v(vbpc))
let vbpc_im = imag(v(vbpc))
let vbn_re = real(v(vbn))
let vbn_im = imag(v(vbn))
let vbnc_re = real(v(vbnc))
let vbnc_im = imag(v(vbnc))
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata amplifier_supply.dat frequency vbp_re vbp_im vbpc_re vbpc_im vbn_re vbn_im vbnc_re vbnc_im ocm_re ocm_im
.endc
.end
