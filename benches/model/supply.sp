chemcap channel model: the OTA's output common mode from its supply and from each bias line
.include benches/parts.inc
.include benches/model/amplify.inc

* a bias on a quiet supply, for the levels only
VDDB vddb 0 {vdd}
Xbias vddb 0 0 0 vbp0 vbpc0 vbn0 vbnc0 vcmb0 bias

* The bias lines are fixtures at the bias's levels: the PMOS lines hang from the supply
* and the NMOS lines and VCMB stand on ground. The levels are set in .control.
VDDA vdda 0 dc {vdd} ac 0
VLBP vdda vbp dc 0.3 ac 0
VLBPC vdda vbpc dc 0.5 ac 0
VLBN vbn 0 dc 0.3 ac 0
VLBNC vbnc 0 dc 0.5 ac 0
VLCMB vcmb 0 dc 0.4
Xamp vdda vbp vbpc vbn vbnc vcmb drivep driven op on amplify
Vdrivep drivep 0 0
Vdriven driven 0 0

* Known answer for the sign of the input current: an ideal 10 fF from the supply onto a
* node held the same way must read +10 fF.
Ccheck vdda checknode 10f
Cchecklink checknode checkdrive 1
Vcheck checkdrive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let level_bp = v(vddb) - v(vbp0)
let level_bpc = v(vddb) - v(vbpc0)
alter vlbp dc = $&level_bp
alter vlbpc dc = $&level_bpc
alter vlbn dc = $&v(vbn0)
alter vlbnc dc = $&v(vbnc0)
alter vlcmb dc = $&v(vcmb0)

* each run writes the output CM and the current that the OTA pushes into its held inputs
alter vdda acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
let iin = (i(vdrivep) + i(vdriven))/2
let iin_re = real(iin)
let iin_im = imag(iin)
let check_re = real(i(vcheck))
let check_im = imag(i(vcheck))
wrdata supply_vdda.dat frequency ocm_re ocm_im iin_re iin_im check_re check_im
alter vdda acmag=0

* a PMOS line's source takes -1 to raise the line by 1 V
alter vlbp acmag=-1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
let iin = (i(vdrivep) + i(vdriven))/2
let iin_re = real(iin)
let iin_im = imag(iin)
wrdata supply_vbp.dat frequency ocm_re ocm_im iin_re iin_im
alter vlbp acmag=0

alter vlbpc acmag=-1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
let iin = (i(vdrivep) + i(vdriven))/2
let iin_re = real(iin)
let iin_im = imag(iin)
wrdata supply_vbpc.dat frequency ocm_re ocm_im iin_re iin_im
alter vlbpc acmag=0

alter vlbn acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
let iin = (i(vdrivep) + i(vdriven))/2
let iin_re = real(iin)
let iin_im = imag(iin)
wrdata supply_vbn.dat frequency ocm_re ocm_im iin_re iin_im
alter vlbn acmag=0

alter vlbnc acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op) + v(on))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
let iin = (i(vdrivep) + i(vdriven))/2
let iin_re = real(iin)
let iin_im = imag(iin)
wrdata supply_vbnc.dat frequency ocm_re ocm_im iin_re iin_im
.endc
.end
