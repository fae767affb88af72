Track-and-hold gain, pedestal, droop and tracking settling, driven by the phase generator

.include cells/phasegen.spice
.include cells/tnh.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* Sequencer outputs, 1 ns edges behind 1 kohm, amplify phase with three tracking windows,
* the last followed by a whole hold of 8.75 us (a 10 us conversion less 1.25 us of tracking)

VPDANA pdana_src 0 0
VPRE pre_src 0 0
VAZ az_src 0 0
VSH sh_src 0 {vddd}
* Tracking from t = 0, so that the operating point finds every T&H node driven:
* with the T&H held there, the extracted cell's floating plates stopped it.
VTRK trk_src 0 pwl(0 {vddd} 1.75u {vddd} 1.751u 0
+ 2.5u 0 2.501u {vddd} 3.75u {vddd} 3.751u 0 4.5u 0 4.501u {vddd} 5.75u {vddd} 5.751u 0)
RPDANA pdana_src pdana 1k
RPRE pre_src pre 1k
RAZ az_src az 1k
RSH sh_src sh 1k
RTRK trk_src trk 1k

XPG vdda 0 vddd az sh trk pre pdana pd p1 p1b p1d p1db p2 p2b sa sab ra rab sb sbb rb rbb
+ tie tieb tb tbb ti tib th thb phasegen

* Amplify-phase levels of the phase generator's loops, where the deck starts.
* Without them gmin and source stepping failed at slow_cold and only ngspice's
* transient start-up found an operating point.
.nodeset v(xpg.p2_late)={vdd} v(xpg.p1d_late)=0 v(xpg.pre_ok)=0 v(xpg.th_late)=0 v(xpg.ti_late)={vdd}
+ v(xpg.sb_late)={vdd} v(xpg.rb_late)=0 v(xpg.sa_late)=0 v(xpg.ra_late)={vdd}

* OTA outputs: zero, then +250 mV, then -250 mV, each stepped as tracking starts.
* The channel's OTA in amplify, with the T&H input switches open, shows 23 to 26.5 kohm
* per side up to 1 MHz and about 1.5 pF of shunt capacitance (its 1 pF loads and Cf),
* so each side is driven through 27 kohm with 1.5 pF.

VOP op_src 0 pwl(0 0.6 2.5u 0.6 2.501u 0.725 4.5u 0.725 4.501u 0.475)
VON on_src 0 pwl(0 0.6 2.5u 0.6 2.501u 0.475 4.5u 0.475 4.501u 0.725)
ROP op_src op 27k
RON on_src on 27k
COP op 0 1.5p
CON on 0 1.5p

* VOCM reference, 1 kohm and 10 pF

VVOCM vocm_src 0 0.6
RVOCM vocm_src vocm 1k
CVOCM vocm 0 10p

XDUT vdda 0 op on outp outn vocm tb tbb ti tib th thb tnh

* ADC input, 50 fF each, as the channel benches load it (benches/parts.inc)
XCADCP outp 0 cap_cmim w=5.77u l=5.77u
XCADCN outn 0 cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
save trk op on outp outn xdut.topp xdut.topn
tran 50p 14.5u 0 1n

let output = v(outp) - v(outn)
let input = v(op) - v(on)
* voltage across the hold capacitors, the value a sample would hold
let across = v(xdut.topn) - v(outn) - v(xdut.topp) + v(outp)
let bad = 0

* Held outputs 650 ns after each sample and at the end of the last hold,
* tracked input just before each sample

let held_zero = 1
let held_plus = 1
let held_minus = 1
let input_plus = 1
let input_minus = 1
let held_end = 1
meas tran held_zero find output at=2.4u
meas tran held_plus find output at=4.4u
meas tran held_minus find output at=6.4u
meas tran input_plus find input at=3.749u
meas tran input_minus find input at=5.749u
meas tran held_end find output at=14.45u
if held_zero > 0.9 | held_plus > 0.9 | held_minus > 0.9 | input_plus > 0.9 | input_minus > 0.9 | held_end > 0.9
  let bad = 1
end
let tnh_gain = (held_plus - held_minus) / (input_plus - input_minus)
let pedestal_mv = held_zero * 1e3
let droop_uv = abs(held_end - held_minus) * 1e6

* Tracking settle to 0.1% of the final value, from the TRK edge at the sequencer

let settle = 0
foreach start 2.5u 4.5u
  let final = 1
  let last_out = -1
  let finish = $start + 1.249u
  meas tran final find across at=$&finish
  let error = abs(across - final) / abs(final)
  meas tran last_out when error=1e-3 cross=last from=$start to=$&finish
  if final > 0.9 | last_out < 0
    let bad = 1
  end
  let settle = max(settle, last_out - $start - 0.5n)
end
let settle_ns = settle * 1e9

if bad > 0
  echo "error: a measurement failed"
  let tnh_gain = -1
  let pedestal_mv = 1e3
  let droop_uv = 1e6
  let settle_ns = 1e6
end
echo "tnh_gain = $&tnh_gain"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_uv = $&droop_uv"
echo "settle_ns = $&settle_ns"
.endc

.end
