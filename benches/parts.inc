* Bench parts shared by the channel decks
* The electrode, cell and solution are a bench model, so its elements are ideal.

* electrode: stray, wire load, electrolyte
.subckt electrode EL CELL
Cstray EL 0 200f
Cwire EL 0 50f
Relectrolyte EL CELL 1k
.ends electrode

* cell whose capacitance steps between conversions: 25 fF fixed and a 25 fF unit whose
* far plate follows the cell node by (1 - weight), so the unit adds weight times 25 fF.
* The deck drives WEIGHT from a PWL source with 1 ns edges, which the time step control
* sees. (A capacitor whose value is an expression in time had made every run with the
* drawn switch network crawl.)
.subckt steppedcell CELL WEIGHT
Cfixed CELL 0 25f
Cunit CELL unit 25f
Bunit unit 0 v = (1 - v(WEIGHT))*v(CELL)
.ends steppedcell

* references behind their source resistance and decoupling
.subckt references VPRE VICM VOCM VBH
Vpre pre 0 0.95
Rpre pre VPRE 1k
Cpre VPRE 0 10p
Vicm icm 0 0.35
Ricm icm VICM 1k
Cicm VICM 0 10p
Vocm ocm 0 0.6
Rocm ocm VOCM 1k
Cocm VOCM 0 10p
Vbh bh 0 0.66
Rbh bh VBH 1k
Cbh VBH 0 10p
.ends references

* ADC input load, one side
.subckt adcload IN
XC IN 0 cap_cmim w=5.77u l=5.77u
.ends adcload

* channel with its sequencer, references, electrodes and ADC load
.subckt testbed VDDA VDDD CLK RST_N PD HOLD CELLS CELLR OUTP OUTN AZ SH TRK PRE PDANA VALID
Xsequencer VDDD 0 CLK RST_N PD HOLD AZ SH TRK PRE PDANA VALID sequencer
Xreferences VPRE VICM VOCM VBH references
Xsense ELS CELLS electrode
Xreference ELR CELLR electrode
Xdut VDDA 0 VDDD ELS ELR OUTP OUTN VPRE VICM VOCM VBH AZ SH TRK PRE PDANA chemcap_channel
Xadcp OUTP adcload
Xadcn OUTN adcload
.ends testbed

* Analog core in one static phase, for the small-signal benches. The phase
* levels come in as ports (tied to VDDA or ground by the deck). The differential
* loop is opened at the OTA inputs (XPO, XNO forward; XP, XN return) and the
* common-mode loop at the CMFB control node (CMCO forward, CMCR return); the
* deck places its probes across those pairs. AZ = 1 for the auto-zero copy
* (S_az closed), 0 for the amplify copy.
.subckt corebed VDDA XP XN XPO XNO CMCO CMCR OP ON P1 P1B P1D P1DB P2 P2B SA RA SB SBB RB RBB TB TBB TI TIB TH THB az=0 servo=0
Xbias VDDA 0 0 0 VBP VBPC VBN VBNC VCMB bias
Xreferences VPRE VICM VOCM VBH references
Xsense ELS CELLS electrode
Xreference ELR CELLR electrode
Csense CELLS 0 25f
Creference CELLR 0 25f
Xswnet VDDA 0 ELS ELR XP XN OPS ONS VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B swnet
Xota VDDA 0 XPO XNO OP ON CMCR CMCO VBP VBPC VBN VBNC VCMB VICM VOCM SA RA SB SBB RB RBB 0 0 ota
Xtnh VDDA 0 OP ON OUTP OUTN VOCM TB TBB TI TIB TH THB tnh
Xadcp OUTP adcload
Xadcn OUTN adcload

* Zero-volt meters between the OTA outputs and swnet, no part of the circuit. In the
* auto-zero copy VSWP carries the current of S_az on the XN side and VSWN that on the XP side.
VSWP OP OPS 0
VSWN ON ONS 0

* wire estimates as in chemcap_channel
Cwop OP 0 20f
Cwon ON 0 20f

* DC fixtures, noiseless and no part of the circuit. They stand in for the charge
* that the switches leave on nodes with no DC path, and must beat the gate leakage
* of what those nodes drive: at fast_hot, 85 C, about 150 pA per CMFB capacitor
* (the sink gates) and 90 pA per summing node (the input pair). The CMFB fixtures
* are 10 Mohm (1.5 mV of error) and the summing-node fixtures 100 Mohm (9 mV).
* The CMFB fixtures have corners near 40 kHz with their capacitors. A 1 Tohm fixture
* let that leakage move the CMFB capacitors by 0.16 V and rail the outputs.
* Each inserted CMFB capacitor holds its reference less VCMB (the precharge
* switches of the other set agree with this); each summing node sits VOCM - VICM
* below the opposite output in amplify, and at the opposite output in auto-zero,
* where S_az also ties it.
Rfa1 Xota.cap ca1 10meg noisy=0
Bfa1 ca1 0 v = v(Xota.aop) - v(VICM) + v(VCMB)
Rfa2 Xota.can ca2 10meg noisy=0
Bfa2 ca2 0 v = v(Xota.aon) - v(VICM) + v(VCMB)
Rfb1 Xota.cbp cb1 10meg noisy=0
Bfb1 cb1 0 v = v(Xota.bop) - v(VOCM) + v(VCMB)
Rfb2 Xota.cbn cb2 10meg noisy=0
Bfb2 cb2 0 v = v(Xota.bon) - v(VOCM) + v(VCMB)
* With servo=1 the summing-node fixtures hold the DC level only: each drives its
* 100 Mohm from the node's own voltage plus the DC error low-passed at 0.16 mHz, so no
* AC current flows through it. With servo=0 it follows the opposite output, which puts
* 100 Mohm across Cf (a corner at 26 kHz, 2 to 3% off an AC charge gain near 100 kHz)
* but also bounds the integration of the input pair's gate current on Cf, which a
* servo fixture lets grow without limit below 1 kHz in .noise.
* The low-pass is 1 Mohm and 1 mF (1000 s). With 1 ohm and 1 kF, the same 1000 s, the
* capacitor's companion conductance in a transient was near 1e13 S, and ngspice took
* about 40 Newton iterations a step on the switched copy of the noise deck.
Bex1 ex1 0 v = v(ON) - (1 - {az})*(v(VOCM) - v(VICM)) - v(XP)
Rex1 ex1 el1 1meg noisy=0
Cel1 el1 0 1m
Rfx1 XP fx1 100meg noisy=0
Bfx1 fx1 0 v = {servo}*(v(XP) + v(el1)) + (1 - {servo})*(v(XP) + v(ex1))
Bex2 ex2 0 v = v(OP) - (1 - {az})*(v(VOCM) - v(VICM)) - v(XN)
Rex2 ex2 el2 1meg noisy=0
Cel2 el2 0 1m
Rfx2 XN fx2 100meg noisy=0
Bfx2 fx2 0 v = {servo}*(v(XN) + v(el2)) + (1 - {servo})*(v(XN) + v(ex2))
* the held T&H plates sit at VOCM; the tracking switches win over 1 Gohm
Rft1 Xtnh.topp VOCM 1G noisy=0
Rft2 Xtnh.topn VOCM 1G noisy=0
Rfo1 OUTP VOCM 1G noisy=0
Rfo2 OUTN VOCM 1G noisy=0
.ends corebed
