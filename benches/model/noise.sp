chemcap channel model: OTA input noise, its gain and the auto-zero loop at 85 C
.include benches/parts.inc
.include benches/model/amplify.inc

* the noise row is judged at 85 C, so these runs override the corner's temperature
.temp 85

* OTA in the amplify phase, driven differentially from one source (fixtures)
VDDA vdda 0 {vdd}
Xbias vdda 0 0 0 vbp vbpc vbn vbnc vcmb bias
Xamp vdda vbp vbpc vbn vbnc vcmb drivep driven op on amplify
Vnin nin 0 dc 0 ac 1
Edrivep drivep 0 nin 0 0.5
Edriven driven 0 nin 0 -0.5

* Static auto-zero core with its differential loop broken at the OTA inputs: DC through
* the inductors, AC injected at the gates through 1 F (fixtures).
VDDZ vddz 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
Xaz vddz xpz xnz xpoz xnoz cmcz cmcz opz onz
+ hi lo hi lo lo hi  hi lo lo hi hi lo  lo hi lo hi hi lo corebed az=1
Lbreakp xpz xpoz 1G
Lbreakn xnz xnoz 1G
Vinjectz injectz 0 dc 0 ac 0
Einjectp injectp 0 injectz 0 0.5
Einjectn injectn 0 injectz 0 -0.5
Cinjectp injectp xpoz 1
Cinjectn injectn xnoz 1

* simulation temperature, for the kT terms
Btemp tempnode 0 v = temper
Rtemp tempnode 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input-referred differential noise of the OTA
noise v(op,on) Vnin dec 20 10 1g
setplot previous
let frequency = real(frequency)
let inoise = inoise_spectrum
wrdata noise_input.dat frequency inoise

* its open-loop gain at the same temperature
ac dec 20 10 1g
let frequency = real(frequency)
let gain = (v(op) - v(on))/(v(xamp.xp) - v(xamp.xn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata noise_gain.dat frequency gain_re gain_im

* auto-zero loop gain
alter vinjectz acmag=1
ac dec 20 10 1g
let frequency = real(frequency)
let loop = -(v(xpz) - v(xnz))/(v(xpoz) - v(xnoz))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata noise_loop.dat frequency loop_re loop_im

op
echo "temp_c = $&v(tempnode)" > noise.txt
.endc
.end
