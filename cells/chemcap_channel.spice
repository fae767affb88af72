* chemcap readout channel, top level
.subckt chemcap_channel VDDA VSSA VDDD ELS ELR OUTP OUTN VPRE VICM VOCM VBH AZ SH TRK PRE PDANA

Xbias VDDA VSSA PD TIE VBP VBPC VBN VBNC VCMB bias
Xota VDDA VSSA XP XN OP ON CMC CMC VBP VBPC VBN VBNC VCMB VICM VOCM SA RA SB SBB RB RBB TIE PD ota
Xswnet VDDA VSSA ELS ELR XP XN OP ON VPRE VICM VOCM VBH P1 P1B P1D P1DB P2 P2B swnet
Xtnh VDDA VSSA OP ON OUTP OUTN VOCM TB TBB TI TIB TH THB tnh
Xphasegen VDDA VSSA VDDD AZ SH TRK PRE PDANA PD P1 P1B P1D P1DB P2 P2B SA SAB RA RAB SB SBB RB RBB TIE TIEB TB TBB TI TIB TH THB phasegen

* wire estimates, OTA outputs to swnet and T&H
Cwop OP VSSA 20f
Cwon ON VSSA 20f

.ends chemcap_channel
