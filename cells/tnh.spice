* Bottom-plate track-and-hold for the ADC

.subckt tnh VDDA VSSA OP ON OUTP OUTN VOCM TB TBB TI TIB TH THB

* The P output sits on the bottom plate of the capacitor whose top plate tracks ON.
* In hold OUTP - OUTN is then +(OP - ON) times C_h over the total bottom-plate capacitance.

* P output

* 3 pF hold capacitor in four units, common centroid with the N side (layout/tnh.tcl);
* 22.31 um gives the 3.00 pF of one 44.67 um plate, perimeter included
XCH_P1 TOPP OUTP cap_cmim w=22.31u l=22.31u
XCH_P2 TOPP OUTP cap_cmim w=22.31u l=22.31u
XCH_P3 TOPP OUTP cap_cmim w=22.31u l=22.31u
XCH_P4 TOPP OUTP cap_cmim w=22.31u l=22.31u
* outputs 0.475 to 0.725 V; PMOS-heavy, as the TG is weakest near 0.55 V at slow_cold (17 kohm)
XTIN_P TOPP TI ON VSSA sg13_lv_nmos w=3u l=0.13u ng=2
XTIP_P TOPP TIB ON VDDA sg13_lv_pmos w=6u l=0.13u ng=4
* VOCM 0.6 V, 11 kohm at slow_cold
XTBN_P OUTP TB VOCM VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XTBP_P OUTP TBB VOCM VDDA sg13_lv_pmos w=4u l=0.13u ng=4

* N output, mirror of P

XCH_N1 TOPN OUTN cap_cmim w=22.31u l=22.31u
XCH_N2 TOPN OUTN cap_cmim w=22.31u l=22.31u
XCH_N3 TOPN OUTN cap_cmim w=22.31u l=22.31u
XCH_N4 TOPN OUTN cap_cmim w=22.31u l=22.31u
XTIN_N TOPN TI OP VSSA sg13_lv_nmos w=3u l=0.13u ng=2
XTIP_N TOPN TIB OP VDDA sg13_lv_pmos w=6u l=0.13u ng=4
XTBN_N OUTN TB VOCM VSSA sg13_lv_nmos w=2u l=0.13u ng=2
XTBP_N OUTN TBB VOCM VDDA sg13_lv_pmos w=4u l=0.13u ng=4

* Hold short

* only the series plate capacitance of about 60 fF to settle
XTHN TOPP TH TOPN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XTHP TOPP THB TOPN VDDA sg13_lv_pmos w=1u l=0.13u ng=1

.ends tnh
