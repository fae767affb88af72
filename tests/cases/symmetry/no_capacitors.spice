* not extracted
.subckt ota A B
X1 A B VSSA VSSA sg13_lv_nmos w=1u l=1u
.ends ota
