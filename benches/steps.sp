chemcap channel: staircase of cell capacitance steps at 100 kS/s
.include cells/chemcap_channel.spice
.include benches/parts.inc
.include benches/sequencer.inc
.include benches/powerdown.inc

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* clock and controls, 1 ns edges through their source resistance
VCLK clock 0 pulse(0 {vddd} 125n 1n 1n 124n 250n)
RCLK clock clk 100
VRST reset 0 pwl(0 0 100n 0 101n {vddd})
RRST reset rst_n 1k
VPD powerdown 0 pwl(0 {vddd} 200n {vddd} 201n 0)
RPD powerdown pd 1k
VHOLD holdsrc 0 0
RHOLD holdsrc hold 1k

* cells: the sensing electrode steps once per conversion, early in auto-zero
.param tstep=5.6u
* weight of the cell's stepped unit (benches/parts.inc, steppedcell)
Vweight weight 0 pwl(0 -1 {tstep} -1 {tstep+1n} -0.5 {tstep+10u} -0.5 {tstep+10u+1n} 0
+ {tstep+20u} 0 {tstep+20u+1n} 0.5 {tstep+30u} 0.5 {tstep+30u+1n} 1 {tstep+40u} 1 {tstep+40u+1n} -1)
Xcell cells weight steppedcell
Cref cellr 0 25f

Xbed vdda vddd clk rst_n pd hold cells cellr outp outn az sh trk pre pdana valid testbed

.control
set num_threads=1
save time v(outp) v(outn) v(valid) v(trk) v(vdda) v(vddd) i(VDDA)
tran 2n 57u 0 20n
let vout = v(outp) - v(outn)
let ivdda = -i(VDDA)
let vdda = v(vdda)
let vddd = v(vddd)
let valid = v(valid)
let trk = v(trk)
set wr_singlescale
set wr_vecnames
wrdata steps.dat vout valid trk vdda vddd ivdda
.endc
.end
