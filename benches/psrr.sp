chemcap channel: differential supply rejection at 1 MHz in a held amplify phase
.include cells/chemcap_channel.spice
.include benches/parts.inc
.include benches/sequencer.inc
.include benches/powerdown.inc

* supplies, 10 mV of VDDA ripple at 1 MHz
VDDA vdda 0 dc {vdd} sin({vdd} 10m 1meg)
VDDD vddd 0 {vddd}

* HOLD is high from the start, so the amplify phase of the wake-up conversion is held
VCLK clock 0 pulse(0 {vddd} 125n 1n 1n 124n 250n)
RCLK clock clk 100
VRST reset 0 pwl(0 0 100n 0 101n {vddd})
RRST reset rst_n 1k
VPD powerdown 0 pwl(0 {vddd} 200n {vddd} 201n 0)
RPD powerdown pd 1k
VHOLD holdsrc 0 {vddd}
RHOLD holdsrc hold 1k

* cells at either end of the span, -25 fF in the first run and +25 fF in the second
* weight of the cell's stepped unit (benches/parts.inc, steppedcell)
Vweight weight 0 -1
Xcell cells weight steppedcell
Cref cellr 0 25f

Xbed vdda vddd clk rst_n pd hold cells cellr outp outn az sh trk pre pdana valid testbed

.control
set num_threads=1
save time v(xbed.xdut.op) v(xbed.xdut.on) v(sh) v(hold) v(vdda) v(vddd)
set wr_singlescale
set wr_vecnames

* A full-scale reading of either sign leaves the least room on one side of the
* output stack, so both ends are judged. The reset at the start of each run
* puts the sequencer back into power-down.
tran 2n 9.5u 0 20n
let vdiff = v(xbed.xdut.op) - v(xbed.xdut.on)
let vdda = v(vdda)
let vddd = v(vddd)
let sh = v(sh)
let hold = v(hold)
wrdata psrr_negative.dat vdiff sh hold vdda vddd

alter vweight dc = 1
tran 2n 9.5u 0 20n
let vdiff = v(xbed.xdut.op) - v(xbed.xdut.on)
let vdda = v(vdda)
let vddd = v(vddd)
let sh = v(sh)
let hold = v(hold)
wrdata psrr_positive.dat vdiff sh hold vdda vddd
.endc
.end
