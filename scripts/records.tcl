#!/usr/bin/env tclsh
# Usage, from the project's root: tclsh scripts/records.tcl lag|loop [--collect]

set corners {tt ss_cold ff_hot}
set records build/records

# CASES OF THE LAG BENCH
# number, file name, description, frames shown before the step
set lag_cases {
    1 dark_to_4pa    "dark to 4 pA"                    1
    2 4pa_to_dark    "4 pA to dark"                    1
    3 4pa_to_20pa    "4 pA to 20 pA"                   1
    4 20pa_to_4pa    "20 pA to 4 pA"                   1
    5 bright_to_4pa  "4 pA, one 100 pA frame, 4 pA"    2
    6 bright_to_dark "4 pA, one 100 pA frame, dark"    2
}

# CONFIGURATION
# The sign-off configuration with the record benches added, so the drawn leaves' layout keys
# apply exactly as in sign-off.
proc write_config {path benches} {
    set in [open signoff/enamel_dusk.toml]
    set text [read $in]
    close $in
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    puts $out "\n# RECORD BENCHES, OUTSIDE CI"
    foreach {name minutes} $benches {
        puts $out "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"benches/$name.sp\"\nminutes = $minutes"
    }
    close $out
}

# A failed run is recorded, not fatal, so every other case and corner still runs. The script
# exits non-zero at the end if any run failed.
set failed 0

proc simulate {config bench corner_list out args} {
    set command [list signoff sim $config $bench --corner [join $corner_list ,] --samples 0 -j 2 --out $out {*}$args]
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        set ::failed 1
    }
    puts $output
}

# FIGURES AND TABLES OF ONE RUN
proc figures {folder} {
    set result [dict create]
    if {[catch {open $folder/run.log} in]} {
        return $result
    }
    foreach line [split [read $in] \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $in
    return $result
}

proc failure {folder} {
    if {[catch {open $folder/run.log} in]} {
        return "no run log"
    }
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[regexp -nocase {^error|fatal|timestep too small|no unity-gain} $line]} {
            return [string trim $line]
        }
    }
    return "no figures"
}

proc read_csv {path} {
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set rows {}
    foreach line [lrange $lines 1 end] {
        lappend rows [split $line ,]
    }
    return [list [split [lindex $lines 0] ,] $rows]
}

# ngspice's wrdata with wr_vecnames and wr_singlescale, blank-separated, whose vector names must be
# the expected columns
proc wrdata_to_csv {source target header} {
    set in [open $source]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$source: columns are not [join $header ,]"
    }
    set out [open $target w]
    foreach line $lines {
        puts $out [join [regexp -all -inline {\S+} $line] ,]
    }
    close $out
}

proc number {value {digits 4}} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $magnitude)}]
    return [format "%.${decimals}f" $value]
}

# LAG
proc lag {simulate} {
    global corners records lag_cases
    set out $records/lag
    file mkdir $out
    if {$simulate} {
        set config $records/lag.toml
        write_config $config {lag 20 lag_cg_charge 2}
        simulate $config lag_cg_charge tt $out/cg_charge
        set numbers {}
        foreach {number name description shown} $lag_cases {
            lappend numbers $number
        }
        simulate $config lag $corners $out/runs --at lag_case=[join $numbers ,]
    }
    set folder $out/cg_charge/spec/lag_cg_charge/tt
    if {[file exists $folder/cg_charge.csv]} {
        file copy -force $folder/cg_charge.csv $out/cg_charge_tt.csv
    }

    set summary [open $out/summary.md w]
    puts $summary "# Lag records\n"
    set settle_rows {}
    set first_rows {}
    set dark_levels [dict create]
    set dark_rows {}
    foreach {number name description shown} $lag_cases {
        set tables [dict create]
        foreach corner $corners {
            set folder $out/runs/spec/lag/${corner}_lag_case_$number.0
            set values [figures $folder]
            if {![file exists $folder/lag.csv] || ![dict exists $values settle_frames]} {
                dict set tables $corner [list failed [failure $folder]]
                continue
            }
            file copy -force $folder/lag.csv $out/${name}_$corner.csv
            set rows [lindex [read_csv $folder/lag.csv] 1]
            dict set tables $corner [list ok $rows $values]
            if {$number == 1} {
                foreach row $rows {
                    if {[lindex $row 0] == 0} {
                        dict set dark_levels $corner [lindex $row 3]
                    }
                }
            }
        }

        # frames of the case, one column a corner
        puts $summary "## $description\n"
        set header "| frame | photocurrent (pA) | ideal (e-) |"
        set rule "|---|---|---|"
        foreach corner $corners {
            append header " $corner (e-) |"
            append rule "---|"
        }
        puts $summary $header
        puts $summary $rule
        set frame_rows {}
        foreach corner $corners {
            if {[lindex [dict get $tables $corner] 0] eq "ok"} {
                set frame_rows [lindex [dict get $tables $corner] 1]
                break
            }
        }
        foreach row $frame_rows {
            set frame [lindex $row 0]
            if {$frame <= -$shown} {
                continue
            }
            if {$frame > 16 && $frame % 10 != 0} {
                continue
            }
            set line "| $frame | [number [lindex $row 1] 3] | [number [lindex $row 2] 4] |"
            foreach corner $corners {
                set table [dict get $tables $corner]
                set cell "failed"
                if {[lindex $table 0] eq "ok"} {
                    foreach other [lindex $table 1] {
                        if {[lindex $other 0] == $frame} {
                            set cell [number [lindex $other 3] 4]
                        }
                    }
                }
                append line " $cell |"
            }
            puts $summary $line
        }
        puts $summary ""

        # first frame after the step, against the steady level at the new photocurrent
        set line "| $description |"
        foreach corner $corners {
            set table [dict get $tables $corner]
            if {[lindex $table 0] ne "ok"} {
                append line " failed |"
                continue
            }
            set rows [lindex $table 1]
            set reference [expr {[lindex $rows end 1] == 0 ? 0.0 : [lindex $rows end 3]}]
            foreach row $rows {
                switch -- [lindex $row 0] {
                    0 {set before [lindex $row 3]}
                    1 {set first [lindex $row 3]}
                }
            }
            set residual [expr {$first - $reference}]
            if {$shown == 1} {
                set share [expr {100.0 * $residual / ($before - $reference)}]
                append line " [number $residual 3] ([number $share 3]% of the step) |"
            } else {
                append line " [number $residual 3] |"
            }
        }
        lappend first_rows $line

        # settling and failures
        set line "| $description |"
        set dark_line "| $description |"
        foreach corner $corners {
            set table [dict get $tables $corner]
            if {[lindex $table 0] ne "ok"} {
                append line " failed: [lindex $table 1] |"
                continue
            }
            set values [lindex $table 2]
            set rows [lindex $table 1]
            set frames [lindex $rows end 0]
            set settle [expr {int([dict get $values settle_frames])}]
            if {$settle < 0} {
                set cell "not within $frames ([number [dict get $values charge_last_e] 3] e- at frame $frames)"
            } else {
                set cell $settle
            }

            append line " $cell |"

            # A dark pixel's own steady charge, from frame 0 of the dark to 4 pA run, is the level a
            # step into darkness can reach.
            if {[lindex $rows end 1] == 0 && [dict exists $dark_levels $corner]} {
                set dark [dict get $dark_levels $corner]
                set from -1
                foreach row [lreverse $rows] {
                    if {[lindex $row 0] < 1 || abs([lindex $row 3] - $dark) > 10} {
                        break
                    }
                    set from [lindex $row 0]
                }
                if {$from < 0} {
                    append dark_line " not within $frames (dark level [number $dark 3] e-) |"
                } else {
                    append dark_line " $from (dark level [number $dark 3] e-) |"
                }
            }
        }
        lappend settle_rows $line
        if {$dark_line ne "| $description |"} {
            lappend dark_rows $dark_line
        }
    }

    puts $summary "## Frames to settle\n"
    set header "| case |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    puts $summary $header
    puts $summary $rule
    foreach line $settle_rows {
        puts $summary $line
    }

    puts $summary "\n## Steps into darkness, frames to settle within 10 e- of the dark level\n"
    puts $summary $header
    puts $summary $rule
    foreach line $dark_rows {
        puts $summary $line
    }

    puts $summary "\n## First frame after the step, less the steady level (e-)\n"
    puts $summary $header
    puts $summary $rule
    foreach line $first_rows {
        puts $summary $line
    }

    puts $summary "\n## C_FD from the steady 4 pA frame\n"
    puts $summary "| case | [join $corners { | }] |"
    puts $summary "|---|[string repeat ---| [llength $corners]]"
    foreach {number name description shown} $lag_cases {
        set line "| $description |"
        foreach corner $corners {
            set values [figures $out/runs/spec/lag/${corner}_lag_case_$number.0]
            if {[dict exists $values c_fd_ff]} {
                append line " [number [dict get $values c_fd_ff] 4] fF |"
            } else {
                append line " failed |"
            }
        }
        puts $summary $line
    }
    close $summary
    puts "lag records in $out, summary in $out/summary.md"
}

# LOOP
proc loop {simulate} {
    global corners records
    set out $records/loop
    file mkdir $out
    if {$simulate} {
        set config $records/loop.toml
        write_config $config {record_loop_gain 2 record_pm_load 5 record_pd_bias 2 record_startup 5}
        simulate $config record_loop_gain $corners $out/loop_gain
        simulate $config record_pm_load $corners $out/pm_load
        simulate $config record_pd_bias $corners $out/pd_bias --at temp=0,70
        simulate $config record_startup tt $out/startup
    }

    set summary [open $out/summary.md w]
    puts $summary "# Loop records\n"

    # loop gain and phase margin
    puts $summary "## Loop gain\n"
    puts $summary "| corner | phase margin (deg) | unity gain (Hz) | DC loop gain (dB) | C_GL (pF) | VCONT (V) |"
    puts $summary "|---|---|---|---|---|---|"
    foreach corner $corners {
        set folder $out/loop_gain/spec/record_loop_gain/$corner
        set values [figures $folder]
        if {![file exists $folder/loop_gain.txt] || ![dict exists $values pm_deg]} {
            puts $summary "| $corner | failed: [failure $folder] | | | | |"
            continue
        }
        wrdata_to_csv $folder/loop_gain.txt $out/loop_gain_$corner.csv {frequency gain_db phase_deg}
        set line "| $corner |"
        foreach name {pm_deg ugf_hz loop_gain_dc_db c_gl_pf vcont_v} {
            append line " [number [dict get $values $name] 3] |"
        }
        puts $summary $line
    }

    # phase margin against the gate-line load
    puts $summary "\n## Phase margin against gate-line load\n"
    set loads {}
    set margins [dict create]
    foreach corner $corners {
        set folder $out/pm_load/spec/record_pm_load/$corner
        set values [figures $folder]
        if {![file exists $folder/pm_load.csv] || ![dict exists $values pm_60_load_pf]} {
            dict set margins $corner [list failed [failure $folder]]
            continue
        }
        file copy -force $folder/pm_load.csv $out/pm_load_$corner.csv
        set rows [lindex [read_csv $folder/pm_load.csv] 1]
        if {$loads eq {}} {
            set loads $rows
        }
        dict set margins $corner [list ok $rows $values]
    }
    set header "| share of the array's line |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner C_GL (pF) | $corner PM (deg) |"
        append rule "---|---|"
    }
    puts $summary $header
    puts $summary $rule
    for {set k 0} {$k < [llength $loads]} {incr k} {
        set fraction [lindex $loads $k 0]
        set share [expr {$fraction >= 1 ? [format %.3g $fraction] : "1/[format %.3g [expr {1.0 / $fraction}]]"}]
        set line "| $share |"
        foreach corner $corners {
            set entry [dict get $margins $corner]
            if {[lindex $entry 0] ne "ok"} {
                append line " failed | |"
                continue
            }
            set row [lindex $entry 1 $k]
            append line " [number [lindex $row 1] 3] | [number [lindex $row 2] 3] |"
        }
        puts $summary $line
    }
    puts $summary "\n| corner | smallest load for 60 deg (pF) | share of the array's line |"
    puts $summary "|---|---|---|"
    foreach corner $corners {
        set entry [dict get $margins $corner]
        if {[lindex $entry 0] ne "ok"} {
            puts $summary "| $corner | failed: [lindex $entry 1] | |"
            continue
        }
        set values [lindex $entry 2]
        set floor [dict get $values pm_60_load_pf]
        set share [expr {$floor / [dict get $values c_gl_array_pf]}]
        if {[dict get $values pm_60_reached] > 0} {
            puts $summary "| $corner | [number $floor 3] | 1/[format %.3g [expr {1.0 / $share}]] |"
        } else {
            puts $summary "| $corner | under [number $floor 3] (60 deg held at every load) | under 1/256 |"
        }
    }

    # photodiode bias
    puts $summary "\n## Photodiode bias, FD at 0.8 V\n"
    set columns {}
    set header "| photocurrent (pA) |"
    set rule "|---|"
    foreach corner $corners {
        foreach temp {0 70} {
            set folder $out/pd_bias/spec/record_pd_bias/${corner}_temp_$temp.0
            if {[file exists $folder/pd_bias.csv] && [dict exists [figures $folder] pd_worst_mv]} {
                file copy -force $folder/pd_bias.csv $out/pd_bias_${corner}_${temp}c.csv
                lappend columns [list ok [lindex [read_csv $folder/pd_bias.csv] 1]]
            } else {
                lappend columns [list failed [failure $folder]]
            }
            append header " $corner, $temp C (mV) |"
            append rule "---|"
        }
    }
    puts $summary $header
    puts $summary $rule
    set currents {}
    foreach column $columns {
        if {[lindex $column 0] eq "ok"} {
            set currents [lindex $column 1]
            break
        }
    }
    for {set k 0} {$k < [llength $currents]} {incr k} {
        set line "| [number [lindex $currents $k 0] 3] |"
        foreach column $columns {
            if {[lindex $column 0] eq "ok"} {
                append line " [number [lindex $column 1 $k 1] 3] |"
            } else {
                append line " failed |"
            }
        }
        puts $summary $line
    }

    # start-up
    set folder $out/startup/spec/record_startup/tt
    set values [figures $folder]
    puts $summary "\n## Start-up at tt\n"
    if {[file exists $folder/startup.txt] && [dict exists $values settle_5ms_ms]} {
        wrdata_to_csv $folder/startup.txt $out/startup_tt.csv {time vdda_500us vcont_500us pdrep_500us_mv ibias_500us_na vdda_5ms vcont_5ms pdrep_5ms_mv ibias_5ms_na}
        puts $summary "| ramp | bias current at 90% of final (ms) | VCONT within 2 mV of final (ms) |"
        puts $summary "|---|---|---|"
        foreach {ramp name} {"0.5 ms" 500us "5 ms" 5ms} {
            puts $summary "| $ramp | [number [dict get $values bias_start_${name}_ms] 3] | [number [dict get $values settle_${name}_ms] 3] |"
        }
    } else {
        puts $summary "failed: [failure $folder]"
    }
    close $summary
    puts "loop records in $out, summary in $out/summary.md"
}

# With --collect, the tables are remade from the last runs without simulating.
set simulate [expr {[lindex $argv 1] ne "--collect"}]
switch -- [lindex $argv 0] {
    lag {lag $simulate}
    loop {loop $simulate}
    default {
        puts stderr "usage: tclsh scripts/records.tcl lag|loop \[--collect\]"
        exit 2
    }
}
if {$failed} {
    puts stderr "at least one run failed; see the summary"
    exit 1
}
