# ----------------------------------------------------------------------------
# channel.tcl    settling and DDS transfer of the last held read
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# The row's gain, 1 or 2, from the command line
set gain [expr {$argc > 0 ? [lindex $argv 0] : 1}]
if {$gain ni {1 2}} {
    error "channel: gain $gain is neither 1 nor 2"
}

set table [measure::read_table [file join [measure::run_dir] channel.txt]]
set times [measure::column $table time]
set out   [measure::column $table out]
set col   [measure::column $table column]
set pd    [measure::column $table pd]
set vref  [measure::column $table vref]

set read   [lindex [measure::reads $table] end]
set finish [dict get $read finish]

# ----------------------------------------------------------------------------
# Settling to 0.5 mV of the held value
# ----------------------------------------------------------------------------

set settle [measure::settle $times $out [dict get $read transfer] $finish 0.5e-3]

# ----------------------------------------------------------------------------
# Transfer: photodiode and column swings against the held output
# ----------------------------------------------------------------------------

set held      [measure::value_at $times $out $finish]
set reference [measure::value_at $times $vref $finish]
set pd_swing  [measure::read_swing $times $pd $read]
set col_swing [measure::read_swing $times $col $read]
if {$pd_swing < 0.05} {
    error "channel: photodiode swing of [format %.3g $pd_swing] V is no full-scale read"
}

measure::report settle_ns    [expr {$settle * 1e9}]
measure::report dds_gain     [expr {($reference - $held) / $pd_swing}]
measure::report dds_error_mv [expr {abs($held - ($reference - $gain * $col_swing)) * 1e3}]

# ----------------------------------------------------------------------------
# Output after HOLD falls
# ----------------------------------------------------------------------------
# The ADC opens its sampling switch on HOLD's fall through its own driver,
# so the held output must still be still 2 ns later.

measure::report hold_window_mv [expr {[measure::largest_move $times $out $finish [expr {$finish + 2e-9}]] * 1e3}]

# ----------------------------------------------------------------------------
# Folded node during the transfer
# ----------------------------------------------------------------------------
# The pair steers fully when S_COL closes and F1 dips while its cascode is
# starved, so a change that deepens the dip shows here.

if {$gain == 1} {
    set f1 [measure::column $table f1]
    measure::report f1_least_v [measure::least $times $f1 [dict get $read transfer] $finish]
}
