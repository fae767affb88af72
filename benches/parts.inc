* Bench parts shared by the channel decks
* The electrode, cell and solution are a bench model, so its elements are ideal.

* electrode: stray, wire load, electrolyte
.subckt electrode EL CELL
Cstray EL 0 200f
Cwire EL 0 50f
Relectrolyte EL CELL 1k
.ends electrode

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
* deck places its probes across those pairs.
.subckt corebed VDDA XP XN XPO XNO CMCO CMCR OP ON P1 P1B P1D P1DB P2 P2B SA SAB RA RAB SB SBB RB RBB TB TBB TI TIB TH THB
Xbias VDDA 0 0 VBP VBPC VBN VBNC VCMB bias
Xreferences VPRE VICM VOCM VBH references
Xsense ELS CELLS electrode
Xreference ELR CELLR electrode
Csense CELLS 0 25f
Creference CELLR 0 25f
Xswnet VDDA 0 ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B swnet
Xcore VDDA 0 XPO XNO OP ON VBP VBPC VBN VBNC CMCO ota_core
Xcmfb VDDA 0 OP ON CMCR VCMB VICM VOCM SA SAB RA RAB SB SBB RB RBB 0 VDDA ota_cmfb
Xtnh VDDA 0 OP ON OUTP OUTN VOCM TB TBB TI TIB TH THB tnh
Xadcp OUTP adcload
Xadcn OUTN adcload

* wire estimates as in chemcap_channel
Cwop OP 0 20f
Cwon ON 0 20f

* DC fixtures, noiseless and open above 1 Hz. They stand in for the charge that
* the switches leave on nodes with no DC path: each inserted CMFB capacitor
* holds its reference less VCMB, each summing node sits VOCM - VICM below the
* opposite output, and the held T&H plates sit at VOCM.
Rfa1 Xcmfb.cap ca1 1T noisy=0
Bfa1 ca1 0 v = v(Xcmfb.aop) - v(VICM) + v(VCMB)
Rfa2 Xcmfb.can ca2 1T noisy=0
Bfa2 ca2 0 v = v(Xcmfb.aon) - v(VICM) + v(VCMB)
Rfb1 Xcmfb.cbp cb1 1T noisy=0
Bfb1 cb1 0 v = v(Xcmfb.bop) - v(VOCM) + v(VCMB)
Rfb2 Xcmfb.cbn cb2 1T noisy=0
Bfb2 cb2 0 v = v(Xcmfb.bon) - v(VOCM) + v(VCMB)
Rfx1 XP fx1 1T noisy=0
Bfx1 fx1 0 v = v(ON) - v(VOCM) + v(VICM)
Rfx2 XN fx2 1T noisy=0
Bfx2 fx2 0 v = v(OP) - v(VOCM) + v(VICM)
Rft1 Xtnh.topp VOCM 1T noisy=0
Rft2 Xtnh.topn VOCM 1T noisy=0
Rfo1 OUTP VOCM 1T noisy=0
Rfo2 OUTN VOCM 1T noisy=0
.ends corebed
