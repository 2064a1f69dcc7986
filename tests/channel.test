# ----------------------------------------------------------------------------
# channel.test    cases for the whole-channel bench script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches channel.tcl]
set names {time clk az col hold out column pd vref f1}

# A 0.6 V photodiode swing through a follower gain of 0.8 and unity
# charge transfer: gain 0.8, settling tau * ln(0.48 V / 0.5 mV) = 34.3 ns.
test channel-1 {a clean full-scale read} -body {
    figures [run_script $script [channel_record 0.6 0.0] $names channel.txt] 2
} -result {settle_ns 34.33 dds_gain 0.80 dds_error_mv 0.00 f1_least_v 0.64}

test channel-2 {a 3 mV output error lowers the gain and shows as error} -body {
    figures [run_script $script [channel_record 0.6 3e-3] $names channel.txt] 3
} -result {settle_ns 34.303 dds_gain 0.795 dds_error_mv 3.000 f1_least_v 0.640}

test channel-3 {a dark read is no full-scale read} -body {
    run_script $script [channel_record 0.0 0.0] $names channel.txt
} -returnCodes error -match glob -result {*no full-scale read*}

test channel-4 {a missing record fails} -body {
    run_script $script "" $names channel.txt
} -returnCodes error -match glob -result {*no table at*}

test channel-5 {a record without the photodiode fails} -body {
    run_script $script [channel_record 0.6 0.0] {time clk az col hold out column vref} channel.txt
} -returnCodes error -match glob -result {*no column 'pd'*}

test channel-6 {a record without F1 fails} -body {
    run_script $script [channel_record 0.6 0.0] {time clk az col hold out column pd vref} channel.txt
} -returnCodes error -match glob -result {*no column 'f1'*}

cleanupTests
