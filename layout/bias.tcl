# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/bias.tcl
# Cd on the left and Cr on the right, bottom plates on vdd over everything else: the
# standard cells, switches and diode under Cd, the rhigh string under Cr.

# PARAMETERS
set x_cd 11.25         ;# capacitor centres
set x_cr 32.0
set y_cap 8.75
set y_cells 0.9        ;# vss rail of the standard-cell row
set y_nmos 2.4         ;# string switch, share switch and hold, 0.3 clear of the tap's pSD
set y_pmos 7.5         ;# diode and clamp
set x_string 19.0
set x_share 20.6
set x_hold 22.4
set x_diode 5.0
set x_clamp 8.5
set x_vbias_pad 1.18   ;# top plates down to Metal4 beside the bottom plates
set x_a_pad 21.7
set y_a_pad 5.5
set y_vbias $y_cap     ;# vbias run on Metal3 and its exit on Metal2
set y_pdb 3.6          ;# Metal2
set y_pdi 4.0          ;# Metal3
set y_nr 0.3           ;# Metal2
set res_l 14.8
set res_pitch 0.86     ;# nSD and EXTBlock, grown 0.18 round each body, just merge
set out build/bias.gds

# HELPERS
source layout/lib/draw.tcl
# up from Metal(bottom) onto a Metal5 plate, with a Metal4 pad of the minimum area
proc to_m5 {x y bottom} {
    stack $x $y $bottom 4
    via m4 $x $y 0.195
    via via4 $x $y
}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

kit_device bias_diode pmos 2 2 1 1
kit_device bias_clamp pmos 0.5 0.13 1 1
kit_device bias_switch nmos 1 0.13 1 1

load bias_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 16.3 l 16.3 doports 0}]

load bias_string
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [list w 0.5 l $res_l nx 1 bar 0 guard 0 vias 0 doports 0]]

load bias
tech unlock *

# STANDARD CELLS
# nor2 and nand2 with their inputs tied, pins from the LEF
place sg13g2_nor2_1 3.0 $y_cells
place sg13g2_nand2_1 4.92 $y_cells
set y_vdd [expr {$y_cells + 3.78}]
rect m1 3.0 [expr {$y_cells - 0.22}] 23.0 [expr {$y_cells + 0.22}]
rect m1 3.0 [expr {$y_vdd - 0.22}] 9.3 [expr {$y_vdd + 0.22}]
set y_in [expr {$y_cells + 1.685}]
# pd_core onto both nor2 inputs, down to the bottom edge
pin_via 3.515 $y_in
pin_via 4.4125 $y_in
hwire m2 3.515 4.4125 $y_in
vwire m2 3.515 $y_in 0.15
port_label pd_core m2 3.365 0 3.665 0.3
# pdb from the nor2 output onto both nand2 inputs
set y_nor_out [expr {$y_cells + 2.8}]
pin_via 4.41 $y_nor_out
pin_via 5.395 $y_in
pin_via 6.355 $y_in
hwire m2 4.41 5.0 $y_nor_out
vwire m2 5.0 $y_nor_out $y_in
hwire m2 5.0 7.5 $y_in
vwire m2 7.5 $y_in $y_pdb
hwire m2 7.5 $x_share $y_pdb
# pdi from the nand2 output on Metal3 to the hold gate
set y_nand_out [expr {$y_cells + 2.9}]
pin_via 5.88 $y_nand_out
stack 5.88 $y_nand_out 2 3
vwire m3 5.88 $y_nand_out $y_pdi
hwire m3 5.88 $x_hold $y_pdi

# SWITCHES
# substrate tap under the vss rail
rect psubdiff 7.3 [expr {$y_cells - 0.25}] 23.0 [expr {$y_cells + 0.25}]
rect psubdiffcont 7.4 [expr {$y_cells - 0.15}] 22.9 [expr {$y_cells + 0.15}]
foreach x [list $x_string $x_share $x_hold] {
    place bias_switch $x $y_nmos
    set y_gate [pad bias_switch $y_nmos]
    vwire m1 $x $y_gate $y_pdb 0.08
    via via1 $x $y_pdb
}
lassign [span bias_switch $y_nmos] nmos_bottom nmos_top
# sources to the vss rail: the string switch's right column, the hold's right column
foreach x [list [column bias_switch $x_string 1] [column bias_switch $x_hold 1]] {
    rect m1 [expr {$x - 0.08}] $y_cells [expr {$x + 0.08}] $nmos_top
}
# hold gate on pdi
vwire m2 $x_hold $y_pdb $y_pdi
stack $x_hold $y_pdi 2 3
# a: share switch's right column and the hold's left column
set y_a_low [expr {$y_nmos + 0.15}]
set y_vbias_low [expr {$y_nmos - 0.38}]
foreach x [list [column bias_switch $x_share 1] [column bias_switch $x_hold 0]] {
    via via1 $x $y_a_low
}
hwire m2 [column bias_switch $x_share 1] [column bias_switch $x_hold 0] $y_a_low
vwire m2 $x_a_pad $y_a_low $y_a_pad
# vbias: share switch's left column
via via1 [column bias_switch $x_share 0] $y_vbias_low
# nr: string switch's left column
set x_nr [column bias_switch $x_string 0]
via via1 $x_nr $y_vbias_low
vwire m2 $x_nr $y_nr $y_vbias_low

# DIODE AND CLAMP
rect nwell 2.76 4.5 9.9 9.4
place bias_diode $x_diode $y_pmos
place bias_clamp $x_clamp $y_pmos
lassign [span bias_diode $y_pmos] diode_bottom diode_top
# diode: drain on the left joined to the gate, source on the right to the vdd rail
set x_drain [column bias_diode $x_diode 0]
rect m1 [expr {$x_drain - 0.08}] [expr {$diode_top - 0.1}] [expr {$x_drain + 0.45}] [expr {[pad bias_diode $y_pmos] + 0.08}]
stack [expr {$x_drain + 0.15}] $y_vbias 1 3
vwire m1 [expr {$x_drain + 0.15}] [expr {$diode_top - 0.1}] $y_vbias 0.15
set x [column bias_diode $x_diode 1]
rect m1 [expr {$x - 0.08}] $y_vdd [expr {$x + 0.08}] $diode_bottom
# clamp: vbias on the left, vdd on the right, gate on pdb
lassign [span bias_clamp $y_pmos] clamp_bottom clamp_top
set x_clamp_vbias [column bias_clamp $x_clamp 0]
set y_clamp_via 6.6
rect m1 [expr {$x_clamp_vbias - 0.08}] $y_clamp_via [expr {$x_clamp_vbias + 0.08}] $clamp_top
stack $x_clamp_vbias $y_clamp_via 1 3
vwire m3 $x_clamp_vbias $y_clamp_via $y_vbias
set x [column bias_clamp $x_clamp 1]
rect m1 [expr {$x - 0.08}] $y_vdd [expr {$x + 0.08}] $clamp_top
set y_clamp_gate 8.3
vwire m1 $x_clamp [pad bias_clamp $y_pmos] $y_clamp_gate 0.08
via via1 $x_clamp $y_clamp_gate
hwire m2 $x_clamp 9.4 $y_clamp_gate
vwire m2 9.4 $y_pdb $y_clamp_gate

# RESISTOR STRING
# sixteen units, vbias into the bottom of the first, nr out of the bottom of the last;
# neighbours joined on Metal1 alternately at the bottom and the top
for {set k 0} {$k < 16} {incr k} {
    place bias_string [expr {$x_cr + ($k - 7.5) * $res_pitch}] $y_cap
}
set y_head_top [expr {$y_cap + $res_l / 2 + 0.24}]
set y_head_bottom [expr {$y_cap - $res_l / 2 - 0.24}]
for {set k 0} {$k < 15} {incr k} {
    set x0 [expr {$x_cr + ($k - 7.5) * $res_pitch}]
    set x1 [expr {$x0 + $res_pitch}]
    set y [expr {$k % 2 ? $y_head_bottom : $y_head_top}]
    rect m1 [expr {$x0 - 0.23}] [expr {$y - 0.145}] [expr {$x1 + 0.23}] [expr {$y + 0.145}]
}
set x_first [expr {$x_cr - 7.5 * $res_pitch}]
set x_last [expr {$x_cr + 7.5 * $res_pitch}]
via via1 $x_last $y_head_bottom
vwire m2 $x_last $y_nr $y_head_bottom
hwire m2 $x_nr $x_last $y_nr

# VBIAS
# on Metal3 from the Cd pad past the diode and the clamp to the first unit, and on
# Metal2 under the string to the share switch
hwire m3 $x_vbias_pad $x_first $y_vbias
vwire m3 $x_first $y_head_bottom $y_vbias
stack $x_first $y_head_bottom 1 3
via via2 $x_first $y_vbias_low
hwire m2 [column bias_switch $x_share 0] $x_first $y_vbias_low

# CAPACITORS
# top plates on TopMetal1 out to a Metal5 pad clear of the bottom plates, and down
place bias_cap $x_cd $y_cap
place bias_cap $x_cr $y_cap
proc top_plate_pad {x y x_plate} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] $x_plate [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via via5 $x $y 0.31
    to_m5 $x $y 2
}
top_plate_pad $x_vbias_pad $y_vbias [expr {$x_cd - 7.0}]
top_plate_pad $x_a_pad $y_a_pad [expr {$x_cr - 7.0}]
# bottom plates joined above the a pad, and down to the vdd rail
rect m5 [expr {$x_cd + 8.75}] [expr {$y_cap + 6.0}] [expr {$x_cr - 8.75}] [expr {$y_cap + 8.75}]
foreach x {10.5 16.0} {
    to_m5 $x $y_vdd 1
}
rect m1 9.0 [expr {$y_vdd - 0.22}] 16.0 [expr {$y_vdd + 0.22}]

# VBIAS EXIT
# Metal2 to the left edge between two vdd lines, which rise onto the bottom plate
rect m2 0 [expr {$y_vbias - 0.15}] $x_vbias_pad [expr {$y_vbias + 0.15}]
foreach side {-1 1} {
    set y [expr {$y_vbias + $side * 0.65}]
    rect m2 0 [expr {$y - 0.15}] 3.2 [expr {$y + 0.15}]
    to_m5 3.0 $y 2
}
port_label vbias m2 0 [expr {$y_vbias - 0.15}] 0.3 [expr {$y_vbias + 0.15}]
port_label vdd m1 3.0 [expr {$y_vdd - 0.22}] 3.5 [expr {$y_vdd + 0.22}]
port_label vss m1 3.0 [expr {$y_cells - 0.22}] 3.5 [expr {$y_cells + 0.22}]

# OUTPUT
select top cell
puts "bias size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
