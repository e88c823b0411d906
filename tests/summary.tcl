set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "[file rootname [file tail $::argv0]]: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
