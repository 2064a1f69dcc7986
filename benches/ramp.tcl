# ----------------------------------------------------------------------------
# ramp.tcl    one held read of the channel at any exposure
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join [measure::run_dir] channel.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set col   [measure::column $table column]
set pd    [measure::column $table pd]
set vref  [measure::column $table vref]

set read   [lindex [measure::reads $table] end]
set finish [dict get $read finish]

# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

set held      [measure::value_at $times $out $finish]
set reference [measure::value_at $times $vref $finish]
set pd_swing  [measure::read_swing $times $pd $read]
set col_swing [measure::read_swing $times $col $read]

measure::report held_v       $held
measure::report ideal_v      [expr {$reference - $col_swing}]
measure::report column_mv    [expr {$col_swing * 1e3}]
measure::report pd_swing_mv  [expr {$pd_swing * 1e3}]
measure::report dds_error_mv [expr {abs($held - ($reference - $col_swing)) * 1e3}]

# ----------------------------------------------------------------------------
# Gain and settling, for reads with a signal
# ----------------------------------------------------------------------------

# A dark read has no photodiode swing to divide by, and its output moves
# only by the switch residue after the transfer edge, so neither figure is
# printed for it. The 50 mV bound is channel.tcl's full-scale check.
if {$pd_swing >= 0.05} {
    measure::report dds_gain  [expr {($reference - $held) / $pd_swing}]
    measure::report settle_ns [expr {[measure::settle $times $out [dict get $read transfer] $finish 0.5e-3] * 1e9}]
}
