# Prints the CPU seconds of the ngspice run that called it (shell tclsh cpu.tcl),
# found by walking up the parent processes.
proc stat {pid} {
    set handle [open /proc/$pid/stat]
    set text [read $handle]
    close $handle
    set close [string last ")" $text]
    set name [string range $text [string first "(" $text]+1 $close-1]
    set fields [split [string trim [string range $text $close+2 end]]]
    return [list $name [lindex $fields 1] [lindex $fields 11] [lindex $fields 12]]
}

set pid [pid]
while {$pid > 1} {
    lassign [stat $pid] name parent user system
    if {$name eq "ngspice"} {
        puts [format "cpu_s = %.1f" [expr {($user + $system) / 100.0}]]
        exit 0
    }
    set pid $parent
}
puts stderr "cpu: no ngspice among the parent processes"
exit 1
