# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/sampler.tcl

# PARAMETERS
set w_top 0.42         ;# switch widths, as in the schematic
set w_hold 0.5
set w_dummy 0.25
set y_npad 3.0         ;# gate pads of the switch row
set y_boost 3.2        ;# boost strap on Metal2
set y_ppad 3.4         ;# gate pads of the PMOS row
set y_column 2.71      ;# top of every contact column in the NMOS row
set x_switch 15.0      ;# first device of the switch row
set out build/sampler.gds

# HELPERS
source layout/lib/draw.tcl

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

kit_device sampler_top nmos $w_top 0.13 1 1
kit_device sampler_pass nmos $w_hold 0.13 1 1
kit_device sampler_keep nmos 0.15 0.3 1 1
# The keeper's gate pad is drawn 0.145 from its contacts' Metal1, so it is lifted
# by 0.05 and its poly stretched down to the gate.
load sampler_keep
box values -1um 0.06um 1um 1um
select area
move n 0.05um
rect poly -0.15 0.0 0.15 0.2
dict set geometry sampler_keep pad [expr {[dict get $geometry sampler_keep pad] + 0.05}]
kit_device sampler_dummy nmos $w_dummy 0.13 1 0
kit_device sampler_off nmos 1 0.13 2 1 0
kit_device sampler_bottom nmos 0.5 0.13 1 1
kit_device sampler_start nmos 1 0.13 1 1
kit_device sampler_charge pmos 0.5 0.13 1 0
kit_device sampler_gn_off pmos 0.3 0.13 1 0
kit_device sampler_connect pmos 1 0.13 1 1

load sampler_boot
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 7.3 l 7.3 doports 0}]
load sampler_hold
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 25.8 l 25.8 doports 0}]

load sampler
tech unlock *

# device origin with its contact columns' top at y_column, or its gate pad at y
proc at_column {cell} {
    global geometry y_column
    return [expr {$y_column - [dict get $geometry $cell top]}]
}
proc at_pad {cell y} {
    global geometry
    return [expr {$y - [dict get $geometry $cell pad]}]
}

proc x_of {name k} {
    global where
    lassign [dict get $where $name] cell x y
    return [column $cell $x $k]
}
proc pad_of {name} {
    global where
    lassign [dict get $where $name] cell x y
    return [list $x [pad $cell $y]]
}
# Metal1 from contact column k of a device on to y
proc reach {name k y} {
    global where
    lassign [dict get $where $name] cell x y0
    lassign [span $cell $y0] bottom top
    set xk [column $cell $x $k]
    rect m1 [expr {$xk - 0.08}] [expr {min($bottom, $y)}] [expr {$xk + 0.08}] [expr {max($top, $y)}]
}

# NMOS ROW
# left to right: bottom-plate switch, gate start and discharge pair with their gates
# up towards the standard cells, then the keeper, input switch, hold dummy, hold
# switch and top switch, all but the dummy with their gates on the boost strap
set devices {
    bottom sampler_bottom -4.2  pad
    start  sampler_start  -3.0  pad
    off    sampler_off    -1.6  pad
    keep   sampler_keep   0.0   pad
    input  sampler_pass   1.35  pad
    dummy  sampler_dummy  2.6   column
    hold   sampler_pass   3.75  pad
    top    sampler_top    4.95  pad
}
foreach {name cell dx mode} $devices {
    set x [expr {$x_switch + $dx}]
    set y [expr {$mode eq "pad" ? [at_pad $cell $y_npad] : [at_column $cell]}]
    place $cell $x $y
    dict set where $name [list $cell $x $y]
}

# PMOS ROW
# on the bt well above the strap: charge and gate-off devices with their gates
# down on the strap, the connect device with its gate up
set devices {
    charge  sampler_charge  1.35 pad
    connect sampler_connect 2.55 bottom
    gn_off  sampler_gn_off  3.75 pad
}
set y_pdiff 3.62
foreach {name cell dx mode} $devices {
    set x [expr {$x_switch + $dx}]
    if {$mode eq "pad"} {
        set y [at_pad $cell $y_ppad]
    } else {
        set y [expr {$y_pdiff + 0.07 - [dict get $geometry $cell bottom]}]
    }
    place $cell $x $y
    dict set where $name [list $cell $x $y]
}
# the gate pads of the charge and gate-off devices merge with those below them
foreach {upper lower} {charge input gn_off hold} {
    lassign [pad_of $upper] x y1
    lassign [pad_of $lower] x y0
    rect poly [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}
rect nwell [expr {$x_switch + 0.3}] 3.25 [expr {$x_switch + 5.3}] 5.1

# well tap, tied to bt beside the gate-off device
set x_ntap [expr {$x_switch + 4.8}]
rect nsubdiff [expr {$x_ntap - 0.25}] 3.7 [expr {$x_ntap + 0.25}] 4.6
rect nsubdiffcont [expr {$x_ntap - 0.1}] 3.8 [expr {$x_ntap + 0.1}] 4.5
rect m1 [expr {$x_ntap - 0.25}] 3.7 [expr {$x_ntap + 0.25}] 4.6

# substrate tap and vss rail along the bottom
set y_rail 0.25
set x_rail0 9.8
set x_rail1 [expr {$x_switch - 0.2}]
rect psubdiff $x_rail0 0.1 $x_rail1 0.4
rect psubdiffcont [expr {$x_rail0 + 0.1}] 0.17 [expr {$x_rail1 - 0.1}] 0.33
rect m1 $x_rail0 0.05 $x_rail1 0.45

# BOOST
# Metal2 strap from the discharge cascode to the top switch, a Via1 on every gate
# pad, and on the connect device's drain
set y_low 2.3
set x_jog [expr {$x_switch - 0.65}]
foreach name {keep input hold top charge gn_off} {
    lassign [pad_of $name] x y
    vwire m1 $x $y $y_boost 0.08
    via via1 $x $y_boost
}
reach connect 1 $y_boost
via via1 [x_of connect 1] $y_boost
reach off 2 $y_low
via via1 [x_of off 2] $y_low
hwire m2 [x_of off 2] $x_jog $y_low
vwire m2 $x_jog $y_low $y_boost
hwire m2 $x_jog [lindex [pad_of top] 0] $y_boost

# vss shield on Metal3 over the strap, tied to the hold capacitor's top plate
set x_shield0 [expr {$x_switch - 0.3}]
set x_shield1 [expr {$x_switch + 5.55}]
rect m3 $x_shield0 [expr {$y_boost - 0.3}] $x_shield1 [expr {$y_boost + 0.3}]
set x_tie [expr {$x_shield1 - 0.15}]
set y_tie 9.0
vwire m3 $x_tie $y_boost $y_tie
stack $x_tie $y_tie 3 5
via via5 $x_tie $y_tie 0.31
rect metal6 [expr {$x_tie - 0.82}] [expr {$y_tie - 0.82}] [expr {$x_tie + 0.82}] 11.5

# TRACKS BELOW THE ROW
# Metal2, 0.2 wide: vin lowest, then bb, then gn
set y_vin 0.45
set y_bb 1.0
set y_gn 1.5
foreach {name k} {input 1 hold 1 top 0} {
    reach $name $k $y_vin
    via via1 [x_of $name $k] $y_vin
}
set x_cb_bb 8.6
hwire m2 0 [x_of top 0] $y_vin 0.1
foreach {name k} {bottom 1 start 0 keep 1 input 0} {
    reach $name $k $y_bb
    via via1 [x_of $name $k] $y_bb
}
hwire m2 $x_cb_bb [x_of input 0] $y_bb 0.1
foreach {name k} {start 1 keep 0} {
    reach $name $k $y_gn
    via via1 [x_of $name $k] $y_gn
}
hwire m2 [x_of start 1] [x_of keep 0] $y_gn 0.1
foreach {name k} {bottom 0 off 0} {
    reach $name $k $y_rail
}

# TOP
# straight down from the switch to TopMetal1 at the bottom edge
set y_top 1.3
set x_top [x_of top 1]
reach top 1 $y_top
stack $x_top $y_top 1 5
via via5 $x_top $y_top 0.31
rect metal6 [expr {$x_top - 0.82}] 0 [expr {$x_top + 0.82}] [expr {$y_top + 0.82}]
port_label top metal6 [expr {$x_top - 0.82}] 0 [expr {$x_top + 0.82}] 0.5

# HOLD
# dummy columns and the hold switch joined on Metal1, up on Metal5 into the capacitor plate
set x_hold [x_of hold 0]
rect m1 [expr {[x_of dummy 0] - 0.08}] 2.55 [expr {$x_hold + 0.08}] 2.71
set y_hold 2.2
reach hold 0 $y_hold
stack $x_hold $y_hold 1 5
vwire m5 $x_hold $y_hold 10.5 0.15
set y_hold_port 36.5
via via4 $x_hold $y_hold_port
rect m4 [expr {$x_hold - 0.15}] $y_hold_port [expr {$x_hold + 0.15}] 37.0
port_label hold m4 [expr {$x_hold - 0.15}] 36.7 [expr {$x_hold + 0.15}] 37.0

# PMOS CONNECTIONS
# bt on Metal3 over the row, then on Metal4 to the bootstrap capacitor
set y_bt 4.4
set y_pvia 3.87
via via1 [x_of charge 1] $y_pvia
vwire m2 [x_of charge 1] $y_pvia $y_bt
stack [x_of charge 1] $y_bt 2 4
stack [x_of connect 0] $y_bt 1 3
rect m1 [x_of gn_off 1] 3.69 $x_ntap 3.85
stack $x_ntap $y_bt 1 3
hwire m3 [x_of charge 1] $x_ntap $y_bt
set x_cb_bt 9.8
hwire m4 $x_cb_bt [x_of charge 1] $y_bt
stack $x_cb_bt $y_bt 4 5
via via5 $x_cb_bt $y_bt 0.31
rect metal6 8.0 [expr {$y_bt - 0.82}] [expr {$x_cb_bt + 0.82}] [expr {$y_bt + 0.82}]

# gn: the gate-off drain and the connect gate, over the strap's end and down on Metal3
set x_gn_drop [expr {$x_switch - 0.75}]
set y_gn_top 5.07
via via1 [x_of gn_off 0] 3.82
vwire m2 [x_of gn_off 0] 3.82 $y_gn_top
lassign [pad_of connect] x_connect y_connect
vwire m1 $x_connect $y_connect $y_gn_top 0.08
via via1 $x_connect $y_gn_top
hwire m2 $x_gn_drop [x_of gn_off 0] $y_gn_top
stack $x_gn_drop $y_gn_top 2 3
vwire m3 $x_gn_drop $y_gn $y_gn_top
via via2 $x_gn_drop $y_gn
hwire m2 $x_gn_drop [x_of keep 0] $y_gn

# BOOTSTRAP BOTTOM PLATE
stack $x_cb_bb $y_bb 2 5

# STANDARD CELLS
# buffer then inverter, their vss rail facing the row
set y_cells 4.8
set x_buf 10.3
set x_inv [expr {$x_buf + 1.92}]
place sg13g2_buf_1 $x_buf $y_cells
place sg13g2_inv_1 $x_inv $y_cells

# s: buffer output to the inverter input and the start gate
set x_s [lindex [pad_of start] 0]
set y_gate_via 3.55
vwire m1 $x_s 3.0 $y_gate_via 0.08
via via1 $x_s $y_gate_via
set y_s [expr {$y_cells + 1.685}]
vwire m2 $x_s $y_gate_via $y_s
pin_via [expr {$x_inv + 0.4675}] $y_s
hwire m2 [expr {$x_buf + 1.45}] [expr {$x_inv + 0.4675}] $y_s
pin_via [expr {$x_buf + 1.45}] [expr {$y_cells + 2.5}]
vwire m2 [expr {$x_buf + 1.45}] $y_s [expr {$y_cells + 2.5}]

# sb: inverter output to the discharge gate, the bottom-plate gate and the dummy
set x_sb [expr {$x_inv + 0.97}]
set x_off_sb [expr {[x_of off 0] + 0.255}]
set y_sb_pin [expr {$y_cells + 0.8}]
pin_via $x_sb $y_sb_pin
vwire m1 $x_off_sb 3.0 $y_gate_via 0.08
via via1 $x_off_sb $y_gate_via
vwire m2 $x_off_sb 2.2 $y_gate_via
hwire m2 $x_off_sb $x_sb $y_gate_via
vwire m2 $x_sb $y_gate_via $y_sb_pin 0.1
set x_sb_jog 12.6
lassign [pad_of bottom] x_bottom
vwire m1 $x_bottom 3.0 $y_gate_via 0.08
stack $x_bottom $y_gate_via 1 3
stack $x_sb_jog $y_gate_via 2 3
hwire m3 $x_bottom $x_sb_jog $y_gate_via
rect m2 [expr {$x_sb_jog - 0.195}] [expr {$y_gate_via - 0.195}] [expr {$x_off_sb + 0.15}] [expr {$y_gate_via + 0.15}]
lassign [pad_of dummy] x_dummy y_dummy
set y_dummy_via 2.03
vwire m1 $x_dummy $y_dummy_via $y_dummy 0.08
stack $x_dummy $y_dummy_via 1 4
stack $x_off_sb 2.2 2 4
hwire m4 $x_off_sb $x_dummy 2.2
vwire m4 $x_dummy $y_dummy_via 2.2

# vdd: discharge cascode gate, charge source and the standard cells' rail
set x_off_vdd [expr {[x_of off 1] + 0.255}]
set y_vdd_rail [expr {$y_cells + 3.78}]
vwire m1 $x_off_vdd 3.0 4.0 0.08
via via1 $x_off_vdd 4.0
via via1 [x_of charge 0] $y_pvia
vwire m2 $x_off_vdd $y_pvia 4.0 0.1
hwire m2 $x_off_vdd [x_of charge 0] $y_pvia 0.1
vwire m2 $x_off_vdd 4.0 $y_vdd_rail 0.1
via via1 $x_off_vdd $y_vdd_rail
port_label vdd m1 $x_buf [expr {$y_vdd_rail - 0.22}] [expr {$x_buf + 0.5}] [expr {$y_vdd_rail + 0.22}]

# sample in from the left edge
set y_sample [expr {$y_cells + 2.6}]
pin_via [expr {$x_buf + 0.48}] [expr {$y_cells + 2.095}]
vwire m2 [expr {$x_buf + 0.48}] [expr {$y_cells + 2.095}] $y_sample
hwire m2 0 [expr {$x_buf + 0.48}] $y_sample
port_label sample m2 0 [expr {$y_sample - 0.15}] 0.3 [expr {$y_sample + 0.15}]
port_label vin m2 0 [expr {$y_vin - 0.1}] 0.3 [expr {$y_vin + 0.1}]

# VSS
# bottom rail up to the cells' rail, and the hold capacitor's top plate down to it
set x_vss 9.9
vwire m1 $x_vss $y_rail $y_cells 0.1
rect m1 $x_vss [expr {$y_cells - 0.22}] $x_buf [expr {$y_cells + 0.22}]
set y_vss_tie 9.4
set x_vss_tie 11.2
stack $x_vss $y_cells 1 3
vwire m3 $x_vss $y_cells $y_vss_tie
hwire m3 $x_vss $x_vss_tie $y_vss_tie
stack $x_vss_tie $y_vss_tie 3 5
via via5 $x_vss_tie $y_vss_tie 0.31
rect metal6 [expr {$x_vss_tie - 0.82}] [expr {$y_vss_tie - 0.82}] [expr {$x_vss_tie + 0.82}] 11.5
port_label vss m1 $x_rail0 0.05 [expr {$x_rail0 + 0.5}] 0.45

# CAPACITORS
place sampler_boot 4.85 4.75
place sampler_hold 14.0 23.5

# OUTPUT
select top cell
puts "sampler size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
