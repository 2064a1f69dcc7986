# ----------------------------------------------------------------------------
# testpath.test    cases for the test-path bench script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches testpath.tcl]
set names {time clk az col hold out pd vth vtl}

test testpath-1 {equal gains match} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.8] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv 0.0000}

# A test gain 0.3% high or low reads 0.3% either way.
test testpath-2 {a test gain 0.3% high} -body {
    figures [run_script $script [testpath_record 0.8 0.8024 0.8] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8024 gain_match_pct 0.3000 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv 0.0000}

test testpath-3 {a test gain 0.3% low} -body {
    figures [run_script $script [testpath_record 0.8 0.7976 0.8] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.7976 gain_match_pct 0.3000 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv 0.0000}

test testpath-4 {a pixel gain 0.3% high} -body {
    figures [run_script $script [testpath_record 0.8024 0.8 0.8] $names testpath.txt] 4
} -result {pixel_gain 0.8024 test_gain 0.8000 gain_match_pct 0.2991 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv 0.0000}

# A dark read after test mode 100 mV low (a floating follower source) is
# the pixel path's zero, so it must show on its own.
test testpath-5 {a false dark signal after test mode} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.7] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 100.0000 test_zero_mv 100.0000 test_entry_mv 0.0000}

# The test path's zero sits 5 mV above the dark read. Taken from the dark
# read, the test gain would read 0.8083 (1.04% apart).
test testpath-6 {an offset between the two paths is no gain} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.8 0.805] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 0.0000 test_zero_mv 5.0000 test_entry_mv 0.0000}

# VTL is 20 mV under VTH in the zero row, so the span row's difference is
# 0.62 V. Dividing by that alone would read 0.7742.
test testpath-7 {the zero row's level difference is taken off} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.8 0.8 2.50] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 0.0000 test_zero_mv -16.0000 test_entry_mv 0.0000}

# The entry row holds 5 mV above the zero row. Taken as the zero, it would
# read a test gain of 0.8083.
test testpath-8 {the entry row stays out of the gain} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.8 0.8 2.52 0.005] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv 5.0000}

test testpath-9 {an entry row below the zero row reads negative} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.8 0.8 2.52 -0.0003] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 0.0000 test_zero_mv 0.0000 test_entry_mv -0.3000}

test testpath-10 {a span row without a level step fails} -body {
    set table [testpath_record 0.8 0.8 0.8]
    dict set table vtl [lrepeat [llength [dict get $table time]] 2.52]
    run_script $script $table $names testpath.txt
} -returnCodes error -match glob -result {*too small to compare*}

test testpath-11 {a record with five held reads fails} -body {
    set table [linearity_record {0.3 0.2 0.1 0.0 0.0} {0 0 0 0 0}]
    foreach {name level} {pd 2.5 vth 2.52 vtl 1.92} {
        dict set table $name [lrepeat [llength [dict get $table time]] $level]
    }
    run_script $script $table $names testpath.txt
} -returnCodes error -match glob -result {*5 held reads, six expected*}

test testpath-12 {a record without the photodiode fails} -body {
    run_script $script [testpath_record 0.8 0.8 0.8] {time clk az col hold out vth vtl} testpath.txt
} -returnCodes error -match glob -result {*no column 'pd'*}

test testpath-13 {a record without VTL fails} -body {
    run_script $script [testpath_record 0.8 0.8 0.8] {time clk az col hold out pd vth} testpath.txt
} -returnCodes error -match glob -result {*no column 'vtl'*}

test testpath-14 {a garbled record fails} -body {
    run_script_on_file $script [file join $here cases table_garbled.txt] testpath.txt
} -returnCodes error -match glob -result {*'0.7x' is not a number*}

test testpath-15 {a missing record fails} -body {
    run_script $script "" $names testpath.txt
} -returnCodes error -match glob -result {*no table at*}

# Both dark reads sit 8.6 mV under VREF_OUT, as the S_AZ offset leaves
# them, and the one after test mode 3 mV above the other. Read against
# VREF_OUT the lag would be 5.6 mV.
test testpath-16 {the offset stays out of the lag} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.7944 0.8 2.52 0.0 0.7914] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 3.0000 test_zero_mv 5.6000 test_entry_mv 0.0000}

test testpath-17 {a lag below the reference reads as its size} -body {
    figures [run_script $script [testpath_record 0.8 0.8 0.7884 0.8 2.52 0.0 0.7914] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8000 gain_match_pct 0.0000 dark_after_test_mv 3.0000 test_zero_mv 11.6000 test_entry_mv 0.0000}

test testpath-18 {HOLD falling one cycle before the next row reads the same} -body {
    figures [run_script $script [testpath_record 0.8 0.8024 0.8 0.8 2.52 0.0 0.7985 49] $names testpath.txt] 4
} -result {pixel_gain 0.8000 test_gain 0.8024 gain_match_pct 0.3000 dark_after_test_mv 1.5000 test_zero_mv 0.0000 test_entry_mv 0.0000}

cleanupTests
