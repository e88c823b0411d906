set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join build tests dac_steps]
if {[catch {exec signoff sim signoff/mousa.toml dac_steps --corner tt --out $out 2>@1} output]} {
    puts "dac_steps: signoff sim failed: $output"
    exit 1
}
set log [file join $out spec dac_steps tt run.log]
if {[catch {open $log} handle]} {
    puts "dac_steps: no run log $log"
    exit 1
}
set text [read $handle]
close $handle
if {![regexp -line {^wrong_groups = ([0-9.e+-]+)$} $text -> wrong]} {
    puts "dac_steps: no wrong_groups figure in $log"
    exit 1
}
puts "dac_steps: wrong_groups = $wrong"
if {$wrong != 0} {
    puts "dac_steps: wrong groups switched"
    exit 1
}
