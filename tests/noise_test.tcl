set root [file normalize [file dirname [info script]]/..]
source [file join $root benches noise.tcl]
set cases [file join $root tests cases noise]

# The binary inputs are waveform files, which the project does not commit, so they are written anew.
exec tclsh [file join $cases make_cases.tcl]
source [file join $root tests harness.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc log_grid {start decades per_decade} {
    set f {}
    for {set i 0} {$i <= $decades * $per_decade} {incr i} {lappend f [expr {$start * 10.0 ** ($i / double($per_decade))}]}
    return $f
}

set pi 3.14159265358979323846
set q 1.602176634e-19
set kt [expr {1.380649e-23 * 300.0}]

# WEIGHT AND INTEGRALS
# White noise under the step-averaged weight integrates exactly, to about 2 S df over many periods.
set f {}
for {set x 0} {$x <= 100000} {incr x 50} {lappend f [expr {double($x)}]}
set white [lrepeat [llength $f] 3e-12]
set period 7e-6
set exact [expr {3e-12 * (2.0 * 1e5 - 2.0 * sin(2.0 * $pi * $period * 1e5) / (2.0 * $pi * $period))}]
check "weight: white noise exact" {[near [noise::integral $f $white $period] $exact 1e-9]}
check "weight: white noise gives 2 S df" {[near [noise::integral $f $white 3e-3] [expr {2.0 * 3e-12 * 1e5}] 1e-3]}
check "weight: white noise unweighted is S df" {[near [noise::integral $f $white] [expr {3e-12 * 1e5}] 1e-12]}
check "weight: zero at f = 0 over a short step" {[noise::weight 0.0 1e-3 1e-6] < 1e-9}
check "weight: 4 at the first peak" {[near [noise::weight [expr {0.5 / $period - 1e-3}] [expr {0.5 / $period + 1e-3}] $period] 4.0 1e-6]}

# A single pole integrates to pi fp (1 - exp(-2 pi fp T)) under the weight.
set f [log_grid 0.01 9 200]
foreach pole {10.0 100.0 1e4} period {3e-3 75.5e-6 6.5e-6} {
    set spectrum [lmap x $f {expr {1.0 / (1.0 + ($x / $pole) ** 2)}}]
    set exact [expr {$pi * $pole * (1.0 - exp(-2.0 * $pi * $pole * $period))}]
    check "single pole at $pole Hz over $period s" {[near [noise::integral $f $spectrum $period] $exact 2e-3]}
}

check "trapezoid: a line is exact" {[near [noise::integral {1.0 2.0 4.0} {1.0 2.0 4.0}] 7.5 1e-12]}
set f [log_grid 1.0 3 2]
set areas [lrepeat 6 1.0]
check "first decade: two steps of six" {[near [noise::first_decade $f $areas] [expr {1.0 / 3.0}] 1e-12]}
check "last decade: two steps of six" {[near [noise::last_decade $f {1.0 1.0 1.0 1.0 2.0 2.0}] 0.5 1e-12]}
set f {}
for {set x 0} {$x <= 100} {incr x} {lappend f [expr {double($x)}]}
check "band: flat spectrum to 99 Hz" {[noise::band $f [lrepeat 101 1.0]] == 99.0}
check "electrons: 1 mV on 1 fF is 6.24 e-" {[near [noise::electrons 1e-3 1e-15] 6.241509074 1e-9]}
expect "label: 4.5 pA" 4p5pa {noise::current_label 4.5e-12}
expect "label: 20 pA" 20pa {noise::current_label 20e-12}

# WORST IN EITHER ORDER
expect "worst: larger second" b {noise::worst {a 1.0 b 2.0}}
expect "worst: larger first" a {noise::worst {a 2.0 b 1.0}}
expect "worst: larger in the middle" frame {noise::worst {long 1.0 frame 3.0 other 2.0}}
expect "worst: first of equal ones" long {noise::worst {long 1.0 frame 1.0}}
expect_error "worst: nothing" {noise::worst {}}

# DEVICES
set names {frequency onoise_spectrum inoise_spectrum
    onoise.m.xloop.xbias.xm7_1.msky onoise.m.xloop.xbias.xm7_1.msky.id onoise.m.xloop.xbias.xm7_10.msky
    onoise_rn_irep onoise_rn_irep_thermal onoise_r.xgl.r1 onoise_r.xgl.r1_1overf}
expect "totals: components left out" {onoise.m.xloop.xbias.xm7_1.msky onoise.m.xloop.xbias.xm7_10.msky onoise_r.xgl.r1 onoise_rn_irep} {
    noise::device_totals $names
}
expect "path: subcircuit MOS" xloop.xota.xm0.msky {noise::device_path onoise.m.xloop.xota.xm0.msky}
expect "path: top-level resistor" rn_irep {noise::device_path onoise_rn_irep}
expect "path: resistor in a subcircuit" xgl.r1 {noise::device_path onoise_r.xgl.r1}

set raw [noise::raw [file join $cases run gate_line_noise.raw]]
set closed onoise.m.xcolumn.xbuf.xmnr.msky130_fd_pr__nfet_g5v0d10v5
expect_error "raw: a NaN device is not a number" {noise::raw_vector $raw $closed}
expect "raw: a NaN device reads zero where allowed" 0.0 {noise::sum [noise::raw_vector $raw $closed zero]}
expect_error "raw: no such vector" {noise::raw_vector $raw onoise_absent}
expect_error "groups: a group without devices" {noise::group_spectra $raw {ota xloop.xota.* sense xloop.xsense.*}}
set groups [noise::group_spectra $raw {ota xloop.xota.* replica {xloop.xreplica.* rn_irep}}]
set total [noise::sum [noise::squares [noise::raw_vector $raw onoise_spectrum]]]
check "groups: replica 75%" {[near [noise::sum [dict get $groups replica]] [expr {0.75 * $total}] 1e-9]}
check "groups: the rest under other" {[near [noise::sum [dict get $groups other]] [expr {0.15 * $total}] 1e-9]}

# BROKEN INPUTS
expect_error "columns: missing file" {noise::columns [file join $cases absent.data]}
expect_error "columns: empty file" {noise::columns [file join $cases empty.data]}
expect_error "columns: no names" {noise::columns [file join $cases headless.data]}
expect_error "columns: repeated names" {noise::columns [file join $cases repeated.data]}
expect_error "columns: ragged rows" {noise::columns [file join $cases ragged.data]}
expect_error "columns: garbled number" {noise::columns [file join $cases garbled.data]}
expect_error "columns: nan" {noise::columns [file join $cases nan.data]}
expect_error "scalars: missing file" {noise::scalars [file join $cases absent.txt]}
expect_error "scalars: empty file" {noise::scalars [file join $cases empty.data]}
expect_error "scalars: garbled number" {noise::scalars [file join $cases garbled_scalars.txt]}
expect_error "scalars: line without a name" {noise::scalars [file join $cases unlabelled_scalars.txt]}
expect_error "scalars: repeated name" {noise::scalars [file join $cases repeated_scalars.txt]}
expect_error "raw: missing file" {noise::raw [file join $cases absent.raw]}
expect_error "raw: empty file" {noise::raw [file join $cases empty.data]}
expect_error "raw: truncated data" {noise::raw [file join $cases truncated.raw]}
expect_error "raw: complex plot" {noise::raw [file join $cases complex.raw]}
expect_error "raw: misnumbered variables" {noise::raw [file join $cases misnumbered.raw]}
expect_error "raw: no header" {noise::raw [file join $cases headerless.raw]}
expect_error "grid: different lengths" {noise::same_grid {1 2 3} {1 2} test}
expect_error "grid: different points" {noise::same_grid {1 2 3} {1 2 3.1} test}
expect_error "spectrum: negative" {noise::check_positive {1.0 -0.5 2.0} test}

# SYNTHETIC RUN
# Single-pole spectra with known integrals (make_cases.tcl): the gate line 1e-10 V^2/Hz to 100 Hz,
# the PD node's own part 1e-12 to 1 kHz, VRST 1e-12 to 300 Hz through a reset pole at 2 kHz, COL
# 9e-16 to 1 kHz, the buffer 1e-16 to 1 MHz; C_FD 3 fF, 300 K.
if {[catch {noise::measure [file join $cases run]} figures]} {
    puts "FAIL synthetic run: $figures"
    puts "noise tests: [incr failures] failed"
    exit 1
}
proc value {name} {
    global figures
    if {![dict exists $figures $name]} {error "no figure $name"}
    return [dict get $figures $name]
}
proc lorentz {level corner low high} {expr {$level * $corner * (atan($high / $corner) - atan($low / $corner))}}
proc weighted {level corner period} {
    global pi
    expr {$level * $pi * $corner * (1.0 - exp(-2.0 * $pi * $corner * $period))}
}
# VRST's pole a times the reset pole b, by partial fractions
proc two_poles {level a b low high {period {}}} {
    if {$period eq ""} {
        set first [lorentz 1.0 $a $low $high]
        set second [lorentz 1.0 $b $low $high]
    } else {
        set first [weighted 1.0 $a $period]
        set second [weighted 1.0 $b $period]
    }
    expr {$level * ($b ** 2 * $first - $a ** 2 * $second) / ($b ** 2 - $a ** 2)}
}
set c_fd 3e-15

foreach label {1pa 4p5pa 20pa} current {1e-12 4.5e-12 20e-12} c_pd {8e-15 9e-15 10e-15} h2 {1.0 0.25 1.0} {
    set long [expr {$c_fd / $current}]
    set expected [expr {sqrt([weighted 1e-10 100.0 $long] * $h2) * $c_pd / $q}]
    check "gate line at $label, longest integration" {[near [value gate_line_${label}_long_e] $expected 5e-3]}
    set expected [expr {sqrt([weighted 1e-10 100.0 75.5e-6] * $h2) * $c_pd / $q}]
    check "gate line at $label, frame" {[near [value gate_line_${label}_frame_e] $expected 5e-3]}
    set expected [expr {sqrt(2.0 * [lorentz 1e-10 100.0 0.1 1e7] * $h2) * $c_pd / $q}]
    check "gate line at $label, sqrt(2) limit" {[near [value gate_line_${label}_limit_e] $expected 5e-3]}
    set expected [expr {sqrt(2.0 * [lorentz 1e-12 1e3 0.1 1e7]) * $c_pd / $q}]
    check "PD-node CG at $label" {[near [value pd_node_cg_${label}_e] $expected 5e-3]}
    check "longest integration at $label" {[near [value t_long_${label}_us] [expr {1e6 * $long}] 1e-9]}
}
check "gate line: worst at 1 pA over 3 ms" {[value gate_line_worst_pa] == 1.0 && [near [value gate_line_worst_us] 3000.0 1e-9]}
check "gate line: the worst photocurrent's" {[value gate_line_e] == [value gate_line_1pa_e]}
check "gate line: OTA share" {[near [value gate_line_ota_e] [expr {sqrt(0.1) * [value gate_line_e]}] 1e-9]}
check "gate line: replica share with IREP" {[near [value gate_line_replica_e] [expr {sqrt(0.75) * [value gate_line_e]}] 1e-9]}
check "gate line: filter share" {[near [value gate_line_filter_e] [expr {sqrt(0.06) * [value gate_line_e]}] 1e-9]}
check "gate line: parts without the column's device" {[near [value gate_line_parts_ratio] 0.998 1e-9]}

set expected [expr {sqrt(2.0 * [two_poles 1e-12 300.0 2e3 0.1 1e7]) * $c_fd / $q}]
check "VRST: two independent resets" {[near [value vrst_e] $expected 5e-3]}
set expected [expr {sqrt([two_poles 1e-12 300.0 2e3 0.1 1e7 80e-6]) * $c_fd / $q}]
check "VRST: pair over the frame" {[near [value vrst_pair_frame_e] $expected 5e-3]}
set expected [expr {sqrt([two_poles 1e-12 300.0 2e3 0.1 1e7 3004.5e-6]) * $c_fd / $q}]
check "VRST: pair at the longest integration" {[near [value vrst_pair_e] $expected 5e-3]}
check "VRST: resets 4.5 us beyond the longest integration" {[near [value vrst_pair_us] 3004.5 1e-9]}
check "VRST: reset band of a 2 kHz pole" {[near [value fd_reset_band_mhz] 2e-3 1e-6]}

set expected [expr {sqrt([weighted 9e-16 1e3 6.5e-6]) / 0.9 * $c_fd / $q}]
check "column: pair 6.5 us apart" {[near [value column_line_e] $expected 5e-3]}
set expected [expr {sqrt([weighted 9e-16 1e3 2993.5e-6]) / 0.9 * $c_fd / $q}]
check "column: frame store a long integration apart" {[near [value column_cds_e] $expected 5e-3] && [value column_cds_us] == 2993.5}
set expected [expr {sqrt([weighted 9e-16 1e3 69e-6]) / 0.9 * $c_fd / $q}]
check "column: frame store a frame apart" {[near [value column_cds_frame_e] $expected 5e-3]}
set expected [expr {sqrt(2.0 * [lorentz 1e-16 1e6 1.0 1e9]) / 0.8 * $c_fd / $q}]
check "buffer: switches removed, two followers" {[near [value buffer_e] $expected 5e-3]}
check "kT/C: first pair" {[near [value ktc_first_e] [expr {sqrt($kt * 2.0 / 5e-13) / 0.9 * $c_fd / $q}] 1e-9]}
check "kT/C: second pair" {[near [value ktc_second_e] [expr {sqrt($kt * 2.0 / 4e-13) / 0.8 * $c_fd / $q}] 1e-9]}
check "reset: pair of resets" {[near [value reset_noise_e] [expr {sqrt(2.0 * $kt * $c_fd) / $q}] 1e-9]}
check "reset: one reset" {[near [value reset_single_noise_e] [expr {sqrt($kt * $c_fd) / $q}] 1e-9]}

# TOTALS
proc power {args} {
    set sum 0.0
    foreach name $args {set sum [expr {$sum + [value $name] ** 2}]}
    return $sum
}
check "read noise: chain, gate line and VRST's pair" {
    [near [value read_noise_e] [expr {sqrt([power column_line_e ktc_first_e ktc_second_e buffer_e gate_line_e vrst_pair_e])}] 1e-5]
}
check "dark pair: read and reset noise" {[near [value dark_pair_noise_e] [expr {sqrt([power read_noise_e reset_noise_e])}] 1e-5]}
check "frame store: no reset noise or VRST" {
    [near [value cds_read_noise_e] [expr {sqrt([power column_cds_e ktc_first_e ktc_second_e buffer_e gate_line_e])}] 1e-5]
}
check "row: gate line and VRST at 1 pA over 3 ms" {
    [near [value row_noise_e] [expr {sqrt([power gate_line_1pa_long_e vrst_pair_e])}] 1e-5] && [value row_noise_worst_pa] == 1.0
}

# THE SCRIPT'S EXIT
set script [file join $root benches noise.tcl]
check "script: a good run exits 0" {![catch {exec tclsh $script [file join $cases run]} output] && [string match "read_noise_e = *" $output]}
expect_error "script: missing run folder" {exec tclsh $script [file join $cases absent_run]}
expect_error "script: scalars alone" {exec tclsh $script [file join $cases partial_run]}
expect_error "script: garbled scalars" {exec tclsh $script [file join $cases garbled_run]}

puts "noise tests: $failures failed"
exit [expr {$failures > 0}]
