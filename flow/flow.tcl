namespace eval flow {
    variable corners {slow fast}
    variable slack_report 6_corner_slack.rpt
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# REPORT READERS
proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {value where} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

proc flow::route_violations {path} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]*)} [read_report $path]]
    if {[llength $found] != 2} {
        error "$path: no single detailed-route violation count"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "$path: violation count '$count' is not a number"
    }
    return $count
}

# The worst slack of one check (max for setup, min for hold) over the corners.
proc flow::worst_corner_slack {path check corners} {
    set slacks {}
    set corner ""
    foreach line [split [read_report $path] \n] {
        if {[regexp {^corner\s+(\S+)\s*$} $line -> corner]} {
            continue
        }
        if {[regexp {^worst slack (max|min)\s+(\S+)\s*$} $line -> type value]} {
            if {$corner eq "" || [dict exists $slacks $corner $type]} {
                error "$path: stray line '$line'"
            }
            dict set slacks $corner $type [number $value "$path, corner $corner"]
        }
    }
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "$path: no $check slack at corner $corner"
        }
        set slack [dict get $slacks $corner $check]
        # OpenSTA reports 1e30 where nothing was timed.
        if {abs($slack) >= 1e29} {
            error "$path: nothing timed at corner $corner"
        }
        lappend worst $slack
    }
    return [tcl::mathfunc::min {*}$worst]
}

# CORNER SLACK REPORT
# Sourced inside the flow's final report step, after parasitics are read.
if {[namespace exists ::sta]} {
    set channel [open [file join $::env(REPORTS_DIR) $flow::slack_report] w]
    foreach corner $::env(CORNERS) {
        puts $channel "corner $corner"
        foreach check {max min} {
            puts $channel [format "worst slack %s %.4f" $check [::worst_slack -corner $corner -$check]]
        }
    }
    close $channel
    return
}

if {[info script] ne $::argv0} {
    return
}

# FLOW RUN
proc flow::run {} {
    variable root
    variable corners
    variable slack_report

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }

    # Start clean, so that no report of an earlier run can be read.
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    # Make runs in the work folder, because the final step writes a scratch file into its current folder.
    set variant signoff
    set log [file join $work flow.log]
    set status [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=2 >& $log
    }]
    if {$status} {
        set errors [lsearch -all -inline -regexp [split [read_report $log] \n] {ERROR|Error}]
        error [join [list {*}[lrange $errors end-4 end] "the flow failed, see $log"] \n]
    }

    set design sky130hd/sequencer/$variant
    set violations [route_violations [file join $work logs $design 5_2_route.json]]
    set slack [file join $work reports $design $slack_report]
    set setup [worst_corner_slack $slack max $corners]
    set hold [worst_corner_slack $slack min $corners]

    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[catch flow::run message]} {
    puts stderr $message
    exit 1
}
