# Writes the noise tests' synthetic run folder and broken inputs: tclsh tests/cases/noise/make_cases.tcl
set here [file dirname [info script]]
set run [file join $here run]
file mkdir $run

proc grid {start decades per_decade} {
    set f {}
    for {set i 0} {$i <= $decades * $per_decade} {incr i} {lappend f [expr {$start * 10.0 ** ($i / double($per_decade))}]}
    return $f
}

proc pole {f level corner} {expr {$level / (1.0 + ($f / $corner) ** 2)}}

proc write_columns {file names rows} {
    set handle [open $file w]
    puts $handle " [join $names {  }]"
    foreach row $rows {puts $handle " [join [lmap value $row {format %.12e $value}] {  }]"}
    close $handle
}

# SCALARS
set handle [open [file join $run scalars.txt] w]
foreach {name value} {
    temperature_k 300 c_fd_f 3e-15 c_gl_f 6e-10 gain_fd_col 0.9 gain_fd_cs1 0.9 gain_fd_out 0.8
    c_s1_f 5e-13 c_r1_f 5e-13 c_s2_f 4e-13 c_r2_f 4e-13
    c_pd0_f 8e-15 c_pd1_f 9e-15 c_pd2_f 10e-15 i_pd0_a 1e-12 i_pd1_a 4.5e-12 i_pd2_a 20e-12
    v_pd0_mv 40 v_pd1_mv 5 v_pd2_mv -40 rep_cg_current_a 5e-12 rep_cg_noise_2qi_ratio 0.16} {
    puts $handle [format "%s = %.10e" $name $value]
}
close $handle

# TRANSFERS
# PD0 and PD2 follow the line, PD1 by half (0.3 + 0.4j), and the reset fixture has a pole at 2 kHz.
set f [grid 0.1 8 50]
set rows {}
foreach x $f {
    set ratio [expr {$x / 2e3}]
    lappend rows [list $x 1.0 0.0 0.3 0.4 1.0 0.0 [expr {1.0 / (1.0 + $ratio ** 2)}] [expr {-$ratio / (1.0 + $ratio ** 2)}]]
}
write_columns [file join $run transfers.data] {frequency pd0_re pd0_im pd1_re pd1_im pd2_re pd2_im reset_re reset_im} $rows

# GATE-LINE SPECTRUM BY DEVICE
# 1e-10 V^2/Hz with a pole at 100 Hz, shared among the groups; one device of negative density reads NaN.
set shares {
    onoise.m.xloop.xota.xm1.msky130_fd_pr__pfet_g5v0d10v5 0.1
    onoise.m.xloop.xreplica.xm1.msky130_fd_pr__nfet_g5v0d10v5 0.3
    onoise_rn_irep 0.45
    onoise.m.xloop.xbias.xm3.msky130_fd_pr__nfet_g5v0d10v5 0.05
    onoise.m.xloop.xfilter.xmrf1.msky130_fd_pr__nfet_g5v0d10v5 0.06
    onoise_r.xgl.r1 0.038
    onoise.m.xcolumn.xpixel0.xm1.msky130_fd_pr__nfet_g5v0d10v5 0.002
}
set names {frequency inoise_spectrum onoise_spectrum}
dict for {device share} $shares {
    lappend names $device
    if {[string match onoise.m.* $device]} {lappend names $device.id $device.1overf} else {lappend names ${device}_thermal}
}
set switch onoise.m.xcolumn.xbuf.xmnr.msky130_fd_pr__nfet_g5v0d10v5
lappend names $switch $switch.id
set data ""
foreach x $f {
    set total [pole $x 1e-10 100.0]
    set values [list $x [expr {sqrt($total) / 2.0}] [expr {sqrt($total)}]]
    dict for {device share} $shares {
        lappend values [expr {sqrt($share * $total)}] [expr {sqrt(0.7 * $share * $total)}]
        if {[string match onoise.m.* $device]} {lappend values [expr {sqrt(0.3 * $share * $total)}]}
    }
    append data [binary format q* $values]
    append data [binary format H16H16 000000000000f8ff 000000000000f8ff]
}
set handle [open [file join $run gate_line_noise.raw] wb]
puts -nonewline $handle "Title: synthetic\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
puts -nonewline $handle "No. Variables: [llength $names]\nNo. Points: [llength $f]\nVariables:\n"
set index 0
foreach name $names {
    puts -nonewline $handle "\t$index\t$name\tvoltage-density\n"
    incr index
}
puts -nonewline $handle "Binary:\n$data"
close $handle

# PD NODES, VRST, COLUMN AND BUFFER
# Each PD node adds a CG part of 1e-12 V^2/Hz with a pole at 1 kHz to the gate line's.
foreach k {0 1 2} h2 {1.0 0.25 1.0} {
    set rows [lmap x $f {list $x [expr {sqrt([pole $x 1e-10 100.0] * $h2 + [pole $x 1e-12 1e3])}]}]
    write_columns [file join $run pd${k}_noise.data] {frequency onoise_spectrum} $rows
}
set rows [lmap x $f {list $x [expr {sqrt([pole $x 1e-12 300.0])}]}]
write_columns [file join $run vrst_noise.data] {frequency onoise_spectrum} $rows
set rows [lmap x [grid 0.1 10 50] {list $x [expr {sqrt([pole $x 9e-16 1e3])}]}]
write_columns [file join $run column_noise.data] {frequency onoise_spectrum} $rows

# The four switches each add a tenth of the followers' density.
set switches {}
foreach device {xmns.msky130_fd_pr__nfet_g5v0d10v5 xmps.msky130_fd_pr__pfet_g5v0d10v5
        xmdns.msky130_fd_pr__nfet_g5v0d10v5 xmdps.msky130_fd_pr__pfet_g5v0d10v5} {
    lappend switches onoise.m.xbuf_noise.$device
}
set rows {}
foreach x [grid 1.0 9 20] {
    set followers [pole $x 1e-16 1e6]
    lappend rows [concat $x [expr {sqrt(1.4 * $followers)}] [lrepeat 4 [expr {sqrt(0.1 * $followers)}]]]
}
write_columns [file join $run buffer_noise.data] [concat frequency onoise_spectrum $switches] $rows

# BROKEN INPUTS
proc text {name content} {
    set handle [open [file join [file dirname [info script]] $name] w]
    puts -nonewline $handle $content
    close $handle
}
text empty.data "\n  \n"
text headless.data " 1.0e+00  2.0e+00\n 2.0e+00  3.0e+00\n"
text repeated.data " frequency  onoise_spectrum  onoise_spectrum\n 1.0  2.0  2.0\n 2.0  3.0  3.0\n"
text ragged.data " frequency  onoise_spectrum\n 1.0  2.0\n 2.0\n"
text garbled.data " frequency  onoise_spectrum\n 1.0  2.0\n 2.0  3.0x\n"
text nan.data " frequency  onoise_spectrum\n 1.0  2.0\n 2.0  nan\n"
text garbled_scalars.txt "c_fd_f = 3.0e-15\ngain_fd_col = 0.9y\n"
text unlabelled_scalars.txt "c_fd_f = 3.0e-15\n0.9\n"
text repeated_scalars.txt "c_fd_f = 3.0e-15\nc_fd_f = 3.1e-15\n"

set handle [open [file join $run gate_line_noise.raw] rb]
set whole [read $handle]
close $handle
set cut [string first "Binary:\n" $whole]
proc binary_file {name content} {
    set handle [open [file join [file dirname [info script]] $name] wb]
    puts -nonewline $handle $content
    close $handle
}
binary_file truncated.raw [string range $whole 0 end-8]
binary_file complex.raw [string map {"Flags: real" "Flags: complex"} [string range $whole 0 $cut-1]][string range $whole $cut end]
binary_file misnumbered.raw [string map {"\t2\tonoise_spectrum" "\t7\tonoise_spectrum"} [string range $whole 0 $cut-1]][string range $whole $cut end]
binary_file headerless.raw [string range $whole $cut end]

# RUN FOLDERS THAT MUST FAIL
# One with the scalars alone, and one whose scalars are garbled.
file mkdir [file join $here partial_run] [file join $here garbled_run]
file copy -force [file join $run scalars.txt] [file join $here partial_run scalars.txt]
set handle [open [file join $run scalars.txt]]
set scalars [read $handle]
close $handle
binary_file [file join garbled_run scalars.txt] [string map {"c_pd1_f = 9.0000000000e-15" "c_pd1_f = 9.0000O00000e-15"} $scalars]
