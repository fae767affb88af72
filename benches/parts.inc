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
