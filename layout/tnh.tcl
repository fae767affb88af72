# Track-and-hold layout (cells/tnh.spice), drawn with the kit's generators; writes build/layout/tnh.gds

# Device sizes in um, per finger; nf counts fingers
set switch_l 0.13
set input_n_w 1.5;  set input_n_nf 2
set input_p_w 1.5;  set input_p_nf 4
set bottom_n_w 1;   set bottom_n_nf 2
set bottom_p_w 1;   set bottom_p_nf 4
set hold_n_w 0.5
set hold_p_w 1
set unit_cap 22.31 ;# four units per side
set cap_pitch 28.0 ;# gaps wide enough for a TopMetal1 strip between plates

set out build/layout
file mkdir $out

set track_pitch 0.6
set track_width 0.3
set lane_width 0.3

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

load tnh
select top cell
units microns

# Device cells
# Gate contacts go on top only, moved away from the channel, as in the OTA
# (M1.b, M2.b and V1.b at the kit's default spacing).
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
        load tnh
    }
    return $made($key)
}

proc cell_height {cell} { lassign [lindex $cell 1] llx lly urx ury; return [expr {$ury - $lly}] }

# Device with its bottom edge at y and its centre at x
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

# Channels of Metal3 tracks: u for the source and drain branches of the row
# above, l for the gate stubs of the row below. Nets written as A|B share one
# track height and must not overlap in x.
array set track_y {}
array set track_x {}
proc channel {ch ytop upper lower} {
    global track_y track_pitch
    set y [expr {$ytop - $track_pitch / 2.0}]
    foreach nets $upper {
        foreach net [split $nets |] { set track_y($ch:u:$net) $y }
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

proc sd {name k ch net} {
    global dev track_y track_width
    lassign $dev($name) x oy
    set cx [column_x $name $k]
    set ty $track_y($ch:u:$net)
    set sy [expr {$oy - 0.21}]
    rect m2 [expr {$cx - 0.1}] $sy [expr {$cx + 0.1}] [expr {$ty - $track_width / 2.0}]
    rect m1 [expr {$cx - 0.13}] [expr {$sy - 0.3}] [expr {$cx + 0.13}] [expr {$sy + 0.1}]
    via via2 $cx $ty
    reach $ch:u:$net $cx
}

proc gate {name k ch net} {
    global track_y track_width
    set gx [gate_x $name $k]
    set ty $track_y($ch:l:$net)
    set gy [expr {[device_top $name] - 0.15}]
    rect m2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$ty + $track_width / 2.0}]
    via via2 $gx $ty
    reach $ch:l:$net $gx
}

proc wire_device {name ch_above ch_below columns gate_net} {
    global dev
    set k 0
    foreach net $columns { sd $name $k $ch_below $net; incr k }
    gate $name [expr {[lindex $dev($name) 3] / 2}] $ch_above $gate_net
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

set pin_index 0
proc pin {net layer x y} {
    global pin_index
    incr pin_index
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make $pin_index
}

# Floorplan, top to bottom: the drive pins, PMOS switches, NMOS switches,
# then the hold capacitor array with the outputs leaving at the bottom edge.
# P side on the left, N side on the right, mirrored; the hold short in the middle.

set input_x 32.0
set bottom_x 24.0
set row_gap 0.8
set tie_gap 0.6

set y 0
set y [channel ch0 $y {} {TIB TBB THB}]

# R1 PMOS switches
set input_p_params [list w $input_p_w conn_gates 1]
set bottom_p_params [list w $bottom_p_w conn_gates 1]
set hold_p_params [list w $hold_p_w]
set r1_height 0
foreach {type nf params} [list sg13_lv_pmos $input_p_nf $input_p_params sg13_lv_pmos $bottom_p_nf $bottom_p_params sg13_lv_pmos 1 $hold_p_params] {
    set r1_height [expr {max($r1_height, [cell_height [device_cell $type [concat [list l $switch_l nf $nf] $params]]])}]
}
set y [expr {$y - $row_gap}]
set r1_top $y
set r1_bottom [expr {$y - $r1_height}]
place XTIP_P sg13_lv_pmos [expr {-$input_x}] $r1_bottom $switch_l $input_p_nf $input_p_params
place XTBP_P sg13_lv_pmos [expr {-$bottom_x}] $r1_bottom $switch_l $bottom_p_nf $bottom_p_params
place XTHP sg13_lv_pmos 0 $r1_bottom $switch_l 1 $hold_p_params
place XTBP_N sg13_lv_pmos $bottom_x $r1_bottom $switch_l $bottom_p_nf $bottom_p_params
place XTIP_N sg13_lv_pmos $input_x $r1_bottom $switch_l $input_p_nf $input_p_params
set r1_tie [expr {$r1_bottom - $tie_gap}]
set y [expr {$r1_tie - 0.5 - $tie_gap}]
# The outputs share the first track height, so that their branches, which run
# beside the VOCM branches, are short and equal.
set y [channel ch1 $y {OUTP|OUTN TOPP TOPN ON|OP VOCM VDDA} {TI TB TH}]

# R2 NMOS switches
set input_n_params [list w $input_n_w conn_gates 1]
set bottom_n_params [list w $bottom_n_w conn_gates 1]
set hold_n_params [list w $hold_n_w]
set r2_height 0
foreach {type nf params} [list sg13_lv_nmos $input_n_nf $input_n_params sg13_lv_nmos $bottom_n_nf $bottom_n_params sg13_lv_nmos 1 $hold_n_params] {
    set r2_height [expr {max($r2_height, [cell_height [device_cell $type [concat [list l $switch_l nf $nf] $params]]])}]
}
set y [expr {$y - $row_gap}]
set r2_top $y
set r2_bottom [expr {$y - $r2_height}]
place XTIN_P sg13_lv_nmos [expr {-$input_x}] $r2_bottom $switch_l $input_n_nf $input_n_params
place XTBN_P sg13_lv_nmos [expr {-$bottom_x}] $r2_bottom $switch_l $bottom_n_nf $bottom_n_params
place XTHN sg13_lv_nmos 0 $r2_bottom $switch_l 1 $hold_n_params
place XTBN_N sg13_lv_nmos $bottom_x $r2_bottom $switch_l $bottom_n_nf $bottom_n_params
place XTIN_N sg13_lv_nmos $input_x $r2_bottom $switch_l $input_n_nf $input_n_params
set r2_tie [expr {$r2_bottom - $tie_gap}]
set y [expr {$r2_tie - 0.5 - $tie_gap}]
set y [channel ch2 $y {OUTP|OUTN TOPP TOPN ON|OP VOCM VSSA} {}]
set ch2_bottom $y

# Switch wiring. The outputs take the middle columns of the bottom-plate
# switches, so that OUTP and OUTN carry the fewest junctions.
foreach {side in top bottom} {P ON TOPP OUTP N OP TOPN OUTN} {
    wire_device XTIP_$side ch0 ch1 [list $in $top $in $top $in] TIB
    wire_device XTBP_$side ch0 ch1 [list VOCM $bottom VOCM $bottom VOCM] TBB
    wire_device XTIN_$side ch1 ch2 [list $in $top $in] TI
    wire_device XTBN_$side ch1 ch2 [list VOCM $bottom VOCM] TB
}
wire_device XTHP ch0 ch1 {TOPP TOPN} THB
wire_device XTHN ch1 ch2 {TOPP TOPN} TH

# Ties and the n-well
set row_edge [expr {$input_x + 2.5}]
set tie_join -14.0
tie n [expr {-$row_edge}] $row_edge $r1_tie ch1 VDDA $tie_join
tie p [expr {-$row_edge}] $row_edge $r2_tie ch2 VSSA $tie_join
rect nwell [expr {-$row_edge - 0.6}] [expr {$r1_top + 0.4}] [expr {$row_edge + 0.6}] [expr {$r1_tie - 0.9}]

# Hold capacitor array: rows -1 and 2 and columns -1 and 4 are dummies, and
# the 2 x 4 middle holds the units as P P N N over N N P P, so each side has
# one pair on each diagonal.
set unit_cell [device_cell cap_cmim [list w $unit_cap l $unit_cap]]
set plate_half [lindex [lindex $unit_cell 1] 2] ;# Metal5 bottom plate
set top_half [expr {$unit_cap / 2.0 - 0.2}]     ;# TopMetal1 top plate
set bottom_gap [expr {$cap_pitch / 2.0 - $plate_half}]
set top_gap [expr {$cap_pitch / 2.0 - $top_half}]
set dummy_row_y [expr {$ch2_bottom - 3.0 - $plate_half}]
proc cap_x {c} { global cap_pitch; return [expr {($c - 1.5) * $cap_pitch}] }
proc cap_y {r} { global cap_pitch dummy_row_y; return [expr {$dummy_row_y - ($r + 1) * $cap_pitch}] }
proc place_cap {name c r} {
    global unit_cell
    box 0 0 0 0
    getcell [lindex $unit_cell 0] child 0 0 parent [snap [cap_x $c]] [snap [cap_y $r]]
    identify $name
}
set bottom_edge [expr {[cap_y 2] - $plate_half - 1.0}]
set centre_y [expr {([cap_y 0] + [cap_y 1]) / 2.0}]

foreach {c r name} {
    0 0 XCH_P1  1 0 XCH_P2  2 1 XCH_P3  3 1 XCH_P4
    3 0 XCH_N1  2 0 XCH_N2  1 1 XCH_N3  0 1 XCH_N4
} {
    place_cap $name $c $r
}

# Each side's pair in a row is joined across its gap: a Metal5 bridge for the
# bottom plates and a TopMetal1 bridge for the top plates. The upper pairs
# take their lanes up to the switches, the bottom plate on the inner lane and
# the top plate through a Metal5 pad and TopVia1 on the outer one. The lower
# pairs send the output down to the bottom edge on the outer lane.
set lane_offset 0.9
set bottom_bridge_dy -5.0
set top_bridge_dy 7.0
proc pair_links {gap_x row} {
    global bottom_gap top_gap bottom_bridge_dy top_bridge_dy
    set y [cap_y $row]
    set yb [expr {$y + $bottom_bridge_dy}]
    set yt [expr {$y + $top_bridge_dy}]
    rect m5 [expr {$gap_x - $bottom_gap - 0.5}] [expr {$yb - 1.0}] [expr {$gap_x + $bottom_gap + 0.5}] [expr {$yb + 1.0}]
    rect m6 [expr {$gap_x - $top_gap - 0.5}] [expr {$yt - 1.5}] [expr {$gap_x + $top_gap + 0.5}] [expr {$yt + 1.5}]
    return [list $yb $yt]
}
foreach {side gap_x} [list P [expr {-$cap_pitch}] N $cap_pitch] {
    set outer [expr {$gap_x + ($gap_x < 0 ? -1 : 1) * $lane_offset}]
    set inner [expr {$gap_x - ($gap_x < 0 ? -1 : 1) * $lane_offset}]
    set top TOP$side
    set bottom OUT$side
    # upper pair
    lassign [pair_links $gap_x 0] yb yt
    via via4 $inner $yb
    lane $bottom $inner [list ch1:u:$bottom ch2:u:$bottom] [list $yb]
    rect m5 [expr {$outer - 0.75}] [expr {$yt - 0.75}] [expr {$outer + 0.75}] [expr {$yt + 0.75}]
    via via5 $outer $yt 0.62
    via via4 $outer $yt
    lane $top $outer [list ch1:u:$top ch2:u:$top] [list $yt]
    # lower pair, across the middle
    set lower_gap [expr {-$gap_x}]
    set lower_outer [expr {-$outer}]
    lassign [pair_links $lower_gap 1] yb yt
    via via4 $lower_outer $yb
    lane $bottom $lower_outer {} [list $yb $bottom_edge]
    set exit_x($bottom) $lower_outer
}

# Diagonal links in the middle. P crosses on a Metal5 strip in the vertical
# gap and a TopMetal2 L, N on a Metal5 strip that dips to Metal4 under the P
# strip and a TopMetal1 strip, both in the horizontal gap.
set inner_edge [expr {$cap_pitch / 2.0 - $plate_half}]
rect m5 -0.4 [expr {$centre_y - 8.5}] 0.4 [expr {$centre_y + 8.5}]
rect m5 [expr {-$inner_edge - 0.5}] [expr {$centre_y + 7.5}] 0.4 [expr {$centre_y + 8.5}]
rect m5 -0.4 [expr {$centre_y - 8.5}] [expr {$inner_edge + 0.5}] [expr {$centre_y - 7.5}]
via via6 -6.0 [expr {$centre_y + 6.0}] 1.9
via via6 6.0 [expr {$centre_y - 6.0}] 1.9
rect m7 -7.0 [expr {$centre_y - 7.0}] -5.0 [expr {$centre_y + 7.0}]
rect m7 -7.0 [expr {$centre_y - 7.0}] 7.0 [expr {$centre_y - 5.0}]

set n_strip_y [expr {$centre_y - 1.2}]
rect m5 -8.5 [expr {$n_strip_y - 0.3}] -1.0 [expr {$n_strip_y + 0.3}]
rect m5 1.0 [expr {$n_strip_y - 0.3}] 8.5 [expr {$n_strip_y + 0.3}]
rect m4 -1.5 [expr {$n_strip_y - 0.2}] 1.5 [expr {$n_strip_y + 0.2}]
via via4 -1.25 $n_strip_y
via via4 1.25 $n_strip_y
rect m5 7.5 [expr {$n_strip_y - 0.3}] 8.5 [expr {$centre_y + $inner_edge + 0.5}]
rect m5 -8.5 [expr {$centre_y - $inner_edge - 0.5}] -7.5 [expr {$n_strip_y + 0.3}]
rect m6 -8.82 [expr {$centre_y - 0.34}] 8.82 [expr {$centre_y + 1.3}]
rect m6 7.18 [expr {$centre_y - 0.34}] 8.82 [expr {$centre_y + $top_gap + 0.5}]
rect m6 -8.82 [expr {$centre_y - $top_gap - 0.5}] -7.18 [expr {$centre_y + 1.3}]

# Dummy ring, both plates on VSSA: straps between neighbours, Metal5 on the
# bottom plates and TopMetal1 on the top plates, joined by TopVia1 in each gap
set ring {}
for {set c -1} {$c <= 4} {incr c} { lappend ring [list $c -1] }
foreach r {0 1} { lappend ring [list 4 $r] }
for {set c 4} {$c >= -1} {incr c -1} { lappend ring [list $c 2] }
foreach r {1 0} { lappend ring [list -1 $r] }
set k 0
foreach pos $ring {
    lassign $pos c r
    place_cap XCD$k $c $r
    incr k
}
for {set k 0} {$k < [llength $ring] - 1} {incr k} {
    lassign [lindex $ring $k] c1 r1
    lassign [lindex $ring [expr {$k + 1}]] c2 r2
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

# Lanes from the top edge
set top_edge [expr {$track_y(ch0:l:TIB) + 2.0}]
lane ON [expr {-$input_x - 4.0}] {ch1:u:ON ch2:u:ON} [list $top_edge]
lane OP [expr {$input_x + 4.0}] {ch1:u:OP ch2:u:OP} [list $top_edge]
lane VDDA -8.0 {ch1:u:VDDA} [list $top_edge]
lane TIB -6.0 {ch0:l:TIB} [list $top_edge]
lane TI -4.0 {ch1:l:TI} [list $top_edge]
lane TBB -2.0 {ch0:l:TBB} [list $top_edge]
# VSSA runs on down to the dummy strap between the two middle dummies
lane VSSA 0.0 {ch2:u:VSSA} [list $top_edge [cap_y -1]]
via via4 0.0 [cap_y -1]
lane VOCM 2.0 {ch1:u:VOCM ch2:u:VOCM} [list $top_edge]
lane TB 4.0 {ch1:l:TB} [list $top_edge]
lane THB 6.0 {ch0:l:THB} [list $top_edge]
lane TH 8.0 {ch1:l:TH} [list $top_edge]

draw_tracks

# Pins, in the order of the subcircuit; drives on the top edge, outputs on the bottom edge
pin VDDA m4 -8.0 $top_edge
pin VSSA m4 0.0 $top_edge
pin OP m4 [expr {$input_x + 4.0}] $top_edge
pin ON m4 [expr {-$input_x - 4.0}] $top_edge
pin OUTP m4 $exit_x(OUTP) $bottom_edge
pin OUTN m4 $exit_x(OUTN) $bottom_edge
pin VOCM m4 2.0 $top_edge
pin TB m4 4.0 $top_edge
pin TBB m4 -2.0 $top_edge
pin TI m4 -4.0 $top_edge
pin TIB m4 -6.0 $top_edge
pin TH m4 8.0 $top_edge
pin THB m4 6.0 $top_edge

select top cell
gds write $out/tnh.gds
puts "wrote $out/tnh.gds"
quit -noprompt
