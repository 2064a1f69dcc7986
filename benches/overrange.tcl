# ----------------------------------------------------------------------------
# overrange.tcl    dark read after an overranged pixel read
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join [measure::run_dir] overrange.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set pd    [measure::column $table pd]
set vref  [measure::column $table vref]

set reads [measure::reads $table]
if {[llength $reads] != 2} {
    error "overrange: [llength $reads] held reads, two expected (bright, dark)"
}
lassign $reads bright dark

# ----------------------------------------------------------------------------
# Bright read must sample a photodiode near ground
# ----------------------------------------------------------------------------

set near_ground 0.1
set bright_pd [measure::value_at $times $pd [dict get $bright sample]]
if {$bright_pd > $near_ground} {
    error "overrange: photodiode at [format %.3f $bright_pd] V at the bright sample, not below $near_ground V"
}

# ----------------------------------------------------------------------------
# Held outputs
# ----------------------------------------------------------------------------

set bright_out [measure::value_at $times $out [dict get $bright finish]]
set dark_out   [measure::value_at $times $out [dict get $dark finish]]
set reference  [measure::value_at $times $vref [dict get $dark finish]]

measure::report bright_pd_mv            [expr {1e3 * $bright_pd}]
measure::report bright_out_mv           [expr {1e3 * $bright_out}]
measure::report dark_after_overrange_mv [expr {1e3 * abs($dark_out - $reference)}]
