# Known answers for the gate-level bench's netlist, SDF and report handling.
set here [file dirname [file normalize [info script]]]
source [file join $here .. reports.tcl]
source [file join $here .. activity.tcl]

set passed 0
set failed 0

proc check {name got expected} {
  if {[string is double -strict $expected] && [string is double -strict $got]} {
    set same [expr {abs($got - $expected) <= 1e-9 * max(1.0, abs($expected))}]
  } else {
    set same [expr {$got eq $expected}]
  }
  if {$same} {
    incr ::passed
  } else {
    incr ::failed
    puts "FAIL $name: got '$got', expected '$expected'"
  }
}

proc check_error {name script pattern} {
  if {[catch {uplevel 1 $script} message]} {
    check $name [string match $pattern $message] 1
  } else {
    incr ::failed
    puts "FAIL $name: no error, returned '$message'"
  }
}

# NETLIST
set netlist {module mousa_ctrl (clk,
    q);
 input clk;
 output q;
 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.CLK(clk), .D(q), .Q(q));
 mousa_ctrl_gate gate0 (.clk(clk));
endmodule
module mousa_ctrl_gate (clk);
 input clk;
endmodule
}
check modules_found [netlist_modules $netlist] {mousa_ctrl mousa_ctrl_gate}
set renamed [rename_modules $netlist [netlist_modules $netlist] _routed]
check modules_top [regexp -line {^module mousa_ctrl_routed \(clk,$} $renamed] 1
check modules_child [regexp -line {^module mousa_ctrl_gate_routed \(clk\);$} $renamed] 1
check modules_placed [regexp -line {^ mousa_ctrl_gate_routed gate0 } $renamed] 1
check modules_cells [regexp -line {^ sg13g2_dfrbpq_1 \\state\$_DFF_PN0_ } $renamed] 1
check modules_count [regexp -all {_routed} $renamed] 3
check_error modules_none {netlist_modules "wire a;\n"} "*no module*"

# SDF
set sdf {(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "mousa_ctrl")
 (DIVIDER .)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "mousa_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk cycle\[2\]\$_DFF_PN0_.CLK (0.018:0.018:0.018) (0.015:0.015:0.015))
    (INTERCONNECT _281_.X gate\.latch\$_DLATCH_N_.D (0.001:0.001:0.001) (0.001:0.001:0.001))
    (INTERCONNECT gate\.latch\$_DLATCH_N_.Q _281_.S (0.001:0.001:0.001) (0.001:0.001:0.001))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_mux2_1")
  (INSTANCE _281_)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.097:0.101:0.106) (0.110:0.116:0.122))
    (COND A0 == 1'b1 & A1 == 1'b0
     (IOPATH S X (0.182:0.182:0.183) (0.200:0.217:0.234)))
    (IOPATH S X (0.149:0.150:0.151) (0.167:0.186:0.206))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE cycle\[2\]\$_DFF_PN0_)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.180:0.180:0.180) (0.190:0.190:0.190))
   )
  )
  (TIMINGCHECK
   (SETUP D (posedge CLK) (0.050:0.050:0.050))
   (WIDTH (posedge CLK) (0.100:0.100:0.100))
  )
 )
)
}
set clean [sdf_for_icarus $sdf {mousa_ctrl} _routed _DOT_]
check sdf_cond [regexp {COND} $clean] 0
check sdf_checks [regexp {TIMINGCHECK|SETUP|WIDTH} $clean] 0
check sdf_conditions [regexp {VOLTAGE|PROCESS|TEMPERATURE} $clean] 0
check sdf_paths [regexp -all {\(IOPATH } $clean] 3
check sdf_kept [regexp {\(IOPATH S X \(0\.149:0\.150:0\.151\)} $clean] 1
check sdf_wire [regexp {\(INTERCONNECT clk cycle\\\[2\\\]\\\$_DFF_PN0_\.CLK } $clean] 1
check sdf_celltype [regexp -all {CELLTYPE "mousa_ctrl_routed"} $clean] 1
check sdf_cells [regexp -all {\(CELL\M} $clean] 3
check sdf_wires [regexp -all {\(INTERCONNECT } $clean] 3
check sdf_balanced [sdf_group_end $clean [string first ( $clean]] [string last ) $clean]
check sdf_tail [regexp {\(0\.190:0\.190:0\.190\)\)\n   \)\n  \)\n \)\n\)\n$} $clean] 1
check sdf_dots [regexp -all {gate_DOT_latch\\\$_DLATCH_N_\.} $clean] 2
check sdf_dividers [regexp -all {_281_\.|\.CLK |\.D |\.Q } $clean] 5
check_error sdf_unbalanced {sdf_for_icarus [string range $sdf 0 end-3] {mousa_ctrl} _routed _DOT_} "*unbalanced*"
check_error sdf_empty {sdf_for_icarus "" {mousa_ctrl} _routed _DOT_} "*no DELAYFILE*"
check_error sdf_no_delays {sdf_for_icarus "(DELAYFILE (SDFVERSION \"3.0\"))" {mousa_ctrl} _routed _DOT_} "*no IOPATH*"
check_error sdf_divider {sdf_for_icarus [string map {"(DIVIDER .)" "(DIVIDER /)"} $sdf] {mousa_ctrl} _routed _DOT_} "*no DIVIDER*"
check_error sdf_marker {sdf_for_icarus [string map {_281_ a_DOT_b} $sdf] {mousa_ctrl} _routed _DOT_} "*already holds*"

# DOTTED NAMES
set dotted {module mousa_ctrl_routed (clk);
 wire \gate.latch ;
 sg13g2_dllrq_1 \gate.latch$_DLATCH_N_  (.D(enable),
    .Q(\gate.latch ));
 sg13g2_and2_1 _281_ (.A(clk), .B(\gate.latch ), .X(gclk));
endmodule
}
set undotted [escaped_dots $dotted _DOT_]
check dots_instance [regexp -line {^ sg13g2_dllrq_1 \\gate_DOT_latch\$_DLATCH_N_  \(\.D\(enable\),$} $undotted] 1
check dots_nets [regexp -all {\\gate_DOT_latch } $undotted] 3
check dots_ports [regexp -all {\.[A-Z]\(} $undotted] 5
check dots_left [regexp -all {gate\.} $undotted] 0
check_error dots_marker {escaped_dots "wire \\a_DOT_b ;" _DOT_} "*already holds*"

set scratch [file normalize [file join $here .. .. build activity_test]]
file delete -force $scratch
file mkdir $scratch
set raw [file join $scratch raw.vcd]
set channel [open $raw w]
puts -nonewline $channel "\$timescale 1ps \$end
\$scope module tb \$end
\$scope module routed \$end
\$scope module gate_DOT_latch\$_DLATCH_N_ \$end
\$var wire 1 ! Q \$end
\$upscope \$end
\$var wire 1 \" gate_DOT_latch \$end
\$upscope \$end
\$upscope \$end
\$enddefinitions \$end
#0
\$dumpvars
0!
0\"
\$end
#1000
1!
1\"
"
close $channel
set vcd [file join $scratch restored.vcd]
vcd_restore_dots $raw $vcd _DOT_
set channel [open $vcd]
set restored [read $channel]
close $channel
check vcd_scope [regexp -line {^\$scope module gate\.latch\$_DLATCH_N_ \$end$} $restored] 1
check vcd_var [regexp -line {^\$var wire 1 " gate\.latch \$end$} $restored] 1
check vcd_marker [string first _DOT_ $restored] -1
check vcd_body [string range $restored end-16 end] "\$end\n#1000\n1!\n1\"\n"
check vcd_size [expr {[file size $raw] - [file size $vcd]}] 8
set channel [open $raw w]
puts $channel "\$scope module tb \$end\n#0\n"
close $channel
check_error vcd_garbled {vcd_restore_dots $raw $vcd _DOT_} "*no \$enddefinitions*"
file delete -force $scratch

# MAKE VARIABLE
check make_files [make_variable "VERILOG_FILES: /a/rtl/x.sv /a/rtl/gate.sv\n" VERILOG_FILES] "/a/rtl/x.sv /a/rtl/gate.sv"
check_error make_missing {make_variable "make: *** No rule to make target\n" VERILOG_FILES} "*no single*"
check_error make_empty {make_variable "VERILOG_FILES: \n" VERILOG_FILES} "*empty*"

# ANNOTATION
set report "Annotated 1100 pin activities.\nvcd          1100\nunannotated    54\n"
set counts [annotation_counts $report test]
check annotation_vcd [dict get $counts vcd] 1100
check annotation_rest [dict get $counts unannotated] 54
check annotation_pct [dict get $counts vcd_pct] [expr {100.0 * 1100 / 1154}]
check annotation_all [dict get [annotation_counts "vcd          1154\nunannotated     0\n" test] vcd_pct] 100.0
check_error annotation_none {annotation_counts "unannotated  1154\n" test} "*no pin annotated*"
check_error annotation_wrapped {annotation_counts "vcd 1200\nunannotated 18446744073709551570\n" test} "*wrapped*"
check_error annotation_garbled {annotation_counts "vcd 1154\nunannotated -3\n" test} "*no count*"
check_error annotation_saif {annotation_counts "vcd 100\nsaif 50\nunannotated 0\n" test} "*from saif*"
check_error annotation_empty {annotation_counts "" test} "*no pin annotated*"

# GATE-LEVEL BENCH
set log "VCD info: dumpfile fast.vcd opened for output.
samples = 5330
differences = 2
codes = 263
code_errors = 1
rtl_codes = 264
dump_conversions = 266
dump_ns = 66500.000
"
set figures [gate_level_figures $log 264 test]
check bench_differences [dict get $figures differences] 2
check bench_codes [dict get $figures codes] 263
check bench_errors [dict get $figures code_errors] 1
check_error bench_sdf {gate_level_figures "SDF ERROR: x.sdf:12: Could not find intermodpath!\n$log" 264 test} "*SDF ERROR*"
check_error bench_short {gate_level_figures [string map {"rtl_codes = 264" "rtl_codes = 132"} $log] 264 test} "*132 codes*"
check_error bench_missing {gate_level_figures [string map {"differences = 2\n" ""} $log] 264 test} "*no differences*"
check_error bench_dump {gate_level_figures [string map {"dump_conversions = 266" "dump_conversions = 0"} $log] 264 test} "*dump holds 0*"

puts "activity: $passed passed, $failed failed"
exit [expr {$failed > 0}]
