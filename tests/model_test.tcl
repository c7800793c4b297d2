set root [file normalize [file dirname [info script]]/..]
source [file join $root model analysis.tcl]
set cases [file join $root tests cases model]
source [file join $root tests harness.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# FITS
set xs {0 1 2 3 4}
set ys {}
foreach x $xs {lappend ys [expr {1.5 - 2.0 * $x + 0.25 * $x * $x}]}
lassign [analysis::polyfit $xs $ys 2] c0 c1 c2
check "polyfit: quadratic known answer" {[near $c0 1.5 1e-9] && [near $c1 -2.0 1e-9] && [near $c2 0.25 1e-9]}
expect_error "polyfit: too few points" {analysis::polyfit {0 1} {1 2} 2}

set ramp [analysis::columns [file join $cases ramp.data]]
lassign [analysis::ramp_capacitance $ramp 0 1 4e-12 0.2 1.3] c0 c1 c2
set at_half [analysis::polyval [list $c0 $c1 $c2] 0.5]
check "ramp: C(0.5 V) = 3.1 fF from a 4 pA ramp" {[near $at_half 3.1e-15 1e-3]}
check "ramp: slope 0.2 fF/V" {[near $c1 0.2e-15 1e-2]}
expect_error "ramp: window with no points" {analysis::ramp_capacitance $ramp 0 1 4e-12 2.0 3.0}

lassign [analysis::bias_law {1e-12 4e-12 20e-12} [list 0.05 [expr {0.05 - 0.028 * log(4)}] [expr {0.05 - 0.028 * log(20)}]]] v0 slope
check "bias law: V0 50 mV and slope 28 mV" {[near $v0 0.05 1e-9] && [near $slope 0.028 1e-9]}

set thermal [expr {1.380649e-23 * 300.0 / 1.602177e-19}]
lassign [analysis::junction [analysis::columns [file join $cases forward.data]] $thermal 1e-13 1e-9] is n
check "junction: Is 1e-16 A and n 1.1" {[near $is 1e-16 1e-2] && [near $n 1.1 1e-2]}

# INPUTS
set figures [analysis::figures [file join $cases figures.txt]]
check "figures: number read" {[near [analysis::figure $figures cg_uv_per_e] 49.9849 1e-9]}
expect_error "figures: nan is not a figure" {analysis::figure $figures vcont_v}
expect_error "figures: garbled number is not a figure" {analysis::figure $figures c_fd_ff}
expect_error "figures: missing log" {analysis::figures [file join $cases absent.txt]}
expect_error "columns: garbled number" {analysis::columns [file join $cases garbled.data]}
expect_error "columns: ragged rows" {analysis::columns [file join $cases ragged.data]}
expect_error "columns: missing file" {analysis::columns [file join $cases absent.data]}
expect_error "tagged: garbled number" {analysis::tagged [file join $cases garbled_slots.txt] readout_slot}
expect_error "tagged: no such lines" {analysis::tagged [file join $cases figures.txt] readout_slot}

# CONVERSION GAIN AND ITS ERROR
check "slope between exposures" {[near [analysis::slope_between {{2000 0.1} {10000 0.5}}] 50e-6 1e-12]}
check "slope between exposures, later one first" {[near [analysis::slope_between {{10000 0.5} {2000 0.1}}] 50e-6 1e-12]}
expect_error "slope: equal exposures" {analysis::slope_between {{2000 0.1} {2000 0.2}}}
check "error: model 2% high" {[near [analysis::error_pct 51.0 50.0] 2.0 1e-12]}
check "error: model 2% low" {[near [analysis::error_pct 49.0 50.0] -2.0 1e-12]}
expect_error "error: zero reference" {analysis::error_pct 1.0 0.0}

# LINEARITY
# Deviations orthogonal to the line, so the fit leaves them whole; the largest is 3 mV.
proc sweep {deviations} {
    set points {}
    set x 0
    foreach d $deviations {
        set swing [expr {0.1 * $x}]
        lappend points [list [expr {2000.0 * $x}] [expr {0.95 * $swing + 1e-3 * $d}] $swing]
        incr x
    }
    return $points
}
set expected [expr {100.0 * 3e-3 / 0.95}]
lassign [analysis::inl [sweep {0 2 -3 0 1 0}]] inl worst
check "inl: negative worst after a smaller positive" {[near $inl $expected 1e-6] && $worst < 0}
lassign [analysis::inl [sweep {0 1 0 -3 2 0}]] inl worst
check "inl: negative worst before a smaller positive" {[near $inl $expected 1e-6] && $worst < 0}
lassign [analysis::inl [sweep {0 -2 3 0 -1 0}]] inl worst
check "inl: positive worst" {[near $inl $expected 1e-6] && $worst > 0}
expect_error "inl: two exposures" {analysis::inl {{0 0 0} {1 1 1}}}

# PHOTON TRANSFER
# Eight reads a level at mean +/- s, so the variance is exactly 50 uV times the mean plus 4e-6 V^2.
set points {}
foreach electrons {2000 6000 10000 14000} {
    set mean [expr {50e-6 * $electrons}]
    set deviation [expr {sqrt((50e-6 * $mean + 4e-6) * 7.0 / 8.0)}]
    foreach sign {1 -1 1 -1 1 -1 1 -1} {lappend points [list $electrons [expr {$mean + $sign * $deviation}]]}
}
lassign [analysis::photon_transfer $points] slope floor table error
check "photon transfer: slope 50 uV/e- and floor 4e-6 V^2" {[near $slope 50e-6 1e-9] && [near $floor 4e-6 1e-6]}
check "photon transfer: no error on exact variances" {$error < 1e-12}
expect_error "photon transfer: a level with seven reads" {analysis::photon_transfer [lrange $points 1 end]}
expect_error "photon transfer: two levels" {analysis::photon_transfer [lrange $points 0 15]}

# LAG
# Frames given out of order; the settled charge is 1000 e- and the third frame is within 10 e-.
set gain 50e-6
set lag_points {}
foreach {frame charge} {2 990 -1 200 0 500 4 1000 1 900 3 1000 -2 200} {
    lappend lag_points [list 0 $frame 0 [expr {$charge * $gain}]]
}
lassign [analysis::lag $lag_points $gain] case first settled
check "lag: first frame 500 e- short, settled from frame 2" {[near $first -500 1e-9] && $settled == 2}
expect_error "lag: no frames after the step" {analysis::lag {{0 -2 0 0.01} {0 -1 0 0.01}} $gain}

puts "model tests: $failures failed"
exit [expr {$failures > 0}]
