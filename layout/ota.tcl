# OTA layout (cells/ota.spice), drawn with the kit's generators; writes build/layout/ota.gds

# Device sizes in um, per finger; nf counts fingers
set tail_w 2;      set tail_l 2;    set tail_nf 22   ;# two halves
set pair_w 6;      set pair_l 0.5;  set pair_units 4 ;# per side and row, plus one dummy at each end
set source_w 1;    set source_l 1;  set source_nf 20 ;# ML1 and ML2 in one interdigitated device
set booster_load_w 1; set booster_load_l 1
set cascode_p_w 5; set cascode_p_l 0.5; set cascode_p_nf 6
set cascode_n_w 4; set cascode_n_l 0.8; set cascode_n_units 4 ;# two fingers each
set booster_w 1.5; set booster_l 1
set sink_w 0.75;   set sink_l 2;    set sink_nf 8
set clamp_w 0.3;   set clamp_l 0.13
set switch_w 0.3;  set switch_l 0.13
set switch_wide_w 2
set switch_p_w 0.6
set cmfb_cap 16.33
set load_cap 25.82

set out build/layout
file mkdir $out

# Grid and wiring constants
set track_pitch 0.6
set track_width 0.3
set lane_width 0.3
set cap_pitch 22.0

proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]; set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]; set yb [snap [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

load ota
select top cell
units microns

# Device cells
# Generated cells are cached by parameters, so equal devices share one cell.
# Transistors get their gate contacts on top only, moved away from the
# channel: at the kit's default spacing the gate contact's Metal1 and Metal2
# sit under 0.18 um from the source and drain strips, which the KLayout deck
# flags (M1.b, M2.b, V1.b).
array set made {}
proc device_cell {type params} {
    global made
    if {$type ne "cap_cmim"} {
        dict set params botc 0
        dict set params gate_to_polycont 0.45
    }
    set key "$type [lsort -stride 2 $params]"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sg13g2::$type {*}$params]
        load $name
        select top cell
        set made($key) [list $name [box values]]
        load ota
    }
    return $made($key)
}

# Place a device with its bottom edge at y and its centre at x. Columns
# (source and drain contacts) are numbered 0..nf from the left, gates 0..nf-1.
array set dev {}
proc place {name type x y l nf params} {
    global dev
    lassign [device_cell $type [concat [list l $l nf $nf] $params]] cell bbox
    lassign $bbox llx lly urx ury
    set oy [expr {$y - $lly}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $oy]
    identify $name
    set dev($name) [list $x $oy $l $nf $llx $lly $urx $ury]
}

proc column_x {name k} {
    global dev
    lassign $dev($name) x oy l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_x {name k} {
    global dev
    lassign $dev($name) x oy l nf
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc device_top {name} { global dev; lassign $dev($name) x oy l nf llx lly urx ury; return [expr {$oy + $ury}] }
proc device_bottom {name} { global dev; lassign $dev($name) x oy l nf llx lly urx ury; return [expr {$oy + $lly}] }

# Channels of horizontal Metal3 tracks between rows. Group u takes the
# source and drain branches of the row above, group l the gate stubs of
# the row below, so Metal2 branches from both sides never meet. The
# orders are mirrored (GN ON FN | FP OP GP), with a supply or TS track
# between the two folding nodes.
array set track_y {}
array set track_x {}
proc channel {ch ytop upper lower} {
    global track_y track_pitch
    set y [expr {$ytop - $track_pitch / 2.0}]
    foreach net $upper {
        set track_y($ch:u:$net) $y
        set y [expr {$y - $track_pitch}]
    }
    foreach net $lower {
        set track_y($ch:l:$net) $y
        set y [expr {$y - $track_pitch}]
    }
    return [expr {$y + $track_pitch / 2.0}]
}

proc reach {key x} {
    global track_x
    lappend track_x($key) $x
}

# Source or drain column down to its track
proc sd {name k ch net} {
    global dev track_y track_width
    lassign $dev($name) x oy
    set cx [column_x $name $k]
    set ty $track_y($ch:u:$net)
    set sy [expr {$oy - 0.21}]
    rect m2 [expr {$cx - 0.1}] $sy [expr {$cx + 0.1}] [expr {$ty - $track_width / 2.0}]
    # Metal1 for the minimum area of a 0.3 um contact
    rect m1 [expr {$cx - 0.13}] [expr {$sy - 0.3}] [expr {$cx + 0.13}] [expr {$sy + 0.1}]
    via via2 $cx $ty
    reach $ch:u:$net $cx
}

# Gate pad up to its track; gx is the stub's x
proc gate_at {name gx ch net} {
    global track_y track_width
    set ty $track_y($ch:l:$net)
    set gy [expr {[device_top $name] - 0.15}]
    rect m2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$ty + $track_width / 2.0}]
    via via2 $gx $ty
    reach $ch:l:$net $gx
}

proc gate {name k ch net} { gate_at $name [gate_x $name $k] $ch $net }

# Wire every column and gate of a device from lists of nets
proc wire_device {name ch_above ch_below columns gates} {
    set k 0
    foreach net $columns { sd $name $k $ch_below $net; incr k }
    set k 0
    foreach net $gates {
        if {$net ne "-"} { gate $name $k $ch_above $net }
        incr k
    }
}

# Substrate or well tie strip under a row, joined to its supply track at x_join
proc tie {kind x1 x2 ytop ch net x_join} {
    global track_y track_width
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set yc [expr {$ytop - 0.25}]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$yc - 0.13}] [expr {$x2 - 0.15}] [expr {$yc + 0.13}]
    set ty $track_y($ch:u:$net)
    via via1 $x_join $yc
    rect m2 [expr {$x_join - 0.1}] [expr {$yc + 0.15}] [expr {$x_join + 0.1}] [expr {$ty - $track_width / 2.0}]
    via via2 $x_join $ty
    reach $ch:u:$net $x_join
}

# Vertical Metal4 lane joining tracks of one net; extra y values stretch it
proc lane {net x keys {extra {}}} {
    global track_y lane_width
    set ys $extra
    foreach key $keys {
        lappend ys $track_y($key)
        via via3 $x $track_y($key)
        reach $key $x
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect m4 [expr {$x - $lane_width / 2.0}] $y1 [expr {$x + $lane_width / 2.0}] $y2
}

proc draw_tracks {} {
    global track_x track_y track_width
    foreach key [array names track_x] {
        set xs $track_x($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 1.0)}]
        set y $track_y($key)
        rect m3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
    }
}

# Pin label on a point of metal, in schematic port order
set pin_index 0
proc pin {net layer x y} {
    global pin_index
    incr pin_index
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make $pin_index
}

# Floorplan, top to bottom
# rows: R1 tail, R2 and R3 input pair (own well on TS), R4 PMOS sources and
# cascodes, R5 NMOS cascodes and boosters, R6 and R7 sinks, R8 CMFB switches,
# then the CMFB capacitor array and the two load capacitors.

set row_gap 0.8
set tie_gap 0.6

set y 0
set y [channel ch0 $y {} {VBP}]

# R1 tail
set y [expr {$y - $row_gap}]
set tail_cell [device_cell sg13_lv_pmos [list w $tail_w l $tail_l nf $tail_nf conn_gates 1]]
set tail_half [lindex [lindex $tail_cell 1] 2]
set r1_top $y
set r1_height [expr {[lindex [lindex $tail_cell 1] 3] - [lindex [lindex $tail_cell 1] 1]}]
set r1_bottom [expr {$y - $r1_height}]
set tail_x [expr {$tail_half + 0.5}]
place XMTa sg13_lv_pmos [expr {-$tail_x}] $r1_bottom $tail_l $tail_nf [list w $tail_w conn_gates 1]
place XMTb sg13_lv_pmos $tail_x $r1_bottom $tail_l $tail_nf [list w $tail_w conn_gates 1]
set r1_tie [expr {$r1_bottom - $tie_gap}]
set y [expr {$r1_tie - 0.5 - $tie_gap}]
# XP and XN sit between two TS tracks, so each input has the same neighbours
set y [channel ch1 $y {VDDA TS} {TS XP XN TSb}]

# R2, R3 input pair: ABBA over BAAB, dummy fingers at the ends
set pair_nf [expr {4 * $pair_units / 2 + 2}]
set pair_params [list w $pair_w l $pair_l nf $pair_nf conn_gates 0]
set pair_cell [device_cell sg13_lv_pmos $pair_params]
set pair_height [expr {[lindex [lindex $pair_cell 1] 3] - [lindex [lindex $pair_cell 1] 1]}]
set pair_half [lindex [lindex $pair_cell 1] 2]

set y [expr {$y - $row_gap}]
set r2_top $y
set r2_bottom [expr {$y - $pair_height}]
place XM12u sg13_lv_pmos 0 $r2_bottom $pair_l $pair_nf [list w $pair_w conn_gates 0]
set r2_tie [expr {$r2_bottom - $tie_gap}]
set y [expr {$r2_tie - 0.5 - $tie_gap}]
set y [channel ch2 $y {FN TS FP} {TS XP XN TSb}]

set y [expr {$y - $row_gap}]
set r3_top $y
set r3_bottom [expr {$y - $pair_height}]
place XM12l sg13_lv_pmos 0 $r3_bottom $pair_l $pair_nf [list w $pair_w conn_gates 0]
set r3_tie [expr {$r3_bottom - $tie_gap}]
set y [expr {$r3_tie - 0.5 - $tie_gap}]
set y [channel ch3 $y {FN TS FP} {VBP VBPC}]

# R4 PMOS sources, booster loads and cascodes
set y [expr {$y - $row_gap}]
set source_cell [device_cell sg13_lv_pmos [list w $source_w l $source_l nf $source_nf conn_gates 1]]
set cascode_p_cell [device_cell sg13_lv_pmos [list w $cascode_p_w l $cascode_p_l nf $cascode_p_nf conn_gates 1]]
set booster_load_cell [device_cell sg13_lv_pmos [list w $booster_load_w l $booster_load_l nf 1]]
set r4_height 0
foreach c [list $source_cell $cascode_p_cell $booster_load_cell] {
    set r4_height [expr {max($r4_height, [lindex [lindex $c 1] 3] - [lindex [lindex $c 1] 1])}]
}
set r4_top $y
set r4_bottom [expr {$y - $r4_height}]
set source_half [lindex [lindex $source_cell 1] 2]
set cascode_p_half [lindex [lindex $cascode_p_cell 1] 2]
set booster_load_half [lindex [lindex $booster_load_cell 1] 2]
set cascode_p_x [expr {$source_half + 1.0 + $cascode_p_half}]
set booster_load_x [expr {$cascode_p_x + $cascode_p_half + 1.0 + $booster_load_half}]
place XML12 sg13_lv_pmos 0 $r4_bottom $source_l $source_nf [list w $source_w conn_gates 1]
place XMC1 sg13_lv_pmos [expr {-$cascode_p_x}] $r4_bottom $cascode_p_l $cascode_p_nf [list w $cascode_p_w conn_gates 1]
place XMC2 sg13_lv_pmos $cascode_p_x $r4_bottom $cascode_p_l $cascode_p_nf [list w $cascode_p_w conn_gates 1]
place XMBL1 sg13_lv_pmos [expr {-$booster_load_x}] $r4_bottom $booster_load_l 1 [list w $booster_load_w]
place XMBL2 sg13_lv_pmos $booster_load_x $r4_bottom $booster_load_l 1 [list w $booster_load_w]
set r4_tie [expr {$r4_bottom - $tie_gap}]
set y [expr {$r4_tie - 0.5 - $tie_gap}]
set y [channel ch4 $y {GN ON PN VDDA PP OP GP} {GN GP FN FP PD}]

# R5 NMOS cascodes (ABBAABBA), boosters and clamps
set y [expr {$y - $row_gap - 1.2}]
set cascode_n_cell [device_cell sg13_lv_nmos [list w $cascode_n_w l $cascode_n_l nf 2 conn_gates 1]]
set booster_cell [device_cell sg13_lv_nmos [list w $booster_w l $booster_l nf 1]]
set clamp_cell [device_cell sg13_lv_nmos [list w $clamp_w l $clamp_l nf 1]]
set r5_height 0
foreach c [list $cascode_n_cell $booster_cell $clamp_cell] {
    set r5_height [expr {max($r5_height, [lindex [lindex $c 1] 3] - [lindex [lindex $c 1] 1])}]
}
set r5_top $y
set r5_bottom [expr {$y - $r5_height}]
set cascode_n_pitch [expr {2 * [lindex [lindex $cascode_n_cell 1] 2] + 0.6}]
set cascode_n_count [expr {2 * $cascode_n_units}]
set k 0
foreach side [lrange {A B B A A B B A A B B A A B B A} 0 [expr {$cascode_n_count - 1}]] {
    set x [expr {($k - ($cascode_n_count - 1) / 2.0) * $cascode_n_pitch}]
    place XMK$side$k sg13_lv_nmos $x $r5_bottom $cascode_n_l 2 [list w $cascode_n_w conn_gates 1]
    lappend cascode_n_units_placed [list XMK$side$k $side]
    incr k
}
set cascode_n_edge [expr {($cascode_n_count / 2.0) * $cascode_n_pitch}]
set booster_half [lindex [lindex $booster_cell 1] 2]
set clamp_half [lindex [lindex $clamp_cell 1] 2]
set booster_x [expr {$cascode_n_edge + 0.6 + $booster_half}]
set clamp_x [expr {$booster_x + $booster_half + 1.0 + $clamp_half}]
place XMB1 sg13_lv_nmos [expr {-$booster_x}] $r5_bottom $booster_l 1 [list w $booster_w]
place XMB2 sg13_lv_nmos $booster_x $r5_bottom $booster_l 1 [list w $booster_w]
place XMZ1 sg13_lv_nmos [expr {-$clamp_x}] $r5_bottom $clamp_l 1 [list w $clamp_w]
place XMZ2 sg13_lv_nmos $clamp_x $r5_bottom $clamp_l 1 [list w $clamp_w]
set r5_tie [expr {$r5_bottom - $tie_gap}]
set y [expr {$r5_tie - 0.5 - $tie_gap}]
set y [channel ch5 $y {GN ON FN VSSA FP OP GP} {VBN CMG}]

# R6, R7 sinks: each side has one VBN and three CMG devices, crossed over two rows
set sink_cell [device_cell sg13_lv_nmos [list w $sink_w l $sink_l nf $sink_nf conn_gates 1]]
set sink_height [expr {[lindex [lindex $sink_cell 1] 3] - [lindex [lindex $sink_cell 1] 1]}]
set sink_pitch [expr {2 * [lindex [lindex $sink_cell 1] 2] + 0.6}]
set y [expr {$y - $row_gap}]
set r6_top $y
set r6_bottom [expr {$y - $sink_height}]
set k 0
foreach name {XMS1 XMS6 XMS7 XMS2} {
    place $name sg13_lv_nmos [expr {($k - 1.5) * $sink_pitch}] $r6_bottom $sink_l $sink_nf [list w $sink_w conn_gates 1]
    incr k
}
set r6_tie [expr {$r6_bottom - $tie_gap}]
set y [expr {$r6_tie - 0.5 - $tie_gap}]
set y [channel ch6 $y {FN VSSA FP} {VBN CMG}]

set y [expr {$y - $row_gap}]
set r7_top $y
set r7_bottom [expr {$y - $sink_height}]
set k 0
foreach name {XMS5 XMS3 XMS4 XMS8} {
    place $name sg13_lv_nmos [expr {($k - 1.5) * $sink_pitch}] $r7_bottom $sink_l $sink_nf [list w $sink_w conn_gates 1]
    incr k
}
set r7_tie [expr {$r7_bottom - $tie_gap}]
set y [expr {$r7_tie - 0.5 - $tie_gap}]
set y [channel ch7 $y {FN VSSA FP} {SA RA SB SBB RB RBB TIE}]

# R8 CMFB switches: PMOS in the middle on their own well, set P nets to the
# left and set N nets to the right
# name gate left-column right-column
set switches_p {
    XSB2 SBB BOP OP
    XRB2 RBB BOP VOCM
    XRB4 RBB VOCM BON
    XSB4 SBB ON BON
}
set switches_left {
    XSB1 SB BOP OP
    XRB1 RB BOP VOCM
    XSB5 SB CBP CMC
    XRB5 RB CBP VCMB
    XSA1 SA AOP OP
    XRA1 RA AOP VICM
    XSA3 SA CAP CMC
    XRA3 RA CAP VCMB
    XTIE TIE CMC VCMB
}
set switches_right {
    XSB3 SB ON BON
    XRB3 RB VOCM BON
    XSB6 SB CMC CBN
    XRB6 RB VCMB CBN
    XSA2 SA ON AON
    XRA2 RA VICM AON
    XSA4 SA CMC CAN
    XRA4 RA VCMB CAN
}
set wide_switches {XSA3 XSA4 XSB5 XSB6 XTIE}
set switch_p_cell [device_cell sg13_lv_pmos [list w $switch_p_w l $switch_l nf 1]]
set switch_wide_cell [device_cell sg13_lv_nmos [list w $switch_wide_w l $switch_l nf 1]]
set switch_cell [device_cell sg13_lv_nmos [list w $switch_w l $switch_l nf 1]]
set r8_height 0
foreach c [list $switch_p_cell $switch_wide_cell $switch_cell] {
    set r8_height [expr {max($r8_height, [lindex [lindex $c 1] 3] - [lindex [lindex $c 1] 1])}]
}
set switch_pitch 2.0
set y [expr {$y - $row_gap - 1.2}]
set r8_top $y
set r8_bottom [expr {$y - $r8_height}]
set k 0
foreach {name g left right} $switches_p {
    place $name sg13_lv_pmos [expr {($k - 1.5) * $switch_pitch}] $r8_bottom $switch_l 1 [list w $switch_p_w]
    incr k
}
set switch_n_start 8.0
set k 0
foreach {name g left right} $switches_left {
    if {$name in $wide_switches} { set w $switch_wide_w } else { set w $switch_w }
    place $name sg13_lv_nmos [expr {-$switch_n_start - $k * $switch_pitch}] $r8_bottom $switch_l 1 [list w $w]
    incr k
}
set k 0
foreach {name g left right} $switches_right {
    if {$name in $wide_switches} { set w $switch_wide_w } else { set w $switch_w }
    place $name sg13_lv_nmos [expr {$switch_n_start + $k * $switch_pitch}] $r8_bottom $switch_l 1 [list w $w]
    incr k
}
set r8_tie [expr {$r8_bottom - $tie_gap}]
set y [expr {$r8_tie - 0.5 - $tie_gap}]
set y [channel ch8 $y {VDDA VSSA CBP BOP CAP AOP OP VCMB CMC VOCM VICM ON AON CAN BON CBN} {}]
set ch8_bottom $y

# Wiring of the rows

# R1 tail: sources on even columns
foreach name {XMTa XMTb} {
    set columns {}
    for {set k 0} {$k <= $tail_nf} {incr k} { lappend columns [expr {$k % 2 ? "TS" : "VDDA"}] }
    wire_device $name ch0 ch1 $columns {}
    gate $name [expr {$tail_nf / 2}] ch0 VBP
}

# R2, R3 input pair. Side A is XM1 (FN, XP), side B is XM2 (FP, XN).
proc pair_nets {order} {
    set columns {TS TS}
    set gates {TS}
    foreach side [split $order ""] {
        if {$side eq "A"} { set d FN; set g XP } else { set d FP; set g XN }
        lappend columns $d TS
        lappend gates $g $g
    }
    lappend columns TS
    lappend gates TS
    return [list $columns $gates]
}
set upper_order [string range "ABBAABBAABBA" 0 [expr {$pair_units - 1}]]
set lower_order [string map {A B B A} $upper_order]
lassign [pair_nets $upper_order] columns gates
wire_device XM12u ch1 ch2 $columns $gates
lassign [pair_nets $lower_order] columns gates
wire_device XM12l ch2 ch3 $columns $gates

# R4: ML1 (PN) and ML2 (PP) share one device; drains alternate so that the
# end columns, which serve one finger each, both go to PN and the centroids meet.
set columns {}
for {set k 0} {$k <= $source_nf} {incr k} {
    if {$k % 2} { lappend columns VDDA } elseif {$k % 4 == 0} { lappend columns PN } else { lappend columns PP }
}
wire_device XML12 ch3 ch4 $columns {}
gate XML12 [expr {$source_nf / 2}] ch3 VBP
foreach {name d s} {XMC1 ON PN XMC2 OP PP} {
    set columns {}
    for {set k 0} {$k <= $cascode_p_nf} {incr k} { lappend columns [expr {$k % 2 ? $s : $d}] }
    wire_device $name ch3 ch4 $columns {}
    gate $name [expr {$cascode_p_nf / 2}] ch3 VBPC
}
wire_device XMBL1 ch3 ch4 {GN VDDA} {VBP}
wire_device XMBL2 ch3 ch4 {VDDA GP} {VBP}

# R5
foreach unit $cascode_n_units_placed {
    lassign $unit name side
    if {$side eq "A"} { set nets {ON FN ON}; set g GN } else { set nets {OP FP OP}; set g GP }
    wire_device $name ch4 ch5 $nets {}
    gate $name 0 ch4 $g
}
wire_device XMB1 ch4 ch5 {GN VSSA} {FN}
wire_device XMB2 ch4 ch5 {VSSA GP} {FP}
wire_device XMZ1 ch4 ch5 {FN VSSA} {PD}
wire_device XMZ2 ch4 ch5 {VSSA FP} {PD}

# R6, R7 sinks: sources on even columns
foreach {name d g ch_above ch_below} {
    XMS1 FN VBN ch5 ch6  XMS6 FP CMG ch5 ch6  XMS7 FP CMG ch5 ch6  XMS2 FN CMG ch5 ch6
    XMS5 FP VBN ch6 ch7  XMS3 FN CMG ch6 ch7  XMS4 FN CMG ch6 ch7  XMS8 FP CMG ch6 ch7
} {
    set columns {}
    for {set k 0} {$k <= $sink_nf} {incr k} { lappend columns [expr {$k % 2 ? $d : "VSSA"}] }
    wire_device $name $ch_above $ch_below $columns {}
    gate $name [expr {$sink_nf / 2}] $ch_above $g
}

# R8
foreach {name g left right} [concat $switches_p $switches_left $switches_right] {
    wire_device $name ch7 ch8 [list $left $right] [list $g]
}

# Well and substrate ties
set tail_left [expr {-2 * $tail_x}]
set tail_right [expr {2 * $tail_x}]
tie n [expr {$tail_left - 1.6}] [expr {$tail_right - 0.4}] $r1_tie ch1 VDDA [expr {$tail_left - 1.2}]
set pair_tie_left [expr {-$pair_half - 1.6}]
tie n $pair_tie_left [expr {$pair_half}] $r2_tie ch2 TS [expr {$pair_tie_left + 0.4}]
tie n $pair_tie_left [expr {$pair_half}] $r3_tie ch3 TS [expr {$pair_tie_left + 0.4}]
set r4_left [expr {-$booster_load_x - $booster_load_half}]
set r4_right [expr {$booster_load_x + $booster_load_half}]
tie n [expr {$r4_left - 1.6}] $r4_right $r4_tie ch4 VDDA [expr {$r4_left - 1.2}]
set r5_left [expr {-$clamp_x - $clamp_half}]
set r5_right [expr {$clamp_x + $clamp_half}]
tie p [expr {$r5_left - 1.6}] $r5_right $r5_tie ch5 VSSA [expr {$r5_left - 1.2}]
set sink_left [expr {-2 * $sink_pitch}]
set sink_right [expr {2 * $sink_pitch}]
tie p [expr {$sink_left - 1.6}] $sink_right $r6_tie ch6 VSSA [expr {$sink_left - 1.2}]
tie p [expr {$sink_left - 1.6}] $sink_right $r7_tie ch7 VSSA [expr {$sink_left - 1.2}]
set switch_left_end [expr {-$switch_n_start - ([llength $switches_left] / 4 - 1) * $switch_pitch - 1.0}]
set switch_right_end [expr {$switch_n_start + ([llength $switches_right] / 4 - 1) * $switch_pitch + 1.0}]
tie p [expr {$switch_left_end - 1.6}] [expr {-$switch_n_start + 1.0}] $r8_tie ch8 VSSA [expr {$switch_left_end - 1.2}]
tie p [expr {$switch_n_start - 1.0}] [expr {$switch_right_end + 1.6}] $r8_tie ch8 VSSA [expr {$switch_right_end + 1.2}]
set switch_p_edge [expr {1.5 * $switch_pitch + 0.8}]
# joined between the first two PMOS switches, clear of their branches
tie n [expr {-$switch_p_edge}] $switch_p_edge $r8_tie ch8 VDDA [expr {-$switch_pitch}]

# Wells
proc well {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }
well [expr {$tail_left - 2.2}] [expr {$r1_top + 0.4}] [expr {$tail_right + 0.6}] [expr {$r1_tie - 0.9}]
well [expr {$pair_tie_left - 0.6}] [expr {$r2_top + 0.4}] [expr {$pair_half + 0.6}] [expr {$r3_tie - 0.9}]
well [expr {$r4_left - 2.2}] [expr {$r4_top + 0.4}] [expr {$r4_right + 0.6}] [expr {$r4_tie - 0.9}]
well [expr {-$switch_p_edge - 0.6}] [expr {$r8_top + 0.4}] [expr {$switch_p_edge + 0.6}] [expr {$r8_tie - 0.9}]

# Lanes. N-side nets on the left, P-side nets on the right, mirrored.
set lane_edge [expr {$tail_right + 2.0}]
set lane_pitch 0.8
proc lane_x {side index} {
    global lane_edge lane_pitch
    set x [expr {$lane_edge + $index * $lane_pitch}]
    return [expr {$side eq "left" ? -$x : $x}]
}
set top_edge [expr {$track_y(ch0:l:VBP) + 2.0}]

lane FN [lane_x left 0] {ch2:u:FN ch3:u:FN ch4:l:FN ch5:u:FN ch6:u:FN ch7:u:FN}
lane FP [lane_x right 0] {ch2:u:FP ch3:u:FP ch4:l:FP ch5:u:FP ch6:u:FP ch7:u:FP}
lane GN [lane_x left 1] {ch4:u:GN ch4:l:GN ch5:u:GN}
lane GP [lane_x right 1] {ch4:u:GP ch4:l:GP ch5:u:GP}
lane VBN [lane_x left 3] {ch5:l:VBN ch6:l:VBN} [list [expr {$track_y(ch5:l:VBN) + 1.0}]]
lane CMG [lane_x right 3] {ch5:l:CMG ch6:l:CMG} [list [expr {$track_y(ch5:l:CMG) + 1.0}]]
lane VBP [lane_x left 4] {ch0:l:VBP ch3:l:VBP} [list $top_edge]
lane VDDA [lane_x left 5] {ch1:u:VDDA ch4:u:VDDA ch8:u:VDDA} [list $top_edge]

# TS on both sides of the pair, and the inputs beside them up to the top edge
set pair_lane [expr {$pair_half + 1.2}]
lane TS [expr {-$pair_lane - 1.0}] {ch1:u:TS ch1:l:TS ch1:l:TSb ch2:u:TS ch2:l:TS ch2:l:TSb ch3:u:TS}
lane TS [expr {$pair_lane + 1.0}] {ch1:u:TS ch1:l:TS ch1:l:TSb ch2:u:TS ch2:l:TS ch2:l:TSb ch3:u:TS}
lane XP [expr {-$pair_lane}] {ch1:l:XP ch2:l:XP} [list $top_edge]
lane XN $pair_lane {ch1:l:XN ch2:l:XN} [list $top_edge]

# CMFB capacitor array: 4 x 4 with the four active capacitors crossed in the
# middle and a ring of dummies tied to VSSA
proc place_cap {name x y size} {
    lassign [device_cell cap_cmim [list w $size l $size]] cell bbox
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
}
set cap_half [expr {$cmfb_cap / 2.0 + 0.6}]
set land_y [expr {$ch8_bottom - 3.0}]
set array_top [expr {$ch8_bottom - 6.0}]
proc cap_x {c} { global cap_pitch; return [expr {($c - 1.5) * $cap_pitch}] }
proc cap_y {r} { global cap_pitch array_top cap_half; return [expr {$array_top - $cap_half - $r * $cap_pitch}] }

# column row name top bottom side-of-tab lane-offset top-plate-offset
set active_caps {
    1 1 XCA1 CAP AOP -1  0.5  4
    2 1 XCB1 CBP BOP  1 -0.5  4
    1 2 XCB2 CBN BON -1 -0.5 -4
    2 2 XCA2 CAN AON  1  0.5 -4
}
foreach {c r name top bottom side lane_offset top_offset} $active_caps {
    set cx [cap_x $c]; set cy [cap_y $r]
    place_cap $name $cx $cy $cmfb_cap
    # bottom plate: Metal5 tab into the gap, Via4 down to a lane
    set gap_x [expr {$cx + $side * $cap_pitch / 2.0}]
    set lx [expr {$gap_x + $lane_offset}]
    set tab_y [expr {$cy + 4.0}]
    rect m5 [expr {$cx + $side * ($cap_half - 0.1)}] [expr {$tab_y - 0.5}] [expr {$lx + $side * 0.5}] [expr {$tab_y + 0.5}]
    via via4 $lx $tab_y
    lane $bottom $lx [list ch8:u:$bottom] [list $tab_y]
    # top plate: TopVia2 up, TopMetal2 to the band above the array, then down to Metal4
    set tx [expr {$cx + ($c == 1 ? 1 : -1) * $top_offset}]
    via via6 $tx $cy 1.9
    rect m7 [expr {$tx - 1.0}] [expr {$cy - 1.0}] [expr {$tx + 1.0}] [expr {$land_y + 1.0}]
    via via6 $tx $land_y 1.9
    rect m6 [expr {$tx - 1.5}] [expr {$land_y - 1.5}] [expr {$tx + 1.5}] [expr {$land_y + 1.5}]
    via via5 $tx $land_y 0.62
    rect m5 [expr {$tx - 0.75}] [expr {$land_y - 0.75}] [expr {$tx + 0.75}] [expr {$land_y + 0.75}]
    via via4 $tx $land_y
    lane $top $tx [list ch8:u:$top] [list $land_y]
}

set ring {{0 0} {1 0} {2 0} {3 0} {3 1} {3 2} {3 3} {2 3} {1 3} {0 3} {0 2} {0 1}}
set k 0
foreach pos $ring {
    lassign $pos c r
    place_cap XCD$k [cap_x $c] [cap_y $r] $cmfb_cap
    incr k
}
# straps between neighbours of the ring, Metal5 on the bottom plates, TopMetal1 on the top plates
for {set k 0} {$k < [llength $ring]} {incr k} {
    lassign [lindex $ring $k] c1 r1
    lassign [lindex $ring [expr {($k + 1) % [llength $ring]}]] c2 r2
    set x1 [cap_x $c1]; set y1 [cap_y $r1]; set x2 [cap_x $c2]; set y2 [cap_y $r2]
    if {$r1 == $r2} {
        rect m5 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 1.0}]
        rect m6 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 1.0}]
        set vx [expr {($x1 + $x2) / 2.0}]; set vy $y1
    } else {
        rect m5 [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
        rect m6 [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
        set vx $x1; set vy [expr {($y1 + $y2) / 2.0}]
    }
    via via5 $vx $vy 0.62
}

# Load capacitors under the array, bottom plates joined to the ring
set load_half [expr {$load_cap / 2.0 + 0.6}]
set load_plate_half [expr {$load_cap / 2.0 - 0.2}]
set array_bottom [expr {[cap_y 3] - $cap_half}]
set load_y [expr {$array_bottom - 3.0 - $load_half}]
set load_x [expr {$load_half + 1.5}]
place_cap XCL2 [expr {-$load_x}] $load_y $load_cap
place_cap XCL1 $load_x $load_y $load_cap
rect m5 [expr {-$load_x}] [expr {$load_y - 1.0}] $load_x [expr {$load_y + 1.0}]
foreach c {1 2} {
    rect m5 [expr {[cap_x $c] - 1.0}] [cap_y 3] [expr {[cap_x $c] + 1.0}] $load_y
}

# Load capacitor top plates to the output lanes
set out_y [expr {$load_y + 6.0}]
foreach {name net side} {XCL2 ON left XCL1 OP right} {
    set s [expr {$side eq "left" ? -1 : 1}]
    set cx [expr {$s * $load_x}]
    set px [expr {$cx + $s * ($load_half + 3.0)}]
    rect m6 [expr {$cx + $s * ($load_plate_half - 1.0)}] [expr {$out_y - 1.5}] [expr {$px + $s * 1.5}] [expr {$out_y + 1.5}]
    via via5 $px $out_y 0.62
    rect m5 [expr {$px - 0.75}] [expr {$out_y - 0.75}] [expr {$px + 0.75}] [expr {$out_y + 0.75}]
    via via4 $px $out_y
    rect m4 [expr {$px - $s * 0.3}] [expr {$out_y - 0.15}] [lane_x $side 2] [expr {$out_y + 0.15}]
}
lane ON [lane_x left 2] {ch4:u:ON ch5:u:ON ch8:u:ON} [list $out_y]
lane OP [lane_x right 2] {ch4:u:OP ch5:u:OP ch8:u:OP} [list $out_y]
set on_pin_y $out_y
set op_pin_y $out_y

# VSSA: the lane reaches the load capacitor plates through Metal5
set vssa_pin_y [expr {$load_y - 6.0}]
rect m5 $load_x [expr {$vssa_pin_y - 1.0}] [expr {[lane_x right 5] + 0.5}] [expr {$vssa_pin_y + 1.0}]
via via4 [lane_x right 5] $vssa_pin_y
lane VSSA [lane_x right 5] {ch5:u:VSSA ch6:u:VSSA ch7:u:VSSA ch8:u:VSSA} [list [expr {$vssa_pin_y - 1.0}]]

draw_tracks

# VDDA shield under VBP, which is high impedance and runs the height of the
# PMOS rows: Metal2 under its lane, Metal1 under its two tracks
set shield_x [lane_x left 4]
rect m2 [expr {$shield_x - 0.3}] [expr {$track_y(ch3:l:VBP) - 0.3}] [expr {$shield_x + 0.3}] [expr {$track_y(ch0:l:VBP) + 0.3}]
via via2 $shield_x $track_y(ch1:u:VDDA)
foreach key {ch0:l:VBP ch3:l:VBP} {
    set y $track_y($key)
    rect m1 [expr {$shield_x - 0.3}] [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}$track_x($key)] + 0.2}] [expr {$y + 0.3}]
    via via1 $shield_x $y
}

# Pins, in the order of the subcircuit
pin VDDA m4 [lane_x left 5] $top_edge
pin VSSA m4 [lane_x right 5] [expr {$vssa_pin_y - 1.0}]
pin XP m4 [expr {-$pair_lane}] $top_edge
pin XN m4 $pair_lane $top_edge
pin OP m4 [lane_x right 2] $op_pin_y
pin ON m4 [lane_x left 2] $on_pin_y
proc track_pin {net key} {
    global track_x track_y
    pin $net m3 [expr {[tcl::mathfunc::min {*}$track_x($key)] - 0.15}] $track_y($key)
}
track_pin CMC ch8:u:CMC
pin CMG m4 [lane_x right 3] [expr {$track_y(ch5:l:CMG) + 1.0}]
pin VBP m4 [lane_x left 4] $top_edge
track_pin VBPC ch3:l:VBPC
pin VBN m4 [lane_x left 3] [expr {$track_y(ch5:l:VBN) + 1.0}]
# VBNC has no device in the schematic, so its pin is a lone piece of metal
set vbnc_x [expr {[lane_x left 5] - 1.0}]
rect m3 [expr {$vbnc_x - 0.5}] [expr {$top_edge - 0.3}] [expr {$vbnc_x + 0.5}] $top_edge
pin VBNC m3 $vbnc_x [expr {$top_edge - 0.15}]
track_pin VCMB ch8:u:VCMB
track_pin VICM ch8:u:VICM
track_pin VOCM ch8:u:VOCM
track_pin SA ch7:l:SA
track_pin RA ch7:l:RA
track_pin SB ch7:l:SB
track_pin SBB ch7:l:SBB
track_pin RB ch7:l:RB
track_pin RBB ch7:l:RBB
track_pin TIE ch7:l:TIE
track_pin PD ch4:l:PD

select top cell
gds write $out/ota.gds
puts "wrote $out/ota.gds"
quit -noprompt
