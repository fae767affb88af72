* Bias for the channel OTA: beta multiplier with start-up and power-down
.subckt bias VDDA VSSA PD VBP VBPC VBN VBNC VCMB

* PD inverter
XMI1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=1u
XMI2 PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier core, NMOS pair in weak inversion
XMP1 NB VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
XMP2 CORE VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
XMS2 VBP PD CORE VBP sg13_lv_pmos w=8u l=1u ng=2
XMN1 NB NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2
XMN2 CORE NB RS VSSA sg13_lv_nmos w=32u l=2u ng=8
XR1 RS VSSA VSSA rppd w=0.5u l=80u b=0

* start-up
XMU1 CORE ST NB VSSA sg13_lv_nmos w=0.5u l=0.5u
XMU2 ST PD SU VDDA sg13_lv_pmos w=0.15u l=10u
XMU5 SU PD VDDA VDDA sg13_lv_pmos w=0.15u l=10u
XMU3 ST NB VSSA VSSA sg13_lv_nmos w=10u l=0.5u ng=2
XMU4 ST PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* PMOS cascode gate
XMP5 PC VBPC VDDA VDDA sg13_lv_pmos w=0.55u l=2u
XMS5 VBPC PD PC VBPC sg13_lv_pmos w=8u l=1u ng=2
XMN5 PC NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2

* half-circuit replica for VCMB, with its own regulated cascode
XMP6 R6P VBP VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2
XMP6C VCMB VBPC R6P VDDA sg13_lv_pmos w=5u l=0.5u
XMN6C VCMB VBNC R6N VSSA sg13_lv_nmos w=6.4u l=0.8u
XMN6 R6N VCMB VSSA VSSA sg13_lv_nmos w=1.5u l=2u ng=2
XMB6 VBNC R6N VSSA VSSA sg13_lv_nmos w=3u l=1u
XMBL6 VBNC VBP VDDA VDDA sg13_lv_pmos w=1u l=1u

* sink replica for VBN, cascode gate from the VCMB replica
XMP4 R4P VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
XMP4C VBN VBPC R4P VDDA sg13_lv_pmos w=3u l=0.5u
XMN4C VBN VBNC R4N VSSA sg13_lv_nmos w=3.2u l=0.8u
XMN4 R4N VBN VSSA VSSA sg13_lv_nmos w=0.75u l=2u

* power-down clamps
XMC1 VBP PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMC2 VBPC PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMC3 NB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC4 VBNC PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC5 VBN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC6 VCMB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
.ends bias
