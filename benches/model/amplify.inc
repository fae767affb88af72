* OTA in the amplify phase with its T&H tracking and the ADC load
* Each input is driven through 1 F (a fixture), so an ideal source on DRIVEP or
* DRIVEN sets the input's AC voltage and carries its current.
.subckt amplify VDDA VBP VBPC VBN VBNC VCMB DRIVEP DRIVEN OP ON
Xreferences VPRE VICM VOCM VBH references
Xota VDDA 0 XP XN OP ON CMC CMC VBP VBPC VBN VBNC VCMB VICM VOCM 0 VDDA VDDA 0 0 VDDA 0 0 ota
Xtnh VDDA 0 OP ON OUTP OUTN VOCM VDDA 0 VDDA 0 0 VDDA tnh
Xadcp OUTP adcload
Xadcn OUTN adcload
Cwop OP 0 20f
Cwon ON 0 20f
CDRIVEP DRIVEP XP 1
CDRIVEN DRIVEN XN 1

* Fixtures, DC only: inductors close the differential loop at DC with the inputs at
* VICM and the outputs at VOCM.
LLOOPP ON SHIFTP 1G
VLOOPP SHIFTP XP 0.25
LLOOPN OP SHIFTN 1G
VLOOPN SHIFTN XN 0.25

* Fixtures on the inserted CMFB plates (set B), as in corebed with servo: each holds
* its plate at the charge of a settled set B, the output-side plate less VOCM plus
* VCMB, through 10 Mohm driven from the plate's own voltage plus the DC error
* low-passed at 0.16 mHz, so no AC current flows.
Bep ep 0 v = v(Xota.bop) - v(VOCM) + v(VCMB) - v(Xota.cbp)
Rep ep lp 1 noisy=0
Clp lp 0 1k
Rfp Xota.cbp fp 10meg noisy=0
Bfp fp 0 v = v(Xota.cbp) + v(lp)
Ben en 0 v = v(Xota.bon) - v(VOCM) + v(VCMB) - v(Xota.cbn)
Ren en ln 1 noisy=0
Cln ln 0 1k
Rfn Xota.cbn fn 10meg noisy=0
Bfn fn 0 v = v(Xota.cbn) + v(ln)
.ends amplify
