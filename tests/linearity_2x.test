# ----------------------------------------------------------------------------
# linearity_2x.test    cases for the gain-of-two linearity script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches linearity_2x.tcl]
set names {time clk az col g2 hold out column}

# A starting row, two 1x reads at 0 and 0.25 V, five 2x reads to 0.25 V
set swings {0.3 0 0.25 0 0.0625 0.125 0.1875 0.25}
set gains  {1 1 1 2 2 2 2 2}

proc record {errors {gains {}}} {
    if {$gains eq {}} {
        set gains $::gains
    }
    linearity_record $::swings $errors $gains
}

test linearity_2x-1 {exact gains of one and two} -body {
    figures [run_script $script [record {0.05 0 0 0 0 0 0 0}] $names linearity.txt] 4
} -result {gain_1x 1.0000 gain_2x 2.0000 gain_ratio_error_pct 0.0000 inl_pct 0.0000}

# 2.5 mV more at the 0.25 V 2x end: slope 2.01, 0.5% over twice the 1x gain
test linearity_2x-2 {a 2x gain error of 0.5%} -body {
    figures [run_script $script [record {0 0 0 0 0.000625 0.00125 0.001875 0.0025}] $names linearity.txt] 4
} -result {gain_1x 1.0000 gain_2x 1.9900 gain_ratio_error_pct 0.5000 inl_pct 0.0000}

# The same error on the 1x end gives the ratio the other way round.
test linearity_2x-3 {a 1x gain error of 0.5%} -body {
    figures [run_script $script [record {0 0 -0.00125 0 0 0 0 0}] $names linearity.txt] 4
} -result {gain_1x 1.0050 gain_2x 2.0000 gain_ratio_error_pct 0.4975 inl_pct 0.0000}

test linearity_2x-4 {an offset of either path is no gain} -body {
    figures [run_script $script [record {0 3e-3 3e-3 -2e-3 -2e-3 -2e-3 -2e-3 -2e-3}] $names linearity.txt] 4
} -result {gain_1x 1.0000 gain_2x 2.0000 gain_ratio_error_pct 0.0000 inl_pct 0.0000}

# Errors that undo the second gain: the 2x rows hold as 1x rows would.
test linearity_2x-5 {2x reads at gain one show a factor of two} -body {
    figures [run_script $script [record {0 0 0 0 0.0625 0.125 0.1875 0.25}] $names linearity.txt] 2
} -result {gain_1x 1.00 gain_2x 1.00 gain_ratio_error_pct 50.00 inl_pct 0.00}

# The middle 2x read 1 mV off the line: 0.8 mV remains after the fit
test linearity_2x-6 {one 2x level off the line} -body {
    figures [run_script $script [record {0 0 0 0 0 1e-3 0 0}] $names linearity.txt] 4
} -result {gain_1x 1.0000 gain_2x 2.0000 gain_ratio_error_pct 0.0000 inl_pct 0.1600}

test linearity_2x-7 {a missing 2x read fails} -body {
    run_script $script [linearity_record {0.3 0 0.25 0 0.0625 0.125 0.25} {0 0 0 0 0 0 0} {1 1 1 2 2 2 2}] \
        $names linearity.txt
} -returnCodes error -match glob -result {*2 1x and 4 2x reads, 2 and 5 needed*}

test linearity_2x-8 {a record without g2 fails} -body {
    run_script $script [record {0 0 0 0 0 0 0 0}] {time clk az col hold out column} linearity.txt
} -returnCodes error -match glob -result {*no column 'g2'*}

test linearity_2x-9 {a missing record fails} -body {
    run_script $script "" $names linearity.txt
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
