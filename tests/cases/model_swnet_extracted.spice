* Switch network as an extraction gives it: devices renumbered, fingers and units apart
.subckt swnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B
X0 XP bp cap_cmim l=2.53u w=2.53u
X1 ON P1 XP VSSA sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X2 XP bp cap_cmim l=2.53u w=2.53u
X3 XP P1 ON VSSA sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X4 VPRE P1DB ELS VDDA sg13_lv_pmos w=0.5u l=0.13u
X5 XP P2 ELS VSSA sg13_lv_nmos w=0.5u l=0.13u
X6 XP fp cap_cmim l=2.53u w=2.53u
X7 XN bn cap_cmim l=2.53u w=2.53u
X8 XN P1 OP VSSA sg13_lv_nmos w=1u l=0.13u
.ends swnet
