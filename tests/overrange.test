# ----------------------------------------------------------------------------
# overrange.test    cases for the overrange bench script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches overrange.tcl]
set names {time clk az col hold out pd vref}

test overrange-1 {a dark read at VREF_OUT after a bright read} -body {
    figures [run_script $script [overrange_record 0.0 0.3 0.8] $names overrange.txt] 3
} -result {bright_pd_mv 0.000 bright_out_mv 300.000 dark_after_overrange_mv 0.000}

test overrange-2 {a dark read 12 mV low} -body {
    figures [run_script $script [overrange_record 0.05 0.3 0.788] $names overrange.txt] 3
} -result {bright_pd_mv 50.000 bright_out_mv 300.000 dark_after_overrange_mv 12.000}

test overrange-3 {a photodiode left well above ground fails} -body {
    run_script $script [overrange_record 0.6 0.3 0.8] $names overrange.txt
} -returnCodes error -match glob -result {*photodiode at 0.600 V at the bright sample*}

test overrange-4 {a record without the dark row fails} -body {
    set table [linearity_record {0.5} {0}]
    foreach {name level} {pd 0.0 vref 0.8} {
        dict set table $name [lrepeat [llength [dict get $table time]] $level]
    }
    run_script $script $table $names overrange.txt
} -returnCodes error -match glob -result {*1 held reads, two expected*}

test overrange-5 {a record without the photodiode fails} -body {
    run_script $script [overrange_record 0.0 0.3 0.8] {time clk az col hold out vref} overrange.txt
} -returnCodes error -match glob -result {*no column 'pd'*}

test overrange-6 {a missing record fails} -body {
    run_script $script "" $names overrange.txt
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
