# Switch network layout (cells/swnet.spice), drawn with the kit's generators; writes build/layout/swnet.gds

# Switch sizes in um, per finger
set switch_l 0.13
# name type finger-w fingers gate columns, left (P) side; the N side is the mirror
set top_switches {
    XPRE_P pmos 0.5 1 P1DB {ELS VPRE}
    XSH_P  nmos 0.5 1 P2   {ELS XP}
    XAZ_P  nmos 1   2 P1   {ON XP ON}
}
set bottom_switches {
    XFON_P nmos 0.5 2 P2   {FP ON FP}
    XFRN_P nmos 0.3 1 P1D  {FP VOCM}
    XBL_P  nmos 0.3 1 P2   {BP VSSA}
    XBHN_P nmos 0.3 1 P1D  {BP VBH}
    XBHP_P pmos 1   1 P1DB {BP VBH}
    XFRP_P pmos 1   1 P1DB {FP VOCM}
    XFOP_P pmos 1   2 P2B  {FP ON FP}
}
set mirror {XP XN ON OP ELS ELR BP BN FP FN}

# Capacitor array: one pitch for all four groups, set by the largest unit. Cf's units
# are trimmed to 2.39 um for the channel's nominal gain (cells/swnet.spice), and sit
# centred in the same cells as C_b's 2.47 um units and the dummies.
# group top bottom units w l
set groups {
    BP XP BP 25 2.47 2.47
    FP XP FP 6  2.39 2.39
    BN XN BN 25 2.47 2.47
    FN XN FN 6  2.39 2.39
}
# Core rows from the top, each under one summing node; B baseline, F feedback,
# D dummy. Each F group sums to the centre, and so would each B group but for
# the dummy its row needs at the exit end.
set core_rows {
    XN BBFBBBBB
    XP BBFBBBBB
    XP BBBFFBBB
    XN BBBFFBBB
    XN BBBFFBBB
    XP BBBFFBBB
    XP DBBBBFBB
    XN DBBBBFBB
}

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

load swnet
select top cell
units microns

# Device cells, cached by parameters. Gate contacts sit at the bottom only, so
# the phase lines stay on the side away from the summing nodes.
array set made {}
proc device_cell {type params} {
    global made
    if {$type ne "cap_cmim"} {
        dict set params topc 0
        dict set params botc 1
        dict set params gate_to_polycont 0.45
    }
    set key "$type [lsort -stride 2 $params]"
    if {![info exists made($key)]} {
        set name [magic::gencell_makecell sg13g2::$type {*}$params]
        load $name
        select top cell
        set made($key) [list $name [box values]]
        load swnet
    }
    return $made($key)
}

# Fingers of one switch share a single gate contact bar
proc device_params {w nf} {
    global switch_l
    return [list w $w l $switch_l nf $nf conn_gates [expr {$nf > 1}]]
}

array set dev {}
proc place {name type x y w nf} {
    global dev switch_l
    lassign [device_cell sg13_lv_$type [device_params $w $nf]] cell bbox
    lassign $bbox llx lly urx ury
    set oy [expr {$y - $lly}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $oy]
    identify $name
    set dev($name) [list $x $oy $nf $lly $ury $w]
}

proc column_x {name k} {
    global dev switch_l
    lassign $dev($name) x oy nf
    return [expr {$x + ($k - $nf / 2.0) * ($switch_l + 0.38)}]
}

proc gate_x {name k} {
    global dev switch_l
    lassign $dev($name) x oy nf
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * ($switch_l + 0.38)}]
}

proc device_top {name} { global dev; lassign $dev($name) x oy nf lly ury; return [expr {$oy + $ury}] }
proc device_bottom {name} { global dev; lassign $dev($name) x oy nf lly ury; return [expr {$oy + $lly}] }

# Channels of horizontal Metal3 tracks. A channel entry is a list of nets that
# share one track height; the P-side net and its N-side mirror never overlap in x.
array set track_y {}
array set track_x {}
proc channel {ch ytop entries} {
    global track_y track_pitch
    set y [expr {$ytop - $track_pitch / 2.0}]
    foreach nets $entries {
        foreach net $nets { set track_y($ch:$net) $y }
        set y [expr {$y - $track_pitch}]
    }
    return [expr {$y + $track_pitch / 2.0}]
}

proc reach {key x} {
    global track_x
    lappend track_x($key) $x
}

# Source or drain column up to its track
proc sd {name k ch net} {
    global dev track_y track_width
    lassign $dev($name) x oy
    set cx [column_x $name $k]
    set ty $track_y($ch:$net)
    set sy [expr {$oy + 0.21}]
    rect m2 [expr {$cx - 0.1}] $sy [expr {$cx + 0.1}] [expr {$ty + $track_width / 2.0}]
    # Metal1 for the minimum area of a 0.3 um contact
    if {[lindex $dev($name) 5] < 0.5} { rect m1 [expr {$cx - 0.13}] [expr {$sy - 0.1}] [expr {$cx + 0.13}] [expr {$sy + 0.3}] }
    via via2 $cx $ty
    reach $ch:$net $cx
}

# Gate pad down to its track
proc gate {name k ch net} {
    global track_y track_width
    set gx [gate_x $name $k]
    set ty $track_y($ch:$net)
    set gy [expr {[device_bottom $name] + 0.15}]
    rect m2 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] [expr {$ty - $track_width / 2.0}]
    via via2 $gx $ty
    reach $ch:$net $gx
}

proc wire_device {name ch_sd ch_gate columns g} {
    global dev
    set k 0
    foreach net $columns { sd $name $k $ch_sd $net; incr k }
    lassign $dev($name) x oy nf
    gate $name 0 $ch_gate $g
}

# Substrate or well tie strip, joined down to its supply track at x_join
proc tie {kind x1 x2 ytop ch net x_join} {
    global track_y track_width
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    set yc [expr {$ytop - 0.25}]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    rect m1 [expr {$x1 + 0.15}] [expr {$yc - 0.13}] [expr {$x2 - 0.15}] [expr {$yc + 0.13}]
    set ty $track_y($ch:$net)
    via via1 $x_join $yc
    rect m2 [expr {$x_join - 0.1}] [expr {$yc + 0.15}] [expr {$x_join + 0.1}] [expr {$ty - $track_width / 2.0}]
    via via2 $x_join $ty
    reach $ch:$net $x_join
}

# Vertical Metal4 lane joining tracks of one net; extra y values stretch it
proc lane {x keys {extra {}}} {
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

# Stack from TopMetal2 down to a Metal3 track, as the OTA's capacitor top plates
proc top_stack {x y} {
    via via6 $x $y 1.9
    rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    via via5 $x $y 0.62
    rect m5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    via via4 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via3 $x $y
}

set pin_index 0
proc pin {net layer x y} {
    global pin_index
    incr pin_index
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make $pin_index
}

proc mirror_net {net} {
    global mirror
    set k [lsearch -exact $mirror $net]
    if {$k < 0} { return $net }
    return [lindex $mirror [expr {$k ^ 1}]]
}
proc mirror_name {name} { return [string map {_P _N} $name] }

# Array geometry
set unit_w 0; set unit_l 0
foreach {group top bottom count w l} $groups {
    set unit_w [expr {max($unit_w, $w)}]
    set unit_l [expr {max($unit_l, $l)}]
    set unit_size($group) [list $w $l]
    set unit_count($group) $count
}
set dummy_size [list $unit_w $unit_l]
# pitches on a 20 nm grid, so that every unit centre falls on the 5 nm grid
set pitch_x [expr {ceil(($unit_w + 1.8) / 0.02) * 0.02}]
set pitch_y [expr {ceil(($unit_l + 1.8) / 0.02) * 0.02}]
set columns [expr {[string length [lindex $core_rows 1]] + 2}]
set rows [expr {[llength $core_rows] / 2 + 2}]
proc cap_x {c} { global pitch_x columns; return [expr {($c - ($columns - 1) / 2.0) * $pitch_x}] }

# Floorplan, top to bottom: summing-node channel, top switch row (S_pre, S_sh,
# S_az), its phase channel, the array, the bottom-plate channel, the bottom
# switch row, the phase channel and the bottom edge.

set row_gap 0.8
set tie_gap 0.6
set top_edge 0

set y [channel ct $top_edge {{ON OP} {ELS ELR} {VPRE} {XP XN}}]

# Top row
set y [expr {$y - $row_gap}]
set row_height 0
foreach {name type w nf g columns_nets} $top_switches {
    lassign [lindex [device_cell sg13_lv_$type [device_params $w $nf]] 1] llx lly urx ury
    set row_height [expr {max($row_height, $ury - $lly)}]
}
set top_row_top $y
set top_row_bottom [expr {$y - $row_height}]
set top_tie [expr {$top_row_bottom - $tie_gap}]
set y [expr {$top_tie - 0.5 - $tie_gap}]
set y [channel cg $y {VDDA VSSA P1DB P2 P1}]

set array_top [expr {$y - 3.0}]
proc cap_y {r} { global pitch_y array_top; return [expr {$array_top - ($r + 0.5) * $pitch_y}] }
set array_bottom [expr {$array_top - $rows * $pitch_y}]

set y [expr {$array_bottom - 3.0}]
set y [channel cs $y {{BP BN} {FP FN} {ON OP} VSSA VOCM VBH}]

# Bottom row
set y [expr {$y - $row_gap}]
set row_height 0
foreach {name type w nf g columns_nets} $bottom_switches {
    lassign [lindex [device_cell sg13_lv_$type [device_params $w $nf]] 1] llx lly urx ury
    set row_height [expr {max($row_height, $ury - $lly)}]
}
set bottom_row_top $y
set bottom_row_bottom [expr {$y - $row_height}]
set bottom_tie [expr {$bottom_row_bottom - $tie_gap}]
set y [expr {$bottom_tie - 0.5 - $tie_gap}]
set y [channel cp $y {VDDA VSSA P1D P1DB P2 P2B P1}]
set bottom_edge [expr {$y - 1.0}]

# Switch placement, from the inner end of each group outward. The top row sits
# outside the array's left and right edges, clear of the summing-node stacks.
set spine_x [cap_x 0]
set switch_pitch 2.2
set well_gap 4.5

# x of each device on the P side, from a list ordered left to right
proc outward {switches x_inner} {
    global switch_pitch well_gap
    set placed {}
    set x $x_inner
    set last ""
    foreach {columns g nf w type name} [lreverse $switches] {
        if {$last ne "" && $type ne $last} { set x [expr {$x - $well_gap + $switch_pitch}] }
        lappend placed $name $type $w $nf $g $columns $x
        set x [expr {$x - $switch_pitch}]
        set last $type
    }
    return $placed
}

proc place_row {placed y ch_sd ch_gate} {
    foreach {name type w nf g columns x} $placed {
        place $name $type $x $y $w $nf
        wire_device $name $ch_sd $ch_gate $columns $g
        set nets {}
        foreach net [lreverse $columns] { lappend nets [mirror_net $net] }
        place [mirror_name $name] $type [expr {-$x}] $y $w $nf
        wire_device [mirror_name $name] $ch_sd $ch_gate $nets $g
    }
}

set top_placed [outward $top_switches [expr {$spine_x - 3.5}]]
set bottom_placed [outward $bottom_switches -2.0]
place_row $top_placed $top_row_bottom ct cg
place_row $bottom_placed $bottom_row_bottom cs cp

# Ties and wells, each side mirrored
proc group_x {placed type} {
    set xs {}
    foreach {name t w nf g columns x} $placed { if {$t eq $type} { lappend xs $x } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc well {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }

lassign [group_x $top_placed nmos] n1 n2
lassign [group_x $top_placed pmos] p1 p2
foreach s {1 -1} {
    set xa [expr {$s * ($n1 - 1.0)}]; set xb [expr {$s * ($n2 + 1.6)}]
    tie p $xa $xb $top_tie cg VSSA [expr {$s * ($n2 + 1.2)}]
    set xa [expr {$s * ($p1 - 1.6)}]; set xb [expr {$s * ($p2 + 1.0)}]
    tie n $xa $xb $top_tie cg VDDA [expr {$s * ($p1 - 1.2)}]
    well [expr {$s * ($p1 - 2.2)}] [expr {$top_row_top + 0.4}] [expr {$s * ($p2 + 1.6)}] [expr {$top_tie - 0.9}]
}

lassign [group_x $bottom_placed nmos] n1 n2
lassign [group_x $bottom_placed pmos] p1 p2
foreach s {1 -1} {
    set xa [expr {$s * ($n1 - 1.6)}]; set xb [expr {$s * ($n2 + 1.0)}]
    tie p $xa $xb $bottom_tie cp VSSA [expr {$s * ($n1 - 1.2)}]
}
tie n [expr {$p1 - 1.0}] [expr {-$p1 + 1.0}] $bottom_tie cp VDDA 0
well [expr {$p1 - 1.6}] [expr {$bottom_row_top + 0.4}] [expr {-$p1 + 1.6}] [expr {$bottom_tie - 0.9}]

# Capacitor array
proc place_cap {name x y size} {
    lassign [device_cell cap_cmim [list w [lindex $size 0] l [lindex $size 1]]] cell bbox
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
}

array set kind {}
array set placed_count {}
set dummy_count 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [cap_x $c]; set y [cap_y $r]
        if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
            set role D
        } else {
            set net [lindex $core_rows [expr {2 * ($r - 1)}]]
            set role [string index [lindex $core_rows [expr {2 * ($r - 1) + 1}]] [expr {$c - 1}]]
        }
        if {$role eq "D"} {
            incr dummy_count
            place_cap XCD$dummy_count $x $y $dummy_size
            set kind($r,$c) D
            continue
        }
        set group $role[string index $net 1]
        incr placed_count($group)
        set prefix [expr {$role eq "B" ? "XCB" : "XCF"}]
        place_cap ${prefix}_[string index $net 1]$placed_count($group) $x $y $unit_size($group)
        set kind($r,$c) $group
    }
}
foreach {group top bottom count w l} $groups {
    if {$placed_count($group) != $count} {
        error "array holds $placed_count($group) units of $group, the schematic $count"
    }
}

# Dummies: both plates on VSSA, strapped to their dummy neighbours on Metal5 and
# TopMetal1 with a TopVia1 between the plates, as in the OTA's ring
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$kind($r,$c) ne "D"} continue
        foreach {dr dc} {0 1 1 0} {
            set r2 [expr {$r + $dr}]; set c2 [expr {$c + $dc}]
            if {![info exists kind($r2,$c2)] || $kind($r2,$c2) ne "D"} continue
            set x1 [cap_x $c]; set y1 [cap_y $r]; set x2 [cap_x $c2]; set y2 [cap_y $r2]
            if {$dr == 0} {
                rect m5 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 1.0}]
                rect m6 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y1 + 1.0}]
            } else {
                rect m5 [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
                rect m6 [expr {$x1 - 1.0}] $y1 [expr {$x1 + 1.0}] $y2
            }
            via via5 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0.62
        }
    }
}

# Side lanes of the bottom plates: Metal3 beside the array, Metal4 below it
set plate_offset [expr {round(($unit_l / 2.0 + 0.3) / 0.01) * 0.01}]
set lane_inner [expr {$spine_x - $unit_w / 2.0 - 1.8}]
set plate_join [expr {$array_bottom - 1.0}]

# Core rows: TopMetal1 strip on the top plates, Metal4 lines under the plate
# margins (B below, F above), Via4 from each plate to its line. P rows leave to
# the left and N rows to the right.
for {set r 1} {$r < $rows - 1} {incr r} {
    set net [lindex $core_rows [expr {2 * ($r - 1)}]]
    set side [string index $net 1]
    set s [expr {$side eq "P" ? -1 : 1}]
    set y [cap_y $r]
    set xs {}
    for {set c 1} {$c < $columns - 1} {incr c} {
        if {$kind($r,$c) eq "D"} continue
        lappend xs [cap_x $c]
        set x [cap_x $c]
        if {[string index $kind($r,$c) 0] eq "B"} { set ly [expr {$y - $plate_offset}] } else { set ly [expr {$y + $plate_offset}] }
        via via4 $x $ly
    }
    set near [expr {$s < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set far [expr {$s < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    rect m6 $near [expr {$y - 0.82}] $far [expr {$y + 0.82}]
    # exit pad and TopMetal2 stub to the spine over the dummy column
    rect m6 [expr {$near - 1.0}] [expr {$y - 1.0}] [expr {$near + 1.0}] [expr {$y + 1.0}]
    via via6 $near $y 1.9
    set spine [expr {$s * -$spine_x}]
    rect m7 [expr {$near - $s * 1.0}] [expr {$y - 1.0}] $spine [expr {$y + 1.0}]
    lappend spine_rows($net) $y
    # bottom-plate lines to the side lanes
    set f_lane [expr {$s * -$lane_inner}]
    set b_lane [expr {$s * -($lane_inner - 0.8)}]
    set far_end [expr {$far - $s * 0.3}]
    rect m4 $far_end [expr {$y - $plate_offset - 0.15}] [expr {$b_lane + $s * 0.15}] [expr {$y - $plate_offset + 0.15}]
    rect m4 $far_end [expr {$y + $plate_offset - 0.15}] [expr {$f_lane + $s * 0.15}] [expr {$y + $plate_offset + 0.15}]
    via via3 $b_lane [expr {$y - $plate_offset}]
    via via3 $f_lane [expr {$y + $plate_offset}]
    lappend lane_rows(B$side) [expr {$y - $plate_offset}]
    lappend lane_rows(F$side) [expr {$y + $plate_offset}]
}
foreach side {P N} {
    set s [expr {$side eq "P" ? -1 : 1}]
    foreach {group x} [list F$side [expr {$s * -$lane_inner}] B$side [expr {$s * -($lane_inner - 0.8)}]] {
        rect m3 [expr {$x - 0.15}] [expr {$plate_join - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$lane_rows($group)] + 0.15}]
        via via3 $x $plate_join
        lane $x [list cs:$group] [list $plate_join]
    }
}

# Left lanes (P side) and their mirrors, outermost last
set outer [expr {min([lindex [group_x $top_placed pmos] 0] - 3.0, $lane_inner - 2.0)}]
set lane_pitch 1.2
set lane_nets {ON VSSA P1 P2 P1DB VDDA}
proc lane_x {net side} {
    global outer lane_pitch lane_nets
    set x [expr {$outer - [lsearch -exact $lane_nets $net] * $lane_pitch}]
    return [expr {$side eq "P" ? $x : -$x}]
}
set left_edge [expr {[lane_x VDDA P] - 1.0}]
set right_edge [expr {-$left_edge}]

foreach side {P N} {
    set out_net [expr {$side eq "P" ? "ON" : "OP"}]
    lane [lane_x ON $side] [list cs:$out_net ct:$out_net] [list $top_edge]
    foreach net {P1 P2 P1DB} { lane [lane_x $net $side] [list cp:$net cg:$net] }
    lane [lane_x VSSA $side] {cp:VSSA cs:VSSA cg:VSSA}
    lane [lane_x VDDA $side] {cp:VDDA cg:VDDA}
    # dummy ring to VSSA on Metal5 from its bottom corner
    set s [expr {$side eq "P" ? 0 : $columns - 1}]
    set ring_y [cap_y [expr {$rows - 1}]]
    rect m5 [cap_x $s] [expr {$ring_y - 0.5}] [expr {[lane_x VSSA $side] + ($side eq "P" ? -0.3 : 0.3)}] [expr {$ring_y + 0.5}]
    via via4 [lane_x VSSA $side] $ring_y
    lane [lane_x VSSA $side] {} [list $ring_y]
}

# Summing-node spines on TopMetal2 over the dummy columns, down to the XP and XN tracks
foreach net {XP XN} {
    set x [expr {$net eq "XP" ? $spine_x : -$spine_x}]
    set ty $track_y(ct:$net)
    top_stack $x $ty
    reach ct:$net $x
    rect m7 [expr {$x - 1.0}] [expr {[tcl::mathfunc::min {*}$spine_rows($net)] - 1.0}] [expr {$x + 1.0}] $top_edge
}

# Tracks that the pins take to the left edge
foreach key {cs:VBH cs:VOCM cp:VDDA cp:VSSA} { reach $key $left_edge }

proc stub {key x y_edge} {
    global track_y
    set ty $track_y($key)
    via via3 $x $ty
    reach $key $x
    set from [expr {$y_edge > $ty ? $ty - 0.15 : $ty + 0.15}]
    rect m4 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $y_edge
}
set els_x [expr {([lindex $top_placed 13] + [lindex $top_placed 20]) / 2.0}]
foreach {key x} [list ct:ELS $els_x ct:ELR [expr {-$els_x}] ct:VPRE 0] { stub $key $x $top_edge }
set phase_x 0.4
foreach net {P1 P1D P1DB P2 P2B} {
    set phase_pin($net) $phase_x
    stub cp:$net $phase_x $bottom_edge
    set phase_x [expr {$phase_x + 0.8}]
}
draw_tracks

# Pins, in the order of the subcircuit
proc edge_pin {net key} {
    global track_y left_edge
    pin $net m3 [expr {$left_edge + 0.15}] $track_y($key)
}
# P1B and VICM have no device here, so their pins are lone pieces of metal
rect m4 [expr {$phase_x - 0.15}] $bottom_edge [expr {$phase_x + 0.15}] [expr {$bottom_edge + 1.0}]
set vicm_y [expr {$array_bottom - 0.5}]
rect m3 $left_edge [expr {$vicm_y - 0.15}] [expr {$left_edge + 1.0}] [expr {$vicm_y + 0.15}]

edge_pin VDDA cp:VDDA
edge_pin VSSA cp:VSSA
pin ELS m4 $els_x [expr {$top_edge - 0.1}]
pin ELR m4 [expr {-$els_x}] [expr {$top_edge - 0.1}]
pin XP m7 $spine_x [expr {$top_edge - 0.5}]
pin XN m7 [expr {-$spine_x}] [expr {$top_edge - 0.5}]
pin OP m4 [lane_x ON N] [expr {$top_edge - 0.1}]
pin ON m4 [lane_x ON P] [expr {$top_edge - 0.1}]
pin VPRE m4 0 [expr {$top_edge - 0.1}]
pin VICM m3 [expr {$left_edge + 0.15}] $vicm_y
edge_pin VOCM cs:VOCM
edge_pin VBH cs:VBH
pin P1 m4 $phase_pin(P1) [expr {$bottom_edge + 0.1}]
pin P1B m4 $phase_x [expr {$bottom_edge + 0.1}]
pin P1D m4 $phase_pin(P1D) [expr {$bottom_edge + 0.1}]
pin P1DB m4 $phase_pin(P1DB) [expr {$bottom_edge + 0.1}]
pin P2 m4 $phase_pin(P2) [expr {$bottom_edge + 0.1}]
pin P2B m4 $phase_pin(P2B) [expr {$bottom_edge + 0.1}]

select top cell
gds write $out/swnet.gds
puts "wrote $out/swnet.gds"
quit -noprompt
