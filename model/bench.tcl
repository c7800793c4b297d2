set root [file normalize [file dirname [info script]]/..]
source [file join $root model analysis.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {error "model bench: $name is not set"}
}
set dir $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set thermal [expr {1.380649e-23 * $kelvin / 1.602177e-19}]
set parameters [file join $dir params.txt]

# SIMULATOR SET-UP
# hsa mode keeps the kit's 5 V devices as the sign-off runs use them.
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init

# Each block deck runs with the corner's header and the configuration's cells, drawn leaves extracted.
proc spice {name {lines {}}} {
    global root dir env
    set source [open [file join $root benches $name.sp]]
    set body [read $source]
    close $source
    set body [string map [list {$ROOT} $root] [join [lrange [split $body \n] 1 end] \n]]
    set deck [open [file join $dir $name.cir] w]
    puts $deck "$name at $env(SIGNOFF_CORNER)"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    foreach line $lines {puts $deck $line}
    puts -nonewline $deck $body
    close $deck
    set log [file join $dir $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b $name.cir > $name.log 2>&1"} message]} {
        error "model bench: ngspice failed on $name ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|error)[: ].*$} $text line]} {error "model bench: $name: $line"}
    return $log
}

# FLOATING DIFFUSION
set log [spice model_fd]
set fd [analysis::figures $log]
set fd_top [analysis::figure $fd fd_reset_v]
set ramp [analysis::columns [file join $dir fd_ramp.data]]
set capacitance_fd [analysis::ramp_capacitance $ramp 2.5e-6 890e-6 [analysis::figure $fd ramp_current_a] \
    [expr {$fd_top - 1.0}] [expr {$fd_top + 0.05}]]
set dark_short [analysis::figure $fd dark_cycle_70us_v]
set dark_rate [expr {([analysis::figure $fd dark_cycle_390us_v] - $dark_short) / 320e-6}]
set dark_offset [expr {$dark_short - $dark_rate * 70e-6}]

# PHOTODIODE
set log [spice model_photodiode]
set pd [analysis::figures $log]
set currents {1e-12 2e-12 4.5e-12 10e-12 20e-12}
set bias {}
set capacitance {}
set transcapacitance {}
foreach k {1 2 3 4 5} {
    lappend bias [analysis::figure $pd pd_${k}_v]
    lappend capacitance [analysis::figure $pd c_pd_${k}_f]
    lappend transcapacitance [analysis::figure $pd c_x_${k}_f]
}
lassign [analysis::bias_law $currents $bias] pd_v0 pd_slope
lassign [analysis::polyfit $bias $capacitance 1] cpd_0 cpd_1
lassign [analysis::polyfit $bias $transcapacitance 1] cx_0 cx_1
set drain {}
foreach row [analysis::columns [file join $dir pd_drain.data]] {
    lassign $row sweep - - v_pd
    if {$sweep <= $fd_top && $sweep >= $fd_top - 1.0} {lappend drain [list $sweep $v_pd]}
}
set xs {}
set ys {}
foreach point $drain {lappend xs [lindex $point 0]; lappend ys [lindex $point 1]}
set pd_drain [lindex [analysis::polyfit $xs $ys 1] 1]
lassign [analysis::junction [analysis::columns [file join $dir pd_forward.data]] $thermal 1e-13 1e-9] junction_is junction_n
lassign [analysis::junction [analysis::columns [file join $dir fd_forward.data]] $thermal 1e-11 1e-8] clamp_is clamp_n

# READOUT CHAIN
set log [spice model_readout [list ".param fd_top=$fd_top"]]
set slots [analysis::tagged $log readout_slot]
if {[llength $slots] != 11} {error "model bench: [llength $slots] readout slots, 11 expected"}
set fd_levels {}
set col_levels {}
set held_levels {}
set out_levels {}
set r2_raw {}
foreach slot $slots {
    lassign $slot index fd_sig col_sig held_s fd_rst col_rst held_r sample_s sample_r
    if {$fd_sig < -1 || $held_s < -1 || $sample_s < -1 || $held_r < -1 || $sample_r < -1} {
        error "model bench: readout slot $index has a failed measure"
    }
    if {$index == 0} continue
    lappend fd_levels $fd_sig
    lappend col_levels $col_sig
    lappend held_levels $held_s
    lappend out_levels $sample_s
    lappend r2_raw [list $col_rst $held_r $sample_r]
}
set follower [analysis::polyfit $fd_levels $col_levels 3]
lassign [analysis::polyfit $col_levels $held_levels 1] s1_a s1_b
set buffer [analysis::polyfit $held_levels $out_levels 2]
set r1 {}
set r2 {}
foreach point $r2_raw {
    lassign $point col_rst held_r sample_r
    lappend r1 [expr {$held_r - $s1_b * $col_rst}]
    lappend r2 [expr {$sample_r - [analysis::polyval $buffer $held_r]}]
}
set r1_a [analysis::mean $r1]
set r2_d [analysis::mean $r2]
set fd_floor [tcl::mathfunc::min {*}$fd_levels]

# NOISE TERMS
# The noise deck writes its spectra, and its terms come from the bench's own post script.
spice noise
set log [file join $dir noise_terms.log]
if {[catch {exec tclsh [file join $root benches noise.tcl] $dir > $log 2>@1} message]} {
    error "model bench: the noise terms failed ($message), see $log"
}
set noise [analysis::figures $log]
set chain 0.0
foreach term {column_line_e buffer_e gate_line_e vrst_pair_e} {
    set chain [expr {$chain + [analysis::figure $noise $term] ** 2}]
}
set chain [expr {sqrt($chain)}]

# PARAMETER FILE
set handle [open $parameters w]
puts $handle "# Column model parameters at $env(SIGNOFF_CORNER), generated by model/bench.tcl from its block runs; do not edit."
foreach {name value} [list \
        temperature_k $kelvin vrst_v [analysis::figure $fd vrst_v] fd_reset_v $fd_top \
        select_step_v [analysis::figure $fd select_step_v] \
        cfd_0 [lindex $capacitance_fd 0] cfd_1 [lindex $capacitance_fd 1] cfd_2 [lindex $capacitance_fd 2] \
        dark_offset_v $dark_offset dark_rate_v_per_s $dark_rate \
        pd_v0 $pd_v0 pd_slope_v $pd_slope pd_drain $pd_drain cpd_0 $cpd_0 cpd_1 $cpd_1 \
        cpd_low_v [tcl::mathfunc::min {*}$bias] cpd_high_v [tcl::mathfunc::max {*}$bias] \
        cx_0 $cx_0 cx_1 $cx_1 fd_clamp_is_a $clamp_is fd_clamp_n $clamp_n pd_dark_v [analysis::figure $pd pd_dark_v] \
        junction_is_a $junction_is junction_n $junction_n \
        follower_0 [lindex $follower 0] follower_1 [lindex $follower 1] follower_2 [lindex $follower 2] \
        follower_3 [lindex $follower 3] fd_floor_v $fd_floor \
        s1_a $s1_a s1_b $s1_b r1_a $r1_a \
        buffer_0 [lindex $buffer 0] buffer_1 [lindex $buffer 1] buffer_2 [lindex $buffer 2] r2_d $r2_d \
        c_s1_f [expr {1e-15 * [analysis::figure $noise c_s1_ff]}] \
        c_s2_f [expr {1e-15 * [analysis::figure $noise c_s2_ff]}] \
        chain_noise_e $chain vcont_v [analysis::figure $pd vcont_v]] {
    puts $handle [format "%-16s %.9g" $name $value]
}
close $handle

# TRANSISTOR CHAIN
set log [spice cg]
set transistor [analysis::figure [analysis::figures $log] cg_uv_per_e]

# MODEL IN ICARUS
set build [file join $dir model.vvp]
exec iverilog -g2012 -o $build [file join $root model column_model.sv] [file join $root model model_tb.sv]
proc model {mode args} {
    global build parameters dir
    set log [file join $dir model_$mode.log]
    if {[catch {exec vvp -n $build +mode=$mode +params=$parameters {*}$args > $log 2>@1} message]} {
        error "model bench: the model failed in mode $mode ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![string match "*model_tb done*" $text]} {error "model bench: the model did not finish mode $mode"}
    return $log
}
set gain [analysis::slope_between [analysis::tagged [model cg +noise=0] cg_record]]
set model_cg [expr {1e6 * $gain}]
lassign [analysis::inl [analysis::tagged [model linearity +noise=0] linearity_record]] model_inl
set lag [analysis::lag [analysis::tagged [model lag +noise=0] lag_record] $gain]

# PHOTON TRANSFER, OUTSIDE THE SIGN-OFF RUN
if {[info exists env(MODEL_PTC_READS)]} {
    lassign [analysis::photon_transfer [analysis::tagged [model ptc +noise=1 +reads=$env(MODEL_PTC_READS)] ptc_record]] \
        ptc_slope ptc_floor ptc_table ptc_error
    puts "model_ptc_cg_uv_per_e = [format %.5g [expr {1e6 * $ptc_slope}]]"
    puts "model_ptc_cg_error_uv_per_e = [format %.3g [expr {1e6 * $ptc_error}]]"
    puts "model_ptc_floor_e = [format %.4g [expr {sqrt(abs($ptc_floor)) / $ptc_slope}]]"
    set handle [open [file join $dir ptc.csv] w]
    puts $handle "electrons,mean_v,variance_v2"
    foreach row $ptc_table {puts $handle [join $row ,]}
    close $handle
}

# FIGURES
set error [analysis::error_pct $model_cg $transistor]
puts "cg_error_pct = [format %.4g [expr {abs($error)}]]"
puts "cg_error_signed_pct = [format %.4g $error]"
puts "model_cg_uv_per_e = [format %.5g $model_cg]"
puts "transistor_cg_uv_per_e = [format %.5g $transistor]"
puts "model_inl_pct = [format %.4g $model_inl]"
foreach {case first settled} $lag name {dark_to_4pa 4pa_to_dark 4pa_to_20pa 20pa_to_4pa after_saturation} {
    puts "model_lag_${name}_first_e = [format %.5g $first]"
    puts "model_lag_${name}_frames = $settled"
}
puts "model_fd_reset_v = [format %.5g $fd_top]"
puts "model_vrst_v = [format %.5g [analysis::figure $fd vrst_v]]"
puts "model_c_fd_ff = [format %.4g [expr {1e15 * [analysis::polyval [lrange $capacitance_fd 0 2] [expr {$fd_top - 0.5}]]}]]"
puts "model_follower_gain = [format %.4g [expr {[lindex $follower 1] + 2 * [lindex $follower 2] * ($fd_top - 0.5) + 3 * [lindex $follower 3] * ($fd_top - 0.5) ** 2}]]"
puts "model_pd_slope_mv = [format %.4g [expr {1000 * $pd_slope}]]"
puts "model_chain_noise_e = [format %.4g $chain]"
