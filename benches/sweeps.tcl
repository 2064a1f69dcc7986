# ----------------------------------------------------------------------------
# sweeps.tcl    tables of the pixel ramps and the test sequence
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set corners     {typical slow_cold slow_hot fast_cold}
set levels      {0 29n 58n 87n 116n}
set full_scale  116e-9
set output_span 0.5

# ----------------------------------------------------------------------------
# One run: its log, its exit status and its figures
# ----------------------------------------------------------------------------

# make keeps signoff's output in log, with the exit status as its last
# line, and signoff's folder for the run is folder. A run that failed or
# printed too little is reported with a reason, never dropped.
proc run_result {log folder bench required} {
    if {![file readable $log]} {
        return [dict create status failed reason "no log, the run did not start" figures {}]
    }
    set channel [open $log r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set exit_status unknown
    regexp {^exit (\d+)$} [lindex $lines end] -> exit_status

    set figures [dict create]
    set posts [glob -nocomplain [file join $folder spec $bench * post.log]]
    if {[llength $posts] == 1} {
        set figures [measure::read_figures [lindex $posts 0]]
    }

    set reason ""
    if {$exit_status eq "unknown"} {
        set reason "the run did not finish (its log has no exit status)"
    } elseif {$exit_status eq "124"} {
        set reason "timed out after 30 minutes"
    } elseif {$exit_status ne "0"} {
        foreach line $lines {
            if {[string match "$bench *: *" $line] && ![regexp {\w+=\S+, } $line]} {
                set reason [string range $line [expr {[string first ": " $line] + 2}] end]
                regsub {; see .*$} $reason "" reason
                break
            }
        }
        if {$reason eq ""} {
            set reason "signoff exited with $exit_status"
        }
    } else {
        foreach name $required {
            if {![dict exists $figures $name]} {
                set reason "the run printed no $name"
                break
            }
        }
    }

    if {$reason ne ""} {
        return [dict create status failed reason $reason figures $figures]
    }
    return [dict create status ok reason "" figures $figures]
}

proc figure {result name} {
    dict get [dict get $result figures] $name
}

# Exposure currents as make passes them, such as 29n.
proc amperes {level} {
    if {[regexp {^([0-9.]+)n$} $level -> number]} {
        return [expr {$number * 1e-9}]
    }
    return [expr {double($level)}]
}

proc ramp_results {folder} {
    set results [dict create]
    foreach corner $::corners {
        foreach level $::levels {
            set path [file join $folder $level $corner]
            dict set results $corner $level [run_result $path.txt $path ramp {held_v ideal_v column_mv pd_swing_mv}]
        }
    }
    return $results
}

# Levels of a corner that ran, with their photodiode and column swings,
# exposures and held outputs.
proc ramp_points {results corner} {
    set points [dict create levels {} swings {} columns {} exposures {} held {}]
    foreach level $::levels {
        set result [dict get $results $corner $level]
        if {[dict get $result status] eq "ok"} {
            dict lappend points levels $level
            dict lappend points swings [expr {[figure $result pd_swing_mv] * 1e-3}]
            dict lappend points columns [expr {[figure $result column_mv] * 1e-3}]
            dict lappend points exposures [amperes $level]
            dict lappend points held [figure $result held_v]
        }
    }
    return $points
}

# Gain of the pixel path as a tester would take it from two pixel reads,
# dark and full scale, or an empty string when either failed.
proc two_point_gain {results corner} {
    set dark [dict get $results $corner [lindex $::levels 0]]
    set full [dict get $results $corner [lindex $::levels end]]
    if {[dict get $dark status] ne "ok" || [dict get $full status] ne "ok"} {
        return ""
    }
    set swing [expr {([figure $full pd_swing_mv] - [figure $dark pd_swing_mv]) * 1e-3}]
    return [expr {([figure $dark held_v] - [figure $full held_v]) / $swing}]
}

proc optional {format value} {
    if {$value eq ""} {
        return n/a
    }
    return [format $format $value]
}

# ----------------------------------------------------------------------------
# Ramps table
# ----------------------------------------------------------------------------

proc ramps_table {folder} {
    set results [ramp_results $folder]
    set failures 0
    set lines {}
    set row "%-6s %-8s %-10s %-9s %-9s %-9s %-7s %-10s %s"
    lappend lines [format $row level exposure corner held ideal error gain settle residual]
    lappend lines [format $row "" nA "" V V mV "" ns mV]

    foreach corner $::corners {
        set points [ramp_points $results $corner]
        set residuals [dict create]
        if {[llength [dict get $points levels]] >= 3} {
            foreach level [dict get $points levels] residual [measure::residuals [dict get $points swings] [dict get $points held]] {
                dict set residuals $level $residual
            }
        }

        foreach level $::levels {
            set result [dict get $results $corner $level]
            set fraction [format %.2f [expr {[amperes $level] / $::full_scale}]]
            set exposure [format %.0f [expr {[amperes $level] * 1e9}]]
            if {[dict get $result status] ne "ok"} {
                incr failures
                lappend lines [format "%-6s %-8s %-10s failed: %s" $fraction $exposure $corner [dict get $result reason]]
                continue
            }
            set figures [dict get $result figures]
            set gain   [expr {[dict exists $figures dds_gain] ? [dict get $figures dds_gain] : ""}]
            set settle [expr {[dict exists $figures settle_ns] ? [dict get $figures settle_ns] : ""}]
            set residual [expr {[dict exists $residuals $level] ? [dict get $residuals $level] * 1e3 : ""}]
            lappend lines [format $row $fraction $exposure $corner \
                [format %.5f [figure $result held_v]] [format %.5f [figure $result ideal_v]] \
                [format %+.2f [expr {([figure $result held_v] - [figure $result ideal_v]) * 1e3}]] \
                [optional %.4f $gain] [optional %.1f $settle] [optional %+.3f $residual]]
        }
    }

    # Per corner: the slope of held output against photodiode swing, the
    # tester's two-point gain on pixel reads, and the largest residual
    # from a line against the column swing, the photodiode swing and the
    # exposure.
    lappend lines ""
    set row "%-10s %-10s %-10s %-12s %-12s %s"
    lappend lines [format $row corner line_gain two_point nonlin_column nonlin_pd nonlin_exposure]
    lappend lines [format $row "" "" "" "% of 0.5 V" "% of 0.5 V" "% of 0.5 V"]
    foreach corner $::corners {
        set points [ramp_points $results $corner]
        if {[llength [dict get $points levels]] < 3} {
            lappend lines [format "%-10s fewer than three levels ran, no line" $corner]
            continue
        }
        lassign [measure::line_fit [dict get $points swings] [dict get $points held]] slope
        lappend lines [format $row $corner [format %.4f [expr {-$slope}]] \
            [optional %.4f [two_point_gain $results $corner]] \
            [format %.4f [measure::nonlinearity_pct [dict get $points columns] [dict get $points held] $::output_span]] \
            [format %.4f [measure::nonlinearity_pct [dict get $points swings] [dict get $points held] $::output_span]] \
            [format %.4f [measure::nonlinearity_pct [dict get $points exposures] [dict get $points held] $::output_span]]]
    }
    return [list $lines $failures]
}

# ----------------------------------------------------------------------------
# Test-sequence table
# ----------------------------------------------------------------------------

proc sequence_table {folder ramps} {
    set results [ramp_results $ramps]
    set failures 0
    set lines {}
    set row "%-10s %-9s %-9s %-8s %-8s %-8s %-8s %-9s %s"
    lappend lines [format $row corner test_out dark_out levels tester pixel match test_err dark_after]
    lappend lines [format $row "" V V V gain gain % mV mV]

    foreach corner $::corners {
        set path [file join $folder $corner]
        set result [run_result $path.txt $path sequence {test_out_v dark_out_v test_levels_v tester_gain test_error_mv dark_after_test_mv}]
        if {[dict get $result status] ne "ok"} {
            incr failures
            lappend lines [format "%-10s failed: %s" $corner [dict get $result reason]]
            continue
        }
        set tester [figure $result tester_gain]
        set pixel [two_point_gain $results $corner]
        set match [expr {$pixel eq "" ? "" : 100.0 * abs($tester / $pixel - 1.0)}]
        lappend lines [format $row $corner \
            [format %.5f [figure $result test_out_v]] [format %.5f [figure $result dark_out_v]] \
            [format %.4f [figure $result test_levels_v]] [format %.4f $tester] \
            [optional %.4f $pixel] [optional %.3f $match] \
            [format %.2f [figure $result test_error_mv]] [format %.2f [figure $result dark_after_test_mv]]]
    }
    return [list $lines $failures]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

lassign $argv kind folder ramps
switch -- $kind {
    ramps    { lassign [ramps_table $folder] lines failures }
    sequence { lassign [sequence_table $folder $ramps] lines failures }
    default  { error "usage: tclsh benches/sweeps.tcl ramps FOLDER | sequence FOLDER RAMPS_FOLDER" }
}

set channel [open [file join $folder table.txt] w]
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]

if {$failures > 0} {
    puts "$failures runs failed"
    exit 1
}
