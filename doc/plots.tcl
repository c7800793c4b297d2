# Draws the datasheet's curves with gnuplot from sign-off and record runs:
#   tclsh doc/plots.tcl OUT RUN RECORDS [PLOT ...]
# RUN is a sign-off output folder (its spec/BENCH/CORNER runs), RECORDS the folder of the record targets.
set root [file normalize [file dirname [info script]]/..]
source [file join $root model analysis.tcl]

lassign $argv out run records
if {$records eq ""} {error "usage: tclsh doc/plots.tcl OUT RUN RECORDS \[PLOT ...\]"}
set wanted [lrange $argv 3 end]
file mkdir $out
set corners {tt ss_cold ff_hot}
set colours {tt "#1f4e9a" ss_cold "#2e8b3a" ff_hot "#c0392b"}

# HELPERS
proc csv {path} {
    if {![file readable $path]} {error "plots: no record $path"}
    set handle [open $path]
    set header [split [gets $handle] ,]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set row {}
        foreach field [split $line ,] {lappend row [analysis::number $field $path]}
        if {[llength $row] != [llength $header]} {error "plots: ragged row in $path"}
        lappend rows $row
    }
    close $handle
    if {[llength $rows] == 0} {error "plots: empty record $path"}
    return [list $header $rows]
}

proc column {table name} {
    lassign $table header rows
    set index [lsearch -exact $header $name]
    if {$index < 0} {error "plots: no column $name"}
    set values {}
    foreach row $rows {lappend values [lindex $row $index]}
    return $values
}

# One run's log under RUN, in a folder BENCH/CORNER, or BENCH/CORNER... for a run at one of the
# row's temperatures (the first that matches PREFER, else any).
proc run_log {bench corner {name run.log} {prefer ""}} {
    global run
    set found {}
    foreach pattern {* */* */*/*} {
        foreach folder [glob -nocomplain -types d [file join $run $pattern $bench]] {
            foreach candidate [lsort [glob -nocomplain [file join $folder $corner $name] [file join $folder ${corner}* $name]]] {
                if {[file readable $candidate]} {lappend found $candidate}
            }
        }
    }
    if {[llength $found] == 0} {error "plots: no $name of $bench at $corner under $run"}
    foreach candidate $found {
        if {$prefer ne "" && [string match *$prefer* [file dirname $candidate]]} {return $candidate}
    }
    return [lindex $found 0]
}

proc data_block {name columns} {
    set text "\$$name << EOD\n"
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach values $columns {lappend row [lindex $values $i]}
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc gnuplot {name script} {
    global out
    set path [file join $out $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced"
    puts $handle "set output '[file join $out $name.png]'"
    puts $handle "set grid lc rgb '#dddddd'"
    puts $handle "set key top left box opaque"
    puts $handle $script
    close $handle
    exec gnuplot $path
    file delete $path
    puts "plots: [file join $out $name.png]"
}

proc want {name} {
    global wanted
    return [expr {[llength $wanted] == 0 || $name in $wanted}]
}

# PHOTODIODE BIAS AGAINST PHOTOCURRENT
if {[want pd_bias]} {
    set script ""
    set plots {}
    foreach corner $corners {
        foreach temp {0 70} dash {1 2} {
            set table [csv [file join $records loop pd_bias_${corner}_${temp}c.csv]]
            set block pd_${corner}_$temp
            append script [data_block $block [list [column $table photocurrent_pa] [column $table pd_mv]]]
            lappend plots "\$$block with linespoints dt $dash lc rgb '[dict get $colours $corner]' title '$corner, $temp C'"
        }
    }
    append script "set logscale x\nset xrange \[1:20\]\nset xlabel 'photocurrent (pA)'\nset ylabel 'V(PD) (mV)'\nset yrange \[-110:110\]\n"
    append script "set arrow from 1,100 to 20,100 nohead dt 3 lc rgb 'black'\nset arrow from 1,-100 to 20,-100 nohead dt 3 lc rgb 'black'\n"
    append script "set key bottom left\nplot [join $plots {, }]\n"
    gnuplot pd_bias $script
}

# LINEARITY: THE MODEL'S SWEEP WITH THE TRANSISTOR POINTS
# Deviation from each set's own best-fit line, in % of 1.0 V at the FD through the chain's gain.
proc deviations {points} {
    set electrons {}
    set outputs {}
    foreach point $points {
        lappend electrons [lindex $point 0]
        lappend outputs [lindex $point 1]
    }
    lassign [analysis::polyfit $electrons $outputs 1] intercept slope
    set first [lindex $points 0]
    set last [lindex $points end]
    set gain [expr {([lindex $last 1] - [lindex $first 1]) / ([lindex $last 2] - [lindex $first 2])}]
    set result {}
    foreach e $electrons out $outputs {lappend result [expr {100.0 * ($out - $intercept - $slope * $e) / $gain}]}
    return [list $electrons $result]
}

if {[want linearity]} {
    set script ""
    set plots {}
    foreach corner $corners {
        set model [analysis::tagged [run_log model $corner model_linearity.log] linearity_record]
        lassign [deviations $model] electrons model_deviation
        set figures [analysis::figures [run_log linearity $corner]]
        set points {}
        for {set k 0} {$k < 8} {incr k} {
            lappend points [list [analysis::figure $figures exposure_e_$k] [expr {1e-3 * [analysis::figure $figures output_mv_$k]}] \
                [expr {1e-3 * [analysis::figure $figures output_mv_$k] / [analysis::figure $figures chain_gain]}]]
        }
        lassign [deviations $points] transistor_electrons transistor_deviation
        append script [data_block model_$corner [list $electrons $model_deviation]]
        append script [data_block chain_$corner [list $transistor_electrons $transistor_deviation]]
        set colour [dict get $colours $corner]
        lappend plots "\$model_$corner with lines lc rgb '$colour' title 'model, $corner'"
        lappend plots "\$chain_$corner with points pt 7 lc rgb '$colour' title 'transistors, $corner'"
    }
    append script "set xlabel 'exposure (e-)'\nset ylabel 'deviation from best-fit line (% of 1.0 V)'\n"
    append script "set key bottom center\nplot [join $plots {, }]\n"
    gnuplot linearity $script
}

# PHOTON TRANSFER
if {[want ptc]} {
    set table [csv [file join $records model spec model tt ptc.csv]]
    set means {}
    set variances {}
    foreach m [column $table mean_v] v [column $table variance_v2] {
        lappend means [expr {1e3 * $m}]
        lappend variances [expr {1e6 * $v}]
    }
    lassign [analysis::polyfit $means $variances 1] floor slope
    set script [data_block ptc [list $means $variances]]
    append script "set xlabel 'mean pair (mV)'\nset ylabel 'variance of the pair (mV^2)'\n"
    append script "plot \$ptc with points pt 7 lc rgb '#1f4e9a' title 'model reads, tt', $floor + $slope*x lc rgb 'black' title sprintf('slope %.1f uV/e-', [expr {1e3 * $slope}])\n"
    gnuplot ptc $script
}

# READ-NOISE TERMS
if {[want noise_terms]} {
    set terms {column_line_e ktc_first_e ktc_second_e buffer_e gate_line_e vrst_pair_e}
    set labels {column kT/C_1 kT/C_2 buffer {gate line} VRST}
    set script ""
    set rows {}
    foreach term $terms label $labels {
        set row [list "\"$label\""]
        foreach corner $corners {lappend row [analysis::figure [analysis::figures [run_log noise $corner post.log 70]] $term]}
        lappend rows $row
    }
    append script "\$terms << EOD\n"
    foreach row $rows {append script [join $row " "] \n}
    append script "EOD\n"
    append script "set style data histograms\nset style histogram clustered gap 1\nset style fill solid 0.8 border -1\n"
    append script "set ylabel 'e- rms at the FD'\nset yrange \[0:*\]\nset key top right\n"
    append script "plot \$terms using 2:xtic(1) lc rgb '[dict get $colours tt]' title 'tt', '' using 3 lc rgb '[dict get $colours ss_cold]' title 'ss_cold', '' using 4 lc rgb '[dict get $colours ff_hot]' title 'ff_hot'\n"
    gnuplot noise_terms $script
}

# LOOP GAIN AND PHASE
if {[want loop_gain]} {
    set script ""
    set gains {}
    set phases {}
    foreach corner $corners {
        set table [csv [file join $records loop loop_gain_$corner.csv]]
        append script [data_block loop_$corner [list [column $table frequency] [column $table gain_db] [column $table phase_deg]]]
        set colour [dict get $colours $corner]
        lappend gains "\$loop_$corner using 1:2 with lines lc rgb '$colour' title '$corner'"
        lappend phases "\$loop_$corner using 1:3 with lines lc rgb '$colour' notitle"
    }
    append script "set multiplot layout 2,1\nset logscale x\nset format x '10^{%L}'\nset ylabel 'loop gain (dB)'\nset key top right\n"
    append script "plot [join $gains {, }]\nset xlabel 'frequency (Hz)'\nset ylabel 'phase (deg)'\nplot [join $phases {, }]\nunset multiplot\n"
    gnuplot loop_gain $script
}

# PHASE MARGIN AGAINST GATE-LINE LOAD
if {[want pm_load]} {
    set script ""
    set plots {}
    foreach corner $corners {
        set table [csv [file join $records loop pm_load_$corner.csv]]
        append script [data_block pm_$corner [list [column $table c_gl_pf] [column $table pm_deg]]]
        lappend plots "\$pm_$corner with linespoints lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    append script "set logscale x\nset xlabel 'gate-line capacitance (pF)'\nset ylabel 'phase margin (deg)'\nset yrange \[50:90\]\n"
    append script "set arrow from graph 0, first 60 to graph 1, first 60 nohead dt 3 lc rgb 'black'\n"
    append script "plot [join $plots {, }]\n"
    gnuplot pm_load $script
}

# START-UP
if {[want startup]} {
    set table [csv [file join $records loop startup_tt.csv]]
    set time {}
    foreach t [column $table time] {lappend time [expr {1e3 * $t}]}
    set script [data_block start [list $time [column $table vdda_500us] [column $table vcont_500us] [column $table vdda_5ms] [column $table vcont_5ms]]]
    append script "set xlabel 'time (ms)'\nset ylabel 'VDDA (V)'\nset y2label 'VCONT (V)'\nset y2tics\nset ytics nomirror\n"
    append script "set xrange \[0:20\]\nset yrange \[0:4\]\nset y2range \[0:0.5\]\nset key bottom right\n"
    append script "plot \$start using 1:2 with lines dt 3 lc rgb '#1f4e9a' title 'VDDA, 0.5 ms ramp', '' using 1:3 axes x1y2 with lines lc rgb '#1f4e9a' title 'VCONT, 0.5 ms ramp', '' using 1:4 with lines dt 3 lc rgb '#c0392b' title 'VDDA, 5 ms ramp', '' using 1:5 axes x1y2 with lines lc rgb '#c0392b' title 'VCONT, 5 ms ramp'\n"
    gnuplot startup $script
}

# LAG ON TRANSISTORS AND IN THE MODEL
if {[want lag]} {
    set cases {dark_to_4pa 4pa_to_dark 4pa_to_20pa 20pa_to_4pa}
    set model_cases {dark_to_4pa 0 4pa_to_dark 1 4pa_to_20pa 2 20pa_to_4pa 3}
    set hues {dark_to_4pa "#1f4e9a" 4pa_to_dark "#2e8b3a" 4pa_to_20pa "#c0392b" 20pa_to_4pa "#8e44ad"}
    set model [analysis::tagged [run_log model tt model_lag.log] lag_record]
    set cg [analysis::tagged [run_log model tt model_cg.log] cg_record]
    set gain [analysis::slope_between $cg]
    set script ""
    set plots {}
    foreach case $cases {
        set table [csv [file join $records lag ${case}_tt.csv]]
        set ratio {}
        foreach charge [column $table charge_e] ideal [column $table ideal_e] {lappend ratio [expr {$ideal > 0 ? $charge / $ideal : 0}]}
        append script [data_block chain_$case [list [column $table frame] [column $table charge_e]]]
        set frames {}
        set charges {}
        foreach point $model {
            lassign $point index frame ideal pair
            if {int($index) == [dict get $model_cases $case] && $frame >= -2 && $frame <= 12} {
                lappend frames [expr {int($frame) + 1}]
                lappend charges [expr {$pair / $gain}]
            }
        }
        append script [data_block model_$case [list $frames $charges]]
        set colour [dict get $hues $case]
        lappend plots "\$chain_$case with points pt 7 lc rgb '$colour' title '[string map {_ { } pa { pA}} $case]'"
        lappend plots "\$model_$case with lines lc rgb '$colour' [expr {$case eq [lindex $cases 0] ? {title 'model (lines)'} : {notitle}}]"
    }
    append script "set xlabel 'frame after the step'\nset ylabel 'charge (e-)'\nset key center right\nset xrange \[-2:12\]\nset yrange \[-500:10000\]\n"
    append script "plot [join $plots {, }]\n"
    gnuplot lag $script
}
