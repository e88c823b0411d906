# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/comp_bank.tcl

# PARAMETERS
set pitch 16.32        ;# comparator pitch, 34 standard-cell sites
set out build/comp_bank.gds
set cell_top 4.6
set cell_bottom -23.8

# quad columns and dummy columns
set column 1.2
set dummy_column 3.4

# rows, device origins
set y_quad_top 1.3
set y_quad_bottom -1.3
set y_kick_top 3.0
set y_kick_bottom -3.0
set y_pmos -6.6
set y_nmos -13.6
set y_cells -19.8       ;# vss rail of the upside-down standard-cell row

# channel tracks
set ch1 {-5.0}
set ch2 {-8.0 -8.6 -9.2 -9.8 -10.4 -11.0 -11.6 -12.2}
set ch3 {-15.0 -15.6 -16.2 -16.8 -17.4 -18.0 -18.6 -19.2}
set y_pmos_pins -5.8
set y_nmos_gates -12.795
set y_nmos_pins -14.375

# band of hold and tap lines above the row, bottom first
set band_y0 5.4
set band_pitch 0.7
set band {shield holdp shield holdn shield t15 t25 t35 t45 t55 t65 shield}

# comparator j: refp and refn taps
set taps {{t15 t65} {t25 t55} {t35 t45} {t45 t35} {t55 t25} {t65 t15}}

# HELPERS
source layout/lib/draw.tcl

# ports painted as well as labelled
rename port_label label_port
proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_port $name $layer $x0 $y0 $x1 $y1
}

# Metal2 and Metal3 shapes by net, for the spacing check before writing
set shapes {}
proc shape {net layer x0 y0 x1 y1} {
    global shapes
    rect $layer $x0 $y0 $x1 $y1
    lappend shapes [list $net $layer $x0 $y0 $x1 $y1]
}
# a via of one cut centred on x y, with its metal pads
proc via {net layer x y} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach metal [dict get $pads $layer] {
        if {$metal in {metal2 metal3}} {
            lappend ::shapes [list $net $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
        }
    }
}
# vertical Metal2 or Metal3 wire
proc riser {net x y0 y1 {layer metal2}} {
    shape $net $layer [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}
# Metal3 trunk through the listed x, a Via2 at each
proc trunk {net y xs {reach {}}} {
    set x0 [expr {[tcl::mathfunc::min {*}$xs {*}$reach] - 0.15}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs {*}$reach] + 0.15}]
    shape $net metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach x $xs {via $net via2 $x $y}
}
proc spacing_check {} {
    global shapes
    set n [llength $shapes]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] na la ax0 ay0 ax1 ay1
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            lassign [lindex $shapes $k] nb lb bx0 by0 bx1 by1
            if {$na eq $nb || $la ne $lb} continue
            set dx [expr {max($bx0 - $ax1, $ax0 - $bx1, 0)}]
            set dy [expr {max($by0 - $ay1, $ay0 - $by1, 0)}]
            if {hypot($dx, $dy) < 0.209} {
                puts "spacing: $na and $nb on $la at [format %.3f $ax0] [format %.3f $ay0]"
                incr bad
            }
        }
    }
    if {$bad} {error "$bad wires too close"}
}

# KIT CELLS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# DEVICES
# terminals of each generated device, from its own geometry: the gate contact
# and the left and right diffusion contacts, as boxes relative to its origin
set sizes {
    input pmos 1.5 0.8
    kick pmos 0.62 0.8
    tail pmos 0.5 0.5
    latchp pmos 1 0.2
    precharge pmos 0.3 0.13
    latchn nmos 1 0.2
    latchin nmos 1 0.5
    reset nmos 0.3 0.13
}
set terminals [dict create]
foreach {key type w l} $sizes {
    set cell comp_$key
    load $cell
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]]
    set diffc [expr {$type eq "pmos" ? "pdiffc" : "ndiffc"}]
    foreach {part layer area} [list gate polycont {-3 -3 3 3} left $diffc {-3 -3 0 3} right $diffc {0 -3 3 3}] {
        box values {*}[lmap v $area {string cat $v um}]
        select clear
        select area $layer
        dict set terminals $key $part [select bbox]
    }
    select clear
}

# placed devices: name, key, x, y, flipped (gate contact below)
set devices [dict create]
proc device {name key x y {flip 0}} {
    global devices
    place comp_$key $x $y [expr {$flip ? "v" : ""}]
    dict set devices $name [list $key $x $y $flip]
}
# box of a terminal in the comparator
proc term {name part} {
    global devices terminals
    lassign [dict get $devices $name] key x y flip
    lassign [dict get $terminals $key $part] a b c d
    if {$flip} {lassign [list [expr {-$d}] [expr {-$b}]] b d}
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
}
proc centre_x {box} {return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]}
# Via1 just beyond the gate contact, away from the device
proc gate_pin {net name} {
    global devices
    lassign [term $name gate] a b c d
    set flip [lindex [dict get $devices $name] 3]
    set x [centre_x [list $a $b $c $d]]
    set y [expr {$flip ? $b - 0.1 : $d + 0.1}]
    via $net via1 $x $y
    return [list $x $y]
}
# diffusion contact extended on Metal1 to y, with a Via1 there unless it ends on a rail
proc diffusion_pin {net name part y {rail 0}} {
    lassign [term $name $part] a b c d
    set x [centre_x [list $a $b $c $d]]
    set y0 [expr {min($b, $y)}]
    set y1 [expr {max($d, $y)}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    if {!$rail} {via $net via1 $x $y}
    return $x
}

# COMPARATOR
load comp_coarse
tech unlock *
set shapes {}

# INPUT QUAD
# M1 (inp) and M2 (inn) above M3 (refn) and M4 (refp): the devices that decide an
# outer threshold, inn with refn and inp with refp, are diagonal, so each pair
# has the quad's centre as its centroid. dp on the left, dn on the right.
foreach {side sign} {l -1 r 1} {
    set x [expr {$sign * $column}]
    set xd [expr {$sign * $dummy_column}]
    device quad_top_$side input $x $y_quad_top
    device quad_bottom_$side input $x $y_quad_bottom 1
    device kick_top_$side kick $x $y_kick_top 1
    device kick_bottom_$side kick $x $y_kick_bottom
    device dummy_quad_top_$side input $xd $y_quad_top
    device dummy_quad_bottom_$side input $xd $y_quad_bottom 1
    device dummy_kick_top_$side kick $xd $y_kick_top 1
    device dummy_kick_bottom_$side kick $xd $y_kick_bottom
}

# gates of each input device and its kick capacitor joined in poly and Metal1
foreach prefix {"" dummy_} {
    foreach side {l r} {
        foreach {a b} [list ${prefix}quad_top_$side ${prefix}kick_top_$side ${prefix}kick_bottom_$side ${prefix}quad_bottom_$side] {
            lassign [term $a gate] x0 y0 x1 y1
            lassign [term $b gate] u0 v0 u1 v1
            set x [centre_x [list $x0 $y0 $x1 $y1]]
            rect poly [expr {$x - 0.4}] [expr {min($y0, $v0)}] [expr {$x + 0.4}] [expr {max($y1, $v1)}]
            rect metal1 [expr {min($x0, $u0)}] [expr {min($y0, $v0)}] [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]
        }
    }
}

# drains and sources of the upper and lower input devices joined
foreach side {l r} {
    foreach part {left right} {
        lassign [term quad_top_$side $part] x0 y0 x1 y1
        lassign [term quad_bottom_$side $part] u0 v0 u1 v1
        set x [centre_x [list $x0 $y0 $x1 $y1]]
        rect metal1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $y0
    }
}
# tail node: inner contacts joined across the axis, down the axis to the tail switch
set x_inner [centre_x [term quad_top_r left]]
rect metal1 [expr {-$x_inner - 0.13}] -0.15 [expr {$x_inner + 0.13}] 0.15
via s via1 0 0
riser s 0 0 $y_pmos_pins
# dp and dn from the outer contacts, straight down to the gate channel
set x_outer [centre_x [term quad_top_r right]]
foreach {net sign} {dp -1 dn 1} {
    via $net via1 [expr {$sign * $x_outer}] 0
    riser $net [expr {$sign * $x_outer}] 0 [lindex $ch2 1]
}

# kick capacitors: both diffusions on ckn, bars above and below, joined round the quad
set x_ring 2.3
set bar_top [expr {[lindex [term kick_top_l left] 3] + 0.3}]
set bar_bottom [expr {[lindex [term kick_bottom_l left] 1] - 0.3}]
foreach side {l r} {
    foreach part {left right} {
        lassign [term kick_top_$side $part] x0 y0 x1 y1
        rect metal1 [expr {($x0 + $x1) / 2 - 0.13}] $y0 [expr {($x0 + $x1) / 2 + 0.13}] $bar_top
        lassign [term kick_bottom_$side $part] x0 y0 x1 y1
        rect metal1 [expr {($x0 + $x1) / 2 - 0.13}] $bar_bottom [expr {($x0 + $x1) / 2 + 0.13}] $y1
    }
}
rect metal1 [expr {-$x_ring - 0.15}] [expr {$bar_top - 0.3}] [expr {$x_ring + 0.15}] $bar_top
rect metal1 [expr {-$x_ring - 0.15}] $bar_bottom [expr {$x_ring + 0.15}] [expr {$bar_bottom + 0.3}]
foreach sign {-1 1} {
    set x [expr {$sign * $x_ring}]
    rect metal1 [expr {$x - 0.15}] $bar_bottom [expr {$x + 0.15}] $bar_top
    via ckn via1 $x [expr {$bar_bottom + 0.15}]
    riser ckn $x [expr {$bar_bottom + 0.15}] [lindex $ch2 0]
}

# input gates: Via1 on the joined gate contacts, Metal2 up to Via2, Metal3 to the top
# edge; inp and inn outside, refn and refp inside, Via2 staggered
foreach {net name sign offset y_via2} {inp quad_top_l -1 0.25 4.3 refn quad_bottom_l -1 -0.25 3.7 inn quad_top_r 1 0.25 4.3 refp quad_bottom_r 1 -0.25 3.7} {
    lassign [term $name gate] x0 y0 x1 y1
    set x [expr {$sign * ($column + $offset)}]
    set y [expr {[string match *top* $name] ? $y1 + 0.115 : $y0 - 0.115}]
    via $net via1 $x $y
    riser $net $x $y $y_via2
    via $net via2 $x $y_via2
    riser $net $x $y_via2 $cell_top metal3
}

# dummies: every terminal on vdd, tied to the well taps outside
foreach sign {-1 1} {
    set xd [expr {$sign * $dummy_column}]
    set y0 [lindex [term dummy_kick_bottom_l left] 1]
    set y1 [lindex [term dummy_kick_top_l left] 3]
    set xo [expr {$sign * 5.2}]
    rect metal1 [expr {min($xd - $sign * 0.72, $xo)}] $y0 [expr {max($xd - $sign * 0.72, $xo)}] $y1
}

# well taps: a strip each side and a rail under the quad, on vdd
set y_rail -4.15
foreach sign {-1 1} {
    set x0 [expr {$sign * 4.7}]
    set x1 [expr {$sign * 5.2}]
    rect nsubdiff [expr {min($x0, $x1)}] [expr {$y_rail - 0.2}] [expr {max($x0, $x1)}] 3.6
    rect nsubdiffcont [expr {min($x0, $x1) + 0.1}] [expr {$y_rail - 0.1}] [expr {max($x0, $x1) - 0.1}] 3.5
    rect metal1 [expr {min($x0, $x1)}] [expr {$y_rail - 0.2}] [expr {max($x0, $x1)}] 3.6
}
rect nsubdiff -5.2 [expr {$y_rail - 0.2}] 5.2 [expr {$y_rail + 0.2}]
rect nsubdiffcont -5.1 [expr {$y_rail - 0.1}] 5.1 [expr {$y_rail + 0.1}]
rect metal1 [expr {-$pitch / 2}] [expr {$y_rail - 0.2}] [expr {$pitch / 2}] [expr {$y_rail + 0.2}]
rect nwell -6.0 -7.8 6.0 4.2

# LATCH PMOS ROW
# upside down: gate contacts face the gate channel below, sources rise to the well tap rail
device precharge_l precharge -5.0 $y_pmos 1
device latchp_l latchp -3.3 $y_pmos 1
device tail tail -0.44 $y_pmos 1
device latchp_r latchp 3.3 $y_pmos 1
device precharge_r precharge 5.0 $y_pmos 1

foreach {name source drain net} {precharge_l left right op latchp_l left right op latchp_r right left on precharge_r right left on tail left right s} {
    diffusion_pin vdd $name $source $y_rail 1
    diffusion_pin $net $name $drain $y_pmos_pins
}
trunk op [lindex $ch1 0] [list [centre_x [term precharge_l right]] [centre_x [term latchp_l right]] -4.17]
trunk on [lindex $ch1 0] [list [centre_x [term precharge_r left]] [centre_x [term latchp_r left]] 4.17]
foreach {net name} {op precharge_l op latchp_l on latchp_r on precharge_r} {
    set x [centre_x [term $name [expr {$net eq "op" ? "right" : "left"}]]]
    riser $net $x $y_pmos_pins [lindex $ch1 0]
}
foreach {net x track} {op -4.17 4 on 4.17 5} {
    riser $net $x [lindex $ch1 0] [lindex $ch2 $track]
}

# LATCH NMOS ROW
# gate contacts face the gate channel above, sources fall to the vss rail of the
# cells; the reset devices upside down, so that dp and dn stay in the gate channel
device reset_l reset -6.0 $y_nmos 1
device latchin_l latchin -2.7 $y_nmos
device latchn_l latchn -1.0 $y_nmos
device latchn_r latchn 1.0 $y_nmos
device latchin_r latchin 2.7 $y_nmos
device reset_r reset 6.0 $y_nmos 1

foreach {name source drain dnet} {latchin_l left right xp latchin_r right left xn} {
    diffusion_pin vss $name $source $y_cells 1
    diffusion_pin $dnet $name $drain $y_nmos_pins
}
foreach {name source drain snet dnet} {latchn_l left right xp op latchn_r right left xn on} {
    diffusion_pin $snet $name $source $y_nmos_pins
    diffusion_pin $dnet $name $drain $y_nmos_pins
}
# reset devices: drain up to the gate channel, source beside the device down to the vss rail
foreach {name source drain net sign} {reset_l right left dp -1 reset_r left right dn 1} {
    diffusion_pin $net $name $drain $y_nmos_gates
    lassign [term $name $source] a b c d
    set x [centre_x [list $a $b $c $d]]
    set x_line [expr {$sign * 5.35}]
    rect metal1 [expr {min($x, $x_line) - 0.13}] $b [expr {max($x, $x_line) + 0.13}] $d
    rect metal1 [expr {$x_line - 0.13}] $y_cells [expr {$x_line + 0.13}] $d
}

# CELL ROW
# upside down, vss rail on top; flipped about the axis on the right
set row {
    sg13g2_fill_1 -8.16 v {}
    sg13g2_inv_1 -7.68 v {A clk Y ckn}
    sg13g2_nand2_1 -6.24 v {A ck B undecided Y tg}
    sg13g2_nor2_1 -4.32 v {A opb B qb Y q}
    sg13g2_inv_1 -2.4 v {A op Y opb}
    sg13g2_nor2_1 -0.96 v {A opb B onb Y undecided}
    sg13g2_inv_1 2.4 180 {A on Y onb}
    sg13g2_nor2_1 4.32 180 {A onb B q Y qb}
    sg13g2_inv_1 5.76 180 {A ckn Y ck}
    sg13g2_inv_1 7.2 180 {A qb Y out}
    sg13g2_fill_2 8.16 180 {}
}
# pin Via1 places in each cell, clear of its other Metal1
set cell_pins {
    sg13g2_inv_1 {A {0.4675 1.685} Y {1.0 1.0}}
    sg13g2_nor2_1 {A {0.5 1.685} B {1.47 1.685} Y {1.0 0.9}}
    sg13g2_nand2_1 {A {1.435 1.685} B {0.475 1.685} Y {0.96 1.1}}
}
set cell_nets [dict create]
foreach {cell x orient nets} $row {
    place $cell $x $y_cells $orient
    dict for {pin net} $nets {
        lassign [dict get $cell_pins $cell $pin] cx cy
        set px [expr {$orient eq "v" ? $x + $cx : $x - $cx}]
        set py [expr {$y_cells - $cy}]
        via $net via1 $px $py
        dict lappend cell_nets $net [list $px $py]
    }
}

# GATE CHANNEL
# tracks from the top: ckn, dp and dn, ck, vdd, op, on, vdd, tg. op and on lie between
# like neighbours, ck and ckn apart; tg reaches as far on both sides.
set pins [dict create]
foreach {net name} {ck precharge_l on latchp_l tg tail op latchp_r ck precharge_r dp latchin_l on latchn_l op latchn_r dn latchin_r} {
    dict lappend pins $net [gate_pin $net $name]
}
dict lappend pins dp [list [centre_x [term reset_l left]] $y_nmos_gates]
dict lappend pins dn [list [centre_x [term reset_r right]] $y_nmos_gates]
set down [dict create op -1.775 on 1.775 tg -5.28 ck {-4.805 4.76} ckn 0.05]
set up [dict create op -4.17 on 4.17 ckn {-2.3 2.3} dp -1.79 dn 1.79]
set reach [dict create tg 5.28]
foreach {net track} {ckn 0 dp 1 dn 1 ck 2 op 4 on 5 tg 7} {
    set y [lindex $ch2 $track]
    set xs {}
    if {[dict exists $pins $net]} {
        foreach pin [dict get $pins $net] {
            lassign $pin x yp
            riser $net $x $yp $y
            lappend xs $x
        }
    }
    if {[dict exists $up $net]} {lappend xs {*}[dict get $up $net]}
    # down to the cell channel's op and on track, or straight onto a cell pin
    if {[dict exists $down $net]} {
        foreach x [dict get $down $net] {
            lappend xs $x
            if {$net in {op on ckn}} {
                riser $net $x $y [lindex $ch3 [dict get {op 1 on 1 ckn 3} $net]]
                continue
            }
            foreach pin [dict get $cell_nets $net] {
                lassign $pin px py
                if {abs($px - $x) < 0.01} {riser $net $x $y $py}
            }
        }
    }
    trunk $net $y $xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
}
# vdd shields, tied to the vdd strips at the edges
foreach track {3 6} {
    trunk vdd [lindex $ch2 $track] [list [expr {-$pitch / 2}] [expr {$pitch / 2}]]
}

# CELL CHANNEL
# tracks from the top: xp xn, op on, opb onb, ckn, q, qb, undecided, clk
set nmos_pins [dict create \
    xp [list [centre_x [term latchin_l right]] [centre_x [term latchn_l left]]] \
    xn [list [centre_x [term latchin_r left]] [centre_x [term latchn_r right]]] \
    op [centre_x [term latchn_l right]] on [centre_x [term latchn_r left]]]
foreach name {reset_l reset_r} {
    lassign [gate_pin ckn $name] x y
    dict set nmos_gates $x $y
}
set from_above [dict create op -1.775 on 1.775 ckn 0.05]
foreach {net track} {xp 0 xn 0 op 1 on 1 opb 2 onb 2 ckn 3 q 4 qb 5 undecided 6} {
    set y [lindex $ch3 $track]
    set xs {}
    if {[dict exists $nmos_pins $net]} {
        foreach x [dict get $nmos_pins $net] {
            riser $net $x $y_nmos_pins $y
            lappend xs $x
        }
    }
    if {$net eq "ckn"} {
        dict for {x yp} $nmos_gates {
            riser ckn $x $yp $y
            lappend xs $x
        }
    }
    if {[dict exists $from_above $net]} {lappend xs [dict get $from_above $net]}
    if {[dict exists $cell_nets $net]} {
        foreach pin [dict get $cell_nets $net] {
            lassign $pin x yp
            riser $net $x $yp $y
            lappend xs $x
        }
    }
    trunk $net $y $xs
}
# clock line across the whole cell, so that the row joins it from cell to cell
set y_clk [lindex $ch3 7]
lassign [lindex [dict get $cell_nets clk] 0] x yp
riser clk $x $yp $y_clk
shape clk metal3 [expr {-$pitch / 2}] [expr {$y_clk - 0.15}] [expr {$pitch / 2}] [expr {$y_clk + 0.15}]
via clk via2 $x $y_clk
# output down to the bottom edge
lassign [lindex [dict get $cell_nets out] 0] x yp
riser out $x $yp $cell_bottom

# SUPPLIES
# vdd on Metal2 centred on both edges, from the well tap rail to the cells' vdd
# rail; neighbours draw the same strip
set y_vdd [expr {$y_cells - 3.78}]
foreach sign {-1 1} {
    set x [expr {$sign * $pitch / 2}]
    shape vdd metal2 [expr {$x - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x + 0.15}] [expr {$y_rail + 0.15}]
    via vdd via1 $x $y_rail
    via vdd via1 $x $y_vdd
}

# PORTS
# labelled in the comparator too, so that it can be extracted alone
foreach {net sign offset} {inp -1 0.25 refn -1 -0.25 inn 1 0.25 refp 1 -0.25} {
    set x [expr {$sign * ($column + $offset)}]
    port_label $net metal3 [expr {$x - 0.1}] [expr {$cell_top - 0.3}] [expr {$x + 0.1}] $cell_top
}
port_label clk metal3 [expr {-$pitch / 2}] [expr {$y_clk - 0.15}] [expr {0.5 - $pitch / 2}] [expr {$y_clk + 0.15}]
port_label out metal2 6.1 $cell_bottom 6.3 [expr {$cell_bottom + 0.4}]
port_label vss metal1 [expr {-$pitch / 2}] [expr {$y_cells - 0.22}] [expr {1.0 - $pitch / 2}] [expr {$y_cells + 0.22}]
port_label vdd metal1 [expr {-$pitch / 2}] [expr {$y_vdd - 0.22}] [expr {1.0 - $pitch / 2}] [expr {$y_vdd + 0.22}]

spacing_check

# BANK
load comp_bank
tech unlock *
set shapes {}
set n 6
set x_first 0.0
for {set j 0} {$j < $n} {incr j} {
    place comp_coarse [expr {$x_first + $j * $pitch}] 0
}
set x_left [expr {$x_first - $pitch / 2}]
set x_right [expr {$x_first + ($n - 1) * $pitch + $pitch / 2}]

# hold and tap lines on Metal4, the same length, shields on vss
proc band_y {k} {
    global band_y0 band_pitch
    return [expr {$band_y0 + $k * $band_pitch}]
}
set k 0
foreach name $band {
    set y [band_y $k]
    if {$name eq "shield"} {
        shape vss metal4 [expr {$x_left - 1.0}] [expr {$y - 0.15}] [expr {$x_right + 1.0}] [expr {$y + 0.15}]
    } else {
        shape $name metal4 [expr {$x_left - 1.0}] [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
        port_label $name metal4 [expr {$x_left - 1.0}] [expr {$y - 0.15}] [expr {$x_left - 0.5}] [expr {$y + 0.15}]
    }
    dict set line_y $name $y
    incr k
}

# each comparator: four Metal3 stubs through the whole band, one Via3 each
set y_band_top [expr {[band_y [expr {[llength $band] - 2}]] + 0.15}]
for {set j 0} {$j < $n} {incr j} {
    set xc [expr {$x_first + $j * $pitch}]
    lassign [lindex $taps $j] refp refn
    foreach {net x} [list holdp [expr {-$column - 0.25}] $refn [expr {-$column + 0.25}] $refp [expr {$column - 0.25}] holdn [expr {$column + 0.25}]] {
        riser $net [expr {$xc + $x}] $cell_top $y_band_top metal3
        via $net via3 [expr {$xc + $x}] [dict get $line_y $net]
    }
}

# shields: joined on Metal5 past the right end, down to the cells' vss rail on Metal3
set x_tie [expr {$x_right + 0.6}]
set k 0
foreach name $band {
    if {$name eq "shield"} {via vss via4 $x_tie [band_y $k]}
    incr k
}
rect metal5 [expr {$x_tie - 0.15}] [expr {[band_y 0] - 0.15}] [expr {$x_tie + 0.15}] [expr {[band_y [expr {[llength $band] - 1}]] + 0.15}]
via vss via3 $x_tie [band_y 0]
riser vss $x_tie [band_y 0] $y_cells metal3
via vss via2 $x_tie $y_cells
via vss via1 $x_tie $y_cells
rect metal2 [expr {$x_tie - 0.15}] [expr {$y_cells - 0.3}] [expr {$x_tie + 0.15}] [expr {$y_cells + 0.3}]
rect metal1 $x_right [expr {$y_cells - 0.22}] [expr {$x_tie + 0.15}] [expr {$y_cells + 0.22}]

# PORTS
port_label vss metal1 [expr {$x_left - 1.0}] [expr {$y_cells - 0.22}] $x_left [expr {$y_cells + 0.22}]
port_label vdd metal1 [expr {$x_left - 1.0}] [expr {$y_vdd - 0.22}] $x_left [expr {$y_vdd + 0.22}]
set y_clk [lindex $ch3 7]
port_label cclk metal3 [expr {$x_left - 1.0}] [expr {$y_clk - 0.15}] $x_left [expr {$y_clk + 0.15}]
for {set j 0} {$j < $n} {incr j} {
    set x [expr {$x_first + $j * $pitch + 6.2}]
    port_label c$j metal2 [expr {$x - 0.1}] $cell_bottom [expr {$x + 0.1}] [expr {$cell_bottom + 0.4}]
}

# OUTPUT
select top cell
puts "comp_bank size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
