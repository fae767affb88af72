* Charge-sharing switch network with baseline and feedback capacitors
* C_b and Cf are units of one array (layout/swnet.tcl), one instance per unit.

.subckt swnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B

* P side

* VPRE is 0.95 V, so a PMOS alone passes it; small, as its charge lands on the electrode
XPRE_P ELS P1DB VPRE VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
* 9 kohm at slow_cold, 3 ns on the electrode
XSH_P ELS P2 XP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* C_b, 25 units. A unit is 9.5 fF drawn; the layout adds about 0.35 fF of fringe
* to XP, so C_b extracts near 246 fF.
XCB_P1 XP BP cap_cmim w=2.47u l=2.47u
XCB_P2 XP BP cap_cmim w=2.47u l=2.47u
XCB_P3 XP BP cap_cmim w=2.47u l=2.47u
XCB_P4 XP BP cap_cmim w=2.47u l=2.47u
XCB_P5 XP BP cap_cmim w=2.47u l=2.47u
XCB_P6 XP BP cap_cmim w=2.47u l=2.47u
XCB_P7 XP BP cap_cmim w=2.47u l=2.47u
XCB_P8 XP BP cap_cmim w=2.47u l=2.47u
XCB_P9 XP BP cap_cmim w=2.47u l=2.47u
XCB_P10 XP BP cap_cmim w=2.47u l=2.47u
XCB_P11 XP BP cap_cmim w=2.47u l=2.47u
XCB_P12 XP BP cap_cmim w=2.47u l=2.47u
XCB_P13 XP BP cap_cmim w=2.47u l=2.47u
XCB_P14 XP BP cap_cmim w=2.47u l=2.47u
XCB_P15 XP BP cap_cmim w=2.47u l=2.47u
XCB_P16 XP BP cap_cmim w=2.47u l=2.47u
XCB_P17 XP BP cap_cmim w=2.47u l=2.47u
XCB_P18 XP BP cap_cmim w=2.47u l=2.47u
XCB_P19 XP BP cap_cmim w=2.47u l=2.47u
XCB_P20 XP BP cap_cmim w=2.47u l=2.47u
XCB_P21 XP BP cap_cmim w=2.47u l=2.47u
XCB_P22 XP BP cap_cmim w=2.47u l=2.47u
XCB_P23 XP BP cap_cmim w=2.47u l=2.47u
XCB_P24 XP BP cap_cmim w=2.47u l=2.47u
XCB_P25 XP BP cap_cmim w=2.47u l=2.47u
* VBH 0.66 V, the PMOS carries it at slow_cold
XBHN_P BP P1D VBH VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XBHP_P BP P1DB VBH VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* 3 kohm, near the electrode time constant
XBL_P BP P2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* Cf, 6 units of 2.39 um (8.96 fF drawn), trimmed from the C_b unit of 2.47 um: with
* swnet and tnh extracted, 2.47 um units read 9.44 mV/fF at tt, 5.6% under the nominal
* 10 mV/fF (1.1 fF from XP to ON beside Cf, the T&H's bottom-plate loss)
XCF_P1 XP FP cap_cmim w=2.39u l=2.39u
XCF_P2 XP FP cap_cmim w=2.39u l=2.39u
XCF_P3 XP FP cap_cmim w=2.39u l=2.39u
XCF_P4 XP FP cap_cmim w=2.39u l=2.39u
XCF_P5 XP FP cap_cmim w=2.39u l=2.39u
XCF_P6 XP FP cap_cmim w=2.39u l=2.39u
* reset to VOCM, a few ns on Cf
XFRN_P FP P1D VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XFRP_P FP P1DB VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* inside the amplify loop, 22 kohm worst at mid-rail
XFON_P FP P2 ON VSSA sg13_lv_nmos w=1u l=0.13u ng=2
XFOP_P FP P2B ON VDDA sg13_lv_pmos w=2u l=0.13u ng=2
* 2.3 kohm at slow_cold, below 3 kohm for the unity-gain loop
XAZ_P XP P1 ON VSSA sg13_lv_nmos w=2u l=0.13u ng=2

* N side, mirror of P

XPRE_N ELR P1DB VPRE VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XSH_N ELR P2 XN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* C_b
XCB_N1 XN BN cap_cmim w=2.47u l=2.47u
XCB_N2 XN BN cap_cmim w=2.47u l=2.47u
XCB_N3 XN BN cap_cmim w=2.47u l=2.47u
XCB_N4 XN BN cap_cmim w=2.47u l=2.47u
XCB_N5 XN BN cap_cmim w=2.47u l=2.47u
XCB_N6 XN BN cap_cmim w=2.47u l=2.47u
XCB_N7 XN BN cap_cmim w=2.47u l=2.47u
XCB_N8 XN BN cap_cmim w=2.47u l=2.47u
XCB_N9 XN BN cap_cmim w=2.47u l=2.47u
XCB_N10 XN BN cap_cmim w=2.47u l=2.47u
XCB_N11 XN BN cap_cmim w=2.47u l=2.47u
XCB_N12 XN BN cap_cmim w=2.47u l=2.47u
XCB_N13 XN BN cap_cmim w=2.47u l=2.47u
XCB_N14 XN BN cap_cmim w=2.47u l=2.47u
XCB_N15 XN BN cap_cmim w=2.47u l=2.47u
XCB_N16 XN BN cap_cmim w=2.47u l=2.47u
XCB_N17 XN BN cap_cmim w=2.47u l=2.47u
XCB_N18 XN BN cap_cmim w=2.47u l=2.47u
XCB_N19 XN BN cap_cmim w=2.47u l=2.47u
XCB_N20 XN BN cap_cmim w=2.47u l=2.47u
XCB_N21 XN BN cap_cmim w=2.47u l=2.47u
XCB_N22 XN BN cap_cmim w=2.47u l=2.47u
XCB_N23 XN BN cap_cmim w=2.47u l=2.47u
XCB_N24 XN BN cap_cmim w=2.47u l=2.47u
XCB_N25 XN BN cap_cmim w=2.47u l=2.47u
XBHN_N BN P1D VBH VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XBHP_N BN P1DB VBH VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XBL_N BN P2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* Cf
XCF_N1 XN FN cap_cmim w=2.39u l=2.39u
XCF_N2 XN FN cap_cmim w=2.39u l=2.39u
XCF_N3 XN FN cap_cmim w=2.39u l=2.39u
XCF_N4 XN FN cap_cmim w=2.39u l=2.39u
XCF_N5 XN FN cap_cmim w=2.39u l=2.39u
XCF_N6 XN FN cap_cmim w=2.39u l=2.39u
XFRN_N FN P1D VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XFRP_N FN P1DB VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XFON_N FN P2 OP VSSA sg13_lv_nmos w=1u l=0.13u ng=2
XFOP_N FN P2B OP VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XAZ_N XN P1 OP VSSA sg13_lv_nmos w=2u l=0.13u ng=2

.ends swnet
