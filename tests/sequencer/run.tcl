#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    compile and run one sequencer logic bench
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# top, sources besides the sequencer, figure, run arguments
set benches {
    bench {tb_column_sequencer {tests/sequencer/tb_column_sequencer.sv model/channel_model.sv}
           failures {+model_params=model/typical.params}}
    reset {tb_reset {tests/sequencer/tb_reset.sv} unknown_outputs {}}
}

if {[llength $argv] < 1 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh tests/sequencer/run.tcl [join [dict keys $benches] |] ?+plusarg ...?"
    exit 2
}
lassign [dict get $benches [lindex $argv 0]] top sources figure arguments
lappend arguments {*}[lrange $argv 1 end]

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
# The bench is compiled from the sources in the working tree every time, so
# a patched copy is never judged on an older build.

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/sequencer
}
file mkdir $folder
set image [file join $folder $top.vvp]

# The flow runs the bench on the routed netlist and its cell models instead.
if {[info exists env(SEQUENCER_DESIGN)]} {
    set design $env(SEQUENCER_DESIGN)
} else {
    set design rtl/column_sequencer.sv
}

if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$design {*}$sources 2>@1} message]} {
    puts "iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
    puts $output
    puts "vvp failed"
    exit 1
}
puts $output

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
# A bench that stopped early prints no figure, and that is a failure.

set lines [lsearch -all -inline -regexp [split $output \n] {^\w+ = -?\d+$}]
if {[llength $lines] == 0 || ![regexp "^$figure = \\d+\$" [lindex $lines end]]} {
    puts "$top printed no $figure as its last figure"
    exit 1
}
