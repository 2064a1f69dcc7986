# ----------------------------------------------------------------------------
# linearity_2x.tcl    gain-of-two slope, ratio and nonlinearity
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table  [measure::read_table [file join [measure::run_dir] linearity.txt]]
set times  [measure::column $table time]
set out    [measure::column $table out]
set column [measure::column $table column]
set g2     [measure::column $table g2]
set high   [tcl::mathfunc::max {*}[measure::column $table clk]]

# ----------------------------------------------------------------------------
# Reads by gain
# ----------------------------------------------------------------------------
# The first held read only sets the stage's starting state. Each read's gain
# is the g2 line at its S_AZ break.

set single {}
set double {}
foreach read [lrange [measure::reads $table] 1 end] {
    set point [list [measure::read_swing $times $column $read] \
                    [measure::value_at $times $out [dict get $read finish]]]
    if {[measure::value_at $times $g2 [dict get $read sample]] > $high / 2.0} {
        lappend double $point
    } else {
        lappend single $point
    }
}
if {[llength $single] != 2 || [llength $double] != 5} {
    error "linearity_2x: [llength $single] 1x and [llength $double] 2x reads, 2 and 5 needed"
}

# ----------------------------------------------------------------------------
# Two-point gains and their ratio
# ----------------------------------------------------------------------------
# Each gain is the slope between the two ends of its own reads, so no offset
# of either path counts as gain.

proc end_slope {points} {
    lassign [lindex $points 0] swing_first held_first
    lassign [lindex $points end] swing_last held_last
    if {abs($swing_last - $swing_first) < 0.05} {
        error "linearity_2x: the reads span [format %.3g [expr {$swing_last - $swing_first}]] V"
    }
    expr {($held_first - $held_last) / ($swing_last - $swing_first)}
}

set gain_single [end_slope $single]
set gain_double [end_slope $double]

measure::report gain_1x             $gain_single
measure::report gain_2x             $gain_double
measure::report gain_ratio_error_pct [expr {abs($gain_double / (2.0 * $gain_single) - 1.0) * 100.0}]

# ----------------------------------------------------------------------------
# Nonlinearity of the 2x reads over the 0.5 V output span
# ----------------------------------------------------------------------------

set swings {}
set held {}
foreach point $double {
    lassign $point swing value
    lappend swings $swing
    lappend held $value
}
measure::report inl_pct [measure::nonlinearity_pct $swings $held 0.5]
