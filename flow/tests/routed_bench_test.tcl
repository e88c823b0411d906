# The gate-level bench on stand-ins for the netlist with known answers: the RTL itself, the
# RTL with valid dropped on odd codes, and with bit 0 of dout flipped.
set here [file dirname [file normalize [info script]]]
set flow [file dirname $here]
source [file join $flow reports.tcl]
source [file join $flow activity.tcl]

set passed 0
set failed 0

proc check {name got expected} {
  if {$got == $expected} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: got '$got', expected '$expected'"
  }
}

set scratch [file normalize [file join $flow .. build routed_bench_test]]
file delete -force $scratch
file mkdir $scratch

set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set text [exec make -s -C $flow_home DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$scratch \
  print-VERILOG_FILES 2>@1]
set rtl [make_variable $text VERILOG_FILES]

# Runs the bench on the stand-in built with define; returns its figures.
proc bench {define listen} {
  set image [file join $::scratch $define.vvp]
  set vcd [file join $::scratch $define$listen.vcd]
  if {![file isfile $image]} {
    exec iverilog -g2012 -gspecify -ginterconnect -D$define -o $image \
      [file join $::flow tb_mousa_ctrl_routed.sv] {*}$::rtl [file join $::here routed_stub.sv] 2>@1
  }
  set log [exec vvp -n $image +listen=$listen +vcd=$vcd]
  set figures [gate_level_figures $log 264 $define]
  dict set figures vcd $vcd
  return $figures
}

# First and last time stamps of a VCD in ns (the bench's timescale is 1 ps).
proc vcd_span {file} {
  set channel [open $file]
  set times [regexp -all -inline -line {^#(\d+)$} [read $channel]]
  close $channel
  return [expr {([lindex $times end] - [lindex $times 1]) / 1000.0}]
}

# CLEAN
set figures [bench CLEAN 0]
check clean_differences [dict get $figures differences] 0
check clean_codes [dict get $figures codes] 264
check clean_errors [dict get $figures code_errors] 0
check clean_samples [dict get $figures samples] 5330
check clean_dump [dict get $figures dump_conversions] 266
check clean_dump_ns [dict get $figures dump_ns] 66500.0
check clean_span [expr {abs([vcd_span [dict get $figures vcd]] - 66500.0) < 25.0}] 1

set figures [bench CLEAN 1]
check listen_differences [dict get $figures differences] 0
check listen_codes [dict get $figures codes] 264
check listen_dump [dict get $figures dump_conversions] 265
check listen_dump_ns [dict get $figures dump_ns] 530000.0
check listen_span [expr {abs([vcd_span [dict get $figures vcd]] - 530000.0) < 200.0}] 1

# PLANTED FAULTS
# 128 odd codes from 1 to 255 and four more at 255 above full scale, each valid for one
# cycle, so two samples each.
set figures [bench ODD_CODES_LOST 0]
check odd_differences [dict get $figures differences] 264
check odd_codes [dict get $figures codes] 132
check odd_errors [dict get $figures code_errors] 0

set figures [bench DOUT_FLIPPED 0]
check flipped_errors [dict get $figures code_errors] 264
check flipped_differences [dict get $figures differences] [dict get $figures samples]

# MISSING INPUT
check no_vcd [catch {exec vvp -n [file join $scratch CLEAN.vvp] +listen=0 2>@1} message] 1
check no_vcd_message [string match "*no +vcd=FILE*" $message] 1

file delete -force $scratch
puts "routed bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
