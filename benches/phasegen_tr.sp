Phase generator edges and power-down leakage, loaded by the switch network and the T&H

.include cells/phasegen.spice
.include cells/swnet.spice
.include cells/tnh.spice

* Supplies, with the phase generator on its own meters

* Both supplies rise from zero in 100 ns, so the run starts from a known power-down
* state rather than from an operating point of the PRE interlock.
VDDA vdda 0 pwl(0 0 100n {vdd})
VDDD vddd 0 pwl(0 0 100n {vddd})
VMETERA vdda vdda_pg 0
VMETERD vddd vddd_pg 0

* Sequencer outputs, 1 ns edges behind 1 kohm
* Power-down in phase 1 at 6.6 us, a second wake-up at 7.5 us, and power-down in phase 2
* at 9.25 us, where the sequencer clears SH and TRK and raises PRE at once.

VPDANA pdana_src 0 pwl(0 0 100n {vddd} 3u {vddd} 3.001u 0 6.6u 0 6.601u {vddd} 7.5u {vddd} 7.501u 0
+ 9.25u 0 9.251u {vddd})
VPRE pre_src 0 pwl(0 0 100n {vddd} 3.75u {vddd} 3.751u 0 6.6u 0 6.601u {vddd} 8.25u {vddd} 8.251u 0
+ 9.25u 0 9.251u {vddd})
VAZ az_src 0 pwl(0 0 3.25u 0 3.251u {vddd} 4.25u {vddd} 4.251u 0 5u 0 5.001u {vddd}
+ 5.5u {vddd} 5.501u 0 6.25u 0 6.251u {vddd} 6.6u {vddd} 6.601u 0
+ 7.75u 0 7.751u {vddd} 8.75u {vddd} 8.751u 0)
VSH sh_src 0 pwl(0 0 4.25u 0 4.251u {vddd} 5u {vddd} 5.001u 0 5.5u 0 5.501u {vddd} 6.25u {vddd} 6.251u 0
+ 8.75u 0 8.751u {vddd} 9.25u {vddd} 9.251u 0)
VTRK trk_src 0 pwl(0 0 4.5u 0 4.501u {vddd} 5u {vddd} 5.001u 0 5.75u 0 5.751u {vddd} 6.25u {vddd} 6.251u 0
+ 9u 0 9.001u {vddd} 9.25u {vddd} 9.251u 0)
RPDANA pdana_src pdana 1k
RPRE pre_src pre 1k
RAZ az_src az 1k
RSH sh_src sh 1k
RTRK trk_src trk 1k

XDUT vdda_pg 0 vddd_pg az sh trk pre pdana pd p1 p1b p1d p1db p2 p2b sa sab ra rab sb sbb rb rbb
+ tie tieb tb tbb ti tib th thb phasegen


* References and held nodes, 1 kohm and 10 pF each

VVPRE vpre_src 0 0.95
VVICM vicm_src 0 0.35
VVOCM vocm_src 0 0.6
VVBH vbh_src 0 0.66
RVPRE vpre_src vpre 1k
RVICM vicm_src vicm 1k
RVOCM vocm_src vocm 1k
RVBH vbh_src vbh 1k
CVPRE vpre 0 10p
CVICM vicm 0 10p
CVOCM vocm 0 10p
CVBH vbh 0 10p
RXP vicm_src xp 1k
RXN vicm_src xn 1k
ROP vocm_src op 1k
RON vocm_src on 1k
CXP xp 0 10p
CXN xn 0 10p
COP op 0 10p
CON on 0 10p

* Electrodes, 250 fF to ground and 25 fF of cells behind 1 kohm

XCELS els 0 cap_cmim w=12.86u l=12.86u
XCELR elr 0 cap_cmim w=12.86u l=12.86u
RELS els elsc 1k
RELR elr elrc 1k
XCCELLS elsc 0 cap_cmim w=4.06u l=4.06u
XCCELLR elrc 0 cap_cmim w=4.06u l=4.06u

* Loads

XSW vdda 0 els elr xp xn op on vpre vicm vocm vbh p1 p1b p1d p1db p2 p2b swnet
XTH vdda 0 op on outp outn vocm tb tbb ti tib th thb tnh
XCADCP outp 0 cap_cmim w=5.72u l=5.72u
XCADCN outn 0 cap_cmim w=5.72u l=5.72u

* CMFB switch gates in the OTA and the bias power-down input, about 10 fF and 5 fF
XCSA sa 0 cap_cmim w=2.5u l=2.5u
XCSAB sab 0 cap_cmim w=2.5u l=2.5u
XCRA ra 0 cap_cmim w=2.5u l=2.5u
XCRAB rab 0 cap_cmim w=2.5u l=2.5u
XCSB sb 0 cap_cmim w=2.5u l=2.5u
XCSBB sbb 0 cap_cmim w=2.5u l=2.5u
XCRB rb 0 cap_cmim w=2.5u l=2.5u
XCRBB rbb 0 cap_cmim w=2.5u l=2.5u
XCTIE tie 0 cap_cmim w=2.5u l=2.5u
XCTIEB tieb 0 cap_cmim w=2.5u l=2.5u
XCPD pd 0 cap_cmim w=1.8u l=1.8u

.control
set num_threads=1
save vdda i(vmetera) i(vmeterd) p1 p1d p1db p2 p2b sa sab ra rab sb sbb rb rbb tie tieb tb tbb ti tib th thb pd
tran 50p 9.6u 0 1n

meas tran vdda_level find v(vdda) at=1u
let level = vdda_level / 2
let bad = 0

* Power-down currents, PDANA and PRE high

meas tran i_pd avg i(vmetera) from=1u to=3u
meas tran i_dd avg i(vmeterd) from=1u to=3u
let i_pd_na = i_pd * 1e9
let i_vddd_na = i_dd * 1e9

* Phase 1 to phase 2 at 4.25 us and 5.5 us

let gap_p1_p2 = 1
let gap_p1_p1d = 1
foreach start 4.2u 5.45u
  let p1_fall = -1
  let p1d_fall = -1
  let p1db_rise = -1
  let p2_rise = -1
  let p2b_fall = -1
  meas tran p1_fall when v(p1)=$&level fall=1 from=$start
  meas tran p1d_fall when v(p1d)=$&level fall=1 from=$start
  meas tran p1db_rise when v(p1db)=$&level rise=1 from=$start
  meas tran p2_rise when v(p2)=$&level rise=1 from=$start
  meas tran p2b_fall when v(p2b)=$&level fall=1 from=$start
  if p1_fall < 0 | p1d_fall < 0 | p1db_rise < 0 | p2_rise < 0 | p2b_fall < 0
    let bad = 1
  end
  let p1d_open = max(p1d_fall, p1db_rise)
  let gap_p1_p2 = min(gap_p1_p2, min(p2_rise, p2b_fall) - p1d_open)
  let gap_p1_p1d = min(gap_p1_p1d, min(p1d_fall, p1db_rise) - p1_fall)
end

* Phase 2 back to phase 1 at 5 us and 6.25 us

foreach start 4.95u 6.2u
  let p2_fall = -1
  let p2b_rise = -1
  let p1_rise = -1
  let p1d_rise = -1
  let p1db_fall = -1
  meas tran p2_fall when v(p2)=$&level fall=1 from=$start
  meas tran p2b_rise when v(p2b)=$&level rise=1 from=$start
  meas tran p1_rise when v(p1)=$&level rise=1 from=$start
  meas tran p1d_rise when v(p1d)=$&level rise=1 from=$start
  meas tran p1db_fall when v(p1db)=$&level fall=1 from=$start
  if p2_fall < 0 | p2b_rise < 0 | p1_rise < 0 | p1d_rise < 0 | p1db_fall < 0
    let bad = 1
  end
  let p2_open = max(p2_fall, p2b_rise)
  let p1_close = min(p1_rise, min(p1d_rise, p1db_fall))
  let gap_p1_p2 = min(gap_p1_p2, p1_close - p2_open)
end

* T&H sample at 5 us and 6.25 us

let gap_tb_ti = 1
let gap_ti_th = 1
let gap_tb_p2 = 1
foreach start 4.95u 6.2u
  let tb_fall = -1
  let tbb_rise = -1
  let ti_fall = -1
  let tib_rise = -1
  let th_rise = -1
  let thb_fall = -1
  let p2_fall = -1
  let p2b_rise = -1
  meas tran tb_fall when v(tb)=$&level fall=1 from=$start
  meas tran tbb_rise when v(tbb)=$&level rise=1 from=$start
  meas tran ti_fall when v(ti)=$&level fall=1 from=$start
  meas tran tib_rise when v(tib)=$&level rise=1 from=$start
  meas tran th_rise when v(th)=$&level rise=1 from=$start
  meas tran thb_fall when v(thb)=$&level fall=1 from=$start
  meas tran p2_fall when v(p2)=$&level fall=1 from=$start
  meas tran p2b_rise when v(p2b)=$&level rise=1 from=$start
  if tb_fall < 0 | tbb_rise < 0 | ti_fall < 0 | tib_rise < 0 | th_rise < 0 | thb_fall < 0 | p2_fall < 0 | p2b_rise < 0
    let bad = 1
  end
  let tb_open = max(tb_fall, tbb_rise)
  let ti_open = max(ti_fall, tib_rise)
  let gap_tb_ti = min(gap_tb_ti, min(ti_fall, tib_rise) - tb_open)
  let gap_ti_th = min(gap_ti_th, min(th_rise, thb_fall) - ti_open)
  let gap_tb_p2 = min(gap_tb_p2, min(p2_fall, p2b_rise) - tb_open)
end

* T&H track start at 4.5 us and 5.75 us, TH open before TB or TI closes

foreach start 4.45u 5.7u
  let th_fall = -1
  let thb_rise = -1
  let tb_rise = -1
  let tbb_fall = -1
  let ti_rise = -1
  let tib_fall = -1
  meas tran th_fall when v(th)=$&level fall=1 from=$start
  meas tran thb_rise when v(thb)=$&level rise=1 from=$start
  meas tran tb_rise when v(tb)=$&level rise=1 from=$start
  meas tran tbb_fall when v(tbb)=$&level fall=1 from=$start
  meas tran ti_rise when v(ti)=$&level rise=1 from=$start
  meas tran tib_fall when v(tib)=$&level fall=1 from=$start
  if th_fall < 0 | thb_rise < 0 | tb_rise < 0 | tbb_fall < 0 | ti_rise < 0 | tib_fall < 0
    let bad = 1
  end
  let th_open = max(th_fall, thb_rise)
  let first_close = min(min(tb_rise, tbb_fall), min(ti_rise, tib_fall))
  let gap_ti_th = min(gap_ti_th, first_close - th_open)
end

* CMFB set A in at 3.75 us (PRE falls), 5 us and 6.25 us

let gap_sa_ra = 1
let gap_sb_rb = 1
let gap_sa_sb = 1
let gap_tie_sa = 1
foreach start 3.7u 4.95u 6.2u
  let ra_fall = -1
  let rab_rise = -1
  let sa_rise = -1
  let sab_fall = -1
  meas tran ra_fall when v(ra)=$&level fall=1 from=$start
  meas tran rab_rise when v(rab)=$&level rise=1 from=$start
  meas tran sa_rise when v(sa)=$&level rise=1 from=$start
  meas tran sab_fall when v(sab)=$&level fall=1 from=$start
  if ra_fall < 0 | rab_rise < 0 | sa_rise < 0 | sab_fall < 0
    let bad = 1
  end
  let sa_close = min(sa_rise, sab_fall)
  let gap_sa_ra = min(gap_sa_ra, sa_close - max(ra_fall, rab_rise))
end
let tie_fall = -1
let tieb_rise = -1
let sa_rise = -1
let sab_fall = -1
meas tran tie_fall when v(tie)=$&level fall=1 from=3.7u
meas tran tieb_rise when v(tieb)=$&level rise=1 from=3.7u
meas tran sa_rise when v(sa)=$&level rise=1 from=3.7u
meas tran sab_fall when v(sab)=$&level fall=1 from=3.7u
if tie_fall < 0 | tieb_rise < 0 | sa_rise < 0 | sab_fall < 0
  let bad = 1
end
let gap_tie_sa = min(sa_rise, sab_fall) - max(tie_fall, tieb_rise)

* CMFB set A out and set B in at 4.25 us and 5.5 us

foreach start 4.2u 5.45u
  let sa_fall = -1
  let sab_rise = -1
  let ra_rise = -1
  let rab_fall = -1
  let rb_fall = -1
  let rbb_rise = -1
  let sb_rise = -1
  let sbb_fall = -1
  meas tran sa_fall when v(sa)=$&level fall=1 from=$start
  meas tran sab_rise when v(sab)=$&level rise=1 from=$start
  meas tran ra_rise when v(ra)=$&level rise=1 from=$start
  meas tran rab_fall when v(rab)=$&level fall=1 from=$start
  meas tran rb_fall when v(rb)=$&level fall=1 from=$start
  meas tran rbb_rise when v(rbb)=$&level rise=1 from=$start
  meas tran sb_rise when v(sb)=$&level rise=1 from=$start
  meas tran sbb_fall when v(sbb)=$&level fall=1 from=$start
  if sa_fall < 0 | sab_rise < 0 | ra_rise < 0 | rab_fall < 0 | rb_fall < 0 | rbb_rise < 0 | sb_rise < 0 | sbb_fall < 0
    let bad = 1
  end
  let sa_open = max(sa_fall, sab_rise)
  let sb_close = min(sb_rise, sbb_fall)
  let gap_sa_ra = min(gap_sa_ra, min(ra_rise, rab_fall) - sa_open)
  let gap_sb_rb = min(gap_sb_rb, sb_close - max(rb_fall, rbb_rise))
  let gap_sa_sb = min(gap_sa_sb, sb_close - sa_open)
end

* CMFB set B out and set A in at 5 us and 6.25 us

foreach start 4.95u 6.2u
  let sb_fall = -1
  let sbb_rise = -1
  let rb_rise = -1
  let rbb_fall = -1
  let sa_rise = -1
  let sab_fall = -1
  meas tran sb_fall when v(sb)=$&level fall=1 from=$start
  meas tran sbb_rise when v(sbb)=$&level rise=1 from=$start
  meas tran rb_rise when v(rb)=$&level rise=1 from=$start
  meas tran rbb_fall when v(rbb)=$&level fall=1 from=$start
  meas tran sa_rise when v(sa)=$&level rise=1 from=$start
  meas tran sab_fall when v(sab)=$&level fall=1 from=$start
  if sb_fall < 0 | sbb_rise < 0 | rb_rise < 0 | rbb_fall < 0 | sa_rise < 0 | sab_fall < 0
    let bad = 1
  end
  let sb_open = max(sb_fall, sbb_rise)
  let gap_sb_rb = min(gap_sb_rb, min(rb_rise, rbb_fall) - sb_open)
  let gap_sa_sb = min(gap_sa_sb, min(sa_rise, sab_fall) - sb_open)
end

* Power-down in phase 2 at 9.25 us: P1D may close only once P2 has opened

let p2_fall = -1
let p2b_rise = -1
let p1d_rise = -1
let p1db_fall = -1
meas tran p2_fall when v(p2)=$&level fall=1 from=9.2u
meas tran p2b_rise when v(p2b)=$&level rise=1 from=9.2u
meas tran p1d_rise when v(p1d)=$&level rise=1 from=9.2u
meas tran p1db_fall when v(p1db)=$&level fall=1 from=9.2u
if p2_fall < 0 | p2b_rise < 0 | p1d_rise < 0 | p1db_fall < 0
  let bad = 1
end
let gap_pd_p2_p1d = min(p1d_rise, p1db_fall) - max(p2_fall, p2b_rise)

* Figures; a missed edge voids the gaps

if bad > 0
  echo "error: an expected edge is missing"
  let gap_p1_p2 = -1
  let gap_p1_p1d = -1
  let gap_tb_ti = -1
  let gap_ti_th = -1
  let gap_sa_ra = -1
  let gap_sb_rb = -1
  let gap_sa_sb = -1
  let gap_tb_p2 = -1
  let gap_tie_sa = -1
  let gap_pd_p2_p1d = -1
end
let gap_p1_p2_ns = gap_p1_p2 * 1e9
let gap_p1_p1d_ns = gap_p1_p1d * 1e9
let gap_tb_ti_ns = gap_tb_ti * 1e9
let gap_ti_th_ns = gap_ti_th * 1e9
let gap_sa_ra_ns = gap_sa_ra * 1e9
let gap_sb_rb_ns = gap_sb_rb * 1e9
let gap_sa_sb_ns = gap_sa_sb * 1e9
let gap_tb_p2_ns = gap_tb_p2 * 1e9
let gap_tie_sa_ns = gap_tie_sa * 1e9
let gap_pd_p2_p1d_ns = gap_pd_p2_p1d * 1e9
let gap_min_ns = gap_p1_p2_ns
foreach gap gap_p1_p1d_ns gap_tb_ti_ns gap_ti_th_ns gap_sa_ra_ns gap_sb_rb_ns gap_sa_sb_ns gap_tb_p2_ns gap_tie_sa_ns gap_pd_p2_p1d_ns
  let gap_min_ns = min(gap_min_ns, $gap)
end
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p1_p1d_ns = $&gap_p1_p1d_ns"
echo "gap_tb_ti_ns = $&gap_tb_ti_ns"
echo "gap_ti_th_ns = $&gap_ti_th_ns"
echo "gap_sa_ra_ns = $&gap_sa_ra_ns"
echo "gap_sb_rb_ns = $&gap_sb_rb_ns"
echo "gap_sa_sb_ns = $&gap_sa_sb_ns"
echo "gap_tb_p2_ns = $&gap_tb_p2_ns"
echo "gap_tie_sa_ns = $&gap_tie_sa_ns"
echo "gap_pd_p2_p1d_ns = $&gap_pd_p2_p1d_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "i_pd_na = $&i_pd_na"
echo "i_vddd_na = $&i_vddd_na"
.endc

.end
