namespace eval noise {
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979323846

    # READING
    proc number {text what} {
        if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
            error "$what: not a number: '$text'"
        }
        return [expr {double($text)}]
    }

    proc content {file} {
        if {![file readable $file]} {error "no file $file"}
        set handle [open $file]
        set text [read $handle]
        close $handle
        if {[string trim $text] eq ""} {error "empty file $file"}
        return $text
    }

    # Lines 'name = number' written by ngspice's print
    proc scalars {file} {
        set values [dict create]
        foreach line [split [content $file] \n] {
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                error "garbled line in $file: '$line'"
            }
            if {[dict exists $values $name]} {error "$name twice in $file"}
            dict set values $name [number $value "$name in $file"]
        }
        return $values
    }

    # wrdata with wr_vecnames and wr_singlescale: a line of names, then one row of numbers a point
    proc columns {file} {
        set lines {}
        foreach line [split [content $file] \n] {
            if {[string trim $line] ne ""} {lappend lines $line}
        }
        set names [lindex $lines 0]
        foreach name $names {
            if {[string is double -strict $name]} {error "no names in $file"}
        }
        if {[llength [lsort -unique $names]] != [llength $names]} {error "repeated names in $file"}
        set table [dict create]
        foreach name $names {dict set table $name {}}
        foreach line [lrange $lines 1 end] {
            if {[llength $line] != [llength $names]} {error "ragged data in $file"}
            foreach name $names field $line {dict lappend table $name [number $field "data in $file"]}
        }
        if {[llength [lindex [dict values $table] 0]] < 2} {error "no data in $file"}
        return $table
    }

    proc scalar {values name} {
        if {![dict exists $values $name]} {error "no scalar $name"}
        return [dict get $values $name]
    }

    proc column {table name} {
        if {![dict exists $table $name]} {error "no vector $name"}
        return [dict get $table $name]
    }

    # ngspice binary raw file of one real plot
    proc raw {file} {
        if {![file readable $file]} {error "no file $file"}
        set handle [open $file rb]
        set header [dict create]
        set names {}
        set section header
        while {[gets $handle line] >= 0} {
            if {$line eq "Binary:"} {
                set section data
                break
            }
            if {$section eq "variables"} {
                lassign [split [string trim $line] \t] index name
                if {$index ne [llength $names] || $name eq ""} {
                    close $handle
                    error "garbled variable list in $file"
                }
                lappend names $name
            } elseif {$line eq "Variables:"} {
                set section variables
            } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                dict set header $key $value
            }
        }
        set data [read $handle]
        close $handle
        if {$section ne "data"} {error "no data in $file"}
        foreach key {Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {error "no '$key' in $file"}
        }
        if {[dict get $header Flags] ne "real"} {error "not a real plot in $file"}
        set count [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        if {![string is integer -strict $count] || ![string is integer -strict $points] || $count != [llength $names]} {
            error "garbled header in $file"
        }
        if {$points < 2} {error "no data in $file"}
        if {[string length $data] != 8 * $count * $points} {error "ragged data in $file"}
        return [dict create file $file names $names points $points data $data]
    }

    # A device of negative noise density (the kit's fully-on 5 V switches) shows as NaN, and is read as
    # zero only where the caller allows it and bounds what it drops.
    proc raw_vector {raw name {negative error}} {
        set index [lsearch -exact [dict get $raw names] $name]
        if {$index < 0} {error "no vector $name in [dict get $raw file]"}
        set count [llength [dict get $raw names]]
        set data [dict get $raw data]
        set values {}
        for {set point 0} {$point < [dict get $raw points]} {incr point} {
            binary scan $data @[expr {8 * ($point * $count + $index)}]q value
            if {$negative eq "zero" && [string match -nocase *nan* $value]} {set value 0.0}
            lappend values [number $value "$name in [dict get $raw file]"]
        }
        return $values
    }

    # LISTS
    proc sum {values} {
        set total 0.0
        foreach value $values {set total [expr {$total + $value}]}
        return $total
    }

    proc squares {values} {lmap value $values {expr {$value * $value}}}

    proc product {a b} {lmap x $a y $b {expr {$x * $y}}}

    proc difference {a b} {lmap x $a y $b {expr {$x - $y}}}

    proc plus {a b} {lmap x $a y $b {expr {$x + $y}}}

    proc magnitude_squared {re im} {lmap x $re y $im {expr {$x * $x + $y * $y}}}

    # The key of the largest value of a dict; the first of equal ones
    proc worst {values} {
        set best {}
        dict for {key value} $values {
            if {$best eq "" || $value > [dict get $values $best]} {set best $key}
        }
        if {$best eq ""} {error "worst of nothing"}
        return $best
    }

    # Within 1e-6, which allows for the digits that wrdata prints
    proc same_grid {a b what} {
        if {[llength $a] != [llength $b]} {error "$what: [llength $a] points against [llength $b]"}
        foreach x $a y $b {
            if {abs($x / $y - 1.0) > 1e-6} {error "$what: different grids at $x Hz"}
        }
    }

    proc check_positive {spectrum what} {
        set low [tcl::mathfunc::min {*}$spectrum]
        set high [tcl::mathfunc::max {*}$spectrum]
        if {$low < -1e-6 * $high} {error "$what: negative spectrum"}
    }

    # INTEGRALS
    # The weight 2(1 - cos 2 pi f T) of a difference of two samples T apart, averaged over [fa, fb]
    proc weight {fa fb period} {
        variable pi
        set x [expr {2.0 * $pi * $period}]
        return [expr {2.0 - 2.0 * (sin($x * $fb) - sin($x * $fa)) / ($x * ($fb - $fa))}]
    }

    # Trapezoid area of each frequency step, times the step's weight when a period is given
    proc steps {f spectrum {period {}}} {
        set areas {}
        for {set i 1} {$i < [llength $f]} {incr i} {
            set fa [lindex $f [expr {$i - 1}]]
            set fb [lindex $f $i]
            set area [expr {0.5 * ([lindex $spectrum [expr {$i - 1}]] + [lindex $spectrum $i]) * ($fb - $fa)}]
            if {$period ne ""} {set area [expr {$area * [weight $fa $fb $period]}]}
            lappend areas $area
        }
        return $areas
    }

    proc integral {f spectrum {period {}}} {sum [steps $f $spectrum $period]}

    # Shares of an integral in the grid's first and last decade
    proc first_decade {f areas} {
        set edge [expr {10.0 * [lindex $f 0] * (1.0 + 1e-9)}]
        set part 0.0
        foreach area $areas fb [lrange $f 1 end] {
            if {$fb <= $edge} {set part [expr {$part + $area}]}
        }
        return [expr {$part / [sum $areas]}]
    }

    proc last_decade {f areas} {
        set edge [expr {[lindex $f end] / 10.0 * (1.0 - 1e-9)}]
        set part 0.0
        foreach area $areas fa [lrange $f 0 end-1] {
            if {$fa >= $edge} {set part [expr {$part + $area}]}
        }
        return [expr {$part / [sum $areas]}]
    }

    # Frequency below which 99% of the power lies
    proc band {f spectrum} {
        set cumulative 0.0
        set running {0.0}
        foreach area [steps $f $spectrum] {lappend running [set cumulative [expr {$cumulative + $area}]]}
        set index 0
        foreach value $running {
            if {$value >= 0.99 * $cumulative} break
            incr index
        }
        return [lindex $f $index]
    }

    proc electrons {volts capacitance} {
        variable charge
        return [expr {$volts * $capacitance / $charge}]
    }

    # DEVICES
    # Noise vectors of whole devices: every onoise vector that extends no other by '.' or '_'
    proc device_totals {names} {
        set candidates [dict create]
        foreach name $names {
            if {[string match onoise?* $name] && $name ne "onoise_spectrum"} {dict set candidates $name 1}
        }
        set totals {}
        foreach name [dict keys $candidates] {
            set part 0
            foreach cut [regexp -all -inline -indices {[._]} $name] {
                set prefix [string range $name 0 [expr {[lindex $cut 0] - 1}]]
                if {[dict exists $candidates $prefix]} {
                    set part 1
                    break
                }
            }
            if {!$part} {lappend totals $name}
        }
        return [lsort $totals]
    }

    # Instance path of a device vector: onoise.m.xloop.xota.xm0.m... gives xloop.xota.xm0.m...
    proc device_path {name} {
        set rest [string range $name 7 end]
        if {[regexp {^[a-z]\.(.+)$} $rest -> path]} {return $path}
        return $rest
    }

    # Power spectra summed by group of instance-path patterns, the rest under 'other'
    proc group_spectra {raw groups} {
        set zero [lrepeat [dict get $raw points] 0.0]
        set spectra [dict create]
        set members [dict create]
        foreach group [concat [dict keys $groups] other] {
            dict set spectra $group $zero
            dict set members $group 0
        }
        foreach name [device_totals [dict get $raw names]] {
            set path [device_path $name]
            set home other
            dict for {group patterns} $groups {
                foreach pattern $patterns {
                    if {[string match $pattern $path]} {set home $group}
                }
                if {$home ne "other"} break
            }
            dict set spectra $home [plus [dict get $spectra $home] [squares [raw_vector $raw $name zero]]]
            dict incr members $home
        }
        dict for {group patterns} $groups {
            if {[dict get $members $group] == 0} {error "no device in group $group ($patterns)"}
        }
        return $spectra
    }

    # FIGURES
    proc print {figures} {
        foreach {name value} $figures {
            if {![string is double -strict $value]} {error "figure $name is not a number: $value"}
        }
        foreach {name value} $figures {puts [format "%s = %.6g" $name $value]}
    }

    # Photocurrent as it appears in figure names: 4.5 pA gives 4p5pa
    proc current_label {current} {
        return "[string map {. p} [format %g [expr {$current * 1e12}]]]pa"
    }

    proc measure {dir} {
        variable boltzmann
        variable charge
        variable pi

        # TIMING
        # The four-row frame is each read's shortest integration, and the resets of a pair lie 80 us
        # apart in it. The longest integration fills C_FD's 1.0 V swing, and a pair's resets then lie
        # 4.5 us further apart. SHS (clock 30) and SHR (clock 95) are 6.5 us apart.
        set t_frame 75.5e-6
        set t_reset_frame 80e-6
        set t_reset_extra 4.5e-6
        set t_samples 6.5e-6
        set swing 1.0

        set values [scalars [file join $dir scalars.txt]]
        foreach name {temperature_k c_fd_f c_gl_f gain_fd_col gain_fd_cs1 gain_fd_out c_s1_f c_r1_f c_s2_f c_r2_f
                rep_cg_current_a rep_cg_noise_2qi_ratio} {
            set $name [scalar $values $name]
        }
        set currents {0 1 2}
        foreach k $currents {
            set current($k) [scalar $values i_pd${k}_a]
            set c_pd($k) [scalar $values c_pd${k}_f]
            set v_pd($k) [scalar $values v_pd${k}_mv]
            set label($k) [current_label $current($k)]
            set t_long($k) [expr {$c_fd_f * $swing / $current($k)}]
        }
        set kt [expr {$boltzmann * $temperature_k}]

        # TRANSFERS
        set transfers [columns [file join $dir transfers.data]]
        set f [column $transfers frequency]
        set reset_gain [magnitude_squared [column $transfers reset_re] [column $transfers reset_im]]

        # KNOWN SPECTRUM ON THIS GRID
        # Single poles at the gate-line filter's corner, at the loop's f_u and far above it, at the frame
        # and at 3 ms, within 1%.
        foreach pole {1.0 100.0 10e3} {
            set spectrum [lmap x $f {expr {1.0 / (1.0 + ($x / $pole) ** 2)}}]
            foreach period {75.5e-6 3e-3} {
                set exact [expr {$pi * $pole * (1.0 - exp(-2.0 * $pi * $pole * $period))}]
                set miss [expr {abs([integral $f $spectrum $period] / $exact - 1.0)}]
                if {$miss > 0.01} {error "the weighted integral misses a known single-pole spectrum by $miss"}
            }
        }

        # GATE-LINE SPECTRUM BY SOURCE
        # Every device's noise power is one group's, by instance path. The parts must add up to the
        # whole within 0.5%, which covers the column's own devices, and every device to the whole within
        # 0.1%, which bounds the closed switches read as zero.
        set raw [raw [file join $dir gate_line_noise.raw]]
        same_grid [raw_vector $raw frequency] $f "gate-line noise and transfers"
        set s_all [squares [raw_vector $raw onoise_spectrum]]
        set groups [dict create \
            ota {xloop.xota.*} \
            replica {xloop.xreplica.* rn_irep rn_rep_cg} \
            bias {xloop.xbias.*} \
            filter {xloop.xfilter.*} \
            wire {xgl.*}]
        set by_group [group_spectra $raw $groups]
        set s_devices [lrepeat [llength $f] 0.0]
        dict for {group spectrum} $by_group {set s_devices [plus $s_devices $spectrum]}
        set complete [expr {[integral $f $s_devices] / [integral $f $s_all]}]
        if {abs($complete - 1.0) > 1e-3} {error "the devices' gate-line spectra add up to $complete of the whole"}

        # GATE LINE AT EACH PHOTOCURRENT
        # The charge that the gate line moves onto the FD is C_PD times the change of V_PD from reset
        # release to SHS. T is the frame and the longest integration, the worse taken. The sqrt(2) C_PD
        # limit takes the two ends as uncorrelated.
        set gate_lines [dict create]
        foreach k $currents {
            set h [magnitude_squared [column $transfers pd${k}_re] [column $transfers pd${k}_im]]
            set s_pd [product $s_all $h]
            set periods [dict create long $t_long($k) frame $t_frame]
            set powers [dict map {case period} $periods {integral $f $s_pd $period}]
            set case [worst $powers]
            set period [dict get $periods $case]

            set low [first_decade $f [steps $f $s_pd $t_long($k)]]
            set high [last_decade $f [steps $f $s_pd]]
            if {$low > 0.01 || $high > 0.01} {
                error "gate-line integral not converged at $label($k) (first decade $low, last $high)"
            }

            set gl_frame($k) [electrons [expr {sqrt([dict get $powers frame])}] $c_pd($k)]
            set gl_long($k) [electrons [expr {sqrt([dict get $powers long])}] $c_pd($k)]
            set gl_plain($k) [integral $f $s_pd]
            set gl_limit($k) [electrons [expr {sqrt(2.0 * $gl_plain($k))}] $c_pd($k)]
            set gl_period($k) $period
            dict set gate_lines $k [electrons [expr {sqrt([dict get $powers $case])}] $c_pd($k)]
            set parts 0.0
            foreach group [dict keys $groups] {
                set p [integral $f [product [dict get $by_group $group] $h] $period]
                set gl_group($k,$group) [electrons [expr {sqrt($p)}] $c_pd($k)]
                set parts [expr {$parts + $p}]
            }
            set gl_parts($k) [expr {$parts / [dict get $powers $case]}]
        }
        set worst_k [worst $gate_lines]
        if {abs($gl_parts($worst_k) - 1.0) > 0.005} {
            error "the gate-line sources add up to $gl_parts($worst_k) of the whole"
        }

        # PD-NODE NOISE BEYOND THE GATE LINE
        # The pixel's own CG, with the photodiode junction. With the photocurrent's shot noise, the charge
        # that crosses the CG in an integration is a Poisson count, so that noise is the photon shot noise
        # of the signal, not read noise.
        foreach k $currents {
            set table [columns [file join $dir pd${k}_noise.data]]
            same_grid [column $table frequency] $f "PD-node noise at $label($k) and transfers"
            set p_node [integral $f [squares [column $table onoise_spectrum]]]
            set share [expr {$gl_plain($k) / $p_node}]
            if {$share > 1.001} {error "the gate-line part exceeds the whole PD-node noise at $label($k) ($share)"}
            set pd_cg($k) [electrons [expr {sqrt(2.0 * max($p_node - $gl_plain($k), 0.0))}] $c_pd($k)]
        }

        # VRST AT THE PAIR'S TWO RESETS
        # Each reset leaves VRST's noise on the FD through the reset device. The pair's difference weights
        # it over the time between the resets; vrst_e takes them as independent.
        set table [columns [file join $dir vrst_noise.data]]
        same_grid [column $table frequency] $f "VRST noise and transfers"
        if {abs(sqrt([lindex $reset_gain 0]) - 1.0) > 0.01} {
            error "the reset fixture does not follow VRST ([expr {sqrt([lindex $reset_gain 0])}])"
        }
        set s_vrst [squares [column $table onoise_spectrum]]
        set s_fd [product $s_vrst $reset_gain]
        set p_vrst [integral $f $s_fd]
        set high [last_decade $f [steps $f $s_fd]]
        if {$high > 0.01} {error "VRST noise not converged at the top of the grid ($high in the last decade)"}
        set vrst_periods [dict create frame $t_reset_frame]
        foreach k $currents {dict set vrst_periods $k [expr {$t_long($k) + $t_reset_extra}]}
        set vrst_pair [dict map {case period} $vrst_periods {
            electrons [expr {sqrt([integral $f $s_fd $period])}] $c_fd_f
        }]
        set vrst_case [worst $vrst_pair]
        set vrst_e [electrons [expr {sqrt(2.0 * $p_vrst)}] $c_fd_f]
        set last_re [lindex [column $transfers reset_re] end]
        set last_im [lindex [column $transfers reset_im] end]
        set fd_band [expr {[lindex $f end] * $last_re / (-$last_im)}]

        # COLUMN LINE
        # The pair's samples are 6.5 us apart. Those of the frame-store difference, SHR of one frame and
        # SHS of the next, are an integration less 6.5 us apart.
        set table [columns [file join $dir column_noise.data]]
        set f_col [column $table frequency]
        set s_col [squares [column $table onoise_spectrum]]
        check_positive $s_col "column"
        set column_line [electrons [expr {sqrt([integral $f_col $s_col $t_samples]) / $gain_fd_col}] $c_fd_f]
        set cds_periods [dict create frame [expr {$t_frame - $t_samples}]]
        foreach k $currents {dict set cds_periods $k [expr {$t_long($k) - $t_samples}]}
        set column_cds [dict map {case period} $cds_periods {
            electrons [expr {sqrt([integral $f_col $s_col $period]) / $gain_fd_col}] $c_fd_f
        }]
        set cds_case [worst $column_cds]
        set low [first_decade $f_col [steps $f_col $s_col [dict get $cds_periods $cds_case]]]
        set high [last_decade $f_col [steps $f_col $s_col]]
        if {$low > 0.01 || $high > 0.01} {error "column integral not converged (first decade $low, last $high)"}

        # SECOND BUFFER
        # OUTS and OUTR pass separate followers, so the two samples' noise adds in power at any interval.
        set table [columns [file join $dir buffer_noise.data]]
        set f_buffer [column $table frequency]
        set s_buffer [squares [column $table onoise_spectrum]]
        foreach switch {xmns.msky130_fd_pr__nfet_g5v0d10v5 xmps.msky130_fd_pr__pfet_g5v0d10v5
                xmdns.msky130_fd_pr__nfet_g5v0d10v5 xmdps.msky130_fd_pr__pfet_g5v0d10v5} {
            set s_buffer [difference $s_buffer [squares [column $table onoise.m.xbuf_noise.$switch]]]
        }
        check_positive $s_buffer "buffer after removing the switches"
        set buffer [electrons [expr {sqrt(2.0 * [integral $f_buffer $s_buffer]) / $gain_fd_out}] $c_fd_f]

        # SAMPLED KT/C
        set ktc_first [electrons [expr {sqrt($kt * (1.0 / $c_s1_f + 1.0 / $c_r1_f)) / $gain_fd_cs1}] $c_fd_f]
        set ktc_second [electrons [expr {sqrt($kt * (1.0 / $c_s2_f + 1.0 / $c_r2_f)) / $gain_fd_out}] $c_fd_f]

        # TOTALS
        # A pair's two samples come from two independent resets. The frame-store difference shares one
        # reset, so the FD's reset noise and VRST cancel in it.
        set gate_line [dict get $gate_lines $worst_k]
        set read_noise [expr {sqrt($column_line ** 2 + $ktc_first ** 2 + $ktc_second ** 2 + $buffer ** 2
            + $gate_line ** 2 + [dict get $vrst_pair $vrst_case] ** 2)}]
        set reset_single [expr {sqrt($kt * $c_fd_f) / $charge}]
        set reset_pair [expr {sqrt(2.0 * $kt * $c_fd_f) / $charge}]
        set dark_pair [expr {hypot($read_noise, $reset_pair)}]
        set cds_read [expr {sqrt([dict get $column_cds $cds_case] ** 2 + $ktc_first ** 2 + $ktc_second ** 2
            + $buffer ** 2 + $gate_line ** 2)}]

        # ROW NOISE
        # The gate line and VRST are common to a row: at the frame, and at each photocurrent's longest
        # integration with that pair's resets.
        set rows [dict create]
        foreach k $currents {
            dict set rows $k,frame [expr {hypot($gl_frame($k), [dict get $vrst_pair frame])}]
            dict set rows $k,long [expr {hypot($gl_long($k), [dict get $vrst_pair $k])}]
        }
        set row_case [worst $rows]
        lassign [split $row_case ,] row_k row_when
        set row_period [expr {$row_when eq "frame" ? $t_frame : $t_long($row_k)}]

        # FIGURES
        set figures {}
        lappend figures read_noise_e $read_noise
        lappend figures reset_noise_e $reset_pair
        lappend figures reset_single_noise_e $reset_single
        lappend figures dark_pair_noise_e $dark_pair
        lappend figures cds_read_noise_e $cds_read
        lappend figures row_noise_e [dict get $rows $row_case]
        lappend figures row_noise_worst_pa [expr {1e12 * $current($row_k)}]
        lappend figures row_noise_worst_us [expr {1e6 * $row_period}]
        lappend figures column_line_e $column_line
        lappend figures column_cds_e [dict get $column_cds $cds_case]
        lappend figures column_cds_us [expr {1e6 * [dict get $cds_periods $cds_case]}]
        lappend figures column_cds_frame_e [dict get $column_cds frame]
        lappend figures ktc_first_e $ktc_first
        lappend figures ktc_second_e $ktc_second
        lappend figures buffer_e $buffer
        lappend figures gate_line_e $gate_line
        lappend figures vrst_e $vrst_e
        lappend figures vrst_pair_e [dict get $vrst_pair $vrst_case]
        lappend figures vrst_pair_frame_e [dict get $vrst_pair frame]
        lappend figures vrst_pair_us [expr {1e6 * [dict get $vrst_periods $vrst_case]}]
        lappend figures gate_line_limit_e [tcl::mathfunc::max {*}[lmap k $currents {set gl_limit($k)}]]
        foreach group [dict keys $groups] {lappend figures gate_line_${group}_e $gl_group($worst_k,$group)}
        lappend figures gate_line_parts_ratio $gl_parts($worst_k)
        lappend figures gate_line_worst_pa [expr {1e12 * $current($worst_k)}]
        lappend figures gate_line_worst_us [expr {1e6 * $gl_period($worst_k)}]
        foreach k $currents {
            lappend figures gate_line_$label($k)_e [dict get $gate_lines $k]
            lappend figures gate_line_$label($k)_frame_e $gl_frame($k)
            lappend figures gate_line_$label($k)_long_e $gl_long($k)
            lappend figures gate_line_$label($k)_limit_e $gl_limit($k)
            lappend figures t_long_$label($k)_us [expr {1e6 * $t_long($k)}]
        }
        lappend figures vrst_noise_uv [expr {1e6 * sqrt($p_vrst)}]
        lappend figures vrst_band_khz [expr {1e-3 * [band $f $s_fd]}]
        lappend figures fd_reset_band_mhz [expr {1e-6 * $fd_band}]
        lappend figures pd_node_cg_e [tcl::mathfunc::max {*}[lmap k $currents {set pd_cg($k)}]]
        foreach k $currents {lappend figures pd_node_cg_$label($k)_e $pd_cg($k)}
        lappend figures c_fd_ff [expr {1e15 * $c_fd_f}]
        lappend figures c_pd_ff [expr {1e15 * [tcl::mathfunc::max {*}[lmap k $currents {set c_pd($k)}]]}]
        foreach k $currents {lappend figures c_pd_$label($k)_ff [expr {1e15 * $c_pd($k)}]}
        lappend figures c_s1_ff [expr {1e15 * $c_s1_f}]
        lappend figures c_r1_ff [expr {1e15 * $c_r1_f}]
        lappend figures c_s2_ff [expr {1e15 * $c_s2_f}]
        lappend figures c_r2_ff [expr {1e15 * $c_r2_f}]
        lappend figures c_gl_pf [expr {1e12 * $c_gl_f}]
        lappend figures gain_fd_col $gain_fd_col
        lappend figures gain_fd_cs1 $gain_fd_cs1
        lappend figures gain_fd_out $gain_fd_out
        lappend figures rep_cg_current_pa [expr {1e12 * $rep_cg_current_a}]
        lappend figures rep_cg_noise_2qi_ratio $rep_cg_noise_2qi_ratio
        foreach k $currents {lappend figures pd_$label($k)_mv $v_pd($k)}
        return $figures
    }
}

# The run folder from the command line, else signoff's SIGNOFF_DIR
proc noise::run_folder {script arguments} {
    global env
    if {[llength $arguments] > 0} {return [lindex $arguments 0]}
    if {[info exists env(SIGNOFF_DIR)]} {return $env(SIGNOFF_DIR)}
    puts stderr "usage: tclsh $script RUN_FOLDER (or SIGNOFF_DIR set)"
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [noise::run_folder benches/noise.tcl $argv]
    if {[catch {noise::print [noise::measure $dir]} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
