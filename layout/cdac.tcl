# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/cdac.tcl

# PARAMETERS
set pitch 4.0          ;# unit pitch, both directions
set ring_gap 6.0       ;# ring units from the outer units, so the ring's TopMetal1 keeps off the top plate
set channel 6.8        ;# extra gap between columns 7 and 8 for the top-plate spine, wide enough to keep it off their bottom plates
set gap 12.0           ;# between the two rings, shield in the middle
set row_y 27.0         ;# centre of unit row 0
set bus_y 10.0         ;# lowest bottom-plate bus
set bus_pitch 0.7
set slice_pitch 6.3
set out build/cdac.gds

# Group map of one half, row 7 first, column 0 on the left (the P half as drawn).
# A to F are MSB groups 0 to 5, e to a fine groups 4 to 0, x the dummy on vrefn.
set map {
    ACEeBDFddeECAFDB
    ACEeBDFddeECAFDB
    ACEeBDFcceECAFDB
    ACEeBDFbxeECAFDB
    BDFACEeabFDBeECA
    BDFACEeccFDBeECA
    BDFACEeddFDBeECA
    BDFACEeddFDBeECA
}
set groups {A m0 B m1 C m2 D m3 E m4 F m5 e l4 d l3 c l2 b l1 a l0 x dummy}
set sizes {A 16 B 16 C 16 D 16 E 16 F 16 e 16 d 8 c 4 b 2 a 1 x 1}
set controls {A msb?0 B msb?1 C msb?2 D msb?3 E msb?4 F msb?5 e lsb?4 d lsb?3 c lsb?2 b lsb?1 a lsb?0}
# driver NMOS and PMOS widths, as in the schematic
set widths {A {0.5 1} B {0.5 1} C {0.5 1} D {0.5 1} E {0.5 1} F {0.5 1} e {0.5 1} d {0.3 0.6} c {0.15 0.6} b {0.15 0.6} a {0.15 0.6}}
set slice_order {A B C D E F e d c b a}

# HELPERS
source layout/lib/draw.tcl

# KIT CELLS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

load cdac_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2 l 2 doports 0}]

# drivers: NMOS with its gate contact on top, PMOS with its gate contact below
# terminals: polycont, and the Metal2 stubs left (source) and right (drain) of the gate
set devices {}
set terminals [dict create]
foreach key [dict keys $widths] {
    lassign [dict get $widths $key] wn wp
    foreach {type w topc} [list nmos $wn 1 pmos $wp 0] {
        set cell cdac_${type}_[string map {. p} $w]
        if {$cell in $devices} continue
        lappend devices $cell
        load $cell
        box values 0 0 0 0
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l 0.13 nf 1 m 1 guard 0 topc $topc botc [expr {1 - $topc}] viagate 0 doports 0]]
        foreach {part layer area} {gate polycont {-3 -3 3 3} source metal2 {-3 -3 -0.01 3} drain metal2 {0.01 -3 3 3}} {
            box values {*}[lmap v $area {string cat $v um}]
            select clear
            select area $layer
            dict set terminals $cell $part [select bbox]
        }
        select clear
    }
}

load cdac
tech unlock *

# ARRAY GEOMETRY
# column x of one half, measured from its left ring column, and its mirror for N
proc column_x {c} {
    global pitch channel ring_gap
    set x [expr {$ring_gap + $pitch * min(max($c, 0), 15)}]
    if {$c >= 8} {set x [expr {$x + $channel}]}
    if {$c < 0} {set x 0.0}
    if {$c > 15} {set x [expr {$x + $ring_gap}]}
    return $x
}
set half_width [expr {[column_x 16] + 1.6 + 1.6}]
set xp0 1.6
set xn0 [expr {$xp0 + 2 * [column_x 16] + $gap + 3.2}]
proc hx {side x} {
    global xp0 xn0
    if {$side eq "p"} {return [expr {$xp0 + $x}]}
    return [expr {$xn0 - $x}]
}
proc hrect {side layer x0 y0 x1 y1} {
    set a [hx $side $x0]
    set b [hx $side $x1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}
proc row_y {r} {
    global row_y pitch ring_gap
    set y [expr {$row_y + $pitch * min(max($r, 0), 7)}]
    if {$r < 0} {set y [expr {$y - $ring_gap}]}
    if {$r > 7} {set y [expr {$y + $ring_gap}]}
    return $y
}

proc dict_get0 {d key} {
    if {[dict exists $d $key]} {return [dict get $d $key]}
    return 0
}

# GROUP MAP AND CENTROID CHECK
set rows [lreverse $map]
if {[llength $rows] != 8} {error "group map needs 8 rows"}
set count [dict create]
set where [dict create]
set sum_x [dict create]
set sum_y [dict create]
for {set r 0} {$r < 8} {incr r} {
    set line [lindex $rows $r]
    if {[string length $line] != 16} {error "group map row $r needs 16 columns"}
    for {set c 0} {$c < 16} {incr c} {
        set g [string index $line $c]
        if {![dict exists $groups $g]} {error "unknown group $g in row $r"}
        dict incr count $g
        dict set where $g "$c $r"
        dict set sum_x $g [expr {[dict_get0 $sum_x $g] + [column_x $c]}]
        dict set sum_y $g [expr {[dict_get0 $sum_y $g] + [row_y $r]}]
    }
}
set centre_x [expr {([column_x 7] + [column_x 8]) / 2.0}]
set centre_y [expr {([row_y 3] + [row_y 4]) / 2.0}]
foreach {g n} $sizes {
    if {[dict_get0 $count $g] != $n} {
        error "group [dict get $groups $g] has [dict_get0 $count $g] units, not $n"
    }
    set cx [expr {[dict get $sum_x $g] / $n}]
    set cy [expr {[dict get $sum_y $g] / $n}]
    set off [expr {hypot($cx - $centre_x, $cy - $centre_y)}]
    if {$n >= 2 && $off > 0.001} {
        error "group [dict get $groups $g] centroid is $off um off the centre"
    }
    # the 1-unit group and the dummy are two of the four units at the centre corner
    if {$n == 1 && ([dict get $where $g] ni {"7 3" "8 3" "7 4" "8 4"})} {
        error "group [dict get $groups $g] is not next to the centre"
    }
    puts "centroid [dict get $groups $g]: $n units, [format %.3f $off] um off the centre"
}

# BOTTOM-PLATE TRACKS
# each column has one Metal4 track per group in it, under the plates
set bus_order {A B C D E F e d c b a x}
proc bus_level {g} {
    global bus_order bus_y bus_pitch
    return [expr {$bus_y + $bus_pitch * [lsearch $bus_order $g]}]
}
set tracks [dict create]
for {set c 0} {$c < 16} {incr c} {
    set in_column {}
    for {set r 7} {$r >= 0} {incr r -1} {
        set g [string index [lindex $rows $r] $c]
        if {$g ni $in_column} {lappend in_column $g}
    }
    set n [llength $in_column]
    set step [expr {1.6 / ($n - 1)}]
    set i 0
    foreach g $in_column {
        dict set tracks $c $g [expr {[column_x $c] + $step * ($i - ($n - 1) / 2.0)}]
        incr i
    }
}

# HALVES
proc draw_half {side} {
    global rows tracks pitch channel ring_gap
    set ring_bottom [row_y -1]
    set ring_top [row_y 8]
    set left [column_x -1]
    set right [column_x 16]
    # units: 16 by 8 and the ring
    for {set r -1} {$r <= 8} {incr r} {
        for {set c -1} {$c <= 16} {incr c} {
            place cdac_unit [hx $side [column_x $c]] [row_y $r]
        }
    }
    # ring bottom plates joined on Metal5, open under the spine
    set mid [expr {([column_x 7] + [column_x 8]) / 2.0}]
    hrect $side metal5 [expr {$left - 1.6}] [expr {$ring_bottom - 1.6}] [expr {$right + 1.6}] [expr {$ring_bottom + 1.6}]
    hrect $side metal5 [expr {$left - 1.6}] [expr {$ring_top - 1.6}] [expr {[column_x 7] + 1.6}] [expr {$ring_top + 1.6}]
    hrect $side metal5 [expr {[column_x 8] - 1.6}] [expr {$ring_top - 1.6}] [expr {$right + 1.6}] [expr {$ring_top + 1.6}]
    foreach x [list $left $right] {
        hrect $side metal5 [expr {$x - 1.6}] $ring_bottom [expr {$x + 1.6}] $ring_top
    }
    # ring top plates joined on TopMetal1 and tied to the ring's Metal5
    hrect $side metal6 [expr {$left - 0.82}] [expr {$ring_bottom - 0.82}] [expr {$right + 0.82}] [expr {$ring_bottom + 0.82}]
    hrect $side metal6 [expr {$left - 0.82}] [expr {$ring_top - 0.82}] [expr {[column_x 7] + 0.82}] [expr {$ring_top + 0.82}]
    hrect $side metal6 [expr {[column_x 8] - 0.82}] [expr {$ring_top - 0.82}] [expr {$right + 0.82}] [expr {$ring_top + 0.82}]
    foreach x [list $left $right] {
        hrect $side metal6 [expr {$x - 0.82}] $ring_bottom [expr {$x + 0.82}] $ring_top
    }
    foreach c {-1 7 15} {
        via via5 [hx $side [expr {([column_x $c] + [column_x [expr {$c + 1}]]) / 2.0}]] $ring_bottom 0.31
    }
    foreach c {-1 15} {
        via via5 [hx $side [expr {([column_x $c] + [column_x [expr {$c + 1}]]) / 2.0}]] $ring_top 0.31
    }
    # top plates: one TopMetal1 strip a row, joined by the spine in the channel.
    # The strips reach past the end pads as far as the ring allows, so that the
    # end units see nearly the overhang that the others do.
    set reach [expr {min($ring_gap - 0.82 - 1.64, $pitch / 2.0)}]
    for {set r 0} {$r < 8} {incr r} {
        set y [row_y $r]
        hrect $side metal6 [expr {[column_x 0] - $reach}] [expr {$y - 0.82}] [expr {[column_x 15] + $reach}] [expr {$y + 0.82}]
    }
    hrect $side metal6 [expr {$mid - 0.82}] [expr {[row_y 0] - 0.82}] [expr {$mid + 0.82}] [expr {$ring_top + 4.0}]
    set name [expr {$side eq "p" ? "topp" : "topn"}]
    set x [hx $side $mid]
    port_label $name metal6 [expr {$x - 0.82}] [expr {$ring_top + 3.0}] [expr {$x + 0.82}] [expr {$ring_top + 4.0}]
    # bottom plates: a via to the group's track under each unit, the track down to its bus
    for {set c 0} {$c < 16} {incr c} {
        dict for {g x} [dict get $tracks $c] {
            set top -1
            for {set r 0} {$r < 8} {incr r} {
                if {[string index [lindex $rows $r] $c] eq $g} {
                    via via4 [hx $side $x] [row_y $r]
                    set top $r
                }
            }
            set bus [bus_level $g]
            hrect $side metal4 [expr {$x - 0.15}] [expr {$bus - 0.15}] [expr {$x + 0.15}] [expr {[row_y $top] + 0.15}]
            via via3 [hx $side $x] $bus
            bus_span $side $g [hx $side $x]
        }
    }
}

# bus ends, gathered while drawing
set spans [dict create]
proc bus_span {side g x} {
    global spans
    dict lappend spans $side$g $x
}

draw_half p
draw_half n

# SHIELD
# Metal5 and TopMetal1 between the rings, tied to both rings and to vss
set ring_bottom [row_y -1]
set ring_top [row_y 8]
set shield_left [expr {[hx p [column_x 16]] + 0.82}]
set shield_right [expr {[hx n [column_x 16]] - 0.82}]
rect metal6 $shield_left [expr {$ring_bottom - 0.82}] $shield_right [expr {$ring_top + 0.82}]
rect metal5 [expr {$shield_left + 0.78}] [expr {$ring_bottom - 1.6}] [expr {$shield_right - 0.78}] [expr {$ring_top + 1.6}]
set xmid [expr {($shield_left + $shield_right) / 2.0}]
for {set r -1} {$r <= 8} {incr r} {
    via via5 [expr {$xmid - 3.0}] [row_y $r] 0.31
    via via5 [expr {$xmid + 3.0}] [row_y $r] 0.31
}

# DRIVER ROW
# Buffers upside down: vdd rail at y 0, vss rail at 3.78, buffer well below.
# Above them the vrefn rail, the NMOS, the gate strap, the PMOS in the vrefp well
# and the vrefp rail on its well tap.
set y_nmos 5.3
set y_gate 6.1
set y_pmos 7.2
set y_vrefn 4.4
set y_vrefp 8.6
set x_left -2.0
set x_right [expr {$xn0 + 3.0}]

proc slice {x0 side g} {
    global widths controls terminals y_nmos y_pmos y_gate y_vrefn y_vrefp spans
    lassign [dict get $widths $g] wn wp
    set nmos cdac_nmos_[string map {. p} $wn]
    set pmos cdac_pmos_[string map {. p} $wp]
    # buffer, upside down so that its vss rail faces the drivers
    place sg13g2_buf_1 $x0 3.78 v
    set xa [expr {$x0 + 0.4825}]
    set xx [expr {$x0 + 1.45}]
    # control input: Metal2 from pin A down past the vdd rail
    via via1 $xa 1.685
    rect metal2 [expr {$xa - 0.15}] -0.9 [expr {$xa + 0.15}] 1.835
    set name [string map [list ? $side] [dict get $controls $g]]
    port_label $name metal2 [expr {$xa - 0.15}] -0.9 [expr {$xa + 0.15}] -0.6
    # buffer output up to the gate strap
    via via1 $xx 1.18
    rect metal2 [expr {$xx - 0.15}] 1.03 [expr {$xx + 0.15}] [expr {$y_gate + 0.15}]
    via via1 $xx $y_gate
    set xd [expr {$x0 + 3.0}]
    rect metal1 [expr {$xx - 0.15}] [expr {$y_gate - 0.1}] [expr {$xd + 0.1}] [expr {$y_gate + 0.1}]
    # driver pair, gates strapped on Metal1
    place $nmos $xd $y_nmos
    place $pmos $xd $y_pmos
    set gate_n [dict get $terminals $nmos gate]
    set gate_p [dict get $terminals $pmos gate]
    rect metal1 [expr {$xd - 0.1}] [expr {$y_nmos + [lindex $gate_n 1]}] [expr {$xd + 0.1}] [expr {$y_pmos + [lindex $gate_p 3]}]
    # Metal1 on the small devices' diffusion contacts grown away from the gate contact (M1.d)
    foreach part {source drain} {
        lassign [dict get $terminals $nmos $part] a b c d
        rect metal1 [expr {$xd + $a}] [expr {$y_nmos + $b - 0.2}] [expr {$xd + $c}] [expr {$y_nmos + ($b + $d) / 2}]
        lassign [dict get $terminals $pmos $part] a b c d
        rect metal1 [expr {$xd + $a}] [expr {$y_pmos + ($b + $d) / 2}] [expr {$xd + $c}] [expr {$y_pmos + $d + 0.25}]
    }
    # sources to the rails
    lassign [dict get $terminals $nmos source] a b c d
    rect metal2 [expr {$xd + $a}] [expr {$y_vrefn - 0.15}] [expr {$xd + $c}] [expr {$y_nmos + $d}]
    via via1 [expr {$xd + ($a + $c) / 2}] $y_vrefn
    lassign [dict get $terminals $pmos source] a b c d
    rect metal2 [expr {$xd + $a}] [expr {$y_pmos + $b}] [expr {$xd + $c}] [expr {$y_vrefp + 0.15}]
    via via1 [expr {$xd + ($a + $c) / 2}] $y_vrefp
    # drains joined and up to the group's bus
    lassign [dict get $terminals $nmos drain] a b c d
    lassign [dict get $terminals $pmos drain] e f k h
    set x0o [expr {$xd + min($a, $e)}]
    set x1o [expr {$xd + max($c, $k)}]
    set xo [expr {($x0o + $x1o) / 2}]
    set bus [bus_level $g]
    rect metal2 $x0o [expr {$y_nmos + $b}] $x1o [expr {$bus + 0.15}]
    via via2 $xo $bus
    dict lappend spans $side$g $xo
}

set i 0
foreach g $slice_order {
    slice [expr {$xp0 + 1.0 + $slice_pitch * $i}] p $g
    slice [expr {$xn0 - $half_width + 3.2 + 1.0 + $slice_pitch * $i}] n $g
    incr i
}

# buses on Metal3 from end to end
dict for {key xs} $spans {
    set y [bus_level [string index $key 1]]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# rails on Metal1 across the row
rect metal1 $x_left -0.22 $x_right 0.22
rect metal1 $x_left 3.56 $x_right 4.0
rect metal1 $x_left [expr {$y_vrefn - 0.15}] $x_right [expr {$y_vrefn + 0.15}]
rect metal1 $x_left [expr {$y_vrefp - 0.25}] $x_right [expr {$y_vrefp + 0.25}]
rect nsubdiff $x_left [expr {$y_vrefp - 0.25}] $x_right [expr {$y_vrefp + 0.25}]
rect nsubdiffcont [expr {$x_left + 0.1}] [expr {$y_vrefp - 0.15}] [expr {$x_right - 0.1}] [expr {$y_vrefp + 0.15}]
rect nwell [expr {$x_left - 0.4}] 5.8 [expr {$x_right + 0.4}] 9.2
rect nwell [expr {$x_left - 0.4}] -0.39 [expr {$x_right + 0.4}] 2.03
port_label vdd metal1 $x_left -0.22 [expr {$x_left + 1}] 0.22
port_label vss metal1 $x_left 3.56 [expr {$x_left + 1}] 4.0
port_label vrefn metal1 $x_left [expr {$y_vrefn - 0.15}] [expr {$x_left + 1}] [expr {$y_vrefn + 0.15}]
port_label vrefp metal1 $x_left [expr {$y_vrefp - 0.25}] [expr {$x_left + 1}] [expr {$y_vrefp + 0.25}]

# vrefn up to the dummies' bus at the left end
set y [bus_level x]
set x [expr {$x_left + 0.5}]
rect metal2 [expr {$x - 0.15}] [expr {$y_vrefn - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
via via1 $x $y_vrefn
via via2 $x $y
rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}[dict get $spans px] {*}[dict get $spans nx]] + 0.15}] [expr {$y + 0.15}]

# vss from the shield down to the buffers' rail
set y_top [expr {$ring_bottom - 1.0}]
rect metal4 [expr {$xmid - 0.15}] 3.63 [expr {$xmid + 0.15}] $y_top
via via4 $xmid $y_top
foreach v {via3 via2 via1} {via $v $xmid 3.78}
rect metal2 [expr {$xmid - 0.15}] 3.48 [expr {$xmid + 0.15}] 4.08
rect metal3 [expr {$xmid - 0.15}] 3.48 [expr {$xmid + 0.15}] 4.08

# OUTPUT
select top cell
puts "cdac size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
