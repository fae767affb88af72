* Fully differential folded-cascode OTA with dual-reference SC CMFB
.subckt ota VDDA VSSA XP XN OP ON VBP VBPC VBN VBNC VCMB VICM VOCM SA SAB RA RAB SB SBB RB RBB TIE TIEB

* tail
XMT TS VBP VDDA VDDA sg13_lv_pmos w=44u l=1u ng=44

* input pair
XM1 FN XP TS TS sg13_lv_pmos w=80u l=0.5u ng=8
XM2 FP XN TS TS sg13_lv_pmos w=80u l=0.5u ng=8

* PMOS sources and cascodes
XML1 PN VBP VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10
XML2 PP VBP VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10
XMC1 ON VBPC PN VDDA sg13_lv_pmos w=30u l=0.5u ng=6
XMC2 OP VBPC PP VDDA sg13_lv_pmos w=30u l=0.5u ng=6

* NMOS cascodes, regulated
XMK1 ON GN FN VSSA sg13_lv_nmos w=32u l=0.8u ng=8
XMK2 OP GP FP VSSA sg13_lv_nmos w=32u l=0.8u ng=8
XMB1 GN FN VSSA VSSA sg13_lv_nmos w=3u l=1u
XMB2 GP FP VSSA VSSA sg13_lv_nmos w=3u l=1u
XMBL1 GN VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
XMBL2 GP VBP VDDA VDDA sg13_lv_pmos w=1u l=1u

* sinks, a quarter fixed and three quarters under CMFB
XMS1 FN VBN VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS2 FN CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS3 FN CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS4 FN CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS5 FP VBN VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS6 FP CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS7 FP CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8
XMS8 FP CMC VSSA VSSA sg13_lv_nmos w=6u l=2u ng=8

* output load
XCL1 OP VSSA cap_cmim w=25.82u l=25.82u
XCL2 ON VSSA cap_cmim w=25.82u l=25.82u

* CMFB set A, VICM
XCA1 CAP1 AOP cap_cmim w=11.55u l=11.55u
XCA2 CAN1 AON cap_cmim w=11.55u l=11.55u
XSA1 AOP SA OP VSSA sg13_lv_nmos w=0.3u l=0.13u
XSA2 AON SA ON VSSA sg13_lv_nmos w=0.3u l=0.13u
XSA3 CAP1 SA CMC VSSA sg13_lv_nmos w=0.3u l=0.13u
XSA4 CAN1 SA CMC VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA1 AOP RA VICM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA2 AON RA VICM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA3 CAP1 RA VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA4 CAN1 RA VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u

* CMFB set B, VOCM
XCB1 CBP1 BOP cap_cmim w=11.55u l=11.55u
XCB2 CBN1 BON cap_cmim w=11.55u l=11.55u
XSB1 BOP SB OP VSSA sg13_lv_nmos w=0.3u l=0.13u
XSB2 BOP SBB OP VDDA sg13_lv_pmos w=0.6u l=0.13u
XSB3 BON SB ON VSSA sg13_lv_nmos w=0.3u l=0.13u
XSB4 BON SBB ON VDDA sg13_lv_pmos w=0.6u l=0.13u
XSB5 CBP1 SB CMC VSSA sg13_lv_nmos w=0.3u l=0.13u
XSB6 CBN1 SB CMC VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB1 BOP RB VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB2 BOP RBB VOCM VDDA sg13_lv_pmos w=0.6u l=0.13u
XRB3 BON RB VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB4 BON RBB VOCM VDDA sg13_lv_pmos w=0.6u l=0.13u
XRB5 CBP1 RB VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB6 CBN1 RB VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u

* control node tie
XTIE CMC TIE VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends ota
