set root [file normalize [file dirname [info script]]/..]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seq]}]
file mkdir $dir

# The model takes the typical corner's committed block-run parameters, with its noise left out so
# that every pair repeats exactly.
set build [file join $dir sequencer_tb.vvp]
exec iverilog -g2012 -o $build [file join $root rtl sequencer.sv] [file join $root model column_model.sv] \
    [file join $root tb sequencer_tb.sv]
set parameters [file join $root model params_tt.txt]
if {[catch {exec vvp -n $build +params=$parameters +noise=0 {*}$argv} output]} {
    puts $output
    error "seq: the testbench did not run to its end"
}
puts $output
foreach name {failures reset_unknowns pairs_checked} {
    if {![regexp -line "^$name = \\d+\$" $output]} {error "seq: the testbench printed no $name"}
}
