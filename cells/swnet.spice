* Charge-sharing switch network with baseline and feedback capacitors

.subckt swnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B

* P side

* VPRE is 0.95 V, so a PMOS alone passes it; small, as its charge lands on the electrode
XPRE_P ELS P1DB VPRE VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
* 9 kohm at slow_cold, 3 ns on the electrode
XSH_P ELS P2 XP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* 250 fF baseline
XCB_P XP BP cap_cmim w=12.86u l=12.86u
* VBH 0.66 V, the PMOS carries it at slow_cold
XBHN_P BP P1D VBH VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XBHP_P BP P1DB VBH VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* 3 kohm, near the electrode time constant
XBL_P BP P2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* 60 fF feedback
XCF_P XP FP cap_cmim w=6.27u l=6.27u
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
XCB_N XN BN cap_cmim w=12.86u l=12.86u
XBHN_N BN P1D VBH VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XBHP_N BN P1DB VBH VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XBL_N BN P2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XCF_N XN FN cap_cmim w=6.27u l=6.27u
XFRN_N FN P1D VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XFRP_N FN P1DB VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XFON_N FN P2 OP VSSA sg13_lv_nmos w=1u l=0.13u ng=2
XFOP_N FN P2B OP VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XAZ_N XN P1 OP VSSA sg13_lv_nmos w=2u l=0.13u ng=2

* Summing nodes

* wire estimate
CWXP XP VSSA 5f
* wire estimate
CWXN XN VSSA 5f

* Phase lines across both halves

* wire estimate
CWP1 P1 VSSA 10f
* wire estimate
CWP1D P1D VSSA 10f
* wire estimate
CWP1DB P1DB VSSA 10f
* wire estimate
CWP2 P2 VSSA 10f
* wire estimate
CWP2B P2B VSSA 10f

.ends swnet
