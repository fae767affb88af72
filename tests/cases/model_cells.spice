* Cells for the model bench tests: the devices that the model reads, no more
.subckt swnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B
XPRE_P ELS P1DB VPRE VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XSH_P ELS P2 XP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XCB_P XP BP cap_cmim w=10u l=10u
XAZ_P XP P1 ON VSSA sg13_lv_nmos w=2u
+ l=0.13u ng=2
.ends swnet

.subckt ota VDDA VSSA XP XN OP ON CMC CMG VBP VBPC VBN VBNC VCMB VICM VOCM SA RA SB SBB RB RBB TIE PD
X1 fn XP ts ts sg13_lv_pmos w=4u l=1u
X2 fp XN ts ts sg13_lv_pmos w=4u l=1u
X3 VSSA CMG fn VSSA sg13_lv_nmos w=1u l=4u
X4 fp VBN VSSA VSSA sg13_lv_nmos w=1u l=4u
X5 pn VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
X6 ON VBPC pn VDDA sg13_lv_pmos w=5u l=0.5u
X7 ts VBP VDDA VDDA sg13_lv_pmos w=2u l=2u
X8 CAP AOP cap_cmim l=16.33u w=16.33u
.ends ota
