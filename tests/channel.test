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
} -result {settle_ns 34.33 dds_gain 0.80 dds_error_mv 0.00 hold_window_mv 0.00 f1_least_v 0.64}

test channel-2 {a 3 mV output error lowers the gain and shows as error} -body {
    figures [run_script $script [channel_record 0.6 3e-3] $names channel.txt] 3
} -result {settle_ns 34.303 dds_gain 0.795 dds_error_mv 3.000 hold_window_mv 0.000 f1_least_v 0.640}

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

# The 2x read of a 0.3 V photodiode drop: a 0.48 V output step, as in
# channel-1, on a column swing of 0.24 V
test channel-7 {a clean 2x read} -body {
    figures [run_script $script [channel_record 0.3 0.0 2] $names channel.txt "" 2] 2
} -result {settle_ns 34.33 dds_gain 1.60 dds_error_mv 0.00 hold_window_mv 0.00}

test channel-8 {a 2x read judged at gain one is off by its column swing} -body {
    figures [run_script $script [channel_record 0.3 0.0 2] $names channel.txt] 1
} -result {settle_ns 34.3 dds_gain 1.6 dds_error_mv 240.0 hold_window_mv 0.0 f1_least_v 0.6}

test channel-9 {a 1x read judged at gain two is off by its column swing} -body {
    figures [run_script $script [channel_record 0.3 0.0] $names channel.txt "" 2] 1
} -result {settle_ns 30.9 dds_gain 0.8 dds_error_mv 240.0 hold_window_mv 0.0}

test channel-10 {a gain other than one or two fails} -body {
    run_script $script [channel_record 0.6 0.0] $names channel.txt "" 3
} -returnCodes error -match glob -result {*gain 3 is neither 1 nor 2*}

# Hold falls at 500.3 ns. A 0.5 mV bump 0.7 ns later is inside the 2 ns
# window; a 3 mV step 2.7 ns later is outside it.
proc kicked_record {} {
    set table [channel_record 0.6 0.0]
    set out {}
    foreach t [dict get $table time] v [dict get $table out] {
        if {$t >= 501e-9 && $t < 501.5e-9} {
            set v [expr {$v + 0.5e-3}]
        }
        if {$t >= 503e-9} {
            set v [expr {$v + 3e-3}]
        }
        lappend out $v
    }
    dict set table out $out
    return $table
}

test channel-11 {a kick inside the window after hold falls counts, one after it does not} -body {
    dict get [figures [run_script $script [kicked_record] $names channel.txt] 2] hold_window_mv
} -result 0.50

test channel-12 {a record that ends within 2 ns of hold's fall fails} -body {
    set table [channel_record 0.6 0.0]
    set last 0
    foreach t [dict get $table time] {
        if {$t < 501.5e-9} {
            incr last
        }
    }
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 0 [expr {$last - 1}]]
    }
    run_script $script $table $names channel.txt
} -returnCodes error -match glob -result {*record ends before the window*}

cleanupTests
