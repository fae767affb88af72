* switch network as an extraction writes it: renumbered devices, units, swapped ends
.subckt swnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B
X0 VPRE P1DB ELS VDDA sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u
X1 XP P2 ELS VSSA sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u
X2 XP BP cap_cmim w=2.47u l=2.47u
X3 XP BP cap_cmim w=2.47u l=2.47u
X4 XP BP cap_cmim w=2.47u l=2.47u
X5 XN BN cap_cmim w=2.47u l=2.47u
X6 ON P1 XP VSSA sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u
X7 XP P1 ON VSSA sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u
X8 XN P1 OP VSSA sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=2u l=0.13u
X9 XP FP cap_cmim w=2.47u l=2.47u
.ends swnet
