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

* cells, full-scale difference
Csense cells 0 50f
Cref cellr 0 25f

Xbed vdda vddd clk rst_n pd hold cells cellr outp outn az sh trk pre pdana valid testbed

.control
set num_threads=1
save time v(xbed.xdut.op) v(xbed.xdut.on) v(sh) v(hold) v(vdda) v(vddd)
tran 2n 9.5u 0 20n
let vdiff = v(xbed.xdut.op) - v(xbed.xdut.on)
let vdda = v(vdda)
let vddd = v(vddd)
let sh = v(sh)
let hold = v(hold)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdiff sh hold vdda vddd
.endc
.end
