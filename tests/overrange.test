# ----------------------------------------------------------------------------
# overrange.test    cases for the overrange bench script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches overrange.tcl]
set names {time clk az col hold out pd}

# Dark, bright, dark, full-scale and dark reads
test overrange-1 {each lag against the dark read after a dark row} -body {
    set outs {0.8 0.0001 0.8031 0.31 0.7985}
    figures [run_script $script [overrange_record 0.0 $outs] $names overrange.txt] 3
} -result {bright_pd_mv 0.000 bright_out_mv 0.100 full_step_mv 490.000 dark_after_overrange_mv 3.100 dark_after_fullscale_mv 1.500}

# Every dark read 8.6 mV under VREF_OUT, as the S_AZ offset leaves it. Read
# against VREF_OUT the lags would be 6.6 and 10.1 mV.
test overrange-2 {the offset stays out of the lag} -body {
    set outs {0.7914 0.0001 0.7934 0.3014 0.7899}
    figures [run_script $script [overrange_record 0.05 $outs] $names overrange.txt] 3
} -result {bright_pd_mv 50.000 bright_out_mv 0.100 full_step_mv 490.000 dark_after_overrange_mv 2.000 dark_after_fullscale_mv 1.500}

test overrange-3 {a lag below the reference reads as its size} -body {
    set outs {0.8 0.0001 0.7969 0.31 0.8015}
    figures [run_script $script [overrange_record 0.0 $outs] $names overrange.txt] 3
} -result {bright_pd_mv 0.000 bright_out_mv 0.100 full_step_mv 490.000 dark_after_overrange_mv 3.100 dark_after_fullscale_mv 1.500}

test overrange-4 {HOLD falling one cycle before the next row reads the same} -body {
    set outs {0.8 0.0001 0.8031 0.31 0.7985}
    figures [run_script $script [overrange_record 0.0 $outs 49] $names overrange.txt] 3
} -result {bright_pd_mv 0.000 bright_out_mv 0.100 full_step_mv 490.000 dark_after_overrange_mv 3.100 dark_after_fullscale_mv 1.500}

test overrange-5 {a photodiode left well above ground fails} -body {
    run_script $script [overrange_record 0.6 {0.8 0.3 0.8 0.31 0.8}] $names overrange.txt
} -returnCodes error -match glob -result {*photodiode at 0.600 V at the bright sample*}

test overrange-6 {a full-scale row without its exposure fails} -body {
    run_script $script [overrange_record 0.0 {0.8 0.0001 0.8 0.7995 0.8}] $names overrange.txt
} -returnCodes error -match glob -result {*full-scale read 0.001 V below the dark read*}

test overrange-7 {a record with four held reads fails} -body {
    set table [linearity_record {0 1.2 0 0.5} {0 0 0 0}]
    dict set table pd [lrepeat [llength [dict get $table time]] 0.0]
    run_script $script $table $names overrange.txt
} -returnCodes error -match glob -result {*4 held reads, five expected*}

test overrange-8 {a record without the photodiode fails} -body {
    run_script $script [overrange_record 0.0 {0.8 0.0001 0.8 0.31 0.8}] {time clk az col hold out} overrange.txt
} -returnCodes error -match glob -result {*no column 'pd'*}

test overrange-9 {a record without hold fails} -body {
    run_script $script [overrange_record 0.0 {0.8 0.0001 0.8 0.31 0.8}] {time clk az col out pd} overrange.txt
} -returnCodes error -match glob -result {*no column 'hold'*}

test overrange-10 {a garbled record fails} -body {
    run_script_on_file $script [file join $here cases table_garbled.txt] overrange.txt
} -returnCodes error -match glob -result {*'0.7x' is not a number*}

test overrange-11 {a missing record fails} -body {
    run_script $script "" $names overrange.txt
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
