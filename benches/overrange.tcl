# ----------------------------------------------------------------------------
# overrange.tcl    lag of dark reads after overranged and full-scale rows
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join [measure::run_dir] overrange.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set pd    [measure::column $table pd]

set reads [measure::reads $table]
if {[llength $reads] != 5} {
    error "overrange: [llength $reads] held reads, five expected (dark, bright, dark, full scale, dark)"
}
lassign $reads dark bright after_bright full after_full

proc held {read} {
    measure::value_at $::times $::out [dict get $read finish]
}

# ----------------------------------------------------------------------------
# Bright read must sample a photodiode near ground
# ----------------------------------------------------------------------------

set near_ground 0.1
set bright_pd [measure::value_at $times $pd [dict get $bright sample]]
if {$bright_pd > $near_ground} {
    error "overrange: photodiode at [format %.3f $bright_pd] V at the bright sample, not below $near_ground V"
}

# ----------------------------------------------------------------------------
# Full-scale read must step the output by about 0.5 V
# ----------------------------------------------------------------------------

set least_step 0.4
set full_step [expr {[held $dark] - [held $full]}]
if {$full_step < $least_step} {
    error "overrange: full-scale read [format %.3f $full_step] V below the dark read, not $least_step V or more"
}

# ----------------------------------------------------------------------------
# Lag against the dark read after a dark row
# ----------------------------------------------------------------------------

measure::report bright_pd_mv            [expr {1e3 * $bright_pd}]
measure::report bright_out_mv           [expr {1e3 * [held $bright]}]
measure::report full_step_mv            [expr {1e3 * $full_step}]
measure::report dark_after_overrange_mv [expr {1e3 * abs([held $after_bright] - [held $dark])}]
measure::report dark_after_fullscale_mv [expr {1e3 * abs([held $after_full] - [held $dark])}]
