# SPICE value with an optional scale suffix, in farads
proc farads {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum]?)$} $text -> number suffix]} {
        error "capacitance '$text' is not a number"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Sum of the extracted wiring capacitors (Cw...) of subcircuit cell that touch node, in fF.
# The node must be a port or a device terminal of the cell, and carry at least one.
proc node_wiring {file cell node} {
    if {![file readable $file]} {
        error "no extracted netlist $file"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set inside 0
    set found_cell 0
    set seen 0
    set count 0
    set total 0.0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            if {$inside} {
                set found_cell 1
                if {$node in [lrange $fields 2 end]} {set seen 1}
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "*"} continue
        if {[string match cw* $first]} {
            if {[llength $fields] != 4} {
                error "unreadable wiring line '$line'"
            }
            lassign $fields name a b value
            set farads [farads $value]
            if {$farads < 0} {
                error "wiring capacitor $name is negative"
            }
            if {$a eq $node || $b eq $node} {
                if {$a eq $b} {
                    error "wiring capacitor $name has both ends on $node"
                }
                set total [expr {$total + $farads}]
                incr count
                set seen 1
            }
        } elseif {$node in [lrange $fields 1 end]} {
            set seen 1
        }
    }
    if {!$found_cell} {
        error "no subcircuit $cell in $file"
    }
    if {!$seen} {
        error "no node $node in subcircuit $cell"
    }
    if {$count == 0} {
        error "no wiring capacitor on $node in subcircuit $cell: is the netlist extracted?"
    }
    return [expr {$total * 1e15}]
}

# ARGUMENTS
# node_wiring.tcl NODE [CELL [NETLIST]]: the cell defaults to sampler, the netlist to signoff's
if {[catch {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        error "usage: node_wiring.tcl NODE \[CELL \[NETLIST\]\]"
    }
    lassign $argv node cell file
    if {$cell eq ""} {
        set cell sampler
    }
    if {$file eq ""} {
        if {![info exists env(SIGNOFF_NETLIST)]} {
            error "SIGNOFF_NETLIST is not set: run this through signoff"
        }
        set file $env(SIGNOFF_NETLIST)
    }
    puts [format "wiring_ff = %.4f" [node_wiring $file $cell $node]]

    # CPU of this process, utime and stime in clock ticks of 10 ms
    set handle [open /proc/[pid]/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    puts [format "cpu_s = %.2f" [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]]
} message]} {
    puts stderr "node_wiring: $message"
    exit 1
}
