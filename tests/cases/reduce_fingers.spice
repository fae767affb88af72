* Written for tests/test_reduce.py: two fingers of one transistor (the second with
* drain and source the other way round), a dummy with every terminal on one net, a
* transistor on another gate, a shorted MIM unit and two wiring capacitors in parallel.
.subckt pair A B G H VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X4 VSS VSS cap_cmim l=2.47u w=2.47u
X5 A VSS cap_cmim l=2.47u w=2.47u
Cw0 A B 1e-16
Cw1 B A 2e-16
Cw2 A A 5e-16
.ends pair
