set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

# The deck prints each side's attenuation from its six-group step. A log given as
# the argument is read in its place.
if {[catch {
    lassign [measure::named_figures [measure::run_log $argv] {attenp_pct attenn_pct}] p n
    foreach side {p n} value [list $p $n] {
        if {$value <= 0 || $value >= 50} {
            error "the $side side loses $value% of its six-group step"
        }
    }
    puts [format "atten_pct = %.3f" [expr {max($p, $n)}]]
} message]} {
    puts stderr "dac_steps_post: $message"
    exit 1
}
