# ----------------------------------------------------------------------------
# couplings.tcl    INN's wiring couplings on the extracted core
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set cin_units   4
set fixed_units 2
set cf_units    4
set unit_ff     125.0
set controls    {az az_b ref ref_b fb fb_b col cx cx_b g2 g2_b ccx ccx_b}

if {![info exists env(SIGNOFF_NETLIST)]} { error "couplings: SIGNOFF_NETLIST is not set" }
set wiring [measure::wiring $env(SIGNOFF_NETLIST) sc_core INN]

proc femto {wiring nets} {
    set sum 0.0
    foreach net $nets { if {[dict exists $wiring $net]} { set sum [expr {$sum + [dict get $wiring $net]}] } }
    return [expr {$sum * 1e15}]
}

# Every bottom-plate net must show its coupling, or the nets were merged or
# lost in the extraction and the gain errors below mean nothing.
foreach net {colp cfp cfc} {
    if {![dict exists $wiring $net]} { error "couplings: no wiring from inn to $net" }
}

# The bottom-plate couplings sit in parallel with Cin and Cf, so only their
# difference per unit moves the gain. In 1x the C units join CFP and count
# with Cf. In 2x they sit on VREF_OUT and only load INN, so Cf is the B units
# and their straps alone.
set colp [femto $wiring colp]
set cfp  [femto $wiring cfp]
set cfc  [femto $wiring cfc]
measure::report inn_out_ff      [femto $wiring out]
measure::report inn_colp_ff     $colp
measure::report inn_cfp_ff      $cfp
measure::report inn_cfc_ff      $cfc
measure::report inn_control_ff  [femto $wiring $controls]
measure::report inn_wiring_ff   [femto $wiring [dict keys $wiring]]
measure::report strap_gain_error_pct \
    [expr {100.0 * ($colp / $cin_units - ($cfp + $cfc) / $cf_units) / $unit_ff}]
measure::report strap_gain_error_2x_pct \
    [expr {100.0 * ($colp / $cin_units - $cfp / $fixed_units) / $unit_ff}]
