* small extraction of the OTA
.subckt ota VDDA VSSA XP XN OP ON CMC CMG SA RA SB SBB RB RBB TIE PD
C0 FN VSSA 10f
C1 FP VSSA 10f
C2 ON VSSA 10f
C3 OP VSSA 10f
C4 GN VSSA 10f
C5 GP VSSA 10f
C6 LFN VSSA 10f
C7 LFP VSSA 10f
C8 PN VSSA 10f
C9 PP VSSA 10f
C10 XP VSSA 10f
C11 XN VSSA 10f
C12 CAP VSSA 10f
C13 CAN VSSA 10f
C14 AOP VSSA 10f
C15 AON VSSA 10f
C16 CBP VSSA 10f
C17 CBN VSSA 10f
C18 BOP VSSA 10f
C19 BON VSSA 10f
C20 SA VSSA 1f
C21 RA VSSA 1f
C22 SB VSSA 1f
C23 SBB VSSA 1f
C24 RB VSSA 1f
C25 RBB VSSA 1f
C26 TIE VSSA 1f
C27 SA FP 2e-17
C28 XP ON 0.3f
X1 FN XP TS TS sg13_lv_pmos w=6u l=0.5u
.ends ota
