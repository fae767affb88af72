* Fully differential folded-cascode OTA, regulated NMOS cascodes, dual-reference SC CMFB

* CMC (CMFB output) and CMG (sink gates) are joined one level up, so that a bench can
* open the common-mode loop at the cell's pins.
.subckt ota VDDA VSSA XP XN OP ON CMC CMG VBP VBPC VBN VBNC VCMB VICM VOCM SA RA SB SBB RB RBB TIE PD

* tail
* 44 source units at 4u/2u, about 60 uA at tt; L = 2 um for output resistance
* against supply ripple, and its gate adds about 3 pF from VBP to VDDA
XMT TS VBP VDDA VDDA sg13_lv_pmos w=176u l=2u ng=44

* input pair
* near weak inversion, bulk to the common source for headroom. 48/0.5 um keeps the gate
* at about 0.17 pF of the summing-node capacitance, which sets the sampled kT/C, and the
* offset within its budget.
XM1 FN XP TS TS sg13_lv_pmos w=48u l=0.5u ng=8
XM2 FP XN TS TS sg13_lv_pmos w=48u l=0.5u ng=8

* PMOS sources and cascodes
* The high output of a full-scale reading sits near 0.74 V, so with VDDA at 1.08 V both
* devices share 0.34 V. The VBP density is 2u/1u a finger for this: the sources take
* about 0.17 V at ff, 85 C, and VBPC leaves the rest to the cascode.
* 10 source fingers each, about 14 uA
XML1 PN VBP VDDA VDDA sg13_lv_pmos w=20u l=1u ng=10
XML2 PP VBP VDDA VDDA sg13_lv_pmos w=20u l=1u ng=10
* near weak inversion, so the cascode saturates with about 0.15 V at 85 C; L = 0.8 um
* for A0 at fast_hot with VDDA at 1.08 V
XMC1 ON VBPC PN VDDA sg13_lv_pmos w=96u l=0.8u ng=12
XMC2 OP VBPC PP VDDA sg13_lv_pmos w=96u l=0.8u ng=12

* NMOS cascodes, regulated
* The sg13_lv NMOS has an intrinsic gain near 20 and the sinks have a low Vds, so a plain
* cascode gives only about 60 dB. A one-transistor booster per side holds the folding node.
XMK1 ON GN FN VSSA sg13_lv_nmos w=32u l=0.8u ng=8
XMK2 OP GP FP VSSA sg13_lv_nmos w=32u l=0.8u ng=8
* In auto-zero the outputs sit at VICM (0.35 V), so the folding node must stay near
* 0.18 V at every corner: below 0.2 V for the cascode, above the sinks' Vdsat. A booster
* gate straight on the folding node would set it at one NMOS Vgs, 0.34 V at slow_cold
* and 0.24 V at fast_hot. The booster therefore sees the folding node through an NMOS
* diode (XMD) carrying one source finger, and the folding node sits at the difference of
* two NMOS Vgs, in which the threshold cancels.
XMB1 GN LFN VSSA VSSA sg13_lv_nmos w=0.42u l=2.05u
XMB2 GP LFP VSSA VSSA sg13_lv_nmos w=0.42u l=2.05u
* weak inversion; L = 6 um keeps the folding node within 20 mV over the corners
XMD1 LFN LFN FN VSSA sg13_lv_nmos w=8u l=6u
XMD2 LFP LFP FP VSSA sg13_lv_nmos w=8u l=6u
* one source finger
XMFL1 LFN VBP VDDA VDDA sg13_lv_pmos w=2u l=1u
XMFL2 LFP VBP VDDA VDDA sg13_lv_pmos w=2u l=1u
* one source finger, long for the booster gain
XMBL1 GN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u
XMBL2 GP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u

* sinks, a quarter fixed and three quarters under CMFB
* long L in strong inversion for offset, 32 fingers of 2.25u/3u per side to match the bias
* replicas. At W/L = 0.75 the Vdsat at fast_hot is 0.19 V, so that the sinks and the
* cascode both fit under the 0.35 V outputs of the auto-zero phase.
XMS1 FN VBN VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS2 FN CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS3 FN CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS4 FN CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS5 FP VBN VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS6 FP CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS7 FP CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8
XMS8 FP CMG VSSA VSSA sg13_lv_nmos w=18u l=3u ng=8

* power-down clamps on the folding nodes
* In power-down every OTA current is off, so the folding nodes would float on leakage;
* the clamps hold them at VSSA, where the leakage leaves them anyway, so no current
* flows. Minimum size: about 1 fF on a node that carries 30 fF of cascode and sink
* junctions, and off-state leakage near 1 nA at fast_hot, equal on both sides,
* against the 14 uA branch.
XMZ1 FN PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMZ2 FP PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* output load, 2 pF
* It sets the noise bandwidth of the auto-zero loop. With 1 pF the noise row read 0.206 fF
* at fast_hot once the cascodes worked and the switch network was extracted.
XCL1 OP VSSA cap_cmim w=36.51u l=36.51u
XCL2 ON VSSA cap_cmim w=36.51u l=36.51u

* Common-mode feedback

* CMFB set A, VICM
* 400 fF pairs keep the control-node charge sharing and the sink gate leakage at fast_hot small.
* Top plates on the control node. NMOS switches where the voltage stays below 0.5 V,
* minimum size on the reference side; on the control node 2 um wide, so their 4 kohm
* at slow_cold puts no pole near the CM crossover.
XCA1 CAP AOP cap_cmim w=16.33u l=16.33u
XCA2 CAN AON cap_cmim w=16.33u l=16.33u
XSA1 AOP SA OP VSSA sg13_lv_nmos w=0.3u l=0.13u
XSA2 AON SA ON VSSA sg13_lv_nmos w=0.3u l=0.13u
XSA3 CAP SA CMC VSSA sg13_lv_nmos w=2u l=0.13u
XSA4 CAN SA CMC VSSA sg13_lv_nmos w=2u l=0.13u
XRA1 AOP RA VICM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA2 AON RA VICM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA3 CAP RA VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u
XRA4 CAN RA VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u

* CMFB set B, VOCM
* output side swings 0.47 to 0.73 V: transmission gates
XCB1 CBP BOP cap_cmim w=16.33u l=16.33u
XCB2 CBN BON cap_cmim w=16.33u l=16.33u
* Wide for the CM loop while the T&H holds, when these gates and the 1 pF loads are all
* the outputs see. At 0.3/0.6 um their resistance left 35 deg of CM margin at slow_cold.
XSB1 BOP SB OP VSSA sg13_lv_nmos w=1.2u l=0.13u
XSB2 BOP SBB OP VDDA sg13_lv_pmos w=2.4u l=0.13u
XSB3 BON SB ON VSSA sg13_lv_nmos w=1.2u l=0.13u
XSB4 BON SBB ON VDDA sg13_lv_pmos w=2.4u l=0.13u
XSB5 CBP SB CMC VSSA sg13_lv_nmos w=2u l=0.13u
XSB6 CBN SB CMC VSSA sg13_lv_nmos w=2u l=0.13u
XRB1 BOP RB VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB2 BOP RBB VOCM VDDA sg13_lv_pmos w=0.6u l=0.13u
XRB3 BON RB VOCM VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB4 BON RBB VOCM VDDA sg13_lv_pmos w=0.6u l=0.13u
XRB5 CBP RB VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u
XRB6 CBN RB VCMB VSSA sg13_lv_nmos w=0.3u l=0.13u

* control node tie
XTIE CMC TIE VCMB VSSA sg13_lv_nmos w=2u l=0.13u

.ends ota
