chemcap channel model: OTA gain, input capacitance, supply paths and bias tracking
.include benches/parts.inc

VLO lo 0 0
VPD pd 0 0

* references, as the channel's
VICMS vicms 0 0.35
RICM vicms vicm 1k
CICM vicm 0 10p
VOCMS vocms 0 0.6
ROCM vocms vocm 1k
COCM vocm 0 10p

* Copy A: bias and OTA on one supply, amplify phase, T&H tracking as the load.
* Switch gates sit on the supply, as phasegen drives them.
VDDA_A vdda_a 0 dc {vdd} ac 0
XBA vdda_a 0 pd lo vbp_a vbpc_a vbn_a vbnc_a vcmb_a bias
XOA vdda_a 0 xp_a xn_a op_a on_a cmc_a cmc_a vbp_a vbpc_a vbn_a vbnc_a vcmf_a vicm vocm
+ lo vdda_a vdda_a lo lo vdda_a vdda_a pd ota
XTA vdda_a 0 op_a on_a outp_a outn_a vocm vdda_a lo vdda_a lo lo vdda_a tnh
XADCPA outp_a adcload
XADCNA outn_a adcload

* Fixtures, DC only (as in benches/ota_ol.sp): the inductors close the loop at DC with
* the inputs at VICM and the outputs at VOCM, and feed the output CM, shifted by
* VCMB - VOCM, to the tied CMFB control node. The shift is set in .control.
LFA1 on_a sha1 1G
VSA1 sha1 xp_a 0.25
LFA2 op_a sha2 1G
VSA2 sha2 xn_a 0.25
VINA1 ina1 0 dc 0 ac 0
VINA2 ina2 0 dc 0 ac 0
CINA1 ina1 xp_a 1
CINA2 ina2 xn_a 1
LCA1 op_a cma1 1G
LCA2 on_a cma2 1G
XRCA1 cma1 cms_a 0 rppd w=0.5u l=100u b=0
XRCA2 cma2 cms_a 0 rppd w=0.5u l=100u b=0
VCSA cmt_a cms_a 0
LCA3 cmt_a vcmf_a 1G

* Copy D: as copy A on a quiet supply, its outputs held at AC ground by 1 F fixtures
* whose far ends can be driven, for the input capacitance and the input-output coupling.
VDDA_D vdda_d 0 {vdd}
XBD vdda_d 0 pd lo vbp_d vbpc_d vbn_d vbnc_d vcmb_d bias
XOD vdda_d 0 xp_d xn_d op_d on_d cmc_d cmc_d vbp_d vbpc_d vbn_d vbnc_d vcmf_d vicm vocm
+ lo vdda_d vdda_d lo lo vdda_d vdda_d pd ota
XTD vdda_d 0 op_d on_d outp_d outn_d vocm vdda_d lo vdda_d lo lo vdda_d tnh
XADCPD outp_d adcload
XADCND outn_d adcload
LFD1 on_d shd1 1G
VSD1 shd1 xp_d 0.25
LFD2 op_d shd2 1G
VSD2 shd2 xn_d 0.25
VIND1 ind1 0 dc 0 ac 0
VIND2 ind2 0 dc 0 ac 0
CIND1 ind1 xp_d 1
CIND2 ind2 xn_d 1
LCD1 op_d cmd1 1G
LCD2 on_d cmd2 1G
XRCD1 cmd1 cms_d 0 rppd w=0.5u l=100u b=0
XRCD2 cmd2 cms_d 0 rppd w=0.5u l=100u b=0
VCSD cmt_d cms_d 0
LCD3 cmt_d vcmf_d 1G
VHOP hop 0 dc 0 ac 0
VHON hon 0 dc 0 ac 0
CHOP hop op_d 1
CHON hon on_d 1

* Copy C: the OTA alone with its bias lines from fixtures at copy A's levels, the PMOS
* lines below the supply and the NMOS lines above ground, for the OTA's own supply gain
* and its gain from each line.
VDDA_C vdda_c 0 dc {vdd} ac 0
VLBP vdda_c vbp_c dc 0.3 ac 0
VLBPC vdda_c vbpc_c dc 0.5 ac 0
VLBN vbn_c 0 dc 0.3 ac 0
VLBNC vbnc_c 0 dc 0.5 ac 0
XOC vdda_c 0 xp_c xn_c op_c on_c cmc_c cmc_c vbp_c vbpc_c vbn_c vbnc_c vcmf_c vicm vocm
+ lo vdda_c vdda_c lo lo vdda_c vdda_c pd ota
XTC vdda_c 0 op_c on_c outp_c outn_c vocm vdda_c lo vdda_c lo lo vdda_c tnh
XADCPC outp_c adcload
XADCNC outn_c adcload
LFC1 on_c shc1 1G
VSC1 shc1 xp_c 0.25
LFC2 op_c shc2 1G
VSC2 shc2 xn_c 0.25
CINC1 xp_c 0 1
CINC2 xn_c 0 1
LCC1 op_c cmc1 1G
LCC2 on_c cmc2 1G
XRCC1 cmc1 cms_c 0 rppd w=0.5u l=100u b=0
XRCC2 cmc2 cms_c 0 rppd w=0.5u l=100u b=0
VCSC cmt_c cms_c 0
LCC3 cmt_c vcmf_c 1G

* Copy Z: the static auto-zero core, for the output common mode that the summing
* nodes take in phase 1
VDDA_Z vdda_z 0 {vdd}
VHIZ hiz 0 {vdd}
XZ vdda_z xp_z xn_z xp_z xn_z cmc_z cmc_z op_z on_z
+ hiz lo hiz lo lo hiz  hiz lo lo hiz hiz lo  lo hiz lo hiz hiz lo corebed az=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CMFB shifts from the bias alone, then the operating point with the fixtures at copy A's levels
op
let shift_a = v(vcmb_a) - 0.6
let shift_d = v(vcmb_d) - 0.6
alter vcsa dc = $&shift_a
alter vcsd dc = $&shift_d
alter vcsc dc = $&shift_a
let line_bp = v(vdda_a) - v(vbp_a)
let line_bpc = v(vdda_a) - v(vbpc_a)
let line_bn = v(vbn_a)
let line_bnc = v(vbnc_a)
alter vlbp dc = $&line_bp
alter vlbpc dc = $&line_bpc
alter vlbn dc = $&line_bn
alter vlbnc dc = $&line_bnc
op
let ocm_phi2 = (v(op_a) + v(on_a))/2
let ocm_fixed = (v(op_c) + v(on_c))/2
let xcm_phi1 = (v(xp_z) + v(xn_z))/2
echo "ocm_phi2_v = $&ocm_phi2" > core.txt
echo "ocm_fixed_v = $&ocm_fixed" >> core.txt
echo "xcm_phi1_v = $&xcm_phi1" >> core.txt
echo "vbp_v = $&v(vbp_a)" >> core.txt

* open-loop differential gain
alter vina1 acmag=0.5
alter vina2 acmag=-0.5
ac dec 10 10 1g
let frequency = real(frequency)
let gain = (v(op_a) - v(on_a))/(v(xp_a) - v(xn_a))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata core_gain.dat frequency gain_re gain_im
alter vina1 acmag=0
alter vina2 acmag=0

* input capacitance, outputs held, differential then common mode
alter vind1 acmag=0.5
alter vind2 acmag=-0.5
ac lin 1 100k 100k
let c_in_dm = -imag(i(vind1) - i(vind2))/(2*pi*1e5)
echo "c_in_dm = $&c_in_dm" >> core.txt
alter vind1 acmag=0.5
alter vind2 acmag=0.5
ac lin 1 100k 100k
let c_in_cm = -imag(i(vind1) + i(vind2))/(2*pi*1e5)
echo "c_in_cm = $&c_in_cm" >> core.txt
alter vind1 acmag=0
alter vind2 acmag=0

* coupling from the outputs to the inputs, as a part of the feedback capacitance
alter vhon acmag=0.5
alter vhop acmag=-0.5
ac lin 1 100k 100k
let c_xo = imag(i(vind1) - i(vind2))/(2*pi*1e5)
echo "c_xo = $&c_xo" >> core.txt
alter vhon acmag=0
alter vhop acmag=0

* supply: bias lines of copy A against its supply
alter vdda_a acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let bp_re = real(v(vbp_a))
let bp_im = imag(v(vbp_a))
let bpc_re = real(v(vbpc_a))
let bpc_im = imag(v(vbpc_a))
let bn_re = real(v(vbn_a))
let bn_im = imag(v(vbn_a))
let bnc_re = real(v(vbnc_a))
let bnc_im = imag(v(vbnc_a))
let ocm = (v(op_a) + v(on_a))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_bias.dat frequency bp_re bp_im bpc_re bpc_im bn_re bn_im bnc_re bnc_im ocm_re ocm_im
alter vdda_a acmag=0

* supply: output CM of copy C from its supply and from each bias line, one file each
alter vdda_c acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op_c) + v(on_c))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_supply_dd.dat frequency ocm_re ocm_im
alter vdda_c acmag=0
alter vlbp acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op_c) + v(on_c))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_supply_bp.dat frequency ocm_re ocm_im
alter vlbp acmag=0
alter vlbpc acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op_c) + v(on_c))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_supply_bpc.dat frequency ocm_re ocm_im
alter vlbpc acmag=0
alter vlbn acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op_c) + v(on_c))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_supply_bn.dat frequency ocm_re ocm_im
alter vlbn acmag=0
alter vlbnc acmag=1
ac dec 20 10k 10meg
let frequency = real(frequency)
let ocm = (v(op_c) + v(on_c))/2
let ocm_re = real(ocm)
let ocm_im = imag(ocm)
wrdata core_supply_bnc.dat frequency ocm_re ocm_im
alter vlbnc acmag=0
.endc
.end
