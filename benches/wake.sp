chemcap channel: power-down with the clock stopped, then wake-up
.include cells/chemcap_channel.spice
.include benches/parts.inc
.include benches/sequencer.inc
.include benches/powerdown.inc

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* The clock stops in the same cycle in which PD rises (6.0 us), and restarts just
* before PD falls again (21.0 us).
VCLK1 clock1 0 pulse(0 {vddd} 125n 1n 1n 124n 250n 24)
VCLK2 clock clock1 pulse(0 {vddd} 20.875u 1n 1n 124n 250n)
RCLK clock clk 100
VRST reset 0 pwl(0 0 100n 0 101n {vddd})
RRST reset rst_n 1k
VPD powerdown 0 pwl(0 {vddd} 200n {vddd} 201n 0 6u 0 6.001u {vddd} 21u {vddd} 21.001u 0)
RPD powerdown pd 1k
VHOLD holdsrc 0 0
RHOLD holdsrc hold 1k

* cells, full-scale step
Csense cells 0 50f
Cref cellr 0 25f

Xbed vdda vddd clk rst_n pd hold cells cellr outp outn az sh trk pre pdana valid testbed

.control
set num_threads=1
save time v(outp) v(outn) v(valid) v(trk) v(pd) v(vddd) i(VDDA)
tran 2n 47u 0 20n
let vout = v(outp) - v(outn)
let ivdda = -i(VDDA)
let vddd = v(vddd)
let valid = v(valid)
let trk = v(trk)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout valid trk pd vddd ivdda
.endc
.end
