# Writes the model tests' synthetic inputs: tclsh tests/cases/model/make_cases.tcl
set here [file dirname [info script]]

# FD ramp at 4 pA on C(V) = 3 fF + 0.2 fF/V * V, from 1.3 V down to 0.2 V
set handle [open [file join $here ramp.data] w]
for {set k 0} {$k <= 110} {incr k} {
    set v [expr {1.3 - 0.01 * $k}]
    set t [expr {(3e-15 * (1.3 - $v) + 0.1e-15 * (1.3 ** 2 - $v ** 2)) / 4e-12}]
    puts $handle [format " %.12e  %.12e" $t $v]
}
close $handle

# forward junction with Is = 1e-16 A and n = 1.1 at 300 K
set thermal [expr {1.380649e-23 * 300.0 / 1.602177e-19}]
set handle [open [file join $here forward.data] w]
for {set k 0} {$k <= 60} {incr k} {
    set v [expr {-0.01 * $k}]
    puts $handle [format " %.12e  %.12e" $v [expr {-1e-16 * (exp(-$v / (1.1 * $thermal)) - 1.0)}]]
}
close $handle
