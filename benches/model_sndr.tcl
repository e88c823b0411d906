set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib converter.tcl]
source [file join $root benches lib blocks.tcl]
source [file join $root benches lib spectrum.tcl]

# TONE
# 4096 codes at 4 MS/s, bin 2039 (1.991 MHz, odd so every code of the record is a new
# phase), -1 dBFS of the 1.6 V differential full scale
set samples 4096
set bin 2039
set amplitude [expr {0.8 * pow(10.0, -1.0 / 20.0)}]

if {$argc != 0} {
    puts stderr "usage: tclsh benches/model_sndr.tcl (run through signoff, which sets the corner and seed)"
    exit 2
}

if {[catch {
    converter::setup $root 0
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        set seed $env(SIGNOFF_SEED)
    }
    lassign [blocks::characterise model] params report
    set codes [blocks::run_model tone $params [list +samples=$samples +bin=$bin +amplitude=$amplitude +seed=$seed]]
    set result [spectrum::analyse $codes $bin]

    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "enob = %.3f" [dict get $result enob]]
    puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
    puts [format "signal_dbfs = %.3f" [dict get $result signal_dbfs]]
    puts "# comparator noise from .noise, an estimate: ngspice has no periodic noise analysis"
    puts [format "fine_noise_mv = %.4f" [dict get $report fine_noise_mv]]
    puts [format "coarse_noise_mv = %.4f" [dict get $report coarse_noise_mv]]
    foreach index {0 1 2 3 4 5} trip [dict get $report trips] {
        puts [format "model_trip%d_lsb = %.3f" $index $trip]
    }
    puts [format "trips_extrapolated = %d" [dict get $report outside]]
    puts "# block runs, CPU s: [join [lmap label {flash coarse fine {fine noise} {coarse noise} array sampler} cost [dict get $report costs] {string cat $label " " $cost}] {, }]"
    puts [format "cpu_s = %.1f" [converter::child_cpu]]
} message]} {
    puts stderr "model_sndr: $message"
    exit 1
}
