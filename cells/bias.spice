* Channel bias: beta multiplier, replicas of the OTA half circuit, start-up and power-down
.subckt bias VDDA VSSA PD TIE VBP VBPC VBN VBNC VCMB

* PD inverter
XMI1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=1u
* long L: off in power-down
XMI2 PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier core
* Every PMOS source finger in bias and OTA is 2u/1u at the VBP density, about 1.4 uA at tt.
XMP1 NB VBP VDDA VDDA sg13_lv_pmos w=2u l=1u
XMP2 CORE VBP VDDA VDDA sg13_lv_pmos w=2u l=1u
* The diode link carries no DC current, so a PMOS with its source near 0.5 V still closes it.
* Off in power-down, it keeps the pulled-up VBP away from the NMOS pair.
XMS2 VBP PD CORE VBP sg13_lv_pmos w=8u l=1u ng=2
* weak inversion, K = 4
XMN1 NB NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2
XMN2 CD NB RS VSSA sg13_lv_nmos w=32u l=2u ng=8
* The twin below reaches VBP through a three-device link. These repeat the link at a
* twentieth of its W/L, so that XMN2 and its copies sit at nearly the same drain voltage,
* which sets their current to within a few percent.
XMD1 CORE PDB CD1 VSSA sg13_lv_nmos w=0.15u l=0.195u
XMD2 CD1 PDB CD2 VSSA sg13_lv_nmos w=0.15u l=0.195u
XMD3 CD2 PDB CD VSSA sg13_lv_nmos w=0.15u l=0.195u
* about 39 kohm, sets 1.4 uA per branch at tt
XR1 RS VSSA VSSA rppd w=0.5u l=75.7u b=0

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
* The diode sits about 0.5 V below VDDA and leaves the OTA PMOS sources 0.12 V
* (slow_cold) to 0.19 V (fast_hot). More would starve the cascode of the high output
* at ff, 85 C with VDDA at 1.08 V.
XMP5 PC VBPC VDDA VDDA sg13_lv_pmos w=2.2u l=2u
* diode link as for XMS2
XMS5 VBPC PD PC VBPC sg13_lv_pmos w=8u l=1u ng=2
* same as MN1
XMN5 PC NB VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2

* VCMB: replica of the OTA half circuit
* Two source fingers into two sink fingers, as the OTA has 32 of each per side, so the sink
* gate lands where the OTA needs its CMFB-controlled sinks.
XMP6 R6P VBP VDDA VDDA sg13_lv_pmos w=4u l=1u ng=2
* OTA cascode density
XMP6C VCMB VBPC R6P VDDA sg13_lv_pmos w=16u l=0.8u ng=2
XMN6C VCMB VBNC R6N VSSA sg13_lv_nmos w=6.4u l=0.8u
* sink fingers as in the OTA, 2.25u/3u
XMN6 R6N VCMB VSSA VSSA sg13_lv_nmos w=4.5u l=3u ng=2
* Regulated cascode as in the OTA, so the replica sink sees the OTA folding-node voltage.
* Its output is the NMOS cascode gate level, brought out as VBNC.
XMB6 VBNC L6 VSSA VSSA sg13_lv_nmos w=0.42u l=2.05u
* The level-shift diode at the OTA's current density, from a sixteenth of a source
* finger, so that the replica sink carries the OTA's share of extra current (1 in 32).
XMD6 L6 L6 R6N VSSA sg13_lv_nmos w=0.5u l=6u
XMFL6 L6 VBP VDDA VDDA sg13_lv_pmos w=2u l=16u
XMBL6 VBNC VBP VDDA VDDA sg13_lv_pmos w=4u l=2u

* VBN: one-finger sink replica
XMP4 R4P VBP VDDA VDDA sg13_lv_pmos w=2u l=1u
XMP4C VBN VBPC R4P VDDA sg13_lv_pmos w=9.6u l=0.8u ng=2
XMN4C VBN VBNC R4N VSSA sg13_lv_nmos w=3.2u l=0.8u
XMN4 R4N VBN VSSA VSSA sg13_lv_nmos w=2.25u l=3u

* supply decoupling
* VBP and VBPC must follow VDDA at 1 MHz, or the tail and PMOS source currents carry the
* supply ripple into the output common mode. What VBP misses is about its capacitance to
* ground (near 0.1 pF) over its capacitance to VDDA. At the VBP density of 2u/1u the
* sources' transconductance is larger, so VBP gets 30 pF, 141.4 um square (19994 um2).
* VBPC is less sensitive and gets 5 pF, 57.74 um square (3334 um2).
XCD1 VBP VDDA cap_cmim w=141.4u l=141.4u
XCD2 VBPC VDDA cap_cmim w=57.74u l=57.74u

* fast charge while TIE is high
* With the decoupling the lines would take about 3 us to settle from the 1.4 uA branches.
* While TIE is high (power-down and the first 6 wake-up cycles) and PD is low, a twin of
* the beta multiplier at 20 times the width and 10 copies of the VBPC branch join the
* lines. Each runs at the core's current density, so the lines keep their levels when
* they drop out. Switched off, their PMOS gates sit at VDDA and the NMOS drains are cut
* off, so they draw nothing.
XMF1 FASTB TIE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMF2 FASTB PDB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMF3 FASTB TIE FS VSSA sg13_lv_nmos w=0.15u l=0.13u
XMF4 FS PDB FS2 VSSA sg13_lv_nmos w=0.15u l=0.13u
XMF8 FS2 PDB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMF5 FAST FASTB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMF6 FAST FASTB FI VSSA sg13_lv_nmos w=0.15u l=0.13u
XMF7 FI FASTB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* twin beta multiplier
* Its own NB (NBF) keeps the 5 pF of twin sink gates off the core's NB.
XMP1F NBFD GPF VDDA VDDA sg13_lv_pmos w=40u l=1u ng=20
XMS1F NBFD FAST NBFS VSSA sg13_lv_nmos w=1u l=0.13u
XMS1G NBFS FAST NBF VSSA sg13_lv_nmos w=1u l=0.13u
XMN1F NBF NBF VSSA VSSA sg13_lv_nmos w=160u l=2u ng=40
XMZF NBF FASTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMP2F VBP GPF VDDA VDDA sg13_lv_pmos w=40u l=1u ng=20
XMG1 GPF FAST VBP VSSA sg13_lv_nmos w=0.5u l=0.13u
XMG2 GPF FASTB VBP VDDA sg13_lv_pmos w=0.5u l=0.13u
XMG3 GPF FAST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
* three in series for a low leak from the pulled-up VBP in power-down
XMK1 VBP FAST KP1 VSSA sg13_lv_nmos w=2u l=0.13u
XMK2 KP1 FAST KP2 VSSA sg13_lv_nmos w=2u l=0.13u
XMK5 KP2 FAST CF VSSA sg13_lv_nmos w=2u l=0.13u
XMN2F CF NBF RSF VSSA sg13_lv_nmos w=640u l=2u ng=160
* 20 times R1 less 5%, because the link drops a little more than XMD1 to XMD3 (weff is
* w + 6 nm)
XR1F RSF VSSA VSSA rppd w=10.62u l=75.7u b=0

* VBPC copies
* 1.8u fingers against the core diode's 2.2u. With 2.2u the copies, whose drains pass
* three series switches, left VBPC 8 to 20 mV above the core's level when TIE fell.
XMP5F VBPC GCF VDDA VDDA sg13_lv_pmos w=18u l=2u ng=10
XMG4 GCF FAST VBPC VSSA sg13_lv_nmos w=0.5u l=0.13u
XMG5 GCF FASTB VBPC VDDA sg13_lv_pmos w=0.5u l=0.13u
XMG6 GCF FAST VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMK3 VBPC FAST KC1 VSSA sg13_lv_nmos w=2u l=0.13u
XMK4 KC1 FAST KC2 VSSA sg13_lv_nmos w=2u l=0.13u
XMK6 KC2 FAST PCF VSSA sg13_lv_nmos w=2u l=0.13u
XMN5F PCF NBF VSSA VSSA sg13_lv_nmos w=80u l=2u ng=20

* start-up kick
* With both NB lines still low the copies pull the lines down too weakly. While FAST is
* high and eight units of the line's PMOS carry less than two weak long NMOS in series,
* the copies' drains are pulled to VSSA. The kick ends some tens of mV above the final
* level, and the copies settle the rest.
* The sense devices hang from a header that is off in power-down, for their leakage.
XMQ0 KS FASTB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XMQ1 KP VBP KS VDDA sg13_lv_pmos w=16u l=1u ng=8
XMQ2 KP FAST KPS VSSA sg13_lv_nmos w=0.15u l=10u
XMQ15 KPS FAST VSSA VSSA sg13_lv_nmos w=0.15u l=10u
XMQ3 KPU KP VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMQ4 KICKP FASTB KPU VDDA sg13_lv_pmos w=0.15u l=0.5u
XMQ5 KICKP KP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMQ6 KICKP FASTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMQ7 CF KICKP VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMQ8 KC VBPC KS VDDA sg13_lv_pmos w=17.6u l=2u ng=8
XMQ9 KC FAST KCS VSSA sg13_lv_nmos w=0.15u l=10u
XMQ16 KCS FAST VSSA VSSA sg13_lv_nmos w=0.15u l=10u
XMQ10 KCU KC VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u
XMQ11 KICKC FASTB KCU VDDA sg13_lv_pmos w=0.15u l=0.5u
XMQ12 KICKC KC VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMQ13 KICKC FASTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMQ14 PCF KICKC VSSA VSSA sg13_lv_nmos w=1u l=0.13u

* power-down clamps
XMC1 VBP PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMC2 VBPC PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMC3 NB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC4 VBNC PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC5 VBN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMC6 VCMB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
.ends bias
