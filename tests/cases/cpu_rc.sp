cpu reading of a small ngspice run
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.tran 0.1n 20u
.control
run
shell tclsh $ROOT/benches/lib/cpu.tcl
.endc
.end
