#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# linearity.tcl    fine linearity of the channel model
# ----------------------------------------------------------------------------
# usage: tclsh model/linearity.tcl PARAMS OUT_TABLE [LEVELS]

source [file join [file dirname [info script]] .. benches measure.tcl]

lassign $argv parameters table levels
if {$table eq ""} {
    puts stderr "usage: tclsh model/linearity.tcl PARAMS OUT_TABLE \[LEVELS\]"
    exit 2
}
if {$levels eq ""} {
    set levels 61
}
if {![file readable $parameters]} {
    puts stderr "linearity: no parameter file $parameters"
    exit 1
}

set folder [file dirname $table]
file mkdir $folder
set image [file join $folder tb_read.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image -s tb_read model/channel_model.sv \
        model/tb_read.sv rtl/column_sequencer.sv 2>@1} message]} {
    puts stderr "linearity: iverilog failed: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Photodiode swings from dark to 0.6 V, one read each
# ----------------------------------------------------------------------------

set pd_reset 2.52
set swings {}
set held {}
for {set index 0} {$index < $levels} {incr index} {
    set swing [expr {0.6 * $index / ($levels - 1)}]
    if {[catch {exec vvp -n $image +model_params=$parameters \
            +pd_reset=$pd_reset +pd_signal=[expr {$pd_reset - $swing}] 2>@1} output]
        || ![regexp -line {^held_v = (\S+)} $output - value]} {
        puts stderr "linearity: the model read at a $swing V swing failed"
        puts stderr $output
        exit 1
    }
    lappend swings $swing
    lappend held $value
}

# ----------------------------------------------------------------------------
# Line fit and table
# ----------------------------------------------------------------------------

lassign [measure::line_fit $swings $held] slope
set channel [open $table w]
puts $channel [format "%-10s %-10s %-12s" swing_v held_v residual_mv]
foreach swing $swings value $held residual [measure::residuals $swings $held] {
    puts $channel [format "%-10.4f %-10.6f %-12.4f" $swing $value [expr {$residual * 1e3}]]
}
close $channel

measure::report gain   [expr {-$slope}]
measure::report inl_pct [measure::nonlinearity_pct $swings $held 0.5]
