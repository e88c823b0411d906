# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
# a via of one cut centred on x y
proc via {layer x y {h 0.15}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}
proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
# Via1 on a narrow standard-cell pin, 0.21 wide
proc pin_via {x y} {
    rect via1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}
# vias from one metal up to another, Metal1 being 1; pads of 0.39 on the metals
# below the top one, from Metal2 up, meet the minimum area
proc stack {x y bottom top} {
    for {set i $bottom} {$i < $top} {incr i} {via via$i $x $y}
    for {set i [expr {max($bottom, 2)}]} {$i < $top} {incr i} {via m$i $x $y 0.195}
}
# wires 0.3 wide unless a half width is given, from point to point
proc hwire {layer x0 x1 y {h 0.15}} {
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y0 y1 {h 0.15}} {
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# DEVICES
# One cell a device kind from the kit's generators. Contact column k of a device sits at
# (k - nf/2) (l + 0.38) from its centre; gate pads sit above (top 1) or below it,
# joined on Metal1 unless the fingers belong to different devices.
proc kit_device {cell type w l nf top {joined 1}} {
    global geometry
    load $cell
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {1 - $top}] conn_gates $joined \
             viagate 0 viasrc 0 viadrn 0 doports 0]]
    set contact [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set x0 [expr {-$nf / 2.0 * ($l + 0.38)}]
    box values [expr {$x0 - 0.05}]um -10um [expr {$x0 + 0.05}]um 10um
    select clear
    select area $contact
    lassign [select bbox] a column_bottom b column_top
    box values [expr {$x0 + ($l + 0.38) / 2 - 0.02}]um -10um [expr {$x0 + ($l + 0.38) / 2 + 0.02}]um 10um
    select clear
    select area pc
    lassign [select bbox] a pad_bottom b pad_top
    select clear
    dict set geometry $cell [dict create pitch [expr {$l + 0.38}] nf $nf \
        bottom $column_bottom top $column_top pad [expr {($pad_bottom + $pad_top) / 2}]]
}
# x of contact column k, y of the gate pad, contact span
proc column {cell x k} {
    global geometry
    set g [dict get $geometry $cell]
    return [expr {$x + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}
proc pad {cell y} {
    global geometry
    return [expr {$y + [dict get $geometry $cell pad]}]
}
proc span {cell y} {
    global geometry
    return [list [expr {$y + [dict get $geometry $cell bottom]}] [expr {$y + [dict get $geometry $cell top]}]]
}
