* Channel bias: beta multiplier, replicas of the OTA half circuit, start-up and power-down
.subckt bias VDDA VSSA PD VBP VBPC VBN VBNC VCMB

* PD inverter
XMI1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=1u
* long L: off in power-down
XMI2 PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier core
* Every PMOS source finger in bias and OTA is 1u/1u at the VBP density, about 1.4 uA at tt.
XMP1 NB VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
XMP2 CORE VBP VDDA VDDA sg13_lv_pmos w=1u l=1u
* The diode link carries no DC current, so a PMOS with its source near 0.5 V still closes it.
* Off in power-down, it keeps the pulled-up VBP away from the NMOS pair.
XMS2 VBP PD CORE VBP sg13_lv_pmos w=8u l=1u ng=2
* weak inversion, K = 4
XMN1 NB NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2
XMN2 CORE NB RS VSSA sg13_lv_nmos w=32u l=2u ng=8
* about 41 kohm, sets 1.4 uA per branch at tt
XR1 RS VSSA VSSA rppd w=0.5u l=80u b=0

* start-up
* MU1 injects from the VBP branch into NB while ST is high; MU3 pulls ST low once NB is up.
XMU1 CORE ST NB VSSA sg13_lv_nmos w=0.5u l=0.5u
* two long PMOS in series keep the standing ST current near 0.1 uA
XMU2 ST PD SU VDDA sg13_lv_pmos w=0.15u l=10u
XMU5 SU PD VDDA VDDA sg13_lv_pmos w=0.15u l=10u
* wide, so it wins against MU2 at slow_cold
XMU3 ST NB VSSA VSSA sg13_lv_nmos w=10u l=0.5u ng=2
XMU4 ST PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* PMOS cascode gate
* small W/L diode, about 0.75 V below VDDA, leaves 0.2 to 0.3 V on the OTA PMOS sources
XMP5 PC VBPC VDDA VDDA sg13_lv_pmos w=0.55u l=2u
* diode link as for XMS2
XMS5 VBPC PD PC VBPC sg13_lv_pmos w=8u l=1u ng=2
* same as MN1
XMN5 PC NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2

* VCMB: replica of the OTA half circuit
* Two source fingers into two sink fingers, as the OTA has 32 of each per side, so the sink
* gate lands where the OTA needs its CMFB-controlled sinks.
XMP6 R6P VBP VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2
* OTA cascode density
XMP6C VCMB VBPC R6P VDDA sg13_lv_pmos w=5u l=0.5u
XMN6C VCMB VBNC R6N VSSA sg13_lv_nmos w=6.4u l=0.8u
* sink fingers as in the OTA, 0.75u/2u
XMN6 R6N VCMB VSSA VSSA sg13_lv_nmos w=1.5u l=2u ng=2
* Regulated cascode as in the OTA, so the replica sink sees the OTA folding-node voltage.
* Its output is the NMOS cascode gate level, brought out as VBNC.
XMB6 VBNC R6N VSSA VSSA sg13_lv_nmos w=3u l=1u
XMBL6 VBNC VBP VDDA VDDA sg13_lv_pmos w=1u l=1u

* VBN: one-finger sink replica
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
