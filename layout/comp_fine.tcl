# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/comp_fine.tcl
# The cell is mirrored about x = 0: the dp side on the left, the dn side on the right.

# PARAMETERS
set pair_w 1.5         ;# one finger of the input pair, two fingers a device
set pair_l 0.3
set y_cells 3.78       ;# standard cells upside down: vdd rail at y 0, vss rail here
set y_nmos 5.1         ;# latch NMOS row
set y_pmos 8.1         ;# latch PMOS row, six tracks below it
set y_tap 9.4          ;# vdd well tap across the cell
set y_tail 11.0        ;# tail switch, its clock via clear of the tap
set x_riser 3.1        ;# dp and dn on Metal4 from the pair down to the latch
set x_rail 6.9         ;# half length of the rails
set x_tap_out 4.2      ;# outer edge of the well taps beside the pair
set x_well 4.7
set y_bias_top -1.0    ;# bias device below the standard cells' vdd rail
set cap_gap 0.5        ;# drain capacitor plate to the top plate's Metal5 pad
set out build/comp_fine.gds

# HELPERS
source layout/lib/draw.tcl

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

kit_device fine_pair pmos $pair_w $pair_l 2 1 0
kit_device fine_dummy pmos $pair_w $pair_l 1 1
kit_device fine_bias pmos 5 1 4 0
kit_device fine_tail pmos 1 0.13 1 0
kit_device fine_latch_n nmos 1 0.2 1 1
kit_device fine_latch_in nmos 1 0.5 1 1
kit_device fine_reset nmos 0.3 0.13 1 1
kit_device fine_latch_p pmos 1 0.2 1 0
kit_device fine_precharge pmos 0.3 0.13 1 0

load fine_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 3.5 l 3.5 doports 0}]

load comp_fine
tech unlock *

# INPUT PAIR
# Fingers A B | B A, A on inp: the two halves are mirror images, so each drain has
# two end diffusions and the gates sit on one common centroid. The halves are 1.7
# apart, which leaves the two middle contact columns at contact spacing; diffusion
# and Metal1 fill the gap between them.
# Below the pair, from the top: dn on Metal2, dp on Metal3, s on Metal1, then the tail.
set y_s [expr {$y_tail + 0.85}]
set y_dp [expr {$y_s + 0.55}]
set y_dn [expr {$y_dp + 0.6}]
set y_pair [expr {$y_dn + 0.5 - [dict get $geometry fine_pair bottom]}]
set half [expr {($pair_l + 0.38) + 0.17}]
place fine_pair [expr {-$half}] $y_pair
place fine_pair $half $y_pair
lassign [span fine_pair $y_pair] pair_bottom pair_top
rect pdiff -0.2 [expr {$pair_bottom - 0.07}] 0.2 [expr {$pair_top + 0.07}]
rect m1 -0.25 $pair_bottom 0.25 $pair_top
set y_gate [pad fine_pair $y_pair]
set x_inp [expr {$half + 0.5 * ($pair_l + 0.38)}]
set x_inn [expr {$half - 0.5 * ($pair_l + 0.38)}]
set x_s $half
set x_dp [column fine_pair $half 2]

# dummies, every terminal on vdd, Metal1 out to the tap.
# They sit 0.4 further out than contact spacing: dp's outer columns face them, and
# at contact spacing they added 0.24 fF to dp's wiring.
set x_dummy [expr {$x_dp + 0.15 + 0.21 + 0.49 + 0.4}]
foreach side {-1 1} {
    set x [expr {$side * $x_dummy}]
    place fine_dummy $x $y_pair
    rect m1 [expr {min($x - $side * 0.42, $side * ($x_tap_out - 0.25))}] $pair_bottom [expr {max($x - $side * 0.42, $side * ($x_tap_out - 0.25))}] [expr {$y_gate + 0.08}]
}

# inn: the inner gates joined on Metal1, Metal2 pad for the port.
# The pad is drawn 1.9 long so that inn carries inp's wiring within 0.1 fF
# (0.960 and 0.913 fF extracted); a shorter pad leaves inn 0.13 fF light.
rect m1 [expr {-$x_inn - 0.08}] [expr {$y_gate - 0.08}] [expr {$x_inn + 0.08}] [expr {$y_gate + 0.08}]
set y_inn [expr {$y_gate + 0.2}]
vwire m1 0 $y_gate $y_inn 0.08
via via1 0 $y_inn
set inn_reach 0.95
rect m2 [expr {-$inn_reach}] [expr {$y_inn - 0.15}] $inn_reach [expr {$y_inn + 0.15}]
# inp: the outer gates up on Metal1, joined on Metal2 above the inn pad
set y_inp [expr {$y_inn + 0.7}]
foreach side {-1 1} {
    vwire m1 [expr {$side * $x_inp}] $y_gate $y_inp 0.08
    via via1 [expr {$side * $x_inp}] $y_inp
}
hwire m2 [expr {-$x_inp}] $x_inp $y_inp 0.1
port_label inp m2 -0.15 [expr {$y_inp - 0.1}] 0.15 [expr {$y_inp + 0.1}]
port_label inn m2 -0.15 [expr {$y_inn - 0.15}] 0.15 [expr {$y_inn + 0.15}]

# drains and sources down into the channel above the tail
# dp on Metal3 and dn on Metal2: dp's strap is the longer, and Metal3 carries less per um
foreach side {-1 1} {
    vwire m1 [expr {$side * $x_dp}] $pair_bottom $y_dp 0.08
    stack [expr {$side * $x_dp}] $y_dp 1 3
    vwire m1 [expr {$side * $x_s}] $pair_bottom $y_s 0.08
}
hwire m1 [expr {-$x_s}] $x_s $y_s 0.1
rect m1 -0.25 $y_dn 0.25 $pair_bottom
via via1 0 $y_dn
hwire m3 [expr {-$x_riser}] $x_dp $y_dp
hwire m2 0 $x_riser $y_dn
stack [expr {-$x_riser}] $y_dp 3 4
stack $x_riser $y_dn 2 4
vwire m4 [expr {-$x_riser}] $y_dp 4.6
# dn's riser runs on past its strap, so that dn carries dp's wiring within 0.1 fF;
# dp's strap crosses the axis to the far column and dn's does not
set dn_reach 3.6
vwire m4 $x_riser [expr {$y_dn + $dn_reach}] 4.6

# TAIL SWITCH
place fine_tail 0 $y_tail
lassign [span fine_tail $y_tail] tail_bottom tail_top
set x_tail [column fine_tail 0 1]
# s up from the left contact to the bar
vwire m1 [expr {-$x_tail}] $tail_top $y_s 0.08
# nb on the right contact, from the Metal5 riser on the axis
set y_nb_tail [expr {$tail_bottom + 0.2}]
via via1 $x_tail $y_nb_tail
hwire m2 0 $x_tail $y_nb_tail
stack 0 $y_nb_tail 2 5
# ckn on the gate, from below
set y_ckn_tail [expr {[pad fine_tail $y_tail] - 0.3}]
vwire m1 0 $y_ckn_tail [expr {[pad fine_tail $y_tail] - 0.15}]
stack 0 $y_ckn_tail 1 4

# BIAS DEVICE
# below the standard cells, gates at the bottom, its well joined to the cells' well
set y_bias [expr {$y_bias_top - [dict get $geometry fine_bias top]}]
place fine_bias 0 $y_bias
lassign [span fine_bias $y_bias] bias_bottom bias_top
set y_vbias [pad fine_bias $y_bias]
rect m1 [expr {[column fine_bias 0 0] - 0.08}] [expr {$y_vbias - 0.08}] [expr {[column fine_bias 0 4] + 0.08}] [expr {$y_vbias + 0.08}]
rect nwell -3.4 [expr {$bias_bottom - 0.3}] 3.4 0
# nb: columns 0, 2 and 4, joined on Metal2 and up the axis on Metal5 to the tail
set y_nb [expr {$bias_top - 0.3}]
foreach k {0 2 4} {via via1 [column fine_bias 0 $k] $y_nb}
hwire m2 [column fine_bias 0 0] [column fine_bias 0 4] $y_nb
stack 0 $y_nb 2 5
vwire m5 0 $y_nb $y_nb_tail
# vdd: columns 1 and 3 up to the cells' rail
foreach k {1 3} {vwire m1 [column fine_bias 0 $k] $bias_top 0 0.08}
# vbias port on Metal2 at the left end of the gate strap
# the via sits below the strap, clear of the drain columns
set x_vbias [expr {[column fine_bias 0 0] + 0.2}]
set y_vbias_port [expr {$y_vbias - 0.1}]
via via1 $x_vbias $y_vbias_port
hwire m2 [expr {$x_vbias - 1.2}] $x_vbias $y_vbias_port
port_label vbias m2 [expr {$x_vbias - 1.35}] [expr {$y_vbias_port - 0.15}] [expr {$x_vbias - 1.05}] [expr {$y_vbias_port + 0.15}]

# WELL AND TAPS
rect nwell -$x_well 6.4 $x_well [expr {$y_gate + 0.6}]
rect m1 -$x_rail [expr {$y_tap - 0.25}] $x_rail [expr {$y_tap + 0.25}]
rect nsubdiff -$x_tap_out [expr {$y_tap - 0.25}] $x_tap_out [expr {$y_tap + 0.25}]
rect nsubdiffcont [expr {0.1 - $x_tap_out}] [expr {$y_tap - 0.15}] [expr {$x_tap_out - 0.1}] [expr {$y_tap + 0.15}]
foreach side {-1 1} {
    set x0 [expr {$side * ($x_tap_out - 0.5)}]
    set x1 [expr {$side * $x_tap_out}]
    rect nsubdiff [expr {min($x0, $x1)}] [expr {$y_tap - 0.25}] [expr {max($x0, $x1)}] [expr {$y_pair + 0.5}]
    rect nsubdiffcont [expr {min($x0, $x1) + 0.1}] [expr {$y_tap + 0.3}] [expr {max($x0, $x1) - 0.1}] [expr {$y_pair + 0.4}]
    rect m1 [expr {min($x0, $x1)}] [expr {$y_tap - 0.25}] [expr {max($x0, $x1)}] [expr {$y_pair + 0.5}]
}
port_label vdd m1 [expr {-$x_rail}] [expr {$y_tap - 0.25}] [expr {-$x_rail + 1}] [expr {$y_tap + 0.25}]

# LATCH
# per side: reset NMOS, latch input, cross-coupled NMOS on a shared xp diffusion,
# cross-coupled PMOS above it and the precharge PMOS.
# The generator draws each gate pad as wide as the device, so the latch input and the
# cross-coupled NMOS keep two xp contact columns at contact spacing, and Metal1 joins them.
set x_cross 1.2
set x_input [expr {$x_cross + 0.29 + 0.44 + 0.34}]
set x_reset 3.5
set x_precharge 2.3
set y_cross_n [pad fine_latch_n $y_nmos]
set y_cross_p [pad fine_latch_p $y_pmos]
# Metal3 tracks 0.2 wide at a 0.46 pitch, from the bottom: ckn, vdd, op, on, vdd, ck.
# op and on lie between the two vdd shields, so neither has a clock track beside it.
set y_track_ckn 5.45
set y_shield_low [expr {$y_track_ckn + 0.46}]
set y_track_op [expr {$y_track_ckn + 0.92}]
set y_track_on [expr {$y_track_ckn + 1.38}]
set y_shield_high [expr {$y_track_ckn + 1.84}]
set y_track_ck [expr {$y_track_ckn + 2.3}]
set x_shield 1.8
set y_drain_low 4.3
foreach side {-1 1} {
    set s $side
    place fine_latch_n [expr {$s * $x_cross}] $y_nmos
    place fine_latch_in [expr {$s * $x_input}] $y_nmos
    place fine_reset [expr {$s * $x_reset}] $y_nmos
    place fine_latch_p [expr {$s * $x_cross}] $y_pmos
    place fine_precharge [expr {$s * $x_precharge}] $y_pmos
    set x_xp [expr {$s * ($x_cross + 0.29)}]
    set x_xp_input [expr {$s * ($x_input - 0.44)}]
    rect m1 [expr {min($x_xp, $x_xp_input)}] [lindex [span fine_latch_n $y_nmos] 0] \
        [expr {max($x_xp, $x_xp_input)}] [lindex [span fine_latch_n $y_nmos] 1]
    rect ndiff [expr {min($x_xp, $x_xp_input)}] [expr {$y_nmos - 0.595}] \
        [expr {max($x_xp, $x_xp_input)}] [expr {$y_nmos + 0.405}]
    # vss: the input device's outer column and the reset device's inner one
    set x_vss_in [expr {$s * ($x_input + 0.44)}]
    set x_vss_reset [expr {$s * ($x_reset - 0.255)}]
    vwire m1 $x_vss_in $y_cells [lindex [span fine_latch_in $y_nmos] 0] 0.08
    vwire m1 $x_vss_reset $y_cells [lindex [span fine_reset $y_nmos] 0] 0.08
    # vdd: the outer columns of the PMOS up to the tap
    vwire m1 [expr {$s * ($x_cross + 0.29)}] [lindex [span fine_latch_p $y_pmos] 1] $y_tap 0.08
    vwire m1 [expr {$s * ($x_precharge + 0.255)}] [lindex [span fine_precharge $y_pmos] 1] $y_tap 0.08
    # cross-coupled gates joined on Metal1
    vwire m1 [expr {$s * $x_cross}] $y_cross_n $y_cross_p 0.08
    # latch output: inner columns of both rows and the precharge device on Metal2
    set x_out [expr {$s * ($x_cross - 0.29)}]
    set x_spine [expr {$s * 0.6}]
    set y_low [expr {[lindex [span fine_latch_n $y_nmos] 0] + 0.35}]
    set y_high [expr {[lindex [span fine_latch_p $y_pmos] 1] - 0.1}]
    via via1 $x_out $y_low
    via via1 $x_out $y_high
    set x_pre_out [expr {$s * ($x_precharge - 0.255)}]
    vwire m1 $x_pre_out [expr {[lindex [span fine_precharge $y_pmos] 0] + 0.15}] $y_high
    via via1 $x_pre_out $y_high
    hwire m2 $x_out $x_spine $y_low
    hwire m2 $x_pre_out $x_spine $y_high
    vwire m2 $x_spine $y_drain_low $y_high
    # dp (dn): reset drain and latch input gate to the riser
    set x_reset_drain [expr {$s * ($x_reset + 0.255)}]
    set y_reset_via 4.6
    vwire m1 $x_reset_drain $y_reset_via [expr {[lindex [span fine_reset $y_nmos] 1] - 0.15}]
    via via1 $x_reset_drain $y_reset_via
    hwire m2 $x_reset_drain [expr {$s * $x_riser}] $y_reset_via
    stack [expr {$s * $x_riser}] $y_reset_via 2 4
    set y_input_via 6.3
    vwire m1 [expr {$s * $x_input}] [pad fine_latch_in $y_nmos] $y_input_via 0.08
    via via1 [expr {$s * $x_input}] $y_input_via
    hwire m2 [expr {$s * $x_input}] [expr {$s * $x_riser}] $y_input_via
    stack [expr {$s * $x_riser}] $y_input_via 2 4
    # ckn to the reset gate, ck to the precharge gate
    vwire m1 [expr {$s * $x_reset}] [pad fine_reset $y_nmos] $y_track_ckn 0.08
    stack [expr {$s * $x_reset}] $y_track_ckn 1 3
    stack [expr {$s * $x_precharge}] $y_track_ck 1 3
}
# cross-coupling on Metal3: op to the right gates, on to the left gates,
# each gate via on its own track
foreach {x y} [list $x_cross $y_track_op [expr {-$x_cross}] $y_track_on] {
    stack $x $y 1 3
}
via via2 -0.6 $y_track_op
hwire m3 -0.6 $x_cross $y_track_op 0.1
via via2 0.6 $y_track_on
hwire m3 0.6 [expr {-$x_cross}] $y_track_on 0.1
hwire m3 [expr {-$x_reset}] $x_reset $y_track_ckn 0.1
hwire m3 [expr {-$x_precharge}] $x_precharge $y_track_ck 0.1

# VDD SHIELDS
# Metal3 beside op and on, Metal4 between the clock risers and the dp and dn risers,
# all on the tap. The Metal4 pair stops the clock risers, off the axis, from coupling
# more to the near drain riser (0.13 against 0.04 fF).
foreach y [list $y_shield_low $y_shield_high] {
    hwire m3 [expr {-$x_shield}] $x_shield $y 0.1
}
foreach side {-1 1} {
    set x [expr {$side * $x_shield}]
    vwire m4 $x $y_reset_via $y_ckn_tail 0.1
    foreach y [list $y_shield_low $y_shield_high] {via via3 $x $y}
    stack $x $y_tap 1 4
}

# DRAIN CAPACITORS
# Over the standard cells, bottom plates on vss, top plates up to TopMetal1 and down
# onto the foot of the riser. The Metal5 pad of the top plate keeps cap_gap from the
# bottom plate, more than the minimum, to hold down dp's and dn's sidewall to vss.
set y_cap_pad 4.6
set y_cap [expr {$y_cap_pad - 0.82 - $cap_gap - 2.35}]
foreach side {-1 1} {
    set x [expr {$side * $x_riser}]
    place fine_cap $x $y_cap
    rect metal6 [expr {$x - 0.82}] $y_cap [expr {$x + 0.82}] [expr {$y_cap_pad + 0.82}]
    rect m5 [expr {$x - 0.82}] [expr {$y_cap_pad - 0.82}] [expr {$x + 0.82}] [expr {$y_cap_pad + 0.82}]
    via via5 $x $y_cap_pad 0.31
    via via4 $x $y_cap_pad
    set x_vss [expr {$side * ($x_riser + 1.6)}]
    via via4 $x_vss [expr {$y_cap + 1.5}]
    vwire m4 $x_vss [expr {$y_cap + 1.5}] $y_cells
    stack $x_vss $y_cells 1 4
}

# STANDARD CELLS
# upside down, so that the vss rail faces the latch; the right half mirrored
place sg13g2_inv_1 -6.24 $y_cells v
place sg13g2_nor2_1 -4.8 $y_cells v
place sg13g2_inv_1 -2.88 $y_cells v
place sg13g2_inv_1 -1.44 $y_cells v
place sg13g2_inv_1 1.44 $y_cells 180
place sg13g2_inv_1 2.88 $y_cells 180
place sg13g2_nor2_1 4.8 $y_cells 180
rect m1 -$x_rail -0.22 $x_rail 0.22
rect m1 -$x_rail [expr {$y_cells - 0.22}] $x_rail [expr {$y_cells + 0.22}]
port_label vss m1 [expr {-$x_rail}] [expr {$y_cells - 0.22}] [expr {-$x_rail + 1}] [expr {$y_cells + 0.22}]
# vdd from the tap down to the cells' rail
foreach side {-1 1} {
    set x [expr {$side * ($x_rail - 0.3)}]
    via via1 $x 0
    via via1 $x $y_tap
    vwire m2 $x 0 $y_tap
}

# pins, mirrored about the axis: inverter A at 0.4675 and Y at 0.97 from its left edge,
# NOR2 A at 0.515, B at 1.4125 and Y at 1.41
set y_in 2.095
set y_y 0.75
# op and on from the inverters' inputs up to the latch outputs
foreach side {-1 1} {
    set x [expr {$side * 2.4125}]
    pin_via $x $y_in
    stack $x $y_in 2 3
    vwire m3 $x $y_in $y_drain_low
    via via2 $x $y_drain_low
    hwire m2 $x [expr {$side * 0.6}] $y_drain_low
}
# opb and onb
foreach side {-1 1} {
    set x0 [expr {$side * 1.91}]
    set x1 [expr {$side * 4.285}]
    pin_via $x0 1.35
    pin_via $x1 $y_in
    hwire m2 $x0 $x1 1.35
    vwire m2 $x1 1.35 $y_in
}
# q: left NOR2 output to the right NOR2's B, over the top at x 2.95
set y_q_low -0.1
set y_q_high 3.2
pin_via -3.39 $y_y
vwire m2 -3.39 $y_y $y_q_low
via via2 -3.39 $y_q_low
hwire m3 -3.39 2.95 $y_q_low
via via3 2.95 $y_q_low
vwire m4 2.95 $y_q_low $y_q_high
via via3 2.95 $y_q_high
hwire m3 2.95 3.3875 $y_q_high
via via2 3.3875 $y_q_high
vwire m2 3.3875 $y_in $y_q_high
pin_via 3.3875 $y_in
# qb: right NOR2 output to the left NOR2's B and the output inverter
set y_qb_low -0.7
pin_via 3.39 $y_y
vwire m2 3.39 $y_y $y_qb_low
via via2 3.39 $y_qb_low
hwire m3 3.39 -5.7725 $y_qb_low
via via2 -5.7725 $y_qb_low
vwire m2 -5.7725 $y_qb_low $y_in 0.105
pin_via -5.7725 $y_in
via via3 -2.95 $y_qb_low
vwire m4 -2.95 $y_qb_low $y_q_high
via via3 -2.95 $y_q_high
hwire m3 -2.95 -3.3875 $y_q_high
via via2 -3.3875 $y_q_high
vwire m2 -3.3875 $y_in $y_q_high
pin_via -3.3875 $y_in
# out
pin_via -5.27 1.5
vwire m2 -5.27 1.5 2.9 0.105
port_label out m2 -5.375 2.6 -5.165 2.9
# clk to the clock inverter, ckn to the second inverter and up the axis, ck up to its track
pin_via -0.9725 $y_in
vwire m2 -0.9725 1.0 $y_in 0.105
port_label clk m2 -1.0775 1.0 -0.8675 1.2
pin_via -0.47 2.8
stack -0.47 2.8 2 4
hwire m2 -0.47 0.9725 2.8
vwire m2 0.9725 $y_in 2.8
pin_via 0.9725 $y_in
pin_via 0.47 1.0
stack 0.47 1.0 2 4
via via3 -0.47 $y_track_ckn
via via3 0.47 $y_track_ck

# clock risers on Metal4: ckn to its track and on to the tail switch, ck to its track
vwire m4 -0.47 2.8 $y_ckn_tail
vwire m4 0.47 1.0 $y_track_ck
hwire m4 -0.47 0 $y_ckn_tail

# OUTPUT
select top cell
puts "comp_fine size: [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
