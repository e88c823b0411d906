namespace eval blocks {
    variable lsb 0.00625
    variable nominal_trips {48 80 112 144 176 208}
}

# DECKS
# A lone block's deck: the kit and cells, the blocks, a testbench text and the supplies.
proc blocks::lone_deck {name title text} {
    set deck "$title\n"
    append deck ".include $converter::header\n"
    append deck ".include $converter::netlist\n"
    append deck ".include [file join $converter::project circuits mousa_core.sp]\n"
    append deck ".param vdd=$converter::vdd vrefp=$converter::vrefp\n"
    append deck $text
    return [converter::write_deck $name $deck]
}

# Named figures of a run, each echoed as "name = value".
proc blocks::figures {name log names} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values {}
    foreach figure $names {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value]} {
            error "$name: no $figure in $log"
        }
        measure::numbers $figure [list $value]
        dict set values $figure $value
    }
    return $values
}

# A comparator's latch node inside the bank. The extracted bank is flat, with the
# schematic's xc5/op written as xc5_op. The netlist is read once for each path.
proc blocks::bank_node {index net} {
    variable bank_flat
    set path $converter::netlist
    if {![info exists bank_flat] || ![dict exists $bank_flat $path]} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        dict set bank_flat $path [regexp -nocase {\mxc0_op\M} $text]
    }
    if {[dict get $bank_flat $path]} {
        return v(xflash.xbank.xc${index}_$net)
    }
    return v(xflash.xbank.xc$index.$net)
}

# COARSE TRIPS
# One flash run on the converter's own deck head, so the comparators draw the same
# mismatch as in the trip search. After a warm-up decision at mid-scale, each threshold
# gets one decision with the input at its nominal trip. The latch's differential
# output, read as its common mode falls to 85% of the supply, grows with the overdrive
# and carries the latch's own offset, so the trip follows from the same reading of a
# lone comparator. The preamplifier drains alone missed the trip search by up to 1.6 LSB.
# Decisions are 2.5 cycles apart, and 1.5 cycles of tracking settle the 32 LSB steps
# between them.
proc blocks::flash_run {name} {
    variable nominal_trips
    set period $converter::period
    set step [expr {$converter::mode ? 10e-9 : 5e-9}]
    set spacing [expr {2.5 * $period}]
    set levels [concat 128 $nominal_trips]
    set first [expr {2 * $period}]
    set changes {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend changes [expr {$first + ($index - 1) * $spacing + $period}]
    }
    set stop [expr {$first + ([llength $levels] - 1) * $spacing + $period}]

    set text [converter::deck_head "MOUSA flash characterisation $name" flash_tb.sp]
    append text "Vsample sample 0 PULSE(0 {vdd} [format %.4e [expr {$first - 1.5 * $period + 0.1e-9}]] 0.1n 0.1n [format %.4e [expr {1.5 * $period - 0.2e-9}]] [format %.4e $spacing])\n"
    append text "Vcclk cclk 0 PULSE(0 {vdd} [format %.4e [expr {$first + 0.5 * $period}]] 0.1n 0.1n [format %.4e [expr {0.5 * $period - 0.1e-9}]] [format %.4e $spacing])\n"
    append text "Vpd_core pd_core 0 0\n"
    append text "Vlisten_core listen_core 0 [expr {$converter::mode ? {{vdd}} : 0}]\n"
    append text [converter::input_sources $levels $changes]
    set saves {v(topp) v(topn) v(xflash.holdp) v(xflash.holdn) v(xflash.t15) v(xflash.t25) v(xflash.t35) v(xflash.t45) v(xflash.t55) v(xflash.t65)}
    foreach index {0 1 2 3 4 5} {
        lappend saves [bank_node $index op] [bank_node $index on]
    }
    append text ".save $saves\n"
    append text ".tran 1n [format %.4e $stop] 0 [format %.4e $step]\n"
    append text ".control\nrun\n"
    set taps {{t15 t65} {t25 t55} {t35 t45} {t45 t35} {t55 t25} {t65 t15}}
    set names {}
    for {set decision 0} {$decision < [llength $levels]} {incr decision} {
        set edge [expr {$first + $decision * $spacing + 0.5 * $period}]
        set at [format %.4e [expr {$edge + 1e-9}]]
        append text "meas tran tp find v(topp) at=$at\nmeas tran tn find v(topn) at=$at\n"
        append text "let top$decision = tp - tn\nlet topcm$decision = (tp + tn) / 2\n"
        append text "echo \"top$decision = \$&top$decision\"\necho \"topcm$decision = \$&topcm$decision\"\n"
        lappend names top$decision topcm$decision
        set index [expr {$decision - 1}]
        if {$index < 0} {
            continue
        }
        lassign [lindex $taps $index] high low
        append text "meas tran hp find v(xflash.holdp) at=$at\n"
        append text "meas tran hn find v(xflash.holdn) at=$at\n"
        append text "meas tran th find v(xflash.$high) at=$at\n"
        append text "meas tran tl find v(xflash.$low) at=$at\n"
        append text "let cm$index = (hp + hn - th - tl) / 2\n"
        append text "let taps$index = th - tl\n"
        set op [bank_node $index op]
        set on [bank_node $index on]
        append text "let latch = $op - $on\n"
        append text "let middle = ($op + $on) / 2\n"
        append text "meas tran onset when middle=[expr {0.85 * $converter::vdd}] fall=1 from=[format %.4e $edge] to=[format %.4e [expr {$edge + 0.5 * $period}]]\n"
        append text "meas tran latch$index find latch at=\$&onset\n"
        append text "echo \"latch$index = \$&latch$index\"\n"
        append text "echo \"cm$index = \$&cm$index\"\n"
        append text "echo \"taps$index = \$&taps$index\"\n"
        lappend names latch$index cm$index taps$index
    }
    append text ".endc\n.end\n"
    set deck [converter::write_deck $name $text]
    lassign [converter::run_deck $name $deck] output log
    set values [figures $name $log $names]
    dict set values levels $levels
    return $values
}

# COARSE GAIN AND DELAY
# Three lone comparators on ideal taps, at the outer, middle and inner pairs, fire once
# a cycle while the input steps through offsets around their thresholds. Each hold is
# its 1 pF capacitor behind the 100 ohm source. The first decision of a run comes out
# of the operating point and is not used. The offsets reach ±8 LSB because a drawn
# comparator with its mismatch at fast tripped 7 LSB from nominal, and a curve of ±3 LSB
# extrapolated to it missed the trip search by 1.03 LSB.
proc blocks::coarse_lone {name} {
    variable lsb
    set period 25e-9
    set steps {0 -8 -3 -1 1 3 8}
    set pairs {outer {0.65 0.15} middle {0.55 0.25} inner {0.45 0.35}}
    set text "Vdd vdd 0 {vdd}\n"
    append text "Vck ck_src 0 PULSE(0 {vdd} [format %.4e [expr {1.5 * $period}]] 0.1n 0.1n [format %.4e [expr {0.5 * $period - 0.1e-9}]] [format %.4e $period])\n"
    append text "Rck ck_src ck 50\nXWck ck 0 cparasitic c=15f\n"
    set changes {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lappend changes [expr {(1.0 + $index) * $period + 0.1 * $period}]
    }
    set stop [expr {(1.0 + [llength $steps]) * $period + 0.1 * $period}]
    dict for {side pair} $pairs {
        lassign $pair high low
        set levels {}
        foreach step $steps {
            lappend levels [expr {128.0 + ($high - $low) / $lsb + $step}]
        }
        append text [converter::input_sources $levels $changes _$side]
        append text "Rip_$side vinp_src_$side hp_$side 100\nRin_$side vinn_src_$side hn_$side 100\n"
        append text "XChp_$side 0 hp_$side cap_cmim w=25.8u l=25.8u\nXChn_$side 0 hn_$side cap_cmim w=25.8u l=25.8u\n"
        append text "Vth_$side th_$side 0 $high\nVtl_$side tl_$side 0 $low\n"
        append text "Xc_$side hp_$side hn_$side th_$side tl_$side ck out_$side vdd 0 comp_coarse\n"
        append text "Xl_$side nl_$side out_$side vdd 0 sg13g2_buf_1\n"
    }
    set saves {}
    foreach side [dict keys $pairs] {
        lappend saves v(xc_$side.op) v(xc_$side.on)
    }
    append text ".save $saves\n"
    append text ".tran 0.1n [format %.4e $stop] 0 2n\n"
    append text ".control\nrun\n"
    set names {}
    foreach side [dict keys $pairs] {
        append text "let swing_$side = abs(v(xc_$side.op) - v(xc_$side.on))\n"
        for {set index 1} {$index < [llength $steps]} {incr index} {
            set edge [expr {(1.5 + $index) * $period}]
            append text "meas tran d${side}$index when swing_$side=0.6 rise=1 from=[format %.4e $edge] to=[format %.4e [expr {$edge + 0.5 * $period}]]\n"
            append text "let d${side}$index = d${side}$index - [format %.4e $edge]\n"
            append text "let latch = v(xc_$side.op) - v(xc_$side.on)\n"
            append text "let middle = (v(xc_$side.op) + v(xc_$side.on)) / 2\n"
            append text "meas tran onset when middle=[expr {0.85 * $converter::vdd}] fall=1 from=[format %.4e $edge] to=[format %.4e [expr {$edge + 0.5 * $period}]]\n"
            append text "meas tran k${side}$index find latch at=\$&onset\n"
            append text "echo \"k${side}$index = \$&k${side}$index\"\n"
            append text "echo \"d${side}$index = \$&d${side}$index\"\n"
            lappend names d${side}$index k${side}$index
        }
    }
    append text ".endc\n.end\n"
    set deck [lone_deck $name "MOUSA coarse comparator characterisation" $text]
    lassign [converter::run_deck $name $deck] output log
    set values [figures $name $log $names]
    set curves {}
    foreach side [dict keys $pairs] {
        set points {}
        for {set index 1} {$index < [llength $steps]} {incr index} {
            lappend points [list [lindex $steps $index] [dict get $values k${side}$index] [dict get $values d${side}$index]]
        }
        dict set curves $side $points
    }
    return $curves
}

# FINE OFFSET AND DELAY
# The lone comparator on its two array sides, one decision a run from the operating
# point. Six bisection steps over ±32 mV at each common mode leave the offset within
# 0.5 mV. Five steps over ±16 mV left one seed at fast on the last step, -15.5 mV,
# which an offset past the window also reads: 20 seeds at fast gave 6.8 mV sigma at
# 20 mV common mode. The decision time is taken 1 mV and 10 mV above the offset at 0.4 V.
proc blocks::fine_lone {name} {
    set text {
Vddb vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbias vddb 0 bias
Vck ckg 0 PULSE(0 {vdd} 2n 0.5n 0.5n 12n 25n)
Rck ckg ckr 50
Xckb clkc ckr vddb 0 sg13g2_buf_1
.param cm=0.4 x=0
Vp sp 0 {cm+x/2}
Vn sn 0 {cm-x/2}
Rp sp tp 100
Rn sn tn 100
XCp tp 0 cap_cmim w=22.6u l=22.6u
XCn tn 0 cap_cmim w=22.6u l=22.6u
Xdut tp tn clkc vbias out vdd 0 comp_fine
Xload nl out vddb 0 sg13g2_inv_1
.control
save v(xdut.op) v(xdut.on) v(clkc)
foreach level 400 100 20
  let vcm = $level * 1e-3
  alterparam cm = $&vcm
  let lo = -0.032
  let hi = 0.032
  let k = 0
  while k < 6
    let mid = (lo + hi) / 2
    alterparam x = $&mid
    reset
    tran 50p 6n 0 0.2n
    let latch = v(xdut.op) - v(xdut.on)
    if latch[length(latch) - 1] > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let offset = (lo + hi) / 2
  let lo{$level} = lo
  let hi{$level} = hi
  echo "offset$level = $&offset"
end
alterparam cm = 0.4
foreach drive 1 10
  let x = (lo400 + hi400) / 2 + $drive * 1e-3
  alterparam x = $&x
  reset
  tran 50p 14n 0 0.2n
  let swing = abs(v(xdut.op) - v(xdut.on))
  meas tran edge when v(clkc)=0.6 rise=1
  meas tran decided when swing=0.6 rise=1
  let delay = (decided - edge) * 1e9
  echo "delay$drive = $&delay"
  destroy all
end
.endc
.end
}
    set deck [lone_deck $name "MOUSA fine comparator characterisation" $text]
    lassign [converter::run_deck $name $deck] output log
    set values [figures $name $log {offset400 offset100 offset20 delay1 delay10}]
    foreach level {400 100 20} {
        set offset [dict get $values offset$level]
        if {abs($offset) > 0.031} {
            error "$name: the fine offset at $level mV common mode lies outside the ±32 mV search"
        }
    }
    return $values
}

# ARRAY WEIGHTS
# Each unit's capacitance with this seed's mismatch is read at the operating point, and
# a small signal on vrefp, which every bottom plate sits on, gives each side's attenuation
# (units over the whole top-plate capacitance). A group's top-plate step for a 0.8 V swing
# is then vrefp times its units over that whole. The top plates carry the samplers' switches
# and the fine comparator's input pair as in the converter, and 1 GOhm to 0.4 V sets their
# operating point.
proc blocks::array_units {netlist} {
    if {[catch {open $netlist} handle]} {
        error "cannot read the netlist $netlist"
    }
    set text [read $handle]
    close $handle
    set start [string first "\n.subckt cdac " "\n$text"]
    set end [string first "\n.ends" "\n$text" [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "no cdac subcircuit in $netlist"
    }
    set body [string range $text $start $end]
    set units {}
    foreach line [split $body "\n"] {
        if {[regexp {^(X\S+) (top[pn]) (\S+) cap_cmim } $line -> instance top bottom]} {
            if {[regexp {^bot([pn])_([ml])([0-5])$} $bottom -> side kind index]} {
                if {"top$side" ne $top} {
                    error "unit $instance joins $top to $bottom"
                }
                dict lappend units ${kind}${index}_$side [string tolower $instance]
            } elseif {$bottom ne "vrefn"} {
                error "unit $instance has its bottom plate on $bottom"
            }
        }
    }
    foreach group {m0 m1 m2 m3 m4 m5 l4 l3 l2 l1 l0} size {16 16 16 16 16 16 16 8 4 2 1} {
        foreach side {p n} {
            if {![dict exists $units ${group}_$side] || [llength [dict get $units ${group}_$side]] != $size} {
                error "group $group of side $side does not hold $size units in $netlist"
            }
        }
    }
    return $units
}

proc blocks::array_weights {name} {
    set units [array_units $converter::netlist]
    set text "Vdd vdd 0 {vdd}\nVrp vrp_src 0 DC {vrefp} AC 1\nRrp vrp_src vrefp 50\nVrn vrefn 0 0\n"
    append text "Vcm vcm 0 0.4\nRcp topp vcm 1g\nRcn topn vcm 1g\n"
    append text "Vsample sample 0 0\nVin vin 0 0.4\n"
    append text "Xsp vin topp holdp sample vdd 0 sampler\nXsn vin topn holdn sample vdd 0 sampler\n"
    append text "Vfclk fclk 0 0\nVbias vbias 0 0.7\nXf topp topn fclk vbias f vdd 0 comp_fine\n"
    set controls {}
    foreach side {p n} {
        foreach index {0 1 2 3 4 5} {
            lappend controls msb$side$index
        }
        foreach index {0 1 2 3 4} {
            lappend controls lsb$side$index
        }
    }
    foreach control $controls {
        append text "V$control $control 0 0\n"
    }
    append text "Xdac topp topn [join $controls { }] vrefp vrefn vdd 0 cdac\n"
    append text ".control\nop\n"
    set names {}
    dict for {group instances} $units {
        set terms {}
        foreach instance $instances {
            lappend terms "@c.xdac.$instance.c1\[capacitance\]"
        }
        append text "let $group = [join $terms { + }]\n"
        append text "echo \"$group = \$&$group\"\n"
        lappend names $group
    }
    append text "ac lin 1 1meg 1meg\n"
    append text "let share_p = real(v(topp))\nlet share_n = real(v(topn))\n"
    append text "echo \"share_p = \$&share_p\"\necho \"share_n = \$&share_n\"\n"
    append text ".endc\n.end\n"
    set deck [lone_deck $name "MOUSA array weights" $text]
    lassign [converter::run_deck $name $deck] output log
    set values [figures $name $log [concat $names share_p share_n]]

    # Every unit but the dummy sits on vrefp, so the share is their sum over the whole.
    set weights {}
    foreach side {p n} {
        set sum 0.0
        foreach group {m0 m1 m2 m3 m4 m5 l4 l3 l2 l1 l0} {
            set sum [expr {$sum + [dict get $values ${group}_$side]}]
        }
        set share [dict get $values share_$side]
        if {$share <= 0.5 || $share >= 1.0} {
            error "$name: side $side passes $share of vrefp to its top plate"
        }
        set whole [expr {$sum / $share}]
        set list {}
        foreach group {m0 m1 m2 m3 m4 m5 l4 l3 l2 l1 l0} {
            lappend list [expr {$converter::vrefp * [dict get $values ${group}_$side] / $whole}]
        }
        dict set weights $side $list
    }
    return $weights
}

# TRACKING DELAY
# The two samplers with the array and flash loads take three samples 100 ns apart: the
# input at rest, then ramps of either sign through zero at the sampling instant, at the
# steepest slope of a -1 dBFS tone at 1.99 MHz. Each branch holds the ramp one tracking
# delay late.
proc blocks::sampler_ramp {name} {
    set slope [expr {0.8 * pow(10.0, -1.0 / 20.0) * 2.0 * acos(-1) * 1.99e6}]
    set spacing 100e-9
    set track 62.5e-9
    set lead 20e-9
    set text "Vdd vdd 0 {vdd}\nVrp vrefp 0 {vrefp}\n"
    append text "Vs s_src 0 PULSE(0 {vdd} [format %.4e [expr {$spacing - $track}]] 0.1n 0.1n [format %.4e [expr {$track - 0.1e-9}]] [format %.4e $spacing])\n"
    append text "Rs s_src sample 50\n"
    set pwl_p {0 0.4}
    set pwl_n {0 0.4}
    foreach index {1 2} sign {1 -1} {
        set sampled [expr {($index + 1) * $spacing}]
        set begin [expr {$sampled - $lead}]
        set end [expr {$sampled + $lead}]
        set swing [expr {$sign * $slope * $lead / 2.0}]
        lappend pwl_p [format %.4e $begin] [format %.6f [expr {0.4 - $swing}]] [format %.4e $end] [format %.6f [expr {0.4 + $swing}]] [format %.4e [expr {$end + 1e-9}]] 0.4
        lappend pwl_n [format %.4e $begin] [format %.6f [expr {0.4 + $swing}]] [format %.4e $end] [format %.6f [expr {0.4 - $swing}]] [format %.4e [expr {$end + 1e-9}]] 0.4
    }
    append text "Vinp inp_src 0 PWL($pwl_p)\nVinn inn_src 0 PWL($pwl_n)\n"
    append text "Rinp inp_src vinp 100\nRinn inn_src vinn 100\n"
    append text "Xsp vinp topp holdp sample vdd 0 sampler\nXsn vinn topn holdn sample vdd 0 sampler\n"
    append text "XCtp topp vrefp cap_cmim w=23.5u l=23.5u\nXCtn topn vrefp cap_cmim w=23.5u l=23.5u\n"
    append text "XWhp holdp 0 cparasitic c=12f\nXWhn holdn 0 cparasitic c=12f\n"
    append text ".save v(topp) v(topn) v(holdp) v(holdn) v(sample)\n"
    append text ".tran 0.1n [format %.4e [expr {3 * $spacing + 10e-9}]] 0 1n\n"
    append text ".control\nrun\n"
    foreach index {0 1 2} {
        set at [format %.4e [expr {($index + 1) * $spacing + 5e-9}]]
        append text "meas tran tp$index find v(topp) at=$at\nmeas tran tn$index find v(topn) at=$at\n"
        append text "meas tran hp$index find v(holdp) at=$at\nmeas tran hn$index find v(holdn) at=$at\n"
        append text "let top$index = tp$index - tn$index\nlet hold$index = hp$index - hn$index\n"
        append text "echo \"top$index = \$&top$index\"\necho \"hold$index = \$&hold$index\"\n"
    }
    append text ".endc\n.end\n"
    set deck [lone_deck $name "MOUSA sampler tracking delay" $text]
    lassign [converter::run_deck $name $deck] output log
    set values [figures $name $log {top0 hold0 top1 hold1 top2 hold2}]
    dict with values {
        set track_delay [expr {-($top1 - $top2) / (2.0 * $slope)}]
        set hold_delay [expr {-($hold1 - $hold2) / (2.0 * $slope)}]
    }
    return [dict create track_delay_ns [expr {$track_delay * 1e9}] hold_delay_ns [expr {$hold_delay * 1e9}]]
}

# COMPARATOR NOISE
# The noise deck of a comparator (fine_noise or coarse_noise) itself, with the corner's
# supply in place of its default. Returns the .noise estimate in mV rms.
proc blocks::noise {name bench} {
    set path [file join $converter::project benches $bench.sp]
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set lines [split [read $handle] "\n"]
    close $handle
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string match "shell *" $line]} {
            continue
        }
        lappend kept [regsub {^\.param vdd=\S+ } $line {.param }]
    }
    set deck [lone_deck $name "MOUSA $bench" [join $kept "\n"]]
    lassign [converter::run_deck $name $deck] output log
    return [dict get [figures $name $log {noise_mv}] noise_mv]
}

# FITS
# Least-squares polynomial of the given degree, coefficients from the constant up.
proc blocks::polyfit {xs ys degree} {
    measure::numbers "fit abscissae" $xs
    measure::numbers "fit ordinates" $ys
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count abscissae against [llength $ys] ordinates"
    }
    set size [expr {$degree + 1}]
    if {$count < $size} {
        error "$count points cannot fix a polynomial of degree $degree"
    }
    # normal equations, augmented
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend row $sum
        lappend rows $row
    }
    # elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "the fit points do not fix a polynomial of degree $degree"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $rows $i $column] / [lindex $rows $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {[lindex $rows $i $size] / [lindex $rows $i $i]}]
    }
    return $coefficients
}

# Where a rising curve of {x y} points reaches y, linear between points and along the
# end segment beyond them. Returns x and whether it had to extrapolate.
proc blocks::invert {points y} {
    if {[llength $points] < 2} {
        error "a curve of [llength $points] points cannot be inverted"
    }
    set points [lsort -real -index 0 $points]
    foreach point $points {
        measure::numbers "curve point" $point
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] x0 y0
        lassign [lindex $points $index] x1 y1
        if {$y1 <= $y0} {
            error "the curve falls between $x0 and $x1"
        }
    }
    set last [expr {[llength $points] - 1}]
    set segment [expr {$y <= [lindex $points 0 1] ? 1 : ($y >= [lindex $points $last 1] ? $last : 0)}]
    set outside [expr {$segment != 0}]
    if {!$outside} {
        for {set segment 1} {[lindex $points $segment 1] < $y} {incr segment} {}
    }
    lassign [lindex $points [expr {$segment - 1}]] x0 y0
    lassign [lindex $points $segment] x1 y1
    return [list [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}] $outside]
}

# Decision time against overdrive, t = t1 + tau ln(1 mV / overdrive), from {volts seconds}
# pairs. Returns t1 and tau in ns.
proc blocks::regeneration {pairs} {
    set xs {}
    set ys {}
    foreach pair $pairs {
        lassign $pair drive delay
        measure::numbers "overdrive and delay" $pair
        if {$drive == 0.0} {
            error "a decision at zero overdrive has no time"
        }
        lappend xs [expr {log(1e-3 / abs($drive))}]
        lappend ys [expr {$delay * 1e9}]
    }
    return [polyfit $xs $ys 1]
}

# CHARACTERISATION
# The model's parameters at this corner and seed, and the figures behind them.
proc blocks::characterise {name} {
    variable lsb
    variable nominal_trips
    set costs {}
    foreach {result command} [list \
        flash [list flash_run ${name}_flash] \
        curves [list coarse_lone ${name}_coarse] \
        fine [list fine_lone ${name}_fine] \
        noise [list noise ${name}_noise fine_noise] \
        coarse_noise [list noise ${name}_coarse_noise coarse_noise] \
        weights [list array_weights ${name}_array] \
        ramp [list sampler_ramp ${name}_ramp]] {
        set before [converter::cpu_seconds]
        set $result [{*}$command]
        lappend costs [format %.1f [expr {[converter::cpu_seconds] - $before}]]
    }

    # coarse trips from the latch of each flash comparator at its nominal trip
    set params {}
    set trips {}
    set outside 0
    foreach index {0 1 2 3 4 5} kind {outer middle inner inner middle outer} {
        set curve {}
        foreach point [dict get $curves $kind] {
            lappend curve [lrange $point 0 1]
        }
        lassign [invert $curve 0.0] zero
        lassign [invert $curve [dict get $flash latch$index]] step beyond
        incr outside $beyond
        set trip [expr {[lindex $nominal_trips $index] - $step + $zero}]
        lappend trips $trip
        dict set params trip$index [expr {($trip - 128.0) * $lsb}]
    }

    # coarse decision time, outer pair
    set curve [dict get $curves outer]
    set zero [lindex [invert [lmap point $curve {lrange $point 0 1}] 0.0] 0]
    set pairs {}
    foreach point $curve {
        lassign $point step latch delay
        lappend pairs [list [expr {($step - $zero) * $lsb}] $delay]
    }
    lassign [regeneration $pairs] t1 tau
    dict set params coarse_t1 $t1
    dict set params coarse_tau $tau
    dict set params coarse_noise [expr {$coarse_noise * 1e-3}]

    # held value against input on the flash run's array loads
    set inputs {}
    set held {}
    set cm 0.0
    foreach level [dict get $flash levels] decision {0 1 2 3 4 5 6} {
        lappend inputs [expr {($level - 128.0) * $lsb}]
        lappend held [dict get $flash top$decision]
        set cm [expr {$cm + [dict get $flash topcm$decision] / 7.0}]
    }
    lassign [polyfit $inputs $held 3] offset gain second third
    foreach figure {offset gain second third} {
        dict set params $figure [set $figure]
    }
    dict set params top_cm $cm
    dict set params track_delay [dict get $ramp track_delay_ns]
    dict set params hold_delay [dict get $ramp hold_delay_ns]

    # array
    foreach side {p n} {
        set index 0
        foreach weight [dict get $weights $side] {
            dict set params weight_$side$index $weight
            incr index
        }
    }

    # fine comparator
    foreach index {0 1 2} level {20 100 400} {
        dict set params fine_cm$index [expr {$level * 1e-3}]
        dict set params fine_offset$index [dict get $fine offset$level]
    }
    set t1 [dict get $fine delay1]
    dict set params fine_t1 $t1
    dict set params fine_tau [expr {($t1 - [dict get $fine delay10]) / log(10.0)}]
    dict set params fine_noise [expr {$noise * 1e-3}]

    set report [dict create trips $trips outside $outside fine_noise_mv $noise coarse_noise_mv $coarse_noise costs $costs]
    foreach index {0 1 2 3 4 5} {
        dict set report hold_cm$index [dict get $flash cm$index]
    }
    return [list $params $report]
}

# MODEL RUNS
proc blocks::write_params {path params} {
    set handle [open $path w]
    dict for {name value} $params {
        puts $handle [format "%s %.10g" $name $value]
    }
    close $handle
}

# Compiles the model once a bench and runs it with the given plusargs; returns the codes.
proc blocks::run_model {name params plusargs} {
    set dir $converter::dir
    set project $converter::project
    set binary [file join $dir model.vvp]
    if {![file exists $binary]} {
        set sources [list [file join $project model tb_model.sv] [file join $project model mousa_model.sv] [file join $project rtl mousa_ctrl.sv]]
        exec iverilog -g2012 -Wno-timescale -o $binary {*}$sources 2>@1
    }
    set parameters [file join $dir $name.params]
    write_params $parameters $params
    set codes [file join $dir $name.codes]
    file delete $codes
    set log [file join $dir $name.model.log]
    if {[catch {exec vvp -n $binary +params=$parameters +codes=$codes {*}$plusargs > $log 2>@1} message]} {
        error "model run $name failed: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(ERROR|FATAL|[Ee]rror).*$} $text line]} {
        error "model run $name: '$line' (see $log)"
    }
    if {![file readable $codes]} {
        error "model run $name wrote no codes (see $log)"
    }
    set handle [open $codes]
    set values [split [string trim [read $handle]] "\n"]
    close $handle
    measure::numbers "model codes of $name" $values
    return $values
}
