# ----------------------------------------------------------------------------
# sequence.tcl    tester's gain from a test row and the dark read after
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join [measure::run_dir] sequence.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set col   [measure::column $table column]
set vth   [measure::column $table vth]
set vtl   [measure::column $table vtl]
set vref  [measure::column $table vref]

# Held reads in order: test row, dark pixel row after the priming row.
set reads [measure::reads $table]
if {[llength $reads] != 2} {
    error "sequence: [llength $reads] held reads, two expected (test, dark)"
}
lassign $reads test dark

# ----------------------------------------------------------------------------
# Held outputs and the forced levels at their sampling instants
# ----------------------------------------------------------------------------

set test_out  [measure::value_at $times $out [dict get $test finish]]
set dark_out  [measure::value_at $times $out [dict get $dark finish]]
set high      [measure::value_at $times $vth [dict get $test finish]]
set low       [measure::value_at $times $vtl [dict get $test sample]]
set test_ref  [measure::value_at $times $vref [dict get $test finish]]
set dark_ref  [measure::value_at $times $vref [dict get $dark finish]]
set col_swing [measure::read_swing $times $col $test]
if {$high - $low < 0.05} {
    error "sequence: test levels [format %.3g $high] V and [format %.3g $low] V are too close to divide by"
}

measure::report test_out_v         $test_out
measure::report dark_out_v         $dark_out
measure::report test_levels_v      [expr {$high - $low}]
measure::report test_column_mv     [expr {$col_swing * 1e3}]
measure::report tester_gain        [expr {($dark_out - $test_out) / ($high - $low)}]
measure::report test_error_mv      [expr {abs($test_out - ($test_ref - $col_swing)) * 1e3}]
measure::report dark_after_test_mv [expr {abs($dark_out - $dark_ref) * 1e3}]
