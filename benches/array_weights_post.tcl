set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

# The deck prints each group's differential step: negative for a P group,
# positive for an N group. A log given as the argument is read in its place.
if {[catch {
    set log [measure::run_log $argv]
    set msb {m0 m1 m2 m3 m4 m5}
    set fine {l4 l3 l2 l1 l0}
    set steps {}
    foreach side {p n} sign {-1 1} {
        foreach names [list $msb $fine] {
            set values {}
            foreach name $names step [measure::named_figures $log [lmap name $names {string cat w${side}_ $name}]] {
                if {$sign * $step <= 0} {
                    error "the $side step of $name is $step, the wrong way"
                }
                lappend values [expr {$sign * $step}]
            }
            lappend steps $values
        }
    }
    lassign $steps msb_p fine_p msb_n fine_n
    lassign [measure::merged_inl $msb_p $msb_n $fine_p $fine_n] inl code
    set mean [expr {([tcl::mathop::+ {*}$msb_p] + [tcl::mathop::+ {*}$msb_n]) / 12.0}]
    puts "inl_lsb = $inl"
    puts "inl_code = $code"
    puts [format "atten_pct = %.3f" [expr {100 * (1 - $mean / 16)}]]
} message]} {
    puts stderr "array_weights_post: $message"
    exit 1
}
