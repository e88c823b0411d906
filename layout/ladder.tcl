# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/ladder.tcl
# Units lie across the block: rows from the bottom, listen string in columns 0 to 3,
# fast string in column 4, both strings climbing one row a unit.

# PARAMETERS
set unit_w 2
set unit_l 7.1
# Units keep 0.68 apart both ways: make layout grows nSD and EXTBlock 0.18 around each
# rhigh, and EXTBlock needs 0.31 of space, so 0.48 left notches.
set column_pitch 8.64     ;# unit length with heads, and the gap
set row_pitch 2.68        ;# unit width and the gap
set head 3.83             ;# head contact row from the unit's centre
set rows 18               ;# rows 0 and 17 are dummies
set fast_column 4
set y_vss_low -1.75       ;# substrate tie rails below and above the array
set y_vss_high [expr {17 * $row_pitch + 1.75}]
set y_vdd_high [expr {$y_vss_high + 1.6}]
set x_pass 40.0           ;# left edge of the pass gates
set y_cells -7.0          ;# vss rail of the cell row
set track_pitch 0.7
set cap_pitch 17.0
set y_cap_middle 22.78
set x_riser 69.8          ;# first tap riser
set x_cap_left 61.05
set x_cap_right 82.0
set x_edge 91.0
set y_band 21.0           ;# t15's line at the right edge, the others above it at the bank's pitch
set out build/ladder.gds

# HELPERS
source layout/lib/draw.tcl

proc column_x {c} {
    global column_pitch
    return [expr {$c * $column_pitch}]
}
proc row_y {r} {
    global row_pitch
    return [expr {$r * $row_pitch}]
}
# head contact row of a unit, side -1 left or 1 right
proc head_x {c side} {
    global head
    return [expr {[column_x $c] + $side * $head}]
}
# Metal1 over a head contact row, from row r0 to row r1
proc head_strap {c side r0 r1} {
    set x [head_x $c $side]
    rect m1 [expr {$x - 0.155}] [expr {[row_y $r0] - 0.98}] [expr {$x + 0.155}] [expr {[row_y $r1] + 0.98}]
}
# Via2 and Via3 onto a track, with no Metal2 pad beside the neighbouring pin drops
proc track_via {x y} {
    via via2 $x $y
    via via3 $x $y
    via m3 $x $y 0.195
}
proc tie {type x0 y0 x1 y1} {
    if {$type eq "p"} {
        rect psubdiff $x0 $y0 $x1 $y1
        rect psubdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    } else {
        rect nsubdiff $x0 $y0 $x1 $y1
        rect nsubdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    }
    rect m1 $x0 $y0 $x1 $y1
}

# KIT CELLS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# DEVICES
# Every unit of both strings and every dummy is this one rhigh, bar contacts off.
load ladder_unit
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [list w $unit_w l $unit_l m 1 nx 1 guard 0 bar 0 vias 0 doports 0]]

# pass gates: fast devices with gate contacts below, listen devices above
kit_device pass_n_low nmos 2 0.13 2 0
kit_device pass_n_high nmos 2 0.13 2 1
kit_device pass_p_low pmos 2 0.13 4 0
kit_device pass_p_high pmos 2 0.13 4 1
# string switches
kit_device switch_fast_n nmos 3 0.13 2 0
kit_device switch_listen_n nmos 1.5 0.13 1 0
kit_device switch_fast_p pmos 5 0.13 4 1
kit_device switch_listen_p pmos 5 0.13 1 1

load ladder_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 14.9 l 14.9 doports 0}]

load ladder
tech unlock *

# STRINGS
# Unit k of each string sits in row k. Odd units run left to right and even units
# back, so every odd node, and with it every tap, is on the right-hand heads.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $fast_column} {incr c} {
        place ladder_unit [column_x $c] [row_y $r] 90
    }
}
# listen segments: the four units of a row in series
for {set r 1} {$r <= 16} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set x0 [expr {[head_x $c 1] - 0.155}]
        set x1 [expr {[head_x [expr {$c + 1}] -1] + 0.155}]
        rect m1 $x0 [expr {[row_y $r] - 0.98}] $x1 [expr {[row_y $r] + 0.98}]
    }
}
# node k joins row k to row k + 1, on the right for odd k and on the left for even k
for {set k 1} {$k < 16} {incr k} {
    if {$k % 2} {
        head_strap 3 1 $k [expr {$k + 1}]
        head_strap $fast_column 1 $k [expr {$k + 1}]
    } else {
        head_strap 0 -1 $k [expr {$k + 1}]
        head_strap $fast_column -1 $k [expr {$k + 1}]
    }
}
# the string ends f0, f16, l0 and l16 are on left heads of rows 1 and 16
foreach r {1 16} {
    head_strap 0 -1 $r $r
    head_strap $fast_column -1 $r $r
}

# DUMMIES
# rows 0 and 17, every head down or up to the substrate tie rail on vss
set x_left [expr {[head_x 0 -1] - 1.2}]
foreach {r y_rail} [list 0 $y_vss_low 17 $y_vss_high] {
    for {set c 0} {$c <= $fast_column} {incr c} {
        foreach side {-1 1} {
            set x [head_x $c $side]
            rect m1 [expr {$x - 0.155}] [expr {min([row_y $r], $y_rail)}] [expr {$x + 0.155}] [expr {max([row_y $r], $y_rail)}]
        }
    }
}
tie p $x_left [expr {$y_vss_low - 0.25}] 89.0 [expr {$y_vss_low + 0.25}]
tie p $x_left [expr {$y_vss_high - 0.25}] [expr {$x_pass + 4.2}] [expr {$y_vss_high + 0.25}]

# TAP SELECT
# One group of four pass gates a tap, at the rows of its string nodes. Metal2 lines
# from the bottom: fast node, tap, listen node. The fast devices sit between the first
# two and the listen devices between the last two.
set x_n_fast [expr {$x_pass + 0.66}]
set x_n_listen [expr {$x_n_fast + 1.92}]
set x_psub [expr {$x_n_listen + 1.12}]
set x_nwell [expr {$x_psub + 1.0}]
set x_p_fast [expr {$x_nwell + 1.67}]
set x_p_listen [expr {$x_p_fast + 2.94}]
set x_ntap [expr {$x_p_listen + 1.69}]
set x_nwell_right [expr {$x_ntap + 1.0}]
set gate_x [dict create enf $x_n_fast enl $x_n_listen enfb $x_p_fast enlb $x_p_listen]

set taps {t15 3 t25 5 t35 7 t45 9 t55 11 t65 13}
set tap_y [dict create]
foreach {tap k} $taps {
    set y0 [row_y $k]
    set y_fast $y0
    set y_tap [expr {$y0 + $row_pitch / 2}]
    set y_listen [row_y [expr {$k + 1}]]
    dict set tap_y $tap $y_tap
    foreach {cell x gate low} [list pass_n_low $x_n_fast enf 1 pass_n_high $x_n_listen enl 0 \
                               pass_p_low $x_p_fast enfb 1 pass_p_high $x_p_listen enlb 0] {
        set g [dict get $geometry $cell]
        if {$low} {
            set y [expr {$y0 - 0.2 - [dict get $g bottom]}]
            set y_node $y_fast
            set y_gate [expr {$y0 - 1.0}]
        } else {
            set y [expr {$y_listen + 0.2 - [dict get $g top]}]
            set y_node $y_listen
            set y_gate [expr {$y_listen + 1.0}]
        }
        place $cell $x $y
        # string node on the even columns, tap on the odd ones
        for {set col 0} {$col <= [dict get $g nf]} {incr col} {
            via via1 [column $cell $x $col] [expr {$col % 2 ? $y_tap : $y_node}]
        }
        vwire m1 $x [pad $cell $y] $y_gate 0.08
        stack $x $y_gate 1 3
    }
    # string nodes from the heads, the listen node over the fast unit above it
    via via1 [head_x $fast_column 1] $y_fast
    hwire m2 [head_x $fast_column 1] [column pass_p_low $x_p_fast 4] $y_fast
    via via1 [head_x 3 1] $y_listen
    hwire m2 [head_x 3 1] [column pass_p_high $x_p_listen 4] $y_listen
}
# substrate tie between the NMOS and the well, well tie on the right
set y_pass_low [expr {[row_y 3] - 2.0}]
set y_pass_high [expr {[row_y 13] + 4.5}]
tie p $x_psub $y_vss_low [expr {$x_psub + 0.5}] $y_vss_high
rect nwell $x_nwell $y_pass_low $x_nwell_right $y_pass_high
tie n $x_ntap [expr {$y_pass_low + 0.4}] [expr {$x_ntap + 0.5}] [expr {$y_pass_high - 0.4}]
rect m1 $x_ntap $y_pass_low [expr {$x_ntap + 0.5}] $y_pass_high

# TAPS
# Metal3 risers beside the first cap column: t15, t35 and t55 on the left, whose caps
# are in that column, then t25, t45 and t65. Each tap's line leaves its riser on
# Metal4 for the right edge; each cap joins its riser off the band.
set riser {t15 0 t35 1 t55 2 t25 3 t45 4 t65 5}
set cap_place {t15 {left 0 10.0} t25 {right 0 5.0} t35 {left 1 28.0} t45 {right 1 17.0} t55 {left 2 37.0} t65 {right 2 44.0}}
set j 0
foreach {tap k} $taps {
    set x [expr {$x_riser + [dict get $riser $tap] * $track_pitch}]
    set y_line [expr {$y_band + $j * $track_pitch}]
    set y_tap [dict get $tap_y $tap]
    lassign [dict get $cap_place $tap] side row y_cap
    set x_cap [expr {$side eq "left" ? $x_cap_left : $x_cap_right}]
    # tap line from the pass gates
    hwire m2 [column pass_n_low $x_n_fast 1] $x $y_tap
    via via2 $x $y_tap
    # riser
    set ys [list $y_tap $y_line $y_cap]
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    # line to the edge, labelled there
    via via3 $x $y_line
    hwire m4 $x $x_edge $y_line
    port_label $tap m4 [expr {$x_edge - 0.5}] [expr {$y_line - 0.15}] $x_edge [expr {$y_line + 0.15}]
    # cap: TopMetal1 from the plate to the riser, down to Metal3
    set y_centre [expr {$y_cap_middle + ($row - 1) * $cap_pitch}]
    place ladder_cap $x_cap $y_centre
    rect metal6 [expr {$x_cap - 7.45}] [expr {$y_centre - 7.45}] [expr {$x_cap + 7.45}] [expr {$y_centre + 7.45}]
    if {$side eq "left"} {
        rect metal6 $x_cap [expr {$y_cap - 0.82}] [expr {$x + 0.82}] [expr {$y_cap + 0.82}]
    } else {
        rect metal6 [expr {$x - 0.82}] [expr {$y_cap - 0.82}] $x_cap [expr {$y_cap + 0.82}]
    }
    via via5 $x $y_cap 0.31
    rect m5 [expr {$x - 0.41}] [expr {$y_cap - 0.41}] [expr {$x + 0.41}] [expr {$y_cap + 0.41}]
    via via4 $x $y_cap
    rect m4 [expr {$x - 0.195}] [expr {$y_cap - 0.195}] [expr {$x + 0.195}] [expr {$y_cap + 0.195}]
    via via3 $x $y_cap
    incr j
}
# bottom plates joined down each cap column, and to the vss rail below
foreach x [list $x_cap_left $x_cap_right] {
    rect m5 [expr {$x - 1.0}] [expr {$y_cap_middle - $cap_pitch}] [expr {$x + 1.0}] [expr {$y_cap_middle + $cap_pitch}]
    stack $x $y_vss_low 1 5
}

# STRING SWITCHES
# bottom: NMOS to vrefn below the ends f0 and l0; top: PMOS to vrefp above f16 and l16
set x_switch_fast [head_x $fast_column -1]
set x_switch_listen [expr {[head_x 0 -1] + 0.255}]
set y_switch_low -4.5
set y_vrefn -4.85
place switch_fast_n $x_switch_fast $y_switch_low
place switch_listen_n $x_switch_listen $y_switch_low
# drains up to the string ends
via via1 $x_switch_fast -3.5
vwire m2 $x_switch_fast -3.5 [row_y 1]
via via1 [head_x $fast_column -1] [row_y 1]
via via1 [head_x 0 -1] -4.1
vwire m2 [head_x 0 -1] -4.1 [row_y 1]
via via1 [head_x 0 -1] [row_y 1]
# sources on vrefn
foreach x [list [column switch_fast_n $x_switch_fast 0] [column switch_fast_n $x_switch_fast 2] [column switch_listen_n $x_switch_listen 1]] {
    via via1 $x $y_vrefn
}
hwire m2 [expr {$x_left - 0.5}] [column switch_fast_n $x_switch_fast 2] $y_vrefn
port_label vrefn m2 [expr {$x_left - 0.5}] [expr {$y_vrefn - 0.15}] [expr {$x_left}] [expr {$y_vrefn + 0.15}]

set y_switch_high [expr {$y_vdd_high + 3.6}]
place switch_fast_p $x_switch_fast $y_switch_high
place switch_listen_p $x_switch_listen $y_switch_high
set y_end_high [expr {$y_switch_high - 1.6}]
set y_vrefp [expr {$y_switch_high + 1.2}]
# f16 on columns 1 and 3, vrefp on 0, 2 and 4
foreach col {1 3} {via via1 [column switch_fast_p $x_switch_fast $col] $y_end_high}
hwire m2 [column switch_fast_p $x_switch_fast 1] [column switch_fast_p $x_switch_fast 3] $y_end_high
vwire m2 $x_switch_fast [row_y 16] $y_end_high
via via1 [head_x $fast_column -1] [row_y 16]
via via1 [head_x 0 -1] $y_end_high
vwire m2 [head_x 0 -1] [row_y 16] $y_end_high
via via1 [head_x 0 -1] [row_y 16]
foreach x [list [column switch_fast_p $x_switch_fast 0] [column switch_fast_p $x_switch_fast 2] \
               [column switch_fast_p $x_switch_fast 4] [column switch_listen_p $x_switch_listen 1]] {
    via via1 $x $y_vrefp
}
hwire m2 [expr {$x_left - 0.5}] [column switch_fast_p $x_switch_fast 4] $y_vrefp
port_label vrefp m2 [expr {$x_left - 0.5}] [expr {$y_vrefp - 0.15}] [expr {$x_left}] [expr {$y_vrefp + 0.15}]
# well and its tie below the switches
rect nwell [expr {$x_left - 0.5}] [expr {$y_vdd_high - 0.6}] [expr {$x_switch_fast + 2.5}] [expr {$y_switch_high + 3.4}]
tie n $x_left [expr {$y_vdd_high - 0.25}] [expr {$x_switch_fast + 2.0}] [expr {$y_vdd_high + 0.25}]
rect m1 [expr {$x_switch_fast + 2.0}] [expr {$y_vdd_high - 0.25}] [expr {$x_ntap + 0.5}] [expr {$y_vdd_high + 0.25}]
vwire m1 [expr {$x_ntap + 0.25}] $y_pass_high $y_vdd_high 0.25

# MODE DECODE
# one row of cells below the pass gates; pins by Via1, Metal2 down to Metal4 tracks
set x_cell [expr {$x_pass + 0.5}]
set row {
    sg13g2_inv_1 1.44 {A listen_core Y listenb}
    sg13g2_nor2_1 1.92 {A pd_core B listen_core Y enf}
    sg13g2_nor2_1 1.92 {A pd_core B listenb Y enl}
    sg13g2_inv_1 1.44 {A enf Y enfb}
    sg13g2_inv_1 1.44 {A enl Y enlb}
}
set cell_pins {
    sg13g2_inv_1 {A {0.4675 1.685} Y {1.0 1.0}}
    sg13g2_nor2_1 {A {0.5 1.685} B {1.47 1.685} Y {1.0 0.9}}
}
# tracks from the top; enfb and enlb share one
set y_track_top [expr {$y_cells - 1.2}]
set tracks [dict create enfb 0 enlb 0 enl 1 enf 2 listenb 3 pd_core 4 listen_core 5]
proc track_y {net} {
    global tracks y_track_top track_pitch
    return [expr {$y_track_top - [dict get $tracks $net] * $track_pitch}]
}
set track_x [dict create]
set x $x_cell
foreach {cell width nets} $row {
    place $cell $x $y_cells
    dict for {pin net} $nets {
        lassign [dict get $cell_pins $cell $pin] cx cy
        set px [expr {$x + $cx}]
        set py [expr {$y_cells + $cy}]
        pin_via $px $py
        vwire m2 $px $py [track_y $net] 0.1
        track_via $px [track_y $net]
        dict lappend track_x $net $px
    }
    set x [expr {$x + $width}]
}
# gate buses up from their tracks
dict for {net x} $gate_x {
    dict lappend track_x $net $x
    stack $x [track_y $net] 3 4
}
# enfb's bus passes 0.41 from its own pin drop
rect m3 $x_p_fast [expr {[track_y enfb] - 0.195}] [lindex [dict get $track_x enfb] 0] [expr {[track_y enfb] + 0.195}]
foreach net {enf enl} {
    vwire m3 [dict get $gate_x $net] [track_y $net] [expr {[row_y 14] + 1.0}]
}
# rails
rect m1 [expr {$x_cell - 1.0}] [expr {$y_cells - 0.22}] [expr {$x_ntap + 0.5}] [expr {$y_cells + 0.22}]
rect m1 $x_cell [expr {$y_cells + 3.78 - 0.22}] [expr {$x_ntap + 0.5}] [expr {$y_cells + 3.78 + 0.22}]
vwire m1 [expr {$x_cell - 0.75}] $y_cells $y_vss_low 0.25
# vdd from the well tie down to the cells' rail, on Metal2 across the vss rail
vwire m1 [expr {$x_ntap + 0.25}] [expr {$y_vss_low + 0.8}] $y_pass_low 0.25
via via1 [expr {$x_ntap + 0.25}] [expr {$y_vss_low + 0.8}]
via via1 [expr {$x_ntap + 0.25}] [expr {$y_cells + 3.78}]
vwire m2 [expr {$x_ntap + 0.25}] [expr {$y_cells + 3.78}] [expr {$y_vss_low + 0.8}]
port_label vss m1 [expr {$x_cell - 1.0}] [expr {$y_cells - 0.22}] $x_cell [expr {$y_cells + 0.22}]
port_label vdd m1 [expr {$x_ntap - 0.5}] [expr {$y_cells + 3.78 - 0.22}] [expr {$x_ntap + 0.5}] [expr {$y_cells + 3.78 + 0.22}]

# mode inputs down to the bottom edge
set y_bottom [expr {[track_y listen_core] - 0.8}]
foreach net {listen_core pd_core} {
    set px [lindex [dict get $track_x $net] 0]
    vwire m2 $px [track_y $net] $y_bottom 0.1
    port_label $net m2 [expr {$px - 0.1}] $y_bottom [expr {$px + 0.1}] [expr {$y_bottom + 0.3}]
}

# tracks
dict for {net xs} $track_x {
    hwire m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_y $net]
}

# enf and enl to the bottom switches: the tracks run on to below them, and Metal3 drops
# cross the other track
foreach {net x cell} [list enf $x_switch_fast switch_fast_n enl $x_switch_listen switch_listen_n] {
    set y_gate [expr {[pad $cell $y_switch_low] - 0.5}]
    vwire m1 $x [pad $cell $y_switch_low] $y_gate 0.08
    stack $x $y_gate 1 3
    vwire m3 $x $y_gate [track_y $net]
    via via3 $x [track_y $net]
    hwire m4 $x [lindex [dict get $track_x $net] 0] [track_y $net]
}

# enfb and enlb up the buses and across the top to the top switches
set y_top_fast [expr {$y_switch_high + 4.2}]
set y_top_listen [expr {$y_top_fast + 0.7}]
foreach {net x cell y_line} [list enfb $x_switch_fast switch_fast_p $y_top_fast enlb $x_switch_listen switch_listen_p $y_top_listen] {
    set xb [dict get $gate_x $net]
    vwire m3 $xb [track_y $net] $y_line
    via via3 $xb $y_line
    hwire m4 $x $xb $y_line
    set y_gate [expr {[pad $cell $y_switch_high] + 0.5}]
    vwire m1 $x [pad $cell $y_switch_high] $y_gate 0.08
    stack $x $y_gate 1 4
    vwire m4 $x $y_gate $y_line
}

# OUTPUT
select top cell
puts "ladder size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
