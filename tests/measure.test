# ----------------------------------------------------------------------------
# measure.test    cases for the shared waveform measurements
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here support.tcl]

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

test read_table-1 {a written table reads back by column} -body {
    set table [measure::read_table [file join $here cases table_good.txt]]
    list [measure::column $table time] [measure::column $table out]
} -result {{0.0 1e-9 2e-9} {0.8 0.7 0.6}}

test read_table-2 {a missing file fails} -body {
    measure::read_table [file join $here cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table at*}

test read_table-3 {a garbled number fails with its line} -body {
    measure::read_table [file join $here cases table_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.7x' is not a number}

test read_table-4 {a short line fails} -body {
    measure::read_table [file join $here cases table_short_line.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields, header has 2}

test read_table-5 {a table without its header fails} -body {
    measure::read_table [file join $here cases table_no_header.txt]
} -returnCodes error -match glob -result {*no 'time' header*}

test read_figures-1 {figures read back, other lines skipped} -body {
    measure::read_figures [file join $here cases figures_post.txt]
} -result {held_v 0.556721 dds_gain 0.830923}

test read_figures-2 {a missing file fails} -body {
    measure::read_figures [file join $here cases no_such_post.txt]
} -returnCodes error -match glob -result {*no figures at*}

test column-1 {an absent column fails} -body {
    measure::column [dict create time {0 1} out {0 1}] hold
} -returnCodes error -match glob -result {*no column 'hold'*}

# ----------------------------------------------------------------------------
# Crossings and interpolation
# ----------------------------------------------------------------------------

test crossings-1 {rising and falling crossings of a triangle} -body {
    set times  {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossings $times $values 0.25 rise] [measure::crossings $times $values 0.25 fall]
} -result {{0.25 2.25} {1.75 3.75}}

test value_at-1 {interpolation between samples} -body {
    format %.3f [measure::value_at {0 2 4} {0 1 3} 3]
} -result 2.000

test value_at-2 {a time outside the record fails} -body {
    measure::value_at {0 2 4} {0 1 3} 5
} -returnCodes error -match glob -result {*outside the record}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# A first-order step with tau = 5 ns from t = 10 ns reaches 0.5 mV of a
# 0.5 V step after tau * ln(1000) = 34.54 ns.
test settle-1 {first-order step, known answer} -body {
    lassign [exponential_step 10e-9 5e-9 0.5 -1] times values
    format %.2f [expr {[measure::settle $times $values 10e-9 100e-9 0.5e-3] * 1e9}]
} -result 34.54

test settle-2 {a falling step settles as a rising one} -body {
    lassign [exponential_step 10e-9 5e-9 -0.5 -1] times values
    format %.2f [expr {[measure::settle $times $values 10e-9 100e-9 0.5e-3] * 1e9}]
} -result 34.54

test settle-3 {doubling tau doubles the time} -body {
    lassign [exponential_step 10e-9 10e-9 0.5 -1] times values
    format %.1f [expr {[measure::settle $times $values 10e-9 150e-9 0.5e-3] * 1e9}]
} -result 69.1

test settle-4 {a late glitch sets the last exit} -body {
    lassign [exponential_step 10e-9 5e-9 0.5 80e-9] times values
    expr {[measure::settle $times $values 10e-9 100e-9 0.5e-3] * 1e9 > 70}
} -result 1

test settle-5 {a window that ends before it starts fails} -body {
    measure::settle {0 1 2} {0 1 1} 2 1 0.1
} -returnCodes error -match glob -result {*ends before it starts}

test least-1 {dip inside the window, not the one outside} -body {
    set times  {0 1 2 3 4 5 6}
    set values {0.2 0.9 0.8 0.64 0.7 0.86 0.1}
    format %.2f [measure::least $times $values 1 5]
} -result 0.64

test least-2 {a window end between samples is interpolated} -body {
    format %.3f [measure::least {0 2 4} {0.9 0.5 0.9} 0.5 1.5]
} -result 0.600

test least-3 {a window that ends before it starts fails} -body {
    measure::least {0 1 2} {0 1 1} 2 1
} -returnCodes error -match glob -result {*ends before it starts}

test largest_move-1 {the larger of a rise and a fall inside the window} -body {
    set times  {0 1 2 3 4 5 6}
    set values {0.5 0.5 0.7 0.2 0.5 0.5 2.0}
    format %.2f [measure::largest_move $times $values 1 5]
} -result 0.30

test largest_move-2 {the move is taken from the value at the window's start} -body {
    format %.3f [measure::largest_move {0 2 4} {0.0 1.0 1.0} 1 4]
} -result 0.500

test largest_move-3 {a record that stops inside the window fails} -body {
    measure::largest_move {0 1 2} {0 1 1} 1 3
} -returnCodes error -match glob -result {*ends before the window*}

# ----------------------------------------------------------------------------
# Straight-line fits
# ----------------------------------------------------------------------------

test line_fit-1 {a straight line fits exactly} -body {
    lassign [measure::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
    format "%.6f %.6f" $slope $intercept
} -result {2.000000 1.000000}

test quadratic_fit-1 {a parabola fits exactly about its own centre} -body {
    set xs {1.0 1.5 2.0 2.5 3.0}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.5 + 0.8 * ($x - 2.0) + 0.05 * ($x - 2.0) ** 2}]
    }
    lassign [measure::quadratic_fit $xs $ys 2.0] c0 c1 c2
    format "%.6f %.6f %.6f" $c0 $c1 $c2
} -result {0.500000 0.800000 0.050000}

test quadratic_fit-2 {two points fail} -body {
    measure::quadratic_fit {0 1} {0 1} 0
} -returnCodes error -match glob -result {*three or more points*}

# Points 0, 0.1, 0.2, 0.3, 0.4 V with the middle one 1 mV high: the
# residual there is 0.8 mV, 0.16% of 0.5 V.
test residuals-1 {a straight line leaves no residual} -body {
    lmap residual [measure::residuals {0 1 2 3} {1 3 5 7}] {format %.6f $residual}
} -result {0.000000 0.000000 0.000000 0.000000}

# The fit through 0, 0.1, 0.201, 0.3, 0.4 lifts every point by 0.2 mV.
test residuals-2 {one point off the line, known answer} -body {
    lmap residual [measure::residuals {0 0.1 0.2 0.3 0.4} {0 0.1 0.201 0.3 0.4}] {format %.4f [expr {$residual * 1e3}]}
} -result {-0.2000 -0.2000 0.8000 -0.2000 -0.2000}

test nonlinearity-1 {one point off the line, known answer} -body {
    format %.4f [measure::nonlinearity_pct {0 0.1 0.2 0.3 0.4} {0 0.1 0.201 0.3 0.4} 0.5]
} -result 0.1600

test nonlinearity-2 {the same points in the other order} -body {
    format %.4f [measure::nonlinearity_pct {0.4 0.3 0.2 0.1 0} {0.4 0.3 0.201 0.1 0} 0.5]
} -result 0.1600

# A 2 mV error at either end leaves 0.8 mV after the fit.
test nonlinearity-3 {the worst point wins wherever it lies} -body {
    list [format %.4f [measure::nonlinearity_pct {0 0.1 0.2 0.3 0.4} {0.002 0.1 0.2 0.3 0.4} 0.5]] \
         [format %.4f [measure::nonlinearity_pct {0 0.1 0.2 0.3 0.4} {0 0.1 0.2 0.3 0.402} 0.5]]
} -result {0.1600 0.1600}

test nonlinearity-4 {a single point fails} -body {
    measure::nonlinearity_pct {0.1} {0.1} 0.5
} -returnCodes error -match glob -result {*two or more points*}

# ----------------------------------------------------------------------------
# Row timing
# ----------------------------------------------------------------------------

test reads-1 {two held reads, their edges in order} -body {
    set rows [measure::reads [logic_rows 2 0.0]]
    set result {}
    foreach row $rows {
        lappend result [lmap key {sample transfer closed finish} {
            format %.2f [expr {[dict get $row $key] * 1e9}]
        }]
    }
    set result
} -result {{330.25 410.05 410.25 500.25} {580.25 660.05 660.25 750.25}}

test reads-2 {a record without a held read fails} -body {
    measure::reads [logic_rows 0 0.0]
} -returnCodes error -match glob -result {*hold never falls*}

test reads-3 {S_COL closing with no clock edge before it fails} -body {
    measure::reads [logic_rows 1 450e-9]
} -returnCodes error -match glob -result {*no clock edge before*}

test reads-4 {a clock that never rises fails} -body {
    measure::reads [logic_rows 1 1.0]
} -returnCodes error -match glob -result {*clock never rises*}

# ----------------------------------------------------------------------------
# Model parameter files and their drift
# ----------------------------------------------------------------------------

set param_names {follower_gain offset_mv}

test read_params-1 {a parameter file reads back as a dict} -body {
    set path [makeFile "# comment\nfollower_gain   0.838\n\noffset_mv  -0.25\n" params_good.txt]
    measure::read_params $path $param_names
} -result {follower_gain 0.838 offset_mv -0.25}

test read_params-2 {a missing file fails} -body {
    measure::read_params [file join $here cases no_such.params] $param_names
} -returnCodes error -match glob -result {no parameter file at *}

test read_params-3 {a garbled value fails with its line} -body {
    set path [makeFile "follower_gain 0.8x8\noffset_mv 0.2\n" params_garbled.txt]
    measure::read_params $path $param_names
} -returnCodes error -match glob -result {*line 1: '0.8x8' is not a number}

test read_params-4 {a missing parameter fails} -body {
    set path [makeFile "follower_gain 0.838\n" params_short.txt]
    measure::read_params $path $param_names
} -returnCodes error -match glob -result {*has no offset_mv}

test read_params-5 {an unknown or repeated parameter fails} -body {
    set unknown [makeFile "follower_gain 0.8\noffset_mv 0.2\ngain 1\n" params_unknown.txt]
    set twice   [makeFile "follower_gain 0.8\nfollower_gain 0.8\noffset_mv 0.2\n" params_twice.txt]
    list [catch {measure::read_params $unknown $param_names} one] $one \
         [catch {measure::read_params $twice $param_names} two] $two
} -match glob -result {1 {*unknown parameter gain} 1 {*follower_gain given twice}}

test params_drift-1 {drift is the largest distance in tolerances, with its parameter} -body {
    measure::params_drift {follower_gain 0.840 offset_mv 0.30} \
        {follower_gain 0.838 offset_mv 0.10} {follower_gain 1e-3 offset_mv 0.5}
} -match glob -result {2.0000000000000* follower_gain}

test params_drift-2 {the worst parameter wins whichever order and sign} -body {
    list [lindex [measure::params_drift {follower_gain 0.838 offset_mv -1.9} \
                     {follower_gain 0.8385 offset_mv 0.1} {follower_gain 1e-3 offset_mv 0.5}] 1] \
         [lindex [measure::params_drift {offset_mv 0.1 follower_gain 0.8385} \
                     {offset_mv -1.9 follower_gain 0.838} {offset_mv 0.5 follower_gain 1e-3}] 1]
} -result {offset_mv offset_mv}

test params_drift-3 {a parameter missing on either side fails} -body {
    measure::params_drift {follower_gain 0.84} {offset_mv 0.1 follower_gain 0.84} \
        {follower_gain 1e-3 offset_mv 0.5}
} -returnCodes error -result {measure: fresh parameters have no offset_mv}

cleanupTests
