# ----------------------------------------------------------------------------
# testpath.tcl    test-path gain against pixel gain, and the dark read after
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join [measure::run_dir] testpath.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set pd    [measure::column $table pd]
set vth   [measure::column $table vth]
set vtl   [measure::column $table vtl]

# Held reads in order: pixel, test entry row and test zero row (VTL = VTH),
# test span row (VTL = VTH - 0.6 V), dark pixel after test mode, dark pixel
# after a dark row. The entry row is the first after pixel mode and stays
# out of the gain.
set reads [measure::reads $table]
if {[llength $reads] != 6} {
    error "testpath: [llength $reads] held reads, six expected (pixel, test entry, test zero, test span, dark, dark)"
}
lassign $reads pixel entry zero span dark dark_after_dark

proc held {read} {
    measure::value_at $::times $::out [dict get $read finish]
}

# VTH as the transfer samples it, less VTL as the S_AZ break samples it
proc level_difference {read} {
    expr {[measure::value_at $::times $::vth [dict get $read finish]]
          - [measure::value_at $::times $::vtl [dict get $read sample]]}
}

# ----------------------------------------------------------------------------
# Each gain is a two-point slope of its own path
# ----------------------------------------------------------------------------

set dark_out [held $dark]
set pixel_swing [expr {[measure::read_swing $times $pd $pixel] - [measure::read_swing $times $pd $dark]}]
set test_swing  [expr {[level_difference $span] - [level_difference $zero]}]
if {$pixel_swing < 0.05 || $test_swing < 0.05} {
    error "testpath: swings of [format %.3g $pixel_swing] V (pixel) and [format %.3g $test_swing] V (test) are too small to compare"
}

set pixel_gain [expr {($dark_out - [held $pixel]) / $pixel_swing}]
set test_gain  [expr {([held $zero] - [held $span]) / $test_swing}]

measure::report pixel_gain         $pixel_gain
measure::report test_gain          $test_gain
measure::report gain_match_pct     [expr {100.0 * abs($test_gain / $pixel_gain - 1.0)}]
measure::report dark_after_test_mv [expr {1e3 * abs($dark_out - [held $dark_after_dark])}]
measure::report test_zero_mv       [expr {1e3 * ([held $zero] - $dark_out)}]
measure::report test_entry_mv      [expr {1e3 * ([held $entry] - [held $zero])}]
