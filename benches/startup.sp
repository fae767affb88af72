Bias start-up from a supply ramp and from power-down release, with the OTA as load
.include cells/bias.spice
.include cells/ota.spice

* Copy R: VDDA ramps from 0 to vdd in 1 us with PD low.
* Copy P: starts in power-down at the DC operating point, PD released at 2 us.
* Both OTAs sit in the wake-up state: S_az closed, CM node tied, both CMFB pairs precharging.
* TIE is high in wake-up, so the bias runs its fast charge and the final current is read with it on.

* references
VICMS vicms 0 0.35
RICM vicms vicm 1k
XCICM vicm 0 cap_cmim w=81.65u l=81.65u
VOCMS vocms 0 0.6
ROCM vocms vocm 1k
XCOCM vocm 0 cap_cmim w=81.65u l=81.65u
VLO lo 0 0

* copy R
VDDR vddr 0 pwl(0 0 1u {vdd})
VPDR pdr 0 0
XBR vddr 0 pdr vddr vbpr vbpcr vbnr vbncr vcmbr bias
XOR vddr 0 xpr xnr opr onr cmcr cmcr vbpr vbpcr vbnr vbncr vcmbr vicm vocm
+ lo vddr lo vddr vddr lo vddr pdr ota
XSR1 onr vddr xpr 0 sg13_lv_nmos w=2u l=0.13u
XSR2 onr lo xpr vddr sg13_lv_pmos w=2u l=0.13u
XSR3 opr vddr xnr 0 sg13_lv_nmos w=2u l=0.13u
XSR4 opr lo xnr vddr sg13_lv_pmos w=2u l=0.13u
XCXR1 xpr 0 cap_cmim w=20u l=20u
XCXR2 xnr 0 cap_cmim w=20u l=20u
XCER1 opr 0 cap_cmim w=17.32u l=17.32u
XCER2 onr 0 cap_cmim w=17.32u l=17.32u

* copy P
VDDP vddp 0 {vdd}
VDDPO vddpo vddp 0
VPDS pds 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
RPD pds pdp 1k
XBP vddp 0 pdp vddp vbpp vbpcp vbnp vbncp vcmbp bias
XOP vddpo 0 xpp xnp opp onp cmcp cmcp vbpp vbpcp vbnp vbncp vcmbp vicm vocm
+ lo vddp lo vddp vddp lo vddp pdp ota
XSP1 onp vddp xpp 0 sg13_lv_nmos w=2u l=0.13u
XSP2 onp lo xpp vddp sg13_lv_pmos w=2u l=0.13u
XSP3 opp vddp xnp 0 sg13_lv_nmos w=2u l=0.13u
XSP4 opp lo xnp vddp sg13_lv_pmos w=2u l=0.13u
XCXP1 xpp 0 cap_cmim w=20u l=20u
XCXP2 xnp 0 cap_cmim w=20u l=20u
XCEP1 opp 0 cap_cmim w=17.32u l=17.32u
XCEP2 onp 0 cap_cmim w=17.32u l=17.32u

.control
set num_threads=1
save i(vddp) i(vddpo) @n.xbr.xmp1.nsg13_lv_pmos[ids] @n.xbp.xmp1.nsg13_lv_pmos[ids] @n.xbp.xmu1.nsg13_lv_nmos[ids]
tran 2n 6u 0 5n

* reference branch current, final value at the end of the run
let iref_r = abs(@n.xbr.xmp1.nsg13_lv_pmos[ids])
let iref_p = abs(@n.xbp.xmp1.nsg13_lv_pmos[ids])
meas tran iend_r find iref_r at=5.9u
meas tran iend_p find iref_p at=5.9u
let i95_r = 0.95*iend_r
let i95_p = 0.95*iend_p
meas tran t95_r when iref_r=i95_r rise=1
meas tran t95_p when iref_p=i95_p rise=1 from=2u

* settling to 1% after PD release
let err_p = abs(iref_p/iend_p - 1)
meas tran t1_p when err_p=0.01 fall=last from=2u

meas tran i_pd avg i(vddp) from=1u to=2u
meas tran i_pdo avg i(vddpo) from=1u to=2u
meas tran i_su find @n.xbp.xmu1.nsg13_lv_nmos[ids] at=5.9u

let t_ramp_us = t95_r*1e6
let t_pd_us = (t95_p - 2u)*1e6
let t_settle_us = (t1_p - 2u)*1e6
let i_pd_na = -i_pd*1e9
let i_pd_ota_na = -i_pdo*1e9
let i_pd_bias_na = i_pd_na - i_pd_ota_na
let i_startup_na = abs(i_su)*1e9
let i_ref_ua = iend_p*1e6
echo "t_ramp_us = $&t_ramp_us" > startup.txt
echo "t_pd_us = $&t_pd_us" >> startup.txt
echo "t_settle_us = $&t_settle_us"
echo "i_ref_ua = $&i_ref_ua"
echo "i_startup_na = $&i_startup_na"
echo "i_pd_na = $&i_pd_na"
echo "i_pd_bias_na = $&i_pd_bias_na"
echo "i_pd_ota_na = $&i_pd_ota_na"
.endc
.end
