.subckt ota FN FP
C1 FN FP 1x2f
.ends ota
