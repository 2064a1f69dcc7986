# ----------------------------------------------------------------------------
# couplings.test    cases for the extracted-coupling script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here support.tcl]
set script [file join $here .. benches couplings.tcl]

# An extracted core with INN on both sides of its capacitors, one netlist
# line in each order, and a second subcircuit whose INN must not count.
proc netlist {lines} {
    set path [file join [tcltest::temporaryDirectory] cells[incr ::run_count].spice]
    set file [open $path w]
    puts $file "* extracted"
    puts $file ".subckt sc_core COLIN OUT VSS"
    foreach line $lines { puts $file $line }
    puts $file ".ends"
    puts $file ".subckt other INN OUT"
    puts $file "Cw0 INN OUT 5e-15"
    puts $file ".ends"
    close $file
    return $path
}

proc couplings {path} {
    set ::env(SIGNOFF_NETLIST) $path
    try {
        return [exec tclsh $::script 2>@1]
    } finally {
        unset ::env(SIGNOFF_NETLIST)
        file delete -force $path
    }
}

set core {
    "X0 inn cfp cap_cmim l=9.08u w=9.08u"
    "Cw0 inn OUT 0.4e-15"
    "Cw1 OUT inn 0.2e-15"
    "Cw2 colp inn 6e-15"
    "Cw3 inn cfp 2e-15"
    "Cw4 cfc inn 3e-15"
    "Cw5 AZ inn 0.5e-15"
    "Cw6 inn CX_B 0.25e-15"
    "Cw7 G2_B inn 0.125e-15"
    "Cw8 VSS inn 50e-15"
    "Cw9 OUT AZ 9e-15"
}

# the three bottom-plate couplings as colp, cfp and cfc in femtofarads
proc straps {colp cfp cfc} {
    return [lreplace $::core 3 5 "Cw2 colp inn ${colp}e-15" "Cw3 inn cfp ${cfp}e-15" \
        "Cw4 cfc inn ${cfc}e-15"]
}

test couplings-1 {each coupling summed over both orders of a line} -body {
    figures [couplings [netlist $core]] 3
} -result {inn_out_ff 0.600 inn_colp_ff 6.000 inn_cfp_ff 2.000 inn_cfc_ff 3.000 inn_control_ff 0.875 inn_wiring_ff 62.475 strap_gain_error_pct 0.200 strap_gain_error_2x_pct 0.400}

test couplings-2 {more on the feedback straps turns both gain errors negative} -body {
    figures [couplings [netlist [straps 4 3 1.5]]] 3
} -result {inn_out_ff 0.600 inn_colp_ff 4.000 inn_cfp_ff 3.000 inn_cfc_ff 1.500 inn_control_ff 0.875 inn_wiring_ff 59.975 strap_gain_error_pct -0.100 strap_gain_error_2x_pct -0.400}

test couplings-3 {the same coupling per unit on A, B and C leaves no gain error in either gain} -body {
    dict filter [figures [couplings [netlist [straps 4.8 2.4 2.4]]] 3] key strap*
} -result {strap_gain_error_pct 0.000 strap_gain_error_2x_pct 0.000}

test couplings-4 {the C units' straps count with Cf in 1x only} -body {
    dict filter [figures [couplings [netlist [straps 4.8 2.4 3.4]]] 3] key strap*
} -result {strap_gain_error_pct -0.200 strap_gain_error_2x_pct 0.000}

test couplings-5 {a core without wiring on INN fails} -body {
    couplings [netlist {"Cw9 OUT AZ 9e-15"}]
} -returnCodes error -match glob -result {*no wiring on inn in sc_core*}

test couplings-6 {a core whose INN shows no coupling to CFC fails} -body {
    couplings [netlist [lreplace $core 5 5]]
} -returnCodes error -match glob -result {*no wiring from inn to cfc*}

test couplings-7 {a capacitor with a garbled value fails} -body {
    couplings [netlist [linsert $core end "Cw10 inn VCM 3f"]]
} -returnCodes error -match glob -result {*capacitor Cw10 has no value in farads (3f)*}

test couplings-8 {a missing netlist fails} -body {
    couplings [file join [tcltest::temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*no netlist at*}

cleanupTests
