chemcap channel: residual offset at zero cell difference after wake-up, over the gain of the same run
.include cells/chemcap_channel.spice
.include benches/parts.inc
.include benches/sequencer.inc
.include benches/powerdown.inc

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* clock and controls
VCLK clock 0 pulse(0 {vddd} 125n 1n 1n 124n 250n)
RCLK clock clk 100
VRST reset 0 pwl(0 0 100n 0 101n {vddd})
RRST reset rst_n 1k
VPD powerdown 0 pwl(0 {vddd} 200n {vddd} 201n 0)
RPD powerdown pd 1k
VHOLD holdsrc 0 0
RHOLD holdsrc hold 1k

* cells: full scale (+25 fF) in the wake-up conversion for the gain, then no difference
* weight of the cell's stepped unit (benches/parts.inc, steppedcell)
Vweight weight 0 pwl(0 1 5.6u 1 5.601u 0)
Xcell cells weight steppedcell
Cref cellr 0 25f

Xbed vdda vddd clk rst_n pd hold cells cellr outp outn az sh trk pre pdana valid testbed

.control
set num_threads=1
save time v(outp) v(outn) v(valid) v(trk) v(vddd)
tran 2n 15.8u 0 20n
let vout = v(outp) - v(outn)
let vddd = v(vddd)
let valid = v(valid)
let trk = v(trk)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vout valid trk vddd
.endc
.end
