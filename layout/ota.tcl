# OTA layout (cells/ota.spice), drawn with the kit's generators; writes build/layout/ota.gds

# Device sizes in um, per finger; nf counts fingers
set tail_w 4;      set tail_l 2;    set tail_nf 22   ;# two halves
set pair_w 6;      set pair_l 0.5;  set pair_units 4 ;# per side and row, plus one dummy at each end
set source_w 2;    set source_l 1;  set source_nf 20 ;# ML1 and ML2 in one interdigitated device
set booster_load_w 4; set booster_load_l 2
set shift_load_w 2;   set shift_load_l 1
set cascode_p_w 8; set cascode_p_l 0.8; set cascode_p_nf 12
set cascode_n_w 4; set cascode_n_l 0.8; set cascode_n_units 4 ;# two fingers each
set booster_w 0.42; set booster_l 2.05
set shift_w 4;     set shift_l 6;   set shift_nf 2
set sink_w 2.25;   set sink_l 3;    set sink_nf 8
set clamp_w 0.3;   set clamp_l 0.13
set switch_w 0.3;  set switch_l 0.13
set switch_wide_w 2
set switch_p_w 0.6
set switch_b_w 1.2;  set switch_b_p_w 2.4 ;# set B output gates
set cmfb_cap 16.33
set load_cap 36.51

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
# between the two folding nodes. A guard track of the channel's supply
# opens the channel and the lower group (keys ch:t:NET and ch:l:NET), so
# every group boundary has a quiet neighbour on both sides. A last guard
# track (ch:b:NET) closes the channel.
array set track_y {}
array set track_x {}
proc channel {ch ytop upper lower {guard ""}} {
    global track_y track_pitch
    set y [expr {$ytop - $track_pitch / 2.0}]
    if {$guard ne ""} {
        set track_y($ch:t:$guard) $y
        set y [expr {$y - $track_pitch}]
        set lower [linsert $lower 0 $guard]
    }
    foreach net $upper {
        set track_y($ch:u:$net) $y
        set y [expr {$y - $track_pitch}]
    }
    foreach net $lower {
        set track_y($ch:l:$net) $y
        set y [expr {$y - $track_pitch}]
    }
    if {$guard ne ""} {
        set track_y($ch:b:$guard) $y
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

# Substrate or well tie strip under a row, joined to its supply track at
# each x of joins
proc tie {kind x1 x2 ytop ch net joins} {
    global track_y track_width
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set yc [expr {$ytop - 0.25}]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$yc - 0.13}] [expr {$x2 - 0.15}] [expr {$yc + 0.13}]
    set ty $track_y($ch:u:$net)
    foreach x_join $joins {
        via via1 $x_join $yc
        rect m2 [expr {$x_join - 0.1}] [expr {$yc + 0.15}] [expr {$x_join + 0.1}] [expr {$ty - $track_width / 2.0}]
        via via2 $x_join $ty
        reach $ch:u:$net $x_join
    }
}

# Tie across a row from -half to +half, joined at both ends
proc tie_row {kind half ytop ch net} {
    set edge [expr {$half - 0.4}]
    tie $kind [expr {-$half}] $half $ytop $ch $net [list [expr {-$edge}] $edge]
}

# Widest reach of the named devices from the axis
proc row_half {names} {
    global dev
    set half 0
    foreach name $names {
        lassign $dev($name) x oy l nf llx lly urx ury
        set half [expr {max($half, abs($x) + $urx)}]
    }
    return $half
}

# One-finger dummy with every terminal on its supply: gate to the guard
# track of the channel above, both columns to the supply track below
set dummies {}
proc dummy {name type x y l w ch_above ch_below net} {
    global dummies
    place $name $type $x $y $l 1 [list w $w]
    lappend dummies [list $name $ch_above $ch_below $net]
}
proc dummy_pair {stem type x y l w ch_above ch_below net} {
    dummy ${stem}a $type [expr {-$x}] $y $l $w $ch_above $ch_below $net
    dummy ${stem}b $type $x $y $l $w $ch_above $ch_below $net
}
proc cell_half {type w l} {
    lassign [device_cell $type [list l $l nf 1 w $w]] cell bbox
    return [lindex $bbox 2]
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
set y [channel ch0 $y {} {VBP} VDDA]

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
dummy_pair XDT sg13_lv_pmos [expr {2 * $tail_x + 0.6 + [cell_half sg13_lv_pmos $tail_w $tail_l]}] $r1_bottom $tail_l $tail_w ch0 ch1 VDDA
set r1_half [row_half {XDTa XDTb}]
set r1_tie [expr {$r1_bottom - $tie_gap}]
set y [expr {$r1_tie - 0.5 - $tie_gap}]
# XP and XN sit between two TS tracks, so each input has the same neighbours
set y [channel ch1 $y {VDDA TS} {TS XP XN TSb} VDDA]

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
set y [channel ch2 $y {FN TS FP} {TS XP XN TSb} VDDA]

set y [expr {$y - $row_gap}]
set r3_top $y
set r3_bottom [expr {$y - $pair_height}]
place XM12l sg13_lv_pmos 0 $r3_bottom $pair_l $pair_nf [list w $pair_w conn_gates 0]
set r3_tie [expr {$r3_bottom - $tie_gap}]
set y [expr {$r3_tie - 0.5 - $tie_gap}]
set y [channel ch3 $y {FN TS FP} {VBP VBPC} VDDA]

# R4 PMOS sources, booster loads and cascodes
set y [expr {$y - $row_gap}]
set source_cell [device_cell sg13_lv_pmos [list w $source_w l $source_l nf $source_nf conn_gates 1]]
set cascode_p_cell [device_cell sg13_lv_pmos [list w $cascode_p_w l $cascode_p_l nf $cascode_p_nf conn_gates 1]]
set booster_load_cell [device_cell sg13_lv_pmos [list w $booster_load_w l $booster_load_l nf 1]]
set shift_load_cell [device_cell sg13_lv_pmos [list w $shift_load_w l $shift_load_l nf 1]]
set r4_height 0
foreach c [list $source_cell $cascode_p_cell $booster_load_cell $shift_load_cell] {
    set r4_height [expr {max($r4_height, [lindex [lindex $c 1] 3] - [lindex [lindex $c 1] 1])}]
}
set r4_top $y
set r4_bottom [expr {$y - $r4_height}]
set source_half [lindex [lindex $source_cell 1] 2]
set cascode_p_half [lindex [lindex $cascode_p_cell 1] 2]
set booster_load_half [lindex [lindex $booster_load_cell 1] 2]
set shift_load_half [lindex [lindex $shift_load_cell 1] 2]
set source_dummy_half [cell_half sg13_lv_pmos $source_w $source_l]
set source_dummy_x [expr {$source_half + 0.6 + $source_dummy_half}]
set cascode_p_x [expr {$source_dummy_x + $source_dummy_half + 1.0 + $cascode_p_half}]
set booster_load_x [expr {$cascode_p_x + $cascode_p_half + 1.0 + $booster_load_half}]
set shift_load_x [expr {$booster_load_x + $booster_load_half + 1.0 + $shift_load_half}]
place XML12 sg13_lv_pmos 0 $r4_bottom $source_l $source_nf [list w $source_w conn_gates 1]
# dummies beside the interdigitated sources and at the row ends
dummy_pair XDL sg13_lv_pmos $source_dummy_x $r4_bottom $source_l $source_w ch3 ch4 VDDA
place XMC1 sg13_lv_pmos [expr {-$cascode_p_x}] $r4_bottom $cascode_p_l $cascode_p_nf [list w $cascode_p_w conn_gates 1]
place XMC2 sg13_lv_pmos $cascode_p_x $r4_bottom $cascode_p_l $cascode_p_nf [list w $cascode_p_w conn_gates 1]
place XMBL1 sg13_lv_pmos [expr {-$booster_load_x}] $r4_bottom $booster_load_l 1 [list w $booster_load_w]
place XMBL2 sg13_lv_pmos $booster_load_x $r4_bottom $booster_load_l 1 [list w $booster_load_w]
place XMFL1 sg13_lv_pmos [expr {-$shift_load_x}] $r4_bottom $shift_load_l 1 [list w $shift_load_w]
place XMFL2 sg13_lv_pmos $shift_load_x $r4_bottom $shift_load_l 1 [list w $shift_load_w]
dummy_pair XDR4 sg13_lv_pmos [expr {$shift_load_x + $shift_load_half + 0.6 + $source_dummy_half}] $r4_bottom $source_l $source_w ch3 ch4 VDDA
set r4_half [row_half {XDR4a XDR4b}]
set r4_tie [expr {$r4_bottom - $tie_gap}]
set y [expr {$r4_tie - 0.5 - $tie_gap}]
set y [channel ch4 $y {LFN GN ON PN VDDA PP OP GP LFP} {GN LFN PD LFP GP} VSSA]

# R5 NMOS cascodes (ABBAABBA), boosters and clamps
set y [expr {$y - $row_gap - 1.2}]
set cascode_n_cell [device_cell sg13_lv_nmos [list w $cascode_n_w l $cascode_n_l nf 2 conn_gates 1]]
set booster_cell [device_cell sg13_lv_nmos [list w $booster_w l $booster_l nf 1]]
set clamp_cell [device_cell sg13_lv_nmos [list w $clamp_w l $clamp_l nf 1]]
set shift_cell [device_cell sg13_lv_nmos [list w $shift_w l $shift_l nf $shift_nf conn_gates 1]]
set r5_height 0
foreach c [list $cascode_n_cell $booster_cell $clamp_cell $shift_cell] {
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
# the unit pattern starts and ends on side A, so a dummy closes each end
set cascode_dummy_half [cell_half sg13_lv_nmos $cascode_n_w $cascode_n_l]
set cascode_dummy_x [expr {$cascode_n_edge + $cascode_dummy_half}]
dummy_pair XDK sg13_lv_nmos $cascode_dummy_x $r5_bottom $cascode_n_l $cascode_n_w ch4 ch5 VSSA
set booster_half [lindex [lindex $booster_cell 1] 2]
set clamp_half [lindex [lindex $clamp_cell 1] 2]
set shift_half [lindex [lindex $shift_cell 1] 2]
set booster_x [expr {$cascode_dummy_x + $cascode_dummy_half + 1.0 + $booster_half}]
set shift_x [expr {$booster_x + $booster_half + 1.0 + $shift_half}]
set clamp_x [expr {$shift_x + $shift_half + 1.0 + $clamp_half}]
place XMB1 sg13_lv_nmos [expr {-$booster_x}] $r5_bottom $booster_l 1 [list w $booster_w]
place XMB2 sg13_lv_nmos $booster_x $r5_bottom $booster_l 1 [list w $booster_w]
place XMD1 sg13_lv_nmos [expr {-$shift_x}] $r5_bottom $shift_l $shift_nf [list w $shift_w conn_gates 1]
place XMD2 sg13_lv_nmos $shift_x $r5_bottom $shift_l $shift_nf [list w $shift_w conn_gates 1]
place XMZ1 sg13_lv_nmos [expr {-$clamp_x}] $r5_bottom $clamp_l 1 [list w $clamp_w]
place XMZ2 sg13_lv_nmos $clamp_x $r5_bottom $clamp_l 1 [list w $clamp_w]
set r5_half [row_half {XMZ1 XMZ2}]
set r5_tie [expr {$r5_bottom - $tie_gap}]
set y [expr {$r5_tie - 0.5 - $tie_gap}]
set y [channel ch5 $y {LFN GN ON FN VSSA FP OP GP LFP} {VBN CMG} VSSA]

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
set sink_dummy_x [expr {2 * $sink_pitch + 0.3 + [cell_half sg13_lv_nmos $sink_w $sink_l]}]
dummy_pair XDS6 sg13_lv_nmos $sink_dummy_x $r6_bottom $sink_l $sink_w ch5 ch6 VSSA
set sink_half [row_half {XDS6a XDS6b}]
set r6_tie [expr {$r6_bottom - $tie_gap}]
set y [expr {$r6_tie - 0.5 - $tie_gap}]
set y [channel ch6 $y {FN VSSA FP} {VBN CMG} VSSA]

set y [expr {$y - $row_gap}]
set r7_top $y
set r7_bottom [expr {$y - $sink_height}]
set k 0
foreach name {XMS5 XMS3 XMS4 XMS8} {
    place $name sg13_lv_nmos [expr {($k - 1.5) * $sink_pitch}] $r7_bottom $sink_l $sink_nf [list w $sink_w conn_gates 1]
    incr k
}
dummy_pair XDS7 sg13_lv_nmos $sink_dummy_x $r7_bottom $sink_l $sink_w ch6 ch7 VSSA
set r7_tie [expr {$r7_bottom - $tie_gap}]
set y [expr {$r7_tie - 0.5 - $tie_gap}]
set y [channel ch7 $y {FN VSSA FP} {SA RA SB SBB RB RBB TIE} VSSA]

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
set output_switches {XSB1 XSB3}
set output_switches_p {XSB2 XSB4}
proc switch_width {name} {
    global wide_switches output_switches output_switches_p switch_wide_w switch_w switch_b_w switch_b_p_w switch_p_w
    if {$name in $wide_switches} { return $switch_wide_w }
    if {$name in $output_switches} { return $switch_b_w }
    if {$name in $output_switches_p} { return $switch_b_p_w }
    if {$name in {XRB2 XRB4}} { return $switch_p_w }
    return $switch_w
}
set switch_p_cell [device_cell sg13_lv_pmos [list w $switch_p_w l $switch_l nf 1]]
set switch_b_p_cell [device_cell sg13_lv_pmos [list w $switch_b_p_w l $switch_l nf 1]]
set switch_wide_cell [device_cell sg13_lv_nmos [list w $switch_wide_w l $switch_l nf 1]]
set switch_cell [device_cell sg13_lv_nmos [list w $switch_w l $switch_l nf 1]]
set switch_b_cell [device_cell sg13_lv_nmos [list w $switch_b_w l $switch_l nf 1]]
set r8_height 0
foreach c [list $switch_p_cell $switch_b_p_cell $switch_wide_cell $switch_cell $switch_b_cell] {
    set r8_height [expr {max($r8_height, [lindex [lindex $c 1] 3] - [lindex [lindex $c 1] 1])}]
}
set switch_pitch 2.0
set y [expr {$y - $row_gap - 1.2}]
set r8_top $y
set r8_bottom [expr {$y - $r8_height}]
set k 0
foreach {name g left right} $switches_p {
    place $name sg13_lv_pmos [expr {($k - 1.5) * $switch_pitch}] $r8_bottom $switch_l 1 [list w [switch_width $name]]
    incr k
}
set switch_n_start 9.0
set k 0
foreach {name g left right} $switches_left {
    place $name sg13_lv_nmos [expr {-$switch_n_start - $k * $switch_pitch}] $r8_bottom $switch_l 1 [list w [switch_width $name]]
    incr k
}
set k 0
foreach {name g left right} $switches_right {
    place $name sg13_lv_nmos [expr {$switch_n_start + $k * $switch_pitch}] $r8_bottom $switch_l 1 [list w [switch_width $name]]
    incr k
}
set switch_n_count [expr {max([llength $switches_left], [llength $switches_right]) / 4}]
dummy_pair XDN8 sg13_lv_nmos [expr {$switch_n_start + $switch_n_count * $switch_pitch}] $r8_bottom $switch_l $switch_w ch7 ch8 VSSA
set r8_half [row_half {XDN8a XDN8b}]
set r8_tie [expr {$r8_bottom - $tie_gap}]
set y [expr {$r8_tie - 0.5 - $tie_gap}]
# VSSAP and VSSAN are VSSA tracks that keep the outputs off the references
set y [channel ch8 $y {VDDA VSSA CBP BOP CAP AOP OP VSSAP VCMB CMC VOCM VICM VSSAN ON AON CAN BON CBN} {} VSSA]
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
# end columns, which serve one finger each, both go to PN and the centroids
# meet. The dummies beside the device give both end fingers the same
# surroundings as the inner ones.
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
wire_device XMFL1 ch3 ch4 {LFN VDDA} {VBP}
wire_device XMFL2 ch3 ch4 {VDDA LFP} {VBP}

# R5
foreach unit $cascode_n_units_placed {
    lassign $unit name side
    if {$side eq "A"} { set nets {ON FN ON}; set g GN } else { set nets {OP FP OP}; set g GP }
    wire_device $name ch4 ch5 $nets {}
    gate $name 0 ch4 $g
}
wire_device XMB1 ch4 ch5 {GN VSSA} {LFN}
wire_device XMB2 ch4 ch5 {VSSA GP} {LFP}
wire_device XMD1 ch4 ch5 {FN LFN FN} {LFN}
wire_device XMD2 ch4 ch5 {FP LFP FP} {LFP}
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

# Well and substrate ties, and wells, with equal margins on both sides
set tie_margin 1.6
tie_row n [expr {$r1_half + $tie_margin}] $r1_tie ch1 VDDA
set pair_tie_half [expr {$pair_half + $tie_margin}]
tie_row n $pair_tie_half $r2_tie ch2 TS
tie_row n $pair_tie_half $r3_tie ch3 TS
tie_row n [expr {$r4_half + $tie_margin}] $r4_tie ch4 VDDA
tie_row p [expr {$r5_half + $tie_margin}] $r5_tie ch5 VSSA
tie_row p [expr {$sink_half + $tie_margin}] $r6_tie ch6 VSSA
tie_row p [expr {$sink_half + $tie_margin}] $r7_tie ch7 VSSA
set switch_outer [expr {$r8_half + $tie_margin}]
set switch_inner [expr {$switch_n_start - 1.0}]
tie p [expr {-$switch_outer}] [expr {-$switch_inner}] $r8_tie ch8 VSSA [list [expr {0.4 - $switch_outer}]]
tie p $switch_inner $switch_outer $r8_tie ch8 VSSA [list [expr {$switch_outer - 0.4}]]
set switch_p_edge [expr {1.5 * $switch_pitch + 0.8}]
# joined between the first two PMOS switches on each side, clear of their branches
tie n [expr {-$switch_p_edge}] $switch_p_edge $r8_tie ch8 VDDA [list [expr {-$switch_pitch}] $switch_pitch]

proc well {half y1 y2} { rect nwell [expr {-$half}] $y1 $half $y2 }
set well_margin 0.6
well [expr {$r1_half + $tie_margin + $well_margin}] [expr {$r1_top + 0.4}] [expr {$r1_tie - 0.9}]
well [expr {$pair_tie_half + $well_margin}] [expr {$r2_top + 0.4}] [expr {$r3_tie - 0.9}]
well [expr {$r4_half + $tie_margin + $well_margin}] [expr {$r4_top + 0.4}] [expr {$r4_tie - 0.9}]
well [expr {$switch_p_edge + $well_margin}] [expr {$r8_top + 0.4}] [expr {$r8_tie - 0.9}]

# Dummies
foreach entry $dummies {
    lassign $entry name ch_above ch_below net
    wire_device $name $ch_above $ch_below [list $net $net] [list $net]
}

# Lanes. N-side nets on the left, P-side nets on the right, mirrored, and
# the supplies on both sides.
set core_half 0
foreach half [list $r1_half $pair_tie_half $r4_half $r5_half $sink_half $r8_half] {
    set core_half [expr {max($core_half, $half + $tie_margin + $well_margin)}]
}
set core_half [expr {max($core_half, 2 * $cap_pitch)}]
set lane_edge [expr {$core_half + 1.5}]
set lane_pitch 0.8
proc lane_x {side index} {
    global lane_edge lane_pitch
    set x [expr {$lane_edge + $index * $lane_pitch}]
    return [expr {$side eq "left" ? -$x : $x}]
}
set top_edge [expr {$track_y(ch0:t:VDDA) + 2.0}]

lane FN [lane_x left 0] {ch2:u:FN ch3:u:FN ch5:u:FN ch6:u:FN ch7:u:FN}
lane FP [lane_x right 0] {ch2:u:FP ch3:u:FP ch5:u:FP ch6:u:FP ch7:u:FP}
lane GN [lane_x left 1] {ch4:u:GN ch4:l:GN ch5:u:GN}
lane GP [lane_x right 1] {ch4:u:GP ch4:l:GP ch5:u:GP}
lane VBN [lane_x left 15] {ch5:l:VBN ch6:l:VBN} [list $top_edge]
lane VBP [lane_x left 4] {ch0:l:VBP ch3:l:VBP} [list $top_edge]
lane VBPC [lane_x right 4] {ch3:l:VBPC} [list $top_edge]
set vdda_tracks {ch0:t:VDDA ch0:l:VDDA ch0:b:VDDA ch1:t:VDDA ch1:u:VDDA ch1:l:VDDA ch1:b:VDDA
    ch2:t:VDDA ch2:l:VDDA ch2:b:VDDA ch3:t:VDDA ch3:l:VDDA ch3:b:VDDA ch4:u:VDDA ch8:u:VDDA}
set vssa_tracks {ch4:t:VSSA ch4:l:VSSA ch4:b:VSSA ch5:t:VSSA ch5:u:VSSA ch5:l:VSSA ch5:b:VSSA
    ch6:t:VSSA ch6:u:VSSA ch6:l:VSSA ch6:b:VSSA ch7:t:VSSA ch7:u:VSSA ch7:l:VSSA ch7:b:VSSA
    ch8:t:VSSA ch8:u:VSSA ch8:u:VSSAP ch8:u:VSSAN ch8:l:VSSA ch8:b:VSSA}
foreach side {left right} {
    lane VDDA [lane_x $side 5] $vdda_tracks [list $top_edge]
}

# level-shift nodes: a short lane beside each diode joins its three tracks
lane LFN [expr {-$shift_x}] {ch4:u:LFN ch4:l:LFN ch5:u:LFN}
lane LFP $shift_x {ch4:u:LFP ch4:l:LFP ch5:u:LFP}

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
set bottom_edge [expr {$load_y - $load_half - 2.0}]
lane ON [lane_x left 2] {ch4:u:ON ch5:u:ON ch8:u:ON} [list $out_y $bottom_edge]
lane OP [lane_x right 2] {ch4:u:OP ch5:u:OP ch8:u:OP} [list $out_y $bottom_edge]

# VSSA lanes down both sides; they reach the load capacitor plates through Metal5
set vssa_strap_y [expr {$load_y - 6.0}]
foreach {side sign} {left -1 right 1} {
    set lx [lane_x $side 6]
    rect m5 [expr {$sign * $load_x}] [expr {$vssa_strap_y - 1.0}] [expr {$lx + $sign * 0.5}] [expr {$vssa_strap_y + 1.0}]
    via via4 $lx $vssa_strap_y
    lane VSSA $lx $vssa_tracks [list $bottom_edge]
}

# Ports at the bottom edge: the clocks and PD down the left side, the CMFB
# nets and references down the right, each on its own lane from its track
set bottom_ports {
    SA left 7 ch7:l:SA  RA left 8 ch7:l:RA  SB left 9 ch7:l:SB  SBB left 10 ch7:l:SBB
    RB left 11 ch7:l:RB  RBB left 12 ch7:l:RBB  TIE left 13 ch7:l:TIE  PD left 14 ch4:l:PD
    CMC right 7 ch8:u:CMC  VCMB right 8 ch8:u:VCMB  VICM right 9 ch8:u:VICM  VOCM right 10 ch8:u:VOCM
}
foreach {net side index key} $bottom_ports {
    lane $net [lane_x $side $index] [list $key] [list $bottom_edge]
}
# CMG and VBN keep clear of the output lanes
lane CMG [lane_x right 11] {ch5:l:CMG ch6:l:CMG} [list $bottom_edge]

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

# Fill blockage over the rows and capacitors, so that the chip's fill
# lands on neither side of a matched pair. Magic's fillblock (GDS 160/0) is
# what the kit's fill generator keeps every fill layer away from. The kit's
# NoFill layers (x/23) come only from Magic's obstruction types, which Magic
# reads back as metal and so break the extraction.
rect fillblock [expr {-$core_half}] $bottom_edge $core_half $top_edge

# Pins, in the order of the subcircuit, each at the end of its lane on the
# cell edge: inputs, biases and VDDA at the top, the rest at the bottom
set port_side {
    VDDA {left 5 top} VSSA {right 6 bottom} OP {right 2 bottom} ON {left 2 bottom}
    CMC {right 7 bottom} CMG {right 11 bottom} VBP {left 4 top} VBPC {right 4 top}
    VBN {left 15 top} VCMB {right 8 bottom} VICM {right 9 bottom} VOCM {right 10 bottom}
    SA {left 7 bottom} RA {left 8 bottom} SB {left 9 bottom} SBB {left 10 bottom}
    RB {left 11 bottom} RBB {left 12 bottom} TIE {left 13 bottom} PD {left 14 bottom}
}
proc edge_pin {net} {
    global port_side top_edge bottom_edge
    lassign [dict get $port_side $net] side index edge
    set y [expr {$edge eq "top" ? $top_edge - 0.15 : $bottom_edge + 0.15}]
    pin $net m4 [lane_x $side $index] $y
}
edge_pin VDDA
edge_pin VSSA
pin XP m4 [expr {-$pair_lane}] [expr {$top_edge - 0.15}]
pin XN m4 $pair_lane [expr {$top_edge - 0.15}]
foreach net {OP ON CMC CMG VBP VBPC VBN} { edge_pin $net }
# VBNC has no device in the schematic, so its pin is a lone piece of metal
set vbnc_x [lane_x left 7]
rect m4 [expr {$vbnc_x - 0.15}] [expr {$top_edge - 1.0}] [expr {$vbnc_x + 0.15}] $top_edge
pin VBNC m4 $vbnc_x [expr {$top_edge - 0.15}]
foreach net {VCMB VICM VOCM SA RA SB SBB RB RBB TIE PD} { edge_pin $net }

select top cell
gds write $out/ota.gds
puts "wrote $out/ota.gds"
quit -noprompt
