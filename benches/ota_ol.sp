OTA open loop, unity-gain phase margin, currents and offset
.include cells/bias.spice
.include cells/ota.spice

* Copy A: amplify-phase load, open-loop gain and GBW
* Copy B: auto-zero configuration, loop gain through S_az, offset and CM error
* Each copy has its own bias and supplies so the currents are read separately.

* references
VICMS vicms 0 0.35
RICM vicms vicm 1k
XCICM vicm 0 cap_cmim w=81.65u l=81.65u
VOCMS vocms 0 0.6
ROCM vocms vocm 1k
XCOCM vocm 0 cap_cmim w=81.65u l=81.65u

* static phase drives
VPD pd 0 0
VHI hi 0 {vdd}
VLO lo 0 0

* copy A: set B inserted, set A precharging
VDDBA vddba 0 {vdd}
VDDOA vddoa 0 {vdd}
XBA vddba 0 pd lo vbpa vbpca vbna vbnca vcmba bias
XOA vddoa 0 xpa xna opa ona cmca cmca vbpa vbpca vbna vbnca vcmfa vicm vocm
+ lo hi hi lo lo hi hi pd ota
XCEXTA1 opa 0 cap_cmim w=46.19u l=46.19u
XCEXTA2 ona 0 cap_cmim w=46.19u l=46.19u

* Fixture, DC only: the inductors close the loop at DC and open it for the AC run.
* The 0.25 V sources hold the inputs at VICM with the outputs at VOCM.
LFBA1 ona sha1 1G
VSHA1 sha1 xpa 0.25
LFBA2 opa sha2 1G
VSHA2 sha2 xna 0.25
VACA1 acpa 0 dc 0 ac 0.5
VACA2 acna 0 dc 0 ac -0.5
CINA1 acpa xpa 1
CINA2 acna xna 1

* Fixture, DC only: output CM sensed through inductors, shifted by VCMB - VOCM and fed to
* the tied CMFB control node, as the settled set B would hold it. The shift is set in .control.
LCMA1 opa cma1 1G
LCMA2 ona cma2 1G
XRCMA1 cma1 cmsa 0 rppd w=0.5u l=100u b=0
XRCMA2 cma2 cmsa 0 rppd w=0.5u l=100u b=0
VCMSHA cmta cmsa 0
LCMA3 cmta vcmfa 1G

* copy B: set A inserted, set B precharging
VDDBB vddbb 0 {vdd}
VDDOB vddob 0 {vdd}
XBB vddbb 0 pd lo vbpb vbpcb vbnb vbncb vcmbb bias
XOB vddob 0 xpb xnb opb onb cmcb cmcb vbpb vbpcb vbnb vbncb vcmfb vicm vocm
+ hi lo lo hi hi lo hi pd ota
XCEXTB1 opb 0 cap_cmim w=17.32u l=17.32u
XCEXTB2 onb 0 cap_cmim w=17.32u l=17.32u

* S_az, output to opposite summing node, with the summing-node capacitance
XSAZ1 onb hi xfpb 0 sg13_lv_nmos w=2u l=0.13u
XSAZ2 onb lo xfpb vddob sg13_lv_pmos w=2u l=0.13u
XSAZ3 opb hi xfnb 0 sg13_lv_nmos w=2u l=0.13u
XSAZ4 opb lo xfnb vddob sg13_lv_pmos w=2u l=0.13u
XCXB1 xfpb 0 cap_cmim w=20u l=20u
XCXB2 xfnb 0 cap_cmim w=20u l=20u

* Fixture, loop break at the OTA inputs: DC through the inductors, AC injected at the gates.
LBRB1 xfpb xpb 1G
LBRB2 xfnb xnb 1G
VACB1 acpb 0 dc 0 ac 0.5
VACB2 acnb 0 dc 0 ac -0.5
CINB1 acpb xpb 1
CINB2 acnb xnb 1

* Fixture, DC only: as for copy A, with the VICM shift of set A.
LCMB1 opb cmb1 1G
LCMB2 onb cmb2 1G
XRCMB1 cmb1 cmsb 0 rppd w=0.5u l=100u b=0
XRCMB2 cmb2 cmsb 0 rppd w=0.5u l=100u b=0
VCMSHB cmtb cmsb 0
LCMB3 cmtb vcmfb 1G

* Cascode margin in copy B. Device parameters inside an extracted OTA are renumbered, so
* a replica of one XMK finger pattern (4u/0.8u, 8 fingers) sits outside it with the
* terminal voltages of XMK1 and XMK2 copied onto it. It then carries their current and its
* vdss is theirs. The copies draw nothing from the OTA.
EKG1 kg1 0 xob.gn 0 1
EKS1 ks1 0 xob.fn 0 1
EKD1 kd1 0 onb 0 1
XMKR1 kd1 kg1 ks1 0 sg13_lv_nmos w=32u l=0.8u ng=8
EKG2 kg2 0 xob.gp 0 1
EKS2 ks2 0 xob.fp 0 1
EKD2 kd2 0 opb 0 1
XMKR2 kd2 kg2 ks2 0 sg13_lv_nmos w=32u l=0.8u ng=8

.control
set num_threads=1
save all

* CM shifts from the bias alone, then the operating point
op
let shift_a = v(vcmba) - 0.6
let shift_b = v(vcmbb) - 0.35
alter vcmsha dc = $&shift_a
alter vcmshb dc = $&shift_b
op
let i_ota = -i(vddoa)*1e6
let i_bias = -i(vddba)*1e6
let offset = (v(xpb) - v(xnb))*1e3
let vos_cm = ((v(opb) + v(onb))/2 - 0.35)*1e3
let vos_cm2 = ((v(opa) + v(ona))/2 - 0.6)*1e3
echo "i_ota_ua = $&i_ota"
echo "i_bias_ua = $&i_bias"
echo "offset_mv = $&offset"
echo "vos_cm_mv = $&vos_cm"
echo "vos_cm_phi2_mv = $&vos_cm2"
let margin1 = (v(onb) - v(xob.fn) - @n.xmkr1.nsg13_lv_nmos[vdss])*1e3
let margin2 = (v(opb) - v(xob.fp) - @n.xmkr2.nsg13_lv_nmos[vdss])*1e3
let cascode_margin = (margin1 + margin2)/2 - abs(margin1 - margin2)/2
let cascode_current = @n.xmkr1.nsg13_lv_nmos[ids]*1e6
echo "cascode_current_ua = $&cascode_current"
echo "cascode_margin_mv = $&cascode_margin"

* open loop, amplify-phase load
ac dec 20 1 1e9
let adm = (v(opa) - v(ona))/(v(xpa) - v(xna))
let adm_db = vdb(adm)
meas ac a0_db find adm_db at=10
meas ac f_gbw when adm_db=0 fall=1
let gbw_mhz = f_gbw/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"

* auto-zero loop gain through S_az
let tloop = -(v(xfpb) - v(xfnb))/(v(xpb) - v(xnb))
let tloop_db = vdb(tloop)
let tloop_ph = 180 + cph(tloop)*180/pi
meas ac f_ug when tloop_db=0 fall=1
meas ac pm_ol_deg find tloop_ph at=f_ug
meas ac az_gain_db find tloop_db at=10
echo "az_gain_db = $&az_gain_db"
let f_ug_mhz = f_ug/1e6
echo "f_ug_mhz = $&f_ug_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
.endc
.end
